from pathlib import Path

import pytest

from impel import kit as kits
from impel.cell.netlist import NetlistError, Transistor, read_kit_cell, read_spice, spice_number

CASES = Path(__file__).parent / "cases"


# NUMBERS
@pytest.mark.parametrize(
    "text, value",
    [
        ("650000u", 0.65),
        ("1e+06u", 1.0),
        ("150000u", 0.15),
        ("0.65", 0.65),
        ("0", 0.0),
        ("0.0917f", 9.17e-17),
        ("0.2fF", 2e-16),
        ("1meg", 1e6),
        ("2.5k", 2500.0),
    ],
)
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["0.6x5", "abc", "1v", "", "1..2"])
def test_spice_number_garbled(text):
    with pytest.raises(ValueError):
        spice_number(text)


# KIT NETLIST
def test_kit_cell_ports_and_devices():
    subckt = read_kit_cell("nand4_1")
    assert subckt.name == "sky130_fd_sc_hd__nand4_1"
    assert subckt.ports == ["A", "B", "C", "D", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert len(subckt.transistors) == 8
    assert subckt.capacitors == []

    first = subckt.transistors[0]
    assert (first.name, first.drain, first.gate, first.source, first.bulk) == ("X0", "a_277_47", "A", "Y", "VNB")
    assert first.polarity == "n"
    assert first.w == 0.65 and first.l == 0.15
    assert (first.ad, first.as_, first.pd, first.ps) == (0, 0, 0, 0)
    assert first.signature == ("sky130_fd_pr__nfet_01v8", 0.65, 0.15, 0.0, 0.0, 0.0, 0.0)

    pfet = subckt.transistors[3]
    assert pfet.polarity == "p" and pfet.w == 1.0 and pfet.model == "sky130_fd_pr__pfet_01v8_hvt"


def test_kit_cell_text_and_digest():
    subckt = read_kit_cell("nand2_1")
    lines = subckt.text.splitlines()
    assert lines[0] == ".subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y"
    assert lines[-1] == ".ends"
    assert len(lines) == 6
    assert len(subckt.digest) == 64
    assert subckt.digest != read_kit_cell("nand4_1").digest


def test_missing_cell_names_cell_and_file():
    spice = kits.kit().spice
    with pytest.raises(NetlistError) as error:
        read_spice(spice, "sky130_fd_sc_hd__nand9_1")
    assert "sky130_fd_sc_hd__nand9_1" in str(error.value)
    assert str(spice) in str(error.value)


def test_missing_file():
    with pytest.raises(NetlistError, match="aoi_parallel"):
        read_spice(CASES / "absent.spice", "aoi_parallel")


def test_wrong_kit():
    with pytest.raises(kits.KitError, match="nokit"):
        read_kit_cell("inv_8", kit_name="nokit")


# MAGIC FORM
def test_magic_form_matches_kit_form():
    plain = read_spice(CASES / "aoi_parallel.spice", "aoi_parallel")
    magic = read_spice(CASES / "aoi_parallel_magic.spice", "aoi_parallel")
    assert plain.ports == magic.ports

    def connections(subckt):
        return [(device.drain, device.gate, device.source, device.bulk, device.w, device.l) for device in subckt.transistors]

    assert connections(plain) == connections(magic)
    assert "mid_a" in [device.source for device in plain.transistors]


def test_magic_form_geometry_and_continuation():
    magic = read_spice(CASES / "aoi_parallel_magic.spice", "aoi_parallel")
    joined = magic.transistors[1]
    assert (joined.ad, joined.pd, joined.as_, joined.ps) == (0.104, 0.97, 0.0878, 0.92)
    assert joined.signature == ("sky130_fd_pr__nfet_01v8", 0.65, 0.15, 0.104, 0.0878, 0.97, 0.92)
    assert len({device.signature for device in magic.transistors}) < len(magic.transistors)


def test_magic_form_capacitors():
    magic = read_spice(CASES / "aoi_parallel_magic.spice", "aoi_parallel")
    assert [capacitor.name for capacitor in magic.capacitors] == ["C0", "C1", "C2", "C3"]
    assert magic.capacitors[0] == ("C0", "Y", "VGND", pytest.approx(2.15e-16))
    assert magic.capacitors[3].farads == 0.0


def test_signature_rounding():
    device = Transistor("X0", "Y", "A", "VGND", "VNB", "sky130_fd_pr__nfet_01v8", 0.65000000004, 0.15)
    assert device.signature == ("sky130_fd_pr__nfet_01v8", 0.65, 0.15, 0.0, 0.0, 0.0, 0.0)
    assert Transistor("X1", "Y", "A", "VGND", "VNB", "sky130_fd_pr__nfet_01v8", 0.651, 0.15).signature[1] == 0.651


def test_polarity_of_other_model():
    device = Transistor("X0", "Y", "A", "VGND", "VNB", "sky130_fd_pr__res_generic_po", 0.65, 0.15)
    with pytest.raises(ValueError, match="res_generic_po"):
        device.polarity


# GARBLED INPUT
@pytest.mark.parametrize(
    "cell, line, fragment",
    [
        ("no_length", 5, "no l="),
        ("bad_number", 9, "0.6x5"),
        ("three_terminals", 14, "3 terminals"),
        ("resistor", 19, "neither an nfet nor a pfet"),
        ("unread_parameter", 24, "parameter nf"),
        ("two_fingers", 29, "multiplier m=2"),
        ("resistor_line", 35, "no such line"),
        ("bad_capacitor", 42, "capacitor"),
    ],
)
def test_garbled_line_names_cell_line_and_text(cell, line, fragment):
    path = CASES / "garbled.spice"
    text = path.read_text().splitlines()[line - 1]
    with pytest.raises(NetlistError) as error:
        read_spice(path, cell)
    message = str(error.value)
    assert message.startswith(f"{cell}: ")
    assert f"line {line}:" in message
    assert fragment in message
    assert message.endswith(text)


def test_cell_defined_twice():
    with pytest.raises(NetlistError, match="twice.*more than once"):
        read_spice(CASES / "garbled.spice", "twice")


def test_cell_without_ends():
    with pytest.raises(NetlistError, match="no_end.*no .ends"):
        read_spice(CASES / "garbled.spice", "no_end")


def test_other_scale_refused():
    with pytest.raises(NetlistError, match="scale 1e-9"):
        read_spice(CASES / "scale.spice", "nm_inverter")
