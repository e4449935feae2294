from pathlib import Path

import pytest

from impel.kit import KitError
from impel.ngspice import NgspiceError, check_log, parse_values, read_wrdata
from impel.verify.measure import CrossingError, crossing
from impel.verify.transient import (
    Thresholds,
    TransientError,
    check_points,
    cut_subcircuit,
    cell_netlist,
    instance_nodes,
    measure_arc,
    point_measurement,
    session_deck,
    shipped_thresholds,
    stimulus,
)

CASES = Path(__file__).parent / "cases"
HD = {
    "input_threshold_pct_rise": 50.0,
    "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0,
    "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0,
    "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_rise": 80.0,
    "slew_upper_threshold_pct_fall": 80.0,
    "slew_derate_from_library": 1.0,
}
HD_THRESHOLDS = Thresholds.from_header(HD)
INV_8 = "sky130_fd_sc_hd__inv_8"
NAND4_1 = "sky130_fd_sc_hd__nand4_1"


def header(**changes):
    return {**HD, **changes}


# THRESHOLDS
def test_full_swing_hd():
    assert HD_THRESHOLDS.full_swing(1.5, "rise") == pytest.approx(2.5)
    assert HD_THRESHOLDS.written_transition(0.1) == pytest.approx(0.1)


def test_full_swing_with_derate():
    thresholds = Thresholds.from_header(header(slew_derate_from_library=0.75))
    assert thresholds.full_swing(0.6, "fall") == pytest.approx(0.75)
    assert thresholds.written_transition(0.75) == pytest.approx(1.0)


def test_thresholds_of_shipped_header():
    assert shipped_thresholds("tt_025C_1v80") == HD_THRESHOLDS


def test_missing_threshold_fails():
    partial = dict(HD)
    del partial["slew_derate_from_library"]
    with pytest.raises(TransientError, match="slew_derate_from_library"):
        Thresholds.from_header(partial)


def test_garbled_threshold_fails():
    with pytest.raises(TransientError, match="slew_upper_threshold_pct_fall"):
        Thresholds.from_header(header(slew_upper_threshold_pct_fall="eighty"))


def test_threshold_limits():
    Thresholds.from_header(header(slew_lower_threshold_pct_rise=79.999))
    Thresholds.from_header(header(slew_upper_threshold_pct_fall=100.0))
    for changes in ({"slew_lower_threshold_pct_rise": 80.0}, {"slew_upper_threshold_pct_fall": 100.001},
                    {"slew_lower_threshold_pct_fall": -0.001}, {"input_threshold_pct_rise": 0.0},
                    {"output_threshold_pct_fall": 100.0}, {"slew_derate_from_library": 0.0}):
        with pytest.raises(TransientError):
            Thresholds.from_header(header(**changes))


# NETLIST
def test_cut_subcircuit_with_continuation():
    path = CASES / "transient-cells.spice"
    netlist = cut_subcircuit(path.read_text(), "sky130_fd_sc_hd__inv_1", path)
    assert netlist.ports == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert netlist.text.startswith(".subckt sky130_fd_sc_hd__inv_1 ")
    assert netlist.text.rstrip().endswith(".ends")
    assert "inv_16" not in netlist.text


def test_missing_subcircuit_fails():
    path = CASES / "transient-cells.spice"
    with pytest.raises(KitError, match="inv_2"):
        cut_subcircuit(path.read_text(), "sky130_fd_sc_hd__inv_2", path)


def test_unknown_kit_and_variant_fail():
    with pytest.raises(KitError, match="sky130A"):
        cell_netlist(INV_8, kit_name="nokit")
    with pytest.raises(TransientError, match="plain"):
        cell_netlist(INV_8, variant="layout")


def test_instance_nodes_of_nand4():
    netlist = cell_netlist(NAND4_1)
    assert instance_nodes(netlist, "D", {"A": 1, "B": 1, "C": 0}) == ["in_a", "in_b", "in_c", "in_d", "0", "0", "vdd", "vdd",
                                                                       "out"]


def test_instance_nodes_refuse_bad_sides():
    netlist = cell_netlist(NAND4_1)
    for pin, side in (("D", {"A": 1, "B": 1}), ("D", {"A": 1, "B": 1, "C": 2}), ("D", {"A": 1, "B": 1, "C": 1, "D": 1}),
                      ("E", {"A": 1, "B": 1, "C": 1}), ("D", {"A": 1, "B": 1, "C": 1, "VPWR": 1})):
        with pytest.raises(TransientError):
            instance_nodes(netlist, pin, side)


def test_points_checked():
    assert check_points([(1e-6, 0.0)], None) == [(1e-6, 0.0)]
    for points, ends in (([(0.0, 0.1)], None), ([(0.1, -1e-9)], None), ([(0.1,)], None), ([], None),
                         ([(0.1, 0.1)], [0.2, 0.3]), ([(0.1, 0.1)], [0.0])):
        with pytest.raises(TransientError):
            check_points(points, ends)


