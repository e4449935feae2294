import dataclasses
import json
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from impel import char, cli, kit
from impel.cell.netlist import read_kit_cell, read_spice
from impel.device.model import FitError
from impel.liberty.reader import read_library
from impel.liberty.shipped import LibertyError, Unit, read_header
from impel.liberty.writer import InputPin, Table, TimingGroup
from impel.solver import leakage
from impel.solver.circuit import SolverError

CASES = Path(__file__).parent / "cases"


# SLOWEST VECTOR
def test_slowest_takes_each_larger_entry_in_both_orders():
    first = np.array([[1.0, 5.0], [3.0, 2.0]])
    second = np.array([[2.0, 4.0], [3.5, 1.0]])
    expected = np.array([[2.0, 5.0], [3.5, 2.0]])
    assert np.array_equal(char.slowest([first, second]), expected)
    assert np.array_equal(char.slowest([second, first]), expected)


def test_slowest_keeps_negative_delays():
    assert np.array_equal(char.slowest([np.array([[-0.09]]), np.array([[-0.07]])]), np.array([[-0.07]]))


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_refuses_unequal_shapes_in_both_orders(order):
    with pytest.raises(char.CharError, match=r"one shape, not \(2, 2\) and \(3, 2\)"):
        char.slowest([np.zeros((2, 2)), np.zeros((3, 2))][::order])


@pytest.mark.parametrize("shape", [(3,), (2, 2, 2)])
def test_slowest_refuses_tables_of_one_shape_that_are_not_two_dimensional(shape):
    with pytest.raises(char.CharError, match="two-dimensional"):
        char.slowest([np.zeros(shape), np.ones(shape)])


def test_slowest_of_no_tables_fails():
    with pytest.raises(char.CharError, match="no vector tables"):
        char.slowest([])


# FIT MATCHING
def _fit_copy(tmp_path, corner="tt_025C_1v80", variant="plain", digest=None):
    document = json.loads((CASES / "device_fit_small.json").read_text())
    document["corner"] = corner
    document["variant"] = variant
    if digest is not None:
        document["netlist_digest"] = digest
    folder = tmp_path / corner / variant
    folder.mkdir(parents=True)
    (folder / "devices.json").write_text(json.dumps(document))
    return tmp_path


def test_char_refuses_other_netlists(tmp_path):
    subckts = [read_kit_cell("sky130_fd_sc_hd__inv_8")]
    fit_dir = _fit_copy(tmp_path, digest="0" * 64)
    with pytest.raises(char.CharError, match="fitted for other netlists"):
        char.load_fit(fit_dir, "tt_025C_1v80", "plain", subckts)


def test_char_refuses_other_variant(tmp_path):
    subckts = [read_kit_cell("sky130_fd_sc_hd__inv_8")]
    fit_dir = _fit_copy(tmp_path, variant="extracted")
    shutil.copytree(fit_dir / "tt_025C_1v80" / "extracted", fit_dir / "tt_025C_1v80" / "plain")
    with pytest.raises(char.CharError, match="not tt_025C_1v80 plain"):
        char.load_fit(fit_dir, "tt_025C_1v80", "plain", subckts)


def test_char_refuses_a_plain_fit_for_the_extracted_variant(tmp_path):
    subckts = [read_kit_cell("sky130_fd_sc_hd__inv_8")]
    fit_dir = _fit_copy(tmp_path, digest=char.netlist_digest(subckts))
    shutil.copytree(fit_dir / "tt_025C_1v80" / "plain", fit_dir / "tt_025C_1v80" / "extracted")
    with pytest.raises(char.CharError, match="not tt_025C_1v80 extracted"):
        char.load_fit(fit_dir, "tt_025C_1v80", "extracted", subckts)


def test_extracted_library_has_its_own_folder():
    assert char.library_folder("build/lib", "tt_025C_1v80", "plain") == Path("build/lib/tt_025C_1v80")
    assert char.library_folder("build/lib", "tt_025C_1v80", "extracted") == Path("build/lib/tt_025C_1v80_extracted")


def test_char_accepts_matching_digest(tmp_path):
    subckts = [read_kit_cell("sky130_fd_sc_hd__inv_8")]
    fit_dir = _fit_copy(tmp_path, digest=char.netlist_digest(subckts))
    assert char.load_fit(fit_dir, "tt_025C_1v80", "plain", subckts).variant == "plain"


def test_char_without_fit_fails(tmp_path):
    with pytest.raises(FitError, match="run `impel fit`"):
        char.load_fit(tmp_path, "tt_025C_1v80", "plain", [read_kit_cell("sky130_fd_sc_hd__inv_8")])


