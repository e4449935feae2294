import math

import pytest

from impel import cli
from impel import kit as kits
from impel.study import stack
from impel.study.stack import DEVICES, LENGTH, Row, Stack, StudyError

VDD = 1.8


def _current(law, width, vgs, vds, vsb):
    import numpy as np

    return float(law.current(np.array([vgs]), np.array([vds]), np.array([vsb]), w=width)[0])


def _bisect(function, low, high):
    for _ in range(200):
        middle = 0.5 * (low + high)
        if function(low) * function(middle) <= 0.0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


# THE BENCH BY HAND
def test_sixteen_stacks_with_their_devices():
    found = stack.stacks()
    assert len(found) == 16 and len({item.label for item in found}) == 16
    assert Stack("n", "parallel", 3).devices() == [("top", "out", "s0"), ("b1", "s0", "rail"), ("b2", "s0", "rail"),
                                                   ("b3", "s0", "rail")]
    assert Stack("p", "series", 3).devices() == [("top", "out", "s0"), ("b1", "s0", "s1"), ("b2", "s1", "s2"),
                                                 ("b3", "s2", "rail")]
    assert Stack("n", "series", 1).devices() == Stack("n", "parallel", 1).devices()


@pytest.mark.ngspice
@pytest.mark.parametrize("polarity", ["n", "p"])
def test_stack_of_two_by_hand(fitted, polarity):
    # equation 13 for one stack of two: the off top device's current, its source at V above its gate and
    # its body, equals the off bottom device's at Vds = V; for a pfet the same in magnitudes from Vdd
    name, width = DEVICES[polarity]
    law = fitted.device(name, width, LENGTH)

    def balance(rise):
        return _current(law, width, -rise, VDD - rise, rise) - _current(law, width, 0.0, rise, 0.0)

    rise = _bisect(balance, 1e-6, VDD / 2)
    node = stack.model_voltage(Stack(polarity, "series", 1), fitted, VDD)
    expected = rise if polarity == "n" else VDD - rise
    assert node == pytest.approx(expected, abs=1e-4)


@pytest.mark.ngspice
def test_ngspice_op_of_two_stacks():
    kit = kits.kit("sky130A")
    (node_n, vth_n), (node_p, vth_p) = stack.measure([Stack("n", "parallel", 1), Stack("p", "series", 2)], kit,
                                                      "tt_025C_1v80")
    # read off the .op: the nfet's source a few thermal voltages above ground, the pfet's below Vdd
    assert 0.0 < node_n < 0.2 and 1.6 < node_p < VDD
    assert 0.6 < vth_n < 0.9 and 0.6 < vth_p < 1.0


# REPORT
def _row(polarity, count, model, measured, threshold=0.775):
    return Row(Stack(polarity, "series", count), model, measured, threshold)


@pytest.mark.parametrize("order", [1, -1])
def test_report_names_the_worst_stack_in_either_order(order):
    rows = [_row("n", 2, 0.080, 0.050), _row("n", 3, 0.110, 0.050), _row("p", 1, 1.760, 1.790, 0.836)][::order]
    text = stack.render(rows, VDD, "tt_025C_1v80", "command", "date")
    assert "on the nfet series stack of 3, at +60.0 mV" in text
    assert "within 50 to 50 mV of ground for nfets and 10 to 10 mV of Vdd" in text
    assert "| nfet_01v8 | series | 3 | 110.0 | 50.0 | +60.0 | 1025 | 775 |" in text


def test_non_finite_ngspice_value_fails(fitted, monkeypatch):
    monkeypatch.setattr(stack.device_model, "load", lambda path: fitted)
    monkeypatch.setattr(stack, "measure", lambda stacks, kit, corner: [(math.nan, 0.7)] * len(stacks))
    with pytest.raises(StudyError, match="no finite node voltage"):
        stack.run_study("tt_025C_1v80", "build/fit", "sky130A")


def test_fit_of_another_corner_fails(fitted, monkeypatch):
    class Other:
        corner = "ss_100C_1v60"

    monkeypatch.setattr(stack.device_model, "load", lambda path: Other())
    with pytest.raises(StudyError, match="made for ss_100C_1v60"):
        stack.run_study("tt_025C_1v80", "build/fit", "sky130A")


def test_wrong_arguments_fail(tmp_path, capsys):
    with pytest.raises(SystemExit):
        cli.main(["study", "wrong"])
    assert cli.main(["study", "stack", "--corner", "nokit", "-o", str(tmp_path / "x.md")]) == 1
    assert cli.main(["study", "stack", "--fit", str(tmp_path), "-o", str(tmp_path / "x.md")]) == 1
    assert "no device fit" in capsys.readouterr().err
    assert not (tmp_path / "x.md").exists()
