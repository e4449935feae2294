import json

import pytest

from impel import ngspice


def _deck(folder):
    (folder / "inner.spice").write_text("* inner\n.param inner = 1\n")
    (folder / "outer.spice").write_text("* outer\n.include inner.spice\n")
    return f"* key test\n.include {folder / 'outer.spice'}\n.end\n"


def test_key_follows_nested_include(tmp_path):
    deck = _deck(tmp_path)
    before = ngspice.deck_key(deck)
    (tmp_path / "inner.spice").write_text("* inner\n.param inner = 2\n")
    assert ngspice.deck_key(deck) != before


def test_key_ignores_time_stamp(tmp_path):
    deck = _deck(tmp_path)
    before = ngspice.deck_key(deck)
    (tmp_path / "inner.spice").touch()
    assert ngspice.deck_key(deck) == before


def test_included_files_in_order(tmp_path):
    deck = _deck(tmp_path)
    names = [path.name for path in ngspice.included_files(deck, ".")]
    assert names == ["outer.spice", "inner.spice"]


def test_missing_include_fails(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="does not exist"):
        ngspice.deck_key(f"* gone\n.include {tmp_path / 'gone.spice'}\n.end\n")


def test_failed_measurement_fails():
    log = "t1 = 1.0e-09\nError: measure  t2  when(WHEN) : out of interval\n meas tran t2 when v(b)=3 rise=1 failed!\n"
    with pytest.raises(ngspice.NgspiceError, match="run.log:2"):
        ngspice.check_log(log, "run.log")


def test_clean_log_passes():
    # a log with no fault line returns without raising, and one error line added to it fails
    clean = "Note: Compatibility modes selected: hs a\nt1 = 1.0e-09\n"
    assert ngspice.check_log(clean, "run.log") is None
    with pytest.raises(ngspice.NgspiceError, match="run.log:3"):
        ngspice.check_log(clean + "Error: no such vector t2\n", "run.log")


def test_missing_value_fails():
    with pytest.raises(ngspice.NgspiceError, match="no value for 'delay'"):
        ngspice.parse_values("slew = 1e-9\n", ["delay"], "run.log")


def test_last_value_is_taken():
    values = ngspice.parse_values("delay = 1e-9\ndelay = 2.5e-10\n", ["delay"], "run.log")
    assert values["delay"] == pytest.approx(2.5e-10)


@pytest.mark.ngspice
def test_damaged_cache_entry_runs_again(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "BUILD", tmp_path)
    deck = "* cache test\nV1 a 0 1.5\nR1 a 0 1k\n.control\nop\nlet current = -i(V1)\nprint current\n.endc\n.end\n"
    first = ngspice.cached_run(deck, "cache-test", expect=["current"])
    assert first.values["current"] == pytest.approx(1.5e-3)
    manifest = first.folder / "manifest.json"
    data = json.loads(manifest.read_text())
    data["files"]["missing.txt"] = "0" * 64
    manifest.write_text(json.dumps(data))
    second = ngspice.cached_run(deck, "cache-test", expect=["current"])
    assert second.values["current"] == pytest.approx(1.5e-3)
    assert "missing.txt" not in json.loads((second.folder / "manifest.json").read_text())["files"]
