import argparse
import re
from pathlib import Path

import pytest

from impel import cli, ngspice
from impel import kit as kits
from impel.cell.extract import ExtractError, check_log, check_netlist, extract_cell, sort_capacitors
from impel.cell.netlist import read_kit_cell, read_spice
from impel.cell.network import EDGES, Leaf, Series, analyse
from impel.device import capmatrix

CASES = Path(__file__).parent / "cases"
NAND4 = "sky130_fd_sc_hd__nand4_1"
A221OI = "sky130_fd_sc_hd__a221oi_1"
EXTRACTED = CASES / "sky130_fd_sc_hd__nand4_1_magic.spice"


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """Both cells extracted once by Magic, with the run folders outside the worktree's build."""
    folder = tmp_path_factory.mktemp("extract")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(ngspice, "BUILD", folder / "build")
        return {cell: extract_cell(cell, folder / "extracted") for cell in (NAND4, A221OI)}


@pytest.fixture
def isolated(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "BUILD", tmp_path / "build")
    return tmp_path


# COMMITTED EXTRACTION
def test_case_names_its_generator():
    first = EXTRACTED.read_text().splitlines()[0]
    assert first == ("* Made by impel extract from extract/extract.tcl with Magic 8.3.629, "
                     "capacitors sorted by their nodes")


def test_case_is_what_magic_makes_now(extracted):
    assert extracted[NAND4].path.read_bytes() == EXTRACTED.read_bytes()