def test_unknown_kit_is_named():
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'.*sky130A"):
        kit.kit("nokit")


def test_unknown_corner_lists_shipped():
    with pytest.raises(kit.KitError, match="available: .*tt_025C_1v80"):
        kit.kit().liberty("tt_099C_1v80")


# NETLIST DIGEST
def _subckts(cells):
    sky130 = kit.kit()
    return [read_spice(sky130.spice, sky130.full_name(cell)) for cell in kit.read_cell_list(cells)]


def test_digest_ignores_order_and_repeats():
    pair = _subckts(CASES / "cells_pair.txt")
    reordered = _subckts(CASES / "cells_pair_reordered.txt")
    assert [subckt.name for subckt in pair] != [subckt.name for subckt in reordered]
    assert char.netlist_digest(pair) == char.netlist_digest(reordered)
    assert char.netlist_digest(pair) == char.netlist_digest(pair + pair[:1])


def test_digest_follows_the_cell_set():
    pair = _subckts(CASES / "cells_pair.txt")
    assert char.netlist_digest(pair) != char.netlist_digest(pair[:1])
    assert char.netlist_digest(pair[:1]) != char.netlist_digest(pair[1:])


def test_reordered_cells_keep_their_fit(tmp_path):
    fit_dir = _fit_copy(tmp_path, digest=char.netlist_digest(_subckts(CASES / "cells_pair.txt")))
    fit = char.load_fit(fit_dir, "tt_025C_1v80", "plain", _subckts(CASES / "cells_pair_reordered.txt"))
    assert fit.corner == "tt_025C_1v80"


# CORNERS
def test_unparsed_corner_lists_the_kit_corners():
    with pytest.raises(kit.KitError, match=r"'tt_025C' does not parse.*such as tt_025C_1v80.*ss_n40C_1v60"):
        kit.kit().corner("tt_025C")


def test_kit_corners_are_its_liberty_files():
    corners = kit.kit().corners
    assert "tt_025C_1v80" in corners and "ff_n40C_1v95" in corners
    assert not any(name.endswith("ccsnoise") for name in corners)
    assert kit.kit().corner("ss_n40C_1v60") == kit.Corner("ss", -40.0, 1.60)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_default_group_is_the_slowest_vector_at_every_entry(order):
    from impel import kit as kits
    from impel.cell.netlist import read_spice
    from impel.cell.network import analyse

    cell = analyse(read_spice(kits.kit("sky130A").spice, "sky130_fd_sc_hd__a221oi_1"))
    vectors = cell.vectors("A1")
    assert len(vectors) == 3
    base = np.arange(6.0).reshape(2, 3)
    shapes = [base, base[::-1, ::-1].copy(), np.full((2, 3), 2.5)]  # each vector is slowest somewhere
    tables = {}
    for number, position in enumerate(order):
        for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            tables[f"{number}:{name}"] = shapes[position] + (0.1 if "transition" in name else 0.0)
    groups = char.timing_groups(cell, "A1", vectors, [0.01, 0.1], [0.001, 0.01, 0.1], tables)
    default = [group for group in groups if not group.when]
    conditional = [group for group in groups if group.when]
    assert len(default) == 1 and [group.when for group in conditional] == [vector.when for vector in vectors]
    for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        slowest = np.array(default[0].tables[name].values)
        every = np.stack([np.array(group.tables[name].values) for group in conditional])
        assert np.array_equal(slowest, every.max(axis=0))
        assert np.all(slowest >= every)


# LEAKAGE
class OffLaw:
    """A smooth channel from weak to strong inversion, with a GIDL that grows with both of its voltages."""

    def __init__(self, polarity, gidl_scale=5e-12):
        self.polarity = polarity
        self.gidl_scale = gidl_scale

    def current(self, vgs, vds, vsb, w=1.0):
        slope = 2 * 1.4 * 0.0257
        threshold = 0.45 + 0.2 * (np.sqrt(0.8 + np.maximum(vsb, -0.4)) - np.sqrt(0.8))
        forward = np.logaddexp(0.0, (vgs - threshold) / slope) ** 2
        reverse = np.logaddexp(0.0, (vgs - threshold - vds) / slope) ** 2
        return 1e-5 * w * (forward - reverse)

    def gidl(self, vdg, vdb, w=1.0):
        return self.gidl_scale * w * np.maximum(vdg, 0.0) * np.maximum(vdb, 0.0)


class OffInstance:
    def __init__(self, saturation=2e-12):
        self.saturation = {"drain": saturation, "source": 0.5 * saturation}

    def junction(self, vreverse, terminal="drain"):
        return -self.saturation[terminal] * np.expm1(-np.asarray(vreverse, dtype=float) / 0.0257)


