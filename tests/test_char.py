import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from impel import char, kit
from impel.cell.netlist import read_kit_cell, read_spice
from impel.device.model import FitError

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


def test_slowest_refuses_unequal_shapes():
    with pytest.raises((char.CharError, ValueError)):
        char.slowest([np.zeros((2, 2)), np.zeros((3, 2))])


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
