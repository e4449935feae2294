import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from impel import char, cli, files, ngspice

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
CELLS = CASES / "cells_pair.txt"
INV_8 = "sky130_fd_sc_hd__inv_8"

# Polls are counted, with a fixed pause between them.
PAUSE = 0.05  # s
START_POLLS = 600  # for the run to get busy
END_POLLS = 100  # for the command to exit after the signal, and then for every process of the run to be gone


def poll(count, condition):
    for _ in range(count):
        if condition():
            return True
        time.sleep(PAUSE)
    return False


# PROCESSES OF A RUN
def run_processes(session, folder):
    """Live processes in the run's session or working under its folder, by pid and name; a zombie has ended."""
    found = {}
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            stat = (entry / "stat").read_text()
            name = stat[stat.index("(") + 1:stat.rindex(")")]
            state, _, _, owner = stat[stat.rindex(")") + 2:].split()[:4]
        except (OSError, ValueError):
            continue  # ended while read
        if state in ("Z", "X"):
            continue
        try:
            inside = Path(os.readlink(entry / "cwd")).is_relative_to(folder)
        except OSError:
            inside = False
        if int(owner) == session or inside:
            found[int(entry.name)] = name
    return found


def start(tmp_path, arguments, script=()):
    """impel in its own session, with two workers and its own build folder."""
    environment = dict(os.environ, IMPEL_BUILD=str(tmp_path / "build"), IMPEL_JOBS="2")
    command = [sys.executable, *script] if script else [sys.executable, "-m", "impel.cli"]
    with open(tmp_path / "stdout", "w") as stdout, open(tmp_path / "stderr", "w") as stderr:
        return subprocess.Popen(command + [str(argument) for argument in arguments], cwd=ROOT, env=environment,
                                stdout=stdout, stderr=stderr, start_new_session=True)