class OffFit:
    variant = "plain"
    corner = "tt_025C_1v80"

    def device(self, model, w, l):
        return OffLaw("n" if "nfet" in model else "p")

    def instance(self, signature):
        return OffInstance()


TWO_INPUT = CASES / "cells_two_input.txt"
NAND2 = "sky130_fd_sc_hd__nand2_1"
NOR2 = "sky130_fd_sc_hd__nor2_1"
SLEWS = [0.01, 0.1, 1.0]
LOADS = [0.001, 0.01]


def _timing_table(offset):
    return Table(SLEWS, LOADS, [[offset + 0.1 * row + 0.3 * column for column in range(2)] for row in range(3)])


def _pin_result(job):
    offset = 0.01 * len(job.cell) + (0.2 if job.pin == "B" else 0.0)
    tables = {name: _timing_table(offset + 0.01 * number)
              for number, name in enumerate(("cell_rise", "rise_transition", "cell_fall", "fall_transition"))}
    group = TimingGroup(job.pin, "negative_unate", "combinational", "", "", tables)
    return job, [group], InputPin(job.pin, 0.0023, 0.0024, 0.0022), {"cpu_seconds": 1.0}


def _state(when, power):
    return leakage.StateLeakage({}, when, power, {}, {}, {})


@pytest.fixture
def faked(monkeypatch):
    """impel char on made-up laws in this process: the timing of every pin is a fixed table."""
    monkeypatch.setenv("IMPEL_JOBS", "1")
    monkeypatch.setattr(char, "load_fit", lambda fit_dir, corner, variant, subckts: OffFit())
    monkeypatch.setattr(char.device_model, "load", lambda path: OffFit())
    monkeypatch.setattr(char, "characterise_pin", _pin_result)
    return monkeypatch


def _char(tmp_path, leakage_only=False, only=None):
    run = char.run_leakage_only if leakage_only else char.run_char
    run(TWO_INPUT, tmp_path / "lib", "tt_025C_1v80", "plain", "sky130A", tmp_path / "fit", only=only)
    return tmp_path / "lib" / "tt_025C_1v80"


def _header(leakage_power_unit):
    return dataclasses.replace(read_header(kit.kit().liberty("tt_025C_1v80")), leakage_power_unit=leakage_power_unit)


def test_leakage_goes_into_the_header_unit():
    states = [_state("!A", 2.5e-12), _state("A", 4.5e-12)]
    groups, mean = char.leakage_groups(states, _header(Unit(1.0, "nW")).leakage_scale)
    assert [(group.when, group.value) for group in groups] == [("!A", pytest.approx(0.0025)), ("A", pytest.approx(0.0045))]
    assert mean == pytest.approx(0.0035)
    groups, mean = char.leakage_groups(states, _header(Unit(10.0, "pW")).leakage_scale)
    assert [group.value for group in groups] == [pytest.approx(0.25), pytest.approx(0.45)]
    assert mean == pytest.approx(0.35)


@pytest.mark.parametrize("unit", [Unit(1.0, "fW"), Unit(5.0, "nW"), Unit(1000.0, "pW"), Unit(1.0, "nA")])
def test_leakage_unit_liberty_does_not_allow_is_named(unit):
    with pytest.raises(LibertyError, match=f"leakage_power_unit {unit.text} is not one that Liberty allows"):
        _header(unit).leakage_scale


def test_char_refuses_a_header_unit_before_any_work(faked, tmp_path):
    header = _header(Unit(1.0, "fW"))
    faked.setattr(char, "read_header", lambda path: header)
    faked.setattr(char.ngspice, "run_many", lambda function, jobs: pytest.fail("ran jobs"))
    with pytest.raises(LibertyError, match="1fW"):
        _char(tmp_path)


@pytest.mark.parametrize("order", [1, -1])
def test_cell_leakage_power_is_the_mean_and_the_worst_state_is_recorded(faked, tmp_path, order):
    powers = {"!A&!B": 1e-12, "!A&B": 3e-12, "A&!B": 8e-12, "A&B": 4e-12}
    states = [_state(when, power) for when, power in powers.items()][::order]
    faked.setattr(char.leakage, "cell_leakage", lambda cell, fit, vdd: states)
    folder = _char(tmp_path, only=[NAND2])
    model = read_library(folder / f"{NAND2}.lib").cells[0]
    assert [(item.when, item.value) for item in model.leakage] == [(state.when, pytest.approx(state.power * 1e9)) for state in states]
    assert model.cell_leakage_power == pytest.approx(0.004)
    summary = json.loads((folder / "char.json").read_text())[NAND2]["leakage"]
    assert summary["states"] == 4 and summary["worst_state"] == "A&!B"
    assert summary["mean_pw"] == pytest.approx(4.0) and summary["worst_pw"] == pytest.approx(8.0)
    assert summary["cpu_seconds"] >= 0.0


