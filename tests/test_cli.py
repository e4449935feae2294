import argparse
from pathlib import Path

import pytest

from impel import cli

CASES = Path(__file__).parent / "cases"


def run(capsys, *argv):
    status = cli.main([str(word) for word in argv])
    error = capsys.readouterr().err
    return status, error


def usage_error(capsys, *argv):
    with pytest.raises(SystemExit) as raised:
        cli.main([str(word) for word in argv])
    return raised.value.code, capsys.readouterr().err


# HELP
def subparser(name):
    commands = next(action for action in cli.build_parser()._actions if isinstance(action, argparse._SubParsersAction))
    return commands.choices[name]


@pytest.mark.parametrize("command", ["fit", "char"])
def test_help_names_every_argument_and_its_default(capsys, command):
    with pytest.raises(SystemExit) as raised:
        cli.main([command, "--help"])
    assert raised.value.code == 0
    text = " ".join(capsys.readouterr().out.split())
    for action in subparser(command)._actions:
        if isinstance(action, argparse._HelpAction):
            continue
        assert action.help, action.dest
        if action.option_strings:
            assert "default:" in action.help, action.dest
            if action.default is not None:
                assert f"default: {action.default})" in text, action.dest
    assert "PDK_ROOT" in text and "sky130A" in text
    assert "IMPEL_JOBS" in text and "core count" in text


def test_top_help_names_the_environment(capsys):
    with pytest.raises(SystemExit):
        cli.main(["--help"])
    text = capsys.readouterr().out
    assert "PDK_ROOT" in text and "IMPEL_JOBS" in text


# ARGUMENTS
@pytest.mark.parametrize("argv", [
    ["fit", "--netlist", "nokit"],
    ["char", CASES / "cells_pair.txt", "--netlist", "nokit"],
    ["verify", "sky130_fd_sc_hd__nand4_1", "--spice", "--netlist", "nokit"],
])
def test_unknown_netlist_variant_is_a_usage_error(capsys, argv):
    status, error = usage_error(capsys, *argv)
    assert status == 2
    assert "invalid choice: 'nokit'" in error


@pytest.mark.parametrize("argv, status", [
    (["char", CASES / "cells_pair.txt", "--netlist", "extracted"], 1),
    (["verify", "sky130_fd_sc_hd__nand4_1", "--spice", "--netlist", "extracted"], 2),
    (["verify", "sky130_fd_sc_hd__nand4_1", "--leakage", "--netlist", "extracted"], 2),
])
def test_extracted_variant_without_its_netlist_names_impel_extract(capsys, tmp_path, monkeypatch, argv, status):
    monkeypatch.setenv("IMPEL_BUILD", str(tmp_path))
    found, error = run(capsys, *argv, *(["--lib-dir", tmp_path] if argv[0] == "verify" else ["-o", tmp_path]))
    assert found == status
    assert len(error.splitlines()) == 1
    assert "no extracted netlist" in error and "run `impel extract" in error


def test_temperature_must_be_a_number(capsys):
    status, error = usage_error(capsys, "fit", "--temp", "abc")
    assert status == 2
    assert "invalid float value: 'abc'" in error


# KIT AND CORNER
def test_unparsed_corner_names_the_form_and_the_corners(capsys, tmp_path):
    status, error = run(capsys, "char", CASES / "cells_pair.txt", "--corner", "tt_025C", "--fit", tmp_path, "-o", tmp_path)
    assert status == 1
    assert len(error.splitlines()) == 1
    assert "corner 'tt_025C' does not parse" in error
    assert "such as tt_025C_1v80" in error
    assert "ss_n40C_1v60" in error and "ff_100C_1v95" in error
    assert "no device fit" not in error


def test_corner_without_liberty_is_refused_before_the_fit(capsys, tmp_path):
    status, error = run(capsys, "char", CASES / "cells_pair.txt", "--corner", "tt_099C_1v80", "--fit", tmp_path, "-o", tmp_path)
    assert status == 1
    assert "no Liberty for corner tt_099C_1v80" in error and "tt_025C_1v80" in error


def test_unknown_kit_lists_the_kits(capsys, tmp_path):
    status, error = run(capsys, "char", CASES / "cells_pair.txt", "--pdk", "nokit", "--fit", tmp_path, "-o", tmp_path)
    assert status == 1
    assert "unknown kit 'nokit', available: sky130A" in error


# CELL LIST
@pytest.mark.parametrize("command", ["fit", "char"])
def test_missing_cell_list_is_named(capsys, tmp_path, command):
    missing = tmp_path / "nofile.txt"
    if command == "fit":
        argv = ["fit", "--cells", missing, "--out", tmp_path]
    else:
        argv = ["char", missing, "--fit", tmp_path, "-o", tmp_path]
    status, error = run(capsys, *argv)
    assert status == 1
    assert len(error.splitlines()) == 1
    assert f"cell list {missing} does not exist" in error


@pytest.mark.parametrize("command", ["fit", "char"])
def test_cell_missing_from_the_kit_is_named(capsys, tmp_path, command):
    cells = CASES / "cells_unknown.txt"
    if command == "fit":
        argv = ["fit", "--cells", cells, "--out", tmp_path]
    else:
        argv = ["char", cells, "--fit", tmp_path, "-o", tmp_path]
    status, error = run(capsys, *argv)
    assert status == 1
    assert len(error.splitlines()) == 1
    assert "sky130_fd_sc_hd__nocell_1" in error
    assert "sky130_fd_sc_hd.spice" in error


@pytest.mark.parametrize("name", ["folder", "cells_latin1.txt"])
def test_unreadable_cell_list_is_named(capsys, tmp_path, name):
    cells = tmp_path if name == "folder" else CASES / name
    status, error = run(capsys, "char", cells, "--fit", tmp_path, "-o", tmp_path)
    assert status == 1
    assert len(error.splitlines()) == 1
    assert f"cell list {cells}" in error