def test_ports_devices_and_geometry():
    subckt = read_spice(EXTRACTED, NAND4)
    kit_cell = read_kit_cell(NAND4)
    assert subckt.ports == kit_cell.ports == ["A", "B", "C", "D", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert len(subckt.transistors) == 8
    assert sorted(device.geometry for device in subckt.transistors) == sorted(device.geometry for device in kit_cell.transistors)

    device = subckt.transistors[7]
    assert (device.name, device.drain, device.gate, device.source, device.bulk) == ("X7", "a_109_47", "D", "VGND", "VNB")
    assert (device.ad, device.as_, device.pd, device.ps) == (0.08775, 0.169, 0.92, 1.82)
    assert (device.w, device.l) == (0.65, 0.15)
    assert all(min(device.ad, device.as_, device.pd, device.ps) > 0 for device in subckt.transistors)


def test_capacitors_including_the_zero_ones():
    subckt = read_spice(EXTRACTED, NAND4)
    assert len(subckt.capacitors) == 47
    assert [capacitor.name for capacitor in subckt.capacitors] == [f"C{number}" for number in range(47)]
    assert sum(1 for capacitor in subckt.capacitors if capacitor.farads == 0.0) == 6
    assert subckt.capacitors[35] == ("C35", "VPWR", "Y", pytest.approx(3.6291e-16, rel=1e-9))
    assert subckt.capacitors[28] == ("C28", "VGND", "VNB", pytest.approx(3.1793e-16, rel=1e-9))


def test_hash_rule_names_devices_and_capacitors_alike():
    text = EXTRACTED.read_text()
    assert "X3 a_193_47# C a_109_47# VNB" in text
    assert "C13 B a_193_47# 0.00877f" in text

    subckt = read_spice(EXTRACTED, NAND4)
    nodes = {node for device in subckt.transistors for node in device.terminals.values()}
    nodes |= {node for capacitor in subckt.capacitors for node in (capacitor.node_a, capacitor.node_b)}
    assert "a_193_47" in nodes
    assert not any(node.endswith("#") for node in nodes)

    device = subckt.transistors[3]
    capacitor = subckt.capacitors[13]
    assert capacitor.node_b == device.drain == "a_193_47"
    assert subckt.transistors[5].source == device.drain


# NETWORK
def _shape(element):
    if isinstance(element, Leaf):
        return ("leaf", element.pin, element.polarity, element.width, element.length, element.top, element.bottom)
    kind = "series" if isinstance(element, Series) else "parallel"
    return (kind, element.top, element.bottom, tuple(_shape(child) for child in element.children))


@pytest.mark.parametrize("cell", [NAND4, A221OI])
def test_extracted_network_matches_the_kit(extracted, cell):
    plain = analyse(read_kit_cell(cell))
    magic = analyse(read_spice(extracted[cell].path, cell))
    assert magic.function == plain.function
    assert magic.inputs == plain.inputs
    assert _shape(magic.pulldown) == _shape(plain.pulldown)
    assert _shape(magic.pullup) == _shape(plain.pullup)
    for network in ("pulldown", "pullup"):
        assert sorted(magic.internal_nodes(network)) == sorted(plain.internal_nodes(network))
    for pin in plain.inputs:
        for vector in plain.vectors(pin):
            for edge in EDGES:
                assert magic.position(pin, vector.side, edge) == plain.position(pin, vector.side, edge)


def test_a221oi_1_counts(extracted):
    result = extracted[A221OI]
    subckt = read_spice(result.path, A221OI)
    assert (result.transistors, result.capacitors) == (10, 70)
    assert subckt.ports == read_kit_cell(A221OI).ports
    assert result.log.is_file() and result.magic == "8.3.629"


# LOG CHECK
def _log(extracted):
    return extracted[NAND4].log.read_text()


def test_clean_log_gives_the_version(extracted):
    assert check_log(_log(extracted), "magic.log", NAND4) == "8.3.629"


def test_open_file_limit_warning_is_accepted(extracted):
    lines = [line for line in _log(extracted).splitlines() if "RLIMIT_NOFILE" not in line]
    lines.insert(3, "WARNING: RLIMIT_NOFILE is above 1024 and Tcl_Version<9 this may cause runtime issues [rlim_cur=20000]")
    assert check_log("\n".join(lines), "magic.log", NAND4) == "8.3.629"
    lines.insert(4, "WARNING: RLIMIT_STACK is low")
    with pytest.raises(ExtractError, match="line 5: WARNING: RLIMIT_STACK is low"):
        check_log("\n".join(lines), "magic.log", NAND4)


@pytest.mark.parametrize("line", [
    'Error parsing "extract.tcl": invalid command name "ext2spice_all"',
    "Cell sky130_fd_sc_hd__nokit_1 couldn't be read",
    "Creating new cell",
    "Warning:  There is nothing here to extract.",
    "extract: Total of 2 fatal errors.",
])
def test_fault_line_fails(extracted, line):
    lines = _log(extracted).splitlines()
    lines.insert(22, line)
    with pytest.raises(ExtractError, match=rf"{NAND4}: Magic reports a fault in magic.log line 23: {re.escape(line.strip())}"):
        check_log("\n".join(lines), "magic.log", NAND4)


@pytest.mark.parametrize("dropped, message", [
    ("exttospice finished.", "does not end ext2spice"),
    ("Magic 8.3 revision 629", "no Magic banner"),
])
def test_log_without_its_sections_fails(extracted, dropped, message):
    text = "\n".join(line for line in _log(extracted).splitlines() if not line.startswith(dropped))
    with pytest.raises(ExtractError, match=message):
        check_log(text, "magic.log", NAND4)


def test_empty_log_fails():
    with pytest.raises(ExtractError, match="no Magic banner"):
        check_log("", "magic.log", NAND4)


# NETLIST CHECK
def _variant(tmp_path, old, new, count=1):
    text = EXTRACTED.read_text()
    assert text.count(old) == count, old
    path = tmp_path / "variant.spice"
    path.write_text(text.replace(old, new))
    return path


def test_committed_case_passes_the_check():
    assert len(check_netlist(EXTRACTED, read_kit_cell(NAND4), "magic.log").transistors) == 8


def test_missing_output_fails(tmp_path):
    with pytest.raises(ExtractError, match=rf"{NAND4}: Magic wrote no netlist .*absent.spice, see magic.log"):
        check_netlist(tmp_path / "absent.spice", read_kit_cell(NAND4), "magic.log")


def test_empty_output_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("")
    with pytest.raises(ExtractError, match="wrote no netlist"):
        check_netlist(path, read_kit_cell(NAND4), "magic.log")


@pytest.mark.parametrize("old, new, message", [
    ("w=0.65 l=0.15\nC0", "w=0.6x5 l=0.15\nC0", "0.6x5"),
    (".ends", "", "no .ends"),
    (f".subckt {NAND4} A B C D", f".subckt {NAND4} B A C D", "ports B A C D VGND VNB VPB VPWR Y differ"),
    ("X7 a_109_47# D VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15\n", "",
     "7 extracted transistors where the kit has 8"),
    ("ps=1.82 w=0.65 l=0.15", "ps=1.82 w=0.42 l=0.15", r"extracted only sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"),
    ("X7 a_109_47# D VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775", "X7 a_109_47# D VGND VNB sky130_fd_pr__nfet_01v8 ad=0",
     "device X7 has no ad"),
    ("C12 B a_109_47# 0\n", "C12 B a_109_47# -0.00001f\n", "negative capacitors C12"),
])
def test_garbled_or_different_output_fails(tmp_path, old, new, message):
    path = _variant(tmp_path, old, new)
    with pytest.raises(ExtractError, match=message):
        check_netlist(path, read_kit_cell(NAND4), "magic.log")


def test_output_without_capacitors_fails(tmp_path):
    text = "".join(line for line in EXTRACTED.read_text().splitlines(keepends=True) if not line.startswith("C"))
    path = tmp_path / "bare.spice"
    path.write_text(text)
    with pytest.raises(ExtractError, match="has no capacitor"):
        check_netlist(path, read_kit_cell(NAND4), "magic.log")


# CAPACITOR ORDER
def _capacitor_block(order):
    lines = EXTRACTED.read_text().splitlines()
    rows = [index for index, line in enumerate(lines) if line.startswith("C")]
    entries = [lines[index].split(None, 1)[1] for index in rows]
    lines[rows[0]:rows[-1] + 1] = [f"C{number} {entries[index]}" for number, index in enumerate(order(len(entries)))]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("order", [
    lambda count: list(reversed(range(count))),
    lambda count: list(range(1, count, 2)) + list(range(0, count, 2)),
])
def test_capacitors_sorted_from_any_order(order):
    shuffled = _capacitor_block(order)
    assert shuffled != EXTRACTED.read_text()
    assert sort_capacitors(shuffled, NAND4, "magic.log") == EXTRACTED.read_text()


def test_capacitors_split_by_another_line_fail():
    text = EXTRACTED.read_text().replace("C20 C Y 0.05106f\n", "C20 C Y 0.05106f\nX8 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n")
    with pytest.raises(ExtractError, match="not one block"):
        sort_capacitors(text, NAND4, "magic.log")


# COMMAND
def test_stale_output_removed_when_magic_reports_an_error(isolated):
    output = isolated / "extracted"
    output.mkdir()
    (output / f"{NAND4}.spice").write_text(EXTRACTED.read_text())
    with pytest.raises(ExtractError) as raised:
        extract_cell("nand4_1", output, script=CASES / "extract_unknown_command.tcl")
    message = str(raised.value)
    assert "\n" not in message
    assert message.startswith(f"{NAND4}: Magic reports a fault in {output / NAND4}.log")
    assert 'invalid command name "ext2spice_all"' in message
    assert not (output / f"{NAND4}.spice").exists()


def test_netlist_under_another_name_fails(isolated):
    with pytest.raises(ExtractError, match=rf"{NAND4}: Magic wrote no netlist .*{NAND4}.spice, see .*{NAND4}.log"):
        extract_cell(NAND4, isolated / "extracted", script=CASES / "extract_other_name.tcl")


def test_missing_magic_fails(isolated, monkeypatch):
    monkeypatch.setenv("PATH", str(isolated))
    with pytest.raises(ExtractError, match="magic is not on PATH"):
        extract_cell(NAND4, isolated / "extracted")


def test_missing_script_fails(isolated):
    with pytest.raises(ExtractError, match="absent.tcl does not exist"):
        extract_cell(NAND4, isolated / "extracted", script=isolated / "absent.tcl")


# COMMAND LINE
def run(capsys, *argv):
    status = cli.main([str(word) for word in argv])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def test_help_names_every_argument_and_its_default(capsys):
    with pytest.raises(SystemExit) as raised:
        cli.main(["extract", "--help"])
    assert raised.value.code == 0
    text = " ".join(capsys.readouterr().out.split())
    commands = next(action for action in cli.build_parser()._actions if isinstance(action, argparse._SubParsersAction))
    for action in commands.choices["extract"]._actions:
        if isinstance(action, argparse._HelpAction):
            continue
        assert action.help, action.dest
        if action.option_strings:
            assert f"(default: {action.default})" in text, action.dest
    assert "PDK_ROOT" in text and "build/extracted" in text


def test_command_writes_the_netlist(capsys, isolated):
    status, out, error = run(capsys, "extract", "nand4_1", "-o", isolated / "extracted")
    assert (status, error) == (0, "")
    assert out == (f"impel extract: {isolated / 'extracted' / NAND4}.spice with 8 transistors and 47 capacitors "
                   f"(Magic 8.3.629), log {isolated / 'extracted' / NAND4}.log\n")


@pytest.mark.parametrize("argv, fragment", [
    (["extract", "sky130_fd_sc_hd__nokit_1"], "cell sky130_fd_sc_hd__nokit_1 is not in netlist"),
    (["extract", "nand4_1", "--pdk", "nokit"], "unknown kit 'nokit'"),
])
def test_wrong_cell_or_kit_fails_in_one_line(capsys, isolated, argv, fragment):
    status, out, error = run(capsys, *argv, "-o", isolated / "extracted")
    assert status == 1
    assert len(error.splitlines()) == 1
    assert error.startswith("impel extract: ") and fragment in error
    assert not (isolated / "extracted").exists()


def test_missing_pdk_root_fails_in_one_line(capsys, isolated, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    status, out, error = run(capsys, "extract", "nand4_1", "-o", isolated / "extracted")
    assert status == 1
    assert error == "impel extract: KitError: PDK_ROOT is not set\n"


def test_output_that_is_a_file_fails_in_one_line(capsys, isolated):
    file = isolated / "taken"
    file.write_text("")
    status, out, error = run(capsys, "extract", "nand4_1", "-o", file)
    assert status == 1
    assert error == f"impel extract: ExtractError: output folder {file} is a file\n"


def test_missing_cell_is_a_usage_error(capsys):
    with pytest.raises(SystemExit) as raised:
        cli.main(["extract"])
    assert raised.value.code == 2
    assert "the following arguments are required: cell" in capsys.readouterr().err


# JUNCTION BY HAND
# The nfet of nand4_1 at w=0.65 l=0.15 is bin nshort_model.40 of the subckt sky130_fd_pr__nfet_01v8 in
# libs.tech/combined/continuous/models_fet.spice (BSIM4, level 54). Its junction parameters:
#   cjs = {sw_nsd_pw_cj}, area capacitance in F/m^2; cjd is not given and takes cjs
#   cjsws = {K*sw_func_nsd_pw_cj}, sidewall capacitance in F/m; cjswd takes cjsws
#   cjswgs, the gate-edge capacitance in F/m; cjswgd takes cjswgs
#   tcj, tcjsw against tnom (degrees C) with tempmod = 0
#   permod = 1, so pd includes the gate edge and the sidewall takes pd - Weffcj, with Weffcj = w
#   (dwj not given, dwc = 0, xw = 0)
# sw_nsd_pw_cj is set in continuous/parameters_fet_tt.spice and sw_func_nsd_pw_cj in
# continuous/models_global.spice. The gate-edge term cjswgd * Weffcj does not depend on ad or pd,
# so it cancels in the difference with the device at ad = pd = 0.
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def _model_card(combined, subckt, w, l):
    text = (combined / "continuous" / "models_fet.spice").read_text()
    start = re.search(rf"^\.subckt\s+{subckt}\s", text, re.MULTILINE)
    assert start, subckt
    body = text[start.start():text.index(".ends", start.start())]
    cards = []
    for chunk in re.split(r"^\.model\s+", body, flags=re.MULTILINE)[1:]:
        values = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", re.sub(r"\n\+", " ", chunk)))
        lmin, lmax, wmin, wmax = (float(values[key]) for key in ("lmin", "lmax", "wmin", "wmax"))
        if lmin <= l * 1e-6 < lmax and wmin <= w * 1e-6 < wmax:
            cards.append((chunk.split()[0], values))
    assert len(cards) == 1, [name for name, _ in cards]
    return cards[0]


def _match(pattern, text):
    match = re.search(pattern, text, re.MULTILINE)
    assert match, pattern
    return float(match.group(1))


def _junction_parameters(kit, device):
    combined = kit.models.parent
    name, card = _model_card(combined, device.model, device.w, device.l)
    assert name == "nshort_model.40"
    assert (card["permod"], card["tempmod"], card["dwc"], card["xw"]) == ("1", "0", "0", "0")
    assert not {"cjd", "cjswd", "dwj"} & card.keys()
    assert card["cjs"] == "{sw_nsd_pw_cj}"

    # tt: MC_PR_SWITCH = 0 drops the Monte Carlo term and corner_factor multiplies 0.0
    area = _match(rf"^\.param\s+sw_nsd_pw_cj\s*=\s*\{{{NUMBER}\+corner_factor\*0\.0\}}",
                  (combined / "continuous" / "parameters_fet_tt.spice").read_text())
    ratio = area / _match(rf"sw_func_nsd_pw_cj\s*=\s*\{{sw_nsd_pw_cj/{NUMBER}\}}",
                          (combined / "continuous" / "models_global.spice").read_text())
    sidewall = _match(rf"^\{{{NUMBER}\*sw_func_nsd_pw_cj\}}$", card["cjsws"]) * ratio
    return dict(cj=area, cjsw=sidewall, tcj=float(card["tcj"]), tcjsw=float(card["tcjsw"]), tnom=float(card["tnom"]))


@pytest.mark.ngspice
def test_drain_junction_of_an_extracted_device_by_hand():
    kit = kits.kit()
    device = read_spice(EXTRACTED, NAND4).transistors[7]
    assert (device.name, device.model, device.w, device.ad, device.pd) == ("X7", "sky130_fd_pr__nfet_01v8", 0.65, 0.08775, 0.92)
    model, w, l, ad, as_, pd, ps = device.signature
    bare = (model, w, l, 0.0, as_, 0.0, ps)

    tables = capmatrix.measure([device.signature, bare], "tt_025C_1v80", "extracted-junction", str(kit.models), "tt", 25.0, 1.80)
    drain, bulk = capmatrix.TERMINALS.index("d"), capmatrix.TERMINALS.index("b")
    # channel off (Vgs = 0) and no drain-bulk bias (Vds = Vsb = 0)
    measured = [-tables[signature].matrix(0.0, 0.0, 0.0)[drain, bulk] for signature in (device.signature, bare)]
    junction = measured[0] - measured[1]

    values = _junction_parameters(kit, device)
    cj = values["cj"] * (1 + values["tcj"] * (25.0 - values["tnom"])) * 1e-12  # F/um^2
    cjsw = values["cjsw"] * (1 + values["tcjsw"] * (25.0 - values["tnom"])) * 1e-6  # F/um
    assert cj == pytest.approx(1.3447e-15, rel=1e-4)
    assert cjsw == pytest.approx(3.6734e-17, rel=1e-4)

    by_hand = cj * ad + cjsw * (pd - w)
    assert by_hand == pytest.approx(1.2791e-16, rel=1e-4)
    assert junction == pytest.approx(by_hand, rel=0.01)
    # the whole of pd on the sidewall would be 19 % high
    assert junction < 0.9 * (cj * ad + cjsw * pd)