def test_when_strings_of_a_two_input_cell(faked, tmp_path):
    folder = _char(tmp_path)
    for name in (NAND2, NOR2):
        text = (folder / f"{name}.lib").read_text()
        whens = re.findall(r'leakage_power \(\) \{\s*when : "([^"]*)";', text)
        assert whens == ["!A&!B", "!A&B", "A&!B", "A&B"]
        model = read_library(folder / f"{name}.lib").cells[0]
        values = [item.value for item in model.leakage]
        assert all(value > 0.0 for value in values) and len(set(values)) > 1
        assert model.cell_leakage_power == pytest.approx(sum(values) / 4, rel=1e-9)
    summary = json.loads((folder / "char.json").read_text())
    assert set(summary) == {NAND2, NOR2} and summary[NAND2]["leakage"]["states"] == 4


def test_a_state_that_does_not_balance_fails_its_cell_only(faked, tmp_path, capsys):
    solve = leakage.solve_state

    def failing(cell, fit, vdd, state):
        if cell.name == NAND2 and state == {"A": 1, "B": 0}:
            raise SolverError("current balance did not converge in 400 iterations at nodes Y, a")
        return solve(cell, fit, vdd, state)

    faked.setattr(char.leakage, "solve_state", failing)
    with pytest.raises(char.CharError, match=rf"{NAND2}: leakage of state A&!B: current balance did not converge.*not written"):
        _char(tmp_path)
    folder = tmp_path / "lib" / "tt_025C_1v80"
    assert not (folder / f"{NAND2}.lib").exists() and (folder / f"{NOR2}.lib").is_file()
    assert set(json.loads((folder / "char.json").read_text())) == {NOR2}

    status = cli.main(["char", str(TWO_INPUT), "-o", str(tmp_path / "cli"), "--fit", str(tmp_path / "fit")])
    error = capsys.readouterr().err
    assert status == 1 and len(error.splitlines()) == 1 and "state A&!B" in error


def test_a_pin_that_does_not_balance_fails_its_cell_only(faked, tmp_path):
    def failing(job):
        if job.cell == NOR2 and job.pin == "B":
            raise SolverError("current balance did not converge in 400 iterations at nodes Y")
        return _pin_result(job)

    faked.setattr(char, "characterise_pin", failing)
    with pytest.raises(char.CharError, match=rf"^{NOR2}: pin B: current balance did not converge.*; this cell is not written$"):
        _char(tmp_path)
    folder = tmp_path / "lib" / "tt_025C_1v80"
    assert not (folder / f"{NOR2}.lib").exists() and (folder / f"{NAND2}.lib").is_file()


def test_every_failure_of_every_cell_is_named(faked, tmp_path):
    def failing(cell, fit, vdd):
        raise SolverError(f"state !A&!B: current balance is singular at nodes Y of {cell.name}")

    faked.setattr(char.leakage, "cell_leakage", failing)
    with pytest.raises(char.CharError) as raised:
        _char(tmp_path)
    assert str(raised.value) == (f"{NAND2}: leakage of state !A&!B: current balance is singular at nodes Y of {NAND2}; "
                                 f"{NOR2}: leakage of state !A&!B: current balance is singular at nodes Y of {NOR2}; "
                                 "these cells are not written")
    assert not list((tmp_path / "lib" / "tt_025C_1v80").glob("*.lib"))


# LEAKAGE ONLY
def _without_leakage(text):
    text = re.sub(r"\n\s*leakage_power \(\) \{[^}]*\}", "", text)
    return re.sub(r"\n\s*cell_leakage_power : [^;]*;", "", text)