def test_bad_edges_fail():
    with pytest.raises(TransientError):
        measure_arc(INV_8, "A", {}, "up", [(0.1, 0.01)], thresholds=HD)
    with pytest.raises(TransientError):
        measure_arc(INV_8, "A", {}, "rise", [(0.1, 0.01)], thresholds=HD, output_edge="high")


# DECK
def test_deck_ramp_and_window():
    netlist = cell_netlist(INV_8)
    points = [stimulus("A", {}, "rise", 0.6, 0.01, predicted_end=0.3), stimulus("A", {}, "rise", 0.06, 0.5, predicted_end=2.0)]
    deck = session_deck(netlist, points, "tt_025C_1v80", HD_THRESHOLDS, "sky130A", divisions=10)
    assert deck.startswith("* IMPEL transients of sky130_fd_sc_hd__inv_8, 2 points\n")
    assert "sky130.lib.spice\" tt\n" in deck
    corners = [line for line in deck.splitlines() if line.startswith("+ {tin*")]
    assert len(corners) == 11
    assert corners[3] == "+ {tin*3/10} {in_a_start+(in_a_end-in_a_start)*3/10}"
    assert "alterparam tin=1e-09" in deck and "alterparam tin=1e-10" in deck
    assert "alterparam cload=1e-14" in deck and "alterparam cload=5e-13" in deck
    assert deck.count("alterparam in_a_start=0\n") == 2 and deck.count("alterparam in_a_end=1.8\n") == 2
    assert deck.count("\nreset\n") == 2
    stops = [float(line.split("=")[1]) for line in deck.splitlines() if line.startswith("let stop =")]
    assert stops == pytest.approx([2e-9, 4e-9])
    assert "_estimate" not in deck


def test_deck_holds_side_inputs_and_measures_the_switching_pin():
    netlist = cell_netlist(NAND4_1)
    points = [stimulus("D", {"A": 1, "B": 1, "C": 1}, "rise", 0.1, 0.01, predicted_end=0.3),
              stimulus("A", {"B": 1, "C": 1, "D": 1}, "fall", 0.1, 0.01, predicted_end=0.3)]
    deck = session_deck(netlist, points, "tt_025C_1v80", HD_THRESHOLDS, "sky130A", divisions=4)
    first, second = deck.split("* POINT 1")
    assert "alterparam in_a_start=1.8\nalterparam in_a_end=1.8" in first
    assert "alterparam in_d_start=0\nalterparam in_d_end=1.8" in first
    assert "meas tran p0_input when v(in_d)=0.9 rise=1" in first
    assert "alterparam in_a_start=1.8\nalterparam in_a_end=0" in second
    assert "meas tran p1_input when v(in_a)=0.9 fall=1" in second
    assert "meas tran p1_output when v(out)=0.9 rise=1" in second


def test_deck_refuses_points_that_drive_other_ports():
    netlist = cell_netlist(NAND4_1)
    points = [stimulus("D", {"A": 1, "B": 1, "C": 1}, "rise", 0.1, 0.01), stimulus("D", {"A": 1, "B": 1}, "rise", 0.1, 0.01)]
    with pytest.raises(TransientError):
        session_deck(netlist, points, "tt_025C_1v80", HD_THRESHOLDS, "sky130A")


def test_deck_estimates_window_without_prediction():
    netlist = cell_netlist(INV_8)
    deck = session_deck(netlist, [stimulus("A", {}, "fall", 0.6, 0.01)], "tt_025C_1v80", HD_THRESHOLDS, "sky130A")
    assert "meas tran p0_estimate when v(out)=1.44 rise=1" in deck
    assert "if v(out)[length(v(out))-1] < 1.44" in deck


# POINT CHECKS
FALL = {"p0_input": 1.25e-9, "p0_output": 1.16e-9, "p0_lower": 1.21e-9, "p0_upper": 1.10e-9, "p0_start": 1.8,
        "p0_end": 0.002, "p0_window": 5e-9}


def measured(values, edge="fall", thresholds=HD_THRESHOLDS):
    return point_measurement(values, 0, 1.5, 0.0005, edge, 1.8, thresholds, "run.log")


def test_falling_point():
    result = measured(FALL)
    assert result.delay == pytest.approx(-0.09)
    assert result.transition == pytest.approx(0.11)


def test_rising_point_with_derate():
    values = {**FALL, "p0_lower": 1.10e-9, "p0_upper": 1.21e-9, "p0_start": 0.002, "p0_end": 1.79}
    thresholds = Thresholds.from_header(header(slew_derate_from_library=0.5))
    assert measured(values, "rise", thresholds).transition == pytest.approx(0.22)


def test_crossing_outside_window_fails():
    measured({**FALL, "p0_lower": 5e-9})
    for changes in ({"p0_lower": 5.000001e-9}, {"p0_upper": -1e-15}, {"p0_input": 5.1e-9}):
        with pytest.raises(NgspiceError, match="outside the window"):
            measured({**FALL, **changes})


def test_output_in_wrong_direction_fails():
    for changes in ({"p0_start": 1.43}, {"p0_end": 0.37}, {"p0_start": 0.0, "p0_end": 1.8}):
        with pytest.raises(NgspiceError, match="does not fall"):
            measured({**FALL, **changes})


