from pathlib import Path

import pytest

from impel import cli, kit
from impel.liberty.shipped import read_header
from impel.liberty.writer import CellModel, InputPin, OutputPin, Table, TimingGroup, write_cell_library
from impel.verify import check
from impel.verify.transient import Measurement

NAND4_1 = "sky130_fd_sc_hd__nand4_1"
CORNER = "tt_025C_1v80"
WHEN = {"A": "B&C&D", "B": "A&C&D", "C": "A&B&D", "D": "A&B&C"}


# A NAND4_1 LIBERTY AS CHAR WRITES IT
def tables():
    # the fall delay at 0.2 ns and 0.05 pF is 3.1 ns
    names = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
    return {name: Table([0.01, 0.2, 1.5], [0.0005, 0.05], [[index + 0.1 * row + column for column in range(2)]
                                                           for row in range(3)])
            for index, name in enumerate(names)}


@pytest.fixture
def lib_dir(tmp_path):
    timing = []
    for pin, when in WHEN.items():
        timing.append(TimingGroup(pin, "negative_unate", when=when, sdf_cond=when, tables=tables()))
        timing.append(TimingGroup(pin, "negative_unate", tables=tables()))
    model = CellModel(NAND4_1, 5.0, [InputPin(pin, 0.002, 0.0021, 0.0019) for pin in WHEN],
                      OutputPin("Y", "!(A&B&C&D)", timing))
    path = tmp_path / "lib" / CORNER / f"{NAND4_1}.lib"
    path.parent.mkdir(parents=True)
    write_cell_library(path, read_header(kit.kit().liberty(CORNER)), model, NAND4_1)
    return tmp_path / "lib"


def verify(lib_dir, *options):
    return cli.main(["verify", "nand4_1", "--lib-dir", str(lib_dir), "--fit", str(lib_dir / "no-fit"), *options])


@pytest.fixture
def ngspice_at_2_9_ns(monkeypatch):
    monkeypatch.setattr(check, "measure_arc", lambda *args, **options: [Measurement(0.2, 0.05, 2.9, 4.1, Path("run.log"))])


# NO VERDICT
def pending(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return str(path)


@pytest.mark.parametrize("options, says", [
    (["--pin", "E"], "has no input E"),
    (["--point", "D:down:0.2:0.05"], "must be rise or fall"),
    (["--point", "D:fall:0.2"], "is not PIN:EDGE:SLEW:LOAD"),
    (["--point", "E:fall:0.2:0.05"], "has no input E"),
    (["--point", "D:fall:0.2:0.05", "--pin", "D"], "a --point already names its pin"),
    (["--seed", "-1"], "the seed must be 0 or more"),
    (["--corner", "ss_100C_1v60"], "no Liberty"),
    (["--corner", "typical"], "corner 'typical'"),
    (["--pdk", "nokit"], "nokit"),
])
def test_usage_error_exits_2(lib_dir, ngspice_at_2_9_ns, capsys, options, says):
    assert verify(lib_dir, "--spice", *options) == 2
    error = capsys.readouterr().err
    assert error.startswith("impel verify: ") and says in error


def test_missing_liberty_or_spice_option_exits_2(tmp_path, lib_dir, capsys):
    assert verify(tmp_path / "empty", "--spice") == 2
    assert "no Liberty" in capsys.readouterr().err
    assert verify(lib_dir) == 2
    assert "give --spice" in capsys.readouterr().err


@pytest.mark.parametrize("text, says", [
    (None, "does not exist"),
    ("arc:sky130_fd_sc_hd__nand4_1/D/fall  worst delay -9.64 ps\n", "has no WHEN"),
    ("arc:sky130_fd_sc_hd__nand4_1/D/fall/A&B&D  worst delay -9.64 ps\n", "names no timing group"),
    ("arc:sky130_fd_sc_hd__nand4_1/D/fall/A&B&C\n", "has a key and no reason"),
])
def test_missing_or_garbled_pending_exits_2(tmp_path, lib_dir, ngspice_at_2_9_ns, capsys, text, says):
    path = str(tmp_path / "absent") if text is None else pending(tmp_path, text)
    assert verify(lib_dir, "--spice", "--pending", path) == 2
    assert says in capsys.readouterr().err
    assert verify(lib_dir, "--spice", "--pending", path, "--point", "D:fall:0.2:0.05") == 2
    assert says in capsys.readouterr().err


def test_good_pending_reaches_the_fit(tmp_path, lib_dir, capsys):
    path = pending(tmp_path, "arc:sky130_fd_sc_hd__nand4_1/D/fall/A&B&C  worst delay -9.64 ps\n")
    assert verify(lib_dir, "--spice", "--pending", path) == 2
    assert "no device fit" in capsys.readouterr().err


def test_text_where_a_number_belongs_exits_2(lib_dir):
    with pytest.raises(SystemExit) as stop:
        verify(lib_dir, "--spice", "--seed", "x")
    assert stop.value.code == 2


def test_crash_exits_2_never_0(lib_dir, monkeypatch):
    def crash(args):
        raise ZeroDivisionError("float division by zero")

    monkeypatch.setattr(check, "main", crash)
    assert verify(lib_dir, "--spice") == 2
    for status in (None, 3, "0"):
        monkeypatch.setattr(check, "main", lambda args, status=status: status)
        assert verify(lib_dir, "--spice") == 2


# VERDICTS
def test_miss_exits_1_and_pass_exits_0(lib_dir, ngspice_at_2_9_ns, capsys):
    # 3.1 ns against 2.9 ns: inside the bottom position's 10 % on D, outside the top's 5 % on A
    assert verify(lib_dir, "--spice", "--point", "D:fall:0.2:0.05") == 0
    printed = capsys.readouterr().out
    assert "SAME sky130_fd_sc_hd__nand4_1 D fall default group: equal to the group when A&B&C at every entry" in printed
    assert verify(lib_dir, "--spice", "--point", "A:fall:0.2:0.05") == 1
    assert f"FAIL {NAND4_1} A fall when B&C&D slew 0.2 ns load 0.05 pF delay" in capsys.readouterr().out


def test_other_commands_keep_1(monkeypatch):
    def crash(args):
        raise RuntimeError("no fit")

    monkeypatch.setattr("impel.device.fit.run_fit", crash)
    assert cli.main(["fit"]) == 1