def test_leakage_only_keeps_the_timing(faked, tmp_path):
    folder = _char(tmp_path)
    before_text = (folder / f"{NAND2}.lib").read_text()
    before = read_library(folder / f"{NAND2}.lib")
    other = (folder / f"{NOR2}.lib").read_text()
    summary = json.loads((folder / "char.json").read_text())

    states = [_state(when, 1e-11 * (number + 1)) for number, when in enumerate(["!A&!B", "!A&B", "A&!B", "A&B"])]
    faked.setattr(char.leakage, "cell_leakage", lambda cell, fit, vdd: states)
    faked.setattr(char, "characterise_pin", lambda job: pytest.fail("ran a pin"))
    _char(tmp_path, leakage_only=True, only=[NAND2])

    after_text = (folder / f"{NAND2}.lib").read_text()
    after = read_library(folder / f"{NAND2}.lib")
    assert after_text != before_text
    assert _without_leakage(after_text) == _without_leakage(before_text)
    assert after.header == before.header and after.name == before.name
    assert after.cells[0].output == before.cells[0].output and after.cells[0].inputs == before.cells[0].inputs
    assert [(item.when, item.value) for item in after.cells[0].leakage] == [
        ("!A&!B", pytest.approx(0.01)), ("!A&B", pytest.approx(0.02)), ("A&!B", pytest.approx(0.03)), ("A&B", pytest.approx(0.04))]
    assert after.cells[0].cell_leakage_power == pytest.approx(0.025)
    assert (folder / f"{NOR2}.lib").read_text() == other

    updated = json.loads((folder / "char.json").read_text())
    assert updated[NAND2]["leakage"]["worst_state"] == "A&B" and updated[NAND2]["leakage"]["mean_pw"] == pytest.approx(25.0)
    assert {key: value for key, value in updated[NAND2].items() if key != "leakage"} == \
        {key: value for key, value in summary[NAND2].items() if key != "leakage"}
    assert updated[NOR2] == summary[NOR2]


def test_leakage_only_without_a_full_run_fails(faked, tmp_path):
    faked.setattr(char.ngspice, "run_many", lambda function, jobs: pytest.fail("ran jobs"))
    with pytest.raises(char.CharError, match=rf"{NAND2}.lib cannot be read .*does not exist.*run a full `impel char` for {NAND2} first"):
        _char(tmp_path, leakage_only=True, only=[NAND2])


def test_leakage_only_on_a_garbled_file_fails(faked, tmp_path):
    folder = _char(tmp_path)
    path = folder / f"{NOR2}.lib"
    path.write_text(path.read_text().replace("timing () {", "timing () {{", 1))
    faked.setattr(char.ngspice, "run_many", lambda function, jobs: pytest.fail("ran jobs"))
    with pytest.raises(char.CharError, match=rf"{NOR2}.lib cannot be read.*run a full `impel char` for {NOR2} first"):
        _char(tmp_path, leakage_only=True)


def test_leakage_only_refuses_other_netlists(faked, tmp_path):
    class Other(OffFit):
        netlist_digest = "0" * 64

    faked.undo()
    faked.setattr(char.device_model, "load", lambda path: Other())
    with pytest.raises(char.CharError, match="fitted for other netlists"):
        _char(tmp_path, leakage_only=True)


def test_leakage_only_leaves_a_cell_that_does_not_balance(faked, tmp_path):
    folder = _char(tmp_path)
    before = {name: (folder / f"{name}.lib").read_text() for name in (NAND2, NOR2)}

    def failing(cell, fit, vdd):
        if cell.name == NOR2:
            raise SolverError("state !A&!B: current balance is singular at nodes Y")
        return [_state(when, 2e-11) for when in ("!A&!B", "!A&B", "A&!B", "A&B")]

    faked.setattr(char.leakage, "cell_leakage", failing)
    with pytest.raises(char.CharError, match=rf"^{NOR2}: leakage of state !A&!B: .*this cell is not written$"):
        _char(tmp_path, leakage_only=True)
    assert (folder / f"{NOR2}.lib").read_text() == before[NOR2]
    assert read_library(folder / f"{NAND2}.lib").cells[0].cell_leakage_power == pytest.approx(0.02)


def test_leakage_only_arguments(faked, capsys, tmp_path):
    with pytest.raises(SystemExit) as raised:
        cli.main(["char", str(TWO_INPUT), "--leakage-only=yes"])
    assert raised.value.code == 2 and "ignored explicit argument 'yes'" in capsys.readouterr().err
    status = cli.main(["char", str(TWO_INPUT), "--leakage-only", "--only", "nokit_cell", "-o", str(tmp_path)])
    error = capsys.readouterr().err
    assert status == 1 and len(error.splitlines()) == 1 and "sky130_fd_sc_hd__nokit_cell not in" in error
    status = cli.main(["char", str(TWO_INPUT), "--leakage-only", "-o", str(tmp_path)])
    error = capsys.readouterr().err
    assert status == 1 and len(error.splitlines()) == 1 and "run a full `impel char`" in error


def test_leakage_only_without_a_fit_fails(capsys, tmp_path):
    status = cli.main(["char", str(TWO_INPUT), "--leakage-only", "--fit", str(tmp_path), "-o", str(tmp_path)])
    error = capsys.readouterr().err
    assert status == 1 and len(error.splitlines()) == 1 and "no device fit" in error