def finish(process, tmp_path):
    """Kill whatever of the run is left, so that a failed test leaves nothing behind either."""
    left = list(run_processes(process.pid, tmp_path))
    if process.poll() is None:
        left.append(process.pid)
    for pid in left:
        try:
            os.kill(pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
    process.wait()


def interrupt(tmp_path, arguments, busy, number, script=()):
    """Start a run, send the signal once busy(names) holds, and return the exit status and the lines on stderr."""
    process = start(tmp_path, arguments, script)

    def names():
        return sorted(run_processes(process.pid, tmp_path).values())

    try:
        assert poll(START_POLLS, lambda: process.poll() is not None or busy(names())), "the run never got busy"
        assert process.poll() is None, f"the run ended before the signal: {(tmp_path / 'stderr').read_text()}"
        if number == signal.SIGINT:
            os.killpg(process.pid, signal.SIGINT)
        else:
            os.kill(process.pid, signal.SIGTERM)
        assert poll(END_POLLS, lambda: process.poll() is not None), "the command runs on after the signal"
        assert poll(END_POLLS, lambda: not names()), f"left running: {names()}"
    finally:
        finish(process, tmp_path)
    return process.returncode, (tmp_path / "stderr").read_text().splitlines()


def files_under(folder):
    return sorted(path for path in Path(folder).rglob("*") if path.is_file()) if Path(folder).exists() else []


def workers_busy(count):
    return lambda names: sum(name.startswith("python") for name in names) > count


def ngspice_busy(count):
    return lambda names: names.count("ngspice") >= count


SIGNALS = [pytest.param(signal.SIGINT, id="SIGINT-to-the-group"), pytest.param(signal.SIGTERM, id="SIGTERM-to-main")]


def said(command, number):
    return [f"impel {command}: interrupted by {signal.Signals(number).name}, no output is left half-written"]


# INTERRUPTS
@pytest.mark.parametrize("number", SIGNALS)
def test_char_stops_every_worker(tmp_path, fit_folder, number):
    status, errors = interrupt(tmp_path, ["char", CELLS, "--only", "nand4_1", "-o", tmp_path / "lib",
                                          "--fit", fit_folder], workers_busy(2), number)
    assert status == 128 + number
    assert errors == said("char", number)
    assert files_under(tmp_path / "lib") == []


@pytest.fixture(scope="module")
def inv_8_library(tmp_path_factory, fit_folder):
    """A real impel char of inv_8 with two workers, and what it printed."""
    folder = tmp_path_factory.mktemp("inv_8")
    environment = dict(os.environ, IMPEL_BUILD=str(folder / "build"), IMPEL_JOBS="2")
    result = subprocess.run([sys.executable, "-m", "impel.cli", "char", str(CELLS), "--only", "inv_8",
                             "-o", str(folder / "lib"), "--fit", str(fit_folder)],
                            cwd=ROOT, env=environment, capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
    return folder / "lib", result.stdout.splitlines()


@pytest.mark.ngspice
@pytest.mark.parametrize("number", SIGNALS)
def test_verify_stops_every_worker_and_ngspice(tmp_path, fit_folder, inv_8_library, number):
    library, _ = inv_8_library
    status, errors = interrupt(tmp_path, [5, "verify", "inv_8", "--spice", "--lib-dir", library, "--fit", fit_folder,
                                          "--json", tmp_path / "verify.json"],
                               lambda names: ngspice_busy(2)(names) and workers_busy(2)(names), number,
                               script=[CASES / "small_sessions.py"])
    assert status == 128 + number
    assert errors == said("verify", number)
    assert not (tmp_path / "verify.json").exists()


@pytest.mark.ngspice
@pytest.mark.parametrize("number", SIGNALS)
def test_fit_stops_its_own_ngspice(tmp_path, number):
    # an empty build folder, so that the fit simulates instead of reading the cache
    status, errors = interrupt(tmp_path, ["fit", "--cells", CELLS, "--out", tmp_path / "fit"], ngspice_busy(1), number)
    assert status == 128 + number
    assert errors == said("fit", number)
    assert files_under(tmp_path / "fit") == []


@pytest.mark.ngspice
@pytest.mark.parametrize("number", SIGNALS)
def test_study_stops_its_own_ngspice(tmp_path, fit_folder, number):
    status, errors = interrupt(tmp_path, ["study", "stack", "--fit", fit_folder, "-o", tmp_path / "stack.md"],
                               ngspice_busy(1), number)
    assert status == 128 + number
    assert errors == said("study", number)
    assert not (tmp_path / "stack.md").exists()


def handlers():
    return signal.getsignal(signal.SIGINT), signal.getsignal(signal.SIGTERM)


@pytest.mark.parametrize("number", SIGNALS)
def test_signal_during_a_command_exits_with_its_number(monkeypatch, capsys, number):
    monkeypatch.setattr(char, "run_char", lambda **arguments: os.kill(os.getpid(), number))
    before = handlers()
    assert cli.main(["char", str(CELLS)]) == 128 + number
    assert capsys.readouterr().err.splitlines() == said("char", number)
    assert handlers() == before


def test_main_gives_back_the_signal_handlers(tmp_path, capsys):
    before = handlers()
    assert cli.main(["char", str(tmp_path / "none.txt"), "-o", str(tmp_path / "lib")]) == 1
    assert handlers() == before


# PROGRESS
LINE = re.compile(r"^impel (\w+): (\d+) of (\d+) done: (.+) \((\d+) s\)$")


def progress(lines, command):
    found = [LINE.match(line) for line in lines]
    return [(int(match[2]), int(match[3]), match[4]) for match in found if match and match[1] == command]


def test_char_counts_every_pin_and_leakage(inv_8_library):
    _, lines = inv_8_library
    found = progress(lines, "char")
    assert [(done, total) for done, total, _ in found] == [(1, 2), (2, 2)]
    assert sorted(label for _, _, label in found) == [f"{INV_8} A", f"{INV_8} leakage"]


@pytest.mark.ngspice
def test_verify_counts_every_session(tmp_path, fit_folder, inv_8_library):
    library, _ = inv_8_library
    environment = dict(os.environ, IMPEL_BUILD=str(tmp_path / "build"), IMPEL_JOBS="2")
    result = subprocess.run([sys.executable, str(CASES / "small_sessions.py"), "20", "verify", "inv_8", "--spice",
                             "--lib-dir", str(library), "--fit", str(fit_folder), "--json", str(tmp_path / "verify.json")],
                            cwd=ROOT, env=environment, capture_output=True, text=True, check=False)
    assert result.returncode in (0, 1), result.stderr
    found = progress(result.stdout.splitlines(), "verify")
    assert [(done, total) for done, total, _ in found] == [(1, 2), (2, 2)]
    assert sorted(label for _, _, label in found) == ["27 transients in transient-verify-inv_8-1",
                                                      "28 transients in transient-verify-inv_8-0"]


def test_progress_counts_in_a_pool(capsys):
    results = ngspice.run_many(abs, [-3, 1, -2], count=2, progress=ngspice.progress_lines("impel test", ["a", "b", "c"]))
    assert results == [3, 1, 2]
    found = progress(capsys.readouterr().out.splitlines(), "test")
    assert [(done, total) for done, total, _ in found] == [(1, 3), (2, 3), (3, 3)]
    assert sorted(label for _, _, label in found) == ["a", "b", "c"]


def test_progress_counts_without_a_pool(capsys):
    calls = []
    assert ngspice.run_many(abs, [-3, 1], count=1, progress=lambda done, index: calls.append((done, index))) == [3, 1]
    assert calls == [(1, 0), (2, 1)]


@pytest.mark.parametrize("jobs", [["x", "y"], ["y", "x"]])
def test_first_failed_job_of_the_list_is_raised(jobs):
    with pytest.raises(ValueError, match=f"'{jobs[0]}'"):
        ngspice.run_many(int, ["1", *jobs], count=2)


def test_garbled_job_count_fails(monkeypatch):
    monkeypatch.setenv("IMPEL_JOBS", "two")
    with pytest.raises(ValueError, match="IMPEL_JOBS"):
        ngspice.run_many(abs, [-1, 2])


# ATOMIC WRITES
def test_interrupted_write_keeps_the_old_file_and_no_partial(tmp_path, monkeypatch):
    target = tmp_path / "char.json"
    target.write_text("old\n")

    def interrupted(source, destination):
        raise cli.Interrupted(signal.SIGTERM)

    monkeypatch.setattr(files.os, "replace", interrupted)
    with pytest.raises(cli.Interrupted):
        files.write_json(target, {"new": 1})
    assert target.read_text() == "old\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["char.json"]