def test_crossings_out_of_order_fail():
    with pytest.raises(NgspiceError, match="out of order"):
        measured({**FALL, "p0_output": 1.22e-9})


# LOGS
def test_failed_measure_log_fails():
    path = CASES / "transient-failed-measure.log"
    with pytest.raises(NgspiceError, match="transient-failed-measure.log"):
        check_log(path.read_text(), path)


def test_missing_value_fails():
    path = CASES / "transient-missing-value.log"
    text = path.read_text()
    check_log(text, path)
    with pytest.raises(NgspiceError, match="p0_lower"):
        parse_values(text, ["p0_input", "p0_lower"], path)


# CROSSINGS
def test_crossing_interpolates_both_edges():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 0.5, 0.0, 1.0]
    assert crossing(times, values, 0.25, "rise") == pytest.approx(0.25)
    assert crossing(times, values, 0.25, "rise", occurrence=2) == pytest.approx(3.25)
    assert crossing(times, values, 0.25, "fall") == pytest.approx(2.5)


def test_missing_or_garbled_crossing_fails():
    with pytest.raises(CrossingError):
        crossing([0.0, 1.0], [0.0, 0.24], 0.25, "rise")
    with pytest.raises(CrossingError):
        crossing([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0], 0.25, "rise")
    with pytest.raises(CrossingError):
        crossing([0.0, 2.0, 1.0], [0.0, 0.5, 1.0], 0.25, "rise")


# NGSPICE RUNS
@pytest.mark.ngspice
def test_step_halving_and_hand_check():
    point = [(1.5, 0.0005)]
    plain = measure_arc(INV_8, "A", {}, "rise", point, thresholds=HD, tag="test-halving-200", waveform=True)[0]
    halved = measure_arc(INV_8, "A", {}, "rise", point, thresholds=HD, tag="test-halving-400", divisions=400)[0]
    assert plain.delay < 0.0
    assert abs(halved.delay - plain.delay) < 0.002 * abs(plain.delay)

    wave = read_wrdata(plain.log.parent / "p0_wave.txt")
    time, input_voltage, output_voltage = wave[:, 0], wave[:, 1], wave[:, 2]
    delay = crossing(time, output_voltage, 0.9, "fall") - crossing(time, input_voltage, 0.9, "rise")
    transition = crossing(time, output_voltage, 0.36, "fall") - crossing(time, output_voltage, 1.44, "fall")
    assert abs(delay * 1e9 - plain.delay) < 5e-5
    assert abs(transition * 1e9 - plain.transition) < 5e-5


@pytest.mark.ngspice
def test_output_that_never_crosses_fails():
    with pytest.raises(NgspiceError, match="run.log"):
        measure_arc(NAND4_1, "D", {"A": 0, "B": 0, "C": 0}, "rise", [(0.1, 0.001)], thresholds=HD, tag="test-stuck",
                    cache=False)


@pytest.mark.ngspice
def test_output_in_the_wrong_direction_fails():
    with pytest.raises(NgspiceError, match="run.log"):
        measure_arc(INV_8, "A", {}, "fall", [(0.1, 0.001)], thresholds=HD, tag="test-direction", output_edge="fall",
                    cache=False)


@pytest.mark.ngspice
def test_short_window_is_doubled_once():
    points = [(0.01, 1.03547), (0.01, 1.03547)]
    short, long = measure_arc(INV_8, "A", {}, "rise", points, thresholds=HD, tag="test-doubled", predicted_end=[0.3, 1.0])
    windows = parse_values(short.log.read_text(), ["p0_window", "p1_window"], short.log)
    assert windows["p0_window"] == pytest.approx(1.2e-9, rel=1e-4)
    assert windows["p1_window"] == pytest.approx(2.0e-9, rel=1e-4)
    assert short.delay == pytest.approx(long.delay, rel=0.002)


@pytest.mark.ngspice
def test_window_still_short_after_doubling_fails():
    with pytest.raises(NgspiceError, match="run.log"):
        measure_arc(INV_8, "A", {}, "rise", [(0.01, 1.03547)], thresholds=HD, tag="test-short", predicted_end=[0.01],
                    cache=False)


# TRANSIENT TIME OF A SESSION
def test_transient_time_is_summed_from_every_analysis(tmp_path):
    from impel.verify.transient import transient_seconds

    log = tmp_path / "run.log"
    log.write_text("Transient analysis time = 0.25\nother line\nTransient analysis time = 0.5\n"
                   "Transient analysis time = 0.125\n")
    assert transient_seconds(log, 2) == pytest.approx(0.875)
    assert transient_seconds(log, 3) == pytest.approx(0.875)


@pytest.mark.parametrize("text", ["Transient analysis time = 0.25\n", "Transient analysis time = 0.25\nTransient analysis time = 1e\n", ""])
def test_missing_or_garbled_transient_time_fails(tmp_path, text):
    from impel.ngspice import NgspiceError
    from impel.verify.transient import transient_seconds

    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(NgspiceError):
        transient_seconds(log, 2)
