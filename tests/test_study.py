import math

import numpy as np
import pytest

from impel import cli
from impel import kit as kits
from impel.study import stack
from impel.device.model import FitError
from impel.study.stack import DEVICES, LENGTH, Row, Stack, StudyError
from test_char import OffInstance, OffLaw

VDD = 1.8


def _current(law, width, vgs, vds, vsb):
    return float(law.current(np.array([vgs]), np.array([vds]), np.array([vsb]), w=width)[0])


def _drop(law, instance, width, three=True):
    """Equation 13 for one stack of two, in magnitudes from the rail, solved for the rise of the shared node.

    The off top device's channel feeds the node, its source at V above its gate and its body. The
    off bottom device's channel at Vds = V, the top device's GISL and source junction, and the bottom
    device's GIDL and drain junction drain it. The top device's GIDL and drain junction run from the
    output to the body and miss the node.
    """
    def balance(rise):
        fed = _current(law, width, -rise, VDD - rise, rise)
        drained = _current(law, width, 0.0, rise, 0.0)
        if three:
            drained += float(law.gidl(rise, rise, width)) + float(instance.junction(rise, "source"))
            drained += float(law.gidl(rise, rise, width)) + float(instance.junction(rise, "drain"))
        return fed - drained

    return _bisect(balance, 1e-6, VDD / 2)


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
    name, width = DEVICES[polarity]
    law = fitted.device(name, width, LENGTH)
    instance = fitted.instance((name, width, LENGTH, 0.0, 0.0, 0.0, 0.0))
    rise = _drop(law, instance, width)
    node = stack.model_voltage(Stack(polarity, "series", 1), fitted, VDD)
    assert node == pytest.approx(rise if polarity == "n" else VDD - rise, abs=1e-4)


class OffBench:
    """Made-up laws whose currents to the body are a fair share of the off channel's."""

    def __init__(self, signatures=None):
        self.signatures = signatures

    def device(self, model, w, l):
        return OffLaw("n" if "nfet" in model else "p", gidl_scale=2e-10)

    def instance(self, signature):
        if self.signatures is not None and signature not in self.signatures:
            raise FitError(f"the device fit lacks instance signature {signature}")
        return OffInstance(2e-11)


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_stack_of_two_by_hand_on_made_up_laws(polarity):
    name, width = DEVICES[polarity]
    fit = OffBench()
    law, instance = fit.device(name, width, LENGTH), fit.instance(None)
    rise = _drop(law, instance, width)
    node = stack.model_voltage(Stack(polarity, "series", 1), fit, VDD)
    assert node == pytest.approx(rise if polarity == "n" else VDD - rise, abs=1e-4)
    # the currents to the body move the node well past the tolerance, so the check above sees them
    assert abs(rise - _drop(law, instance, width, three=False)) > 5e-3


def test_fit_without_the_bench_instance_fails_before_ngspice(monkeypatch):
    nfet = (DEVICES["n"][0], DEVICES["n"][1], LENGTH, 0.0, 0.0, 0.0, 0.0)

    class Fit(OffBench):
        corner = "tt_025C_1v80"

    monkeypatch.setattr(stack.device_model, "load", lambda path: Fit([nfet]))
    monkeypatch.setattr(stack, "measure", lambda stacks, kit, corner: pytest.fail("ran ngspice"))
    with pytest.raises(StudyError, match="needs sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 without ad, as, pd or ps.*lacks instance"):
        stack.run_study("tt_025C_1v80", "build/fit", "sky130A")


@pytest.mark.ngspice
def test_ngspice_op_of_two_stacks():
    kit = kits.kit("sky130A")
    (node_n, vth_n), (node_p, vth_p) = stack.measure([Stack("n", "parallel", 1), Stack("p", "series", 2)], kit,
                                                      "tt_025C_1v80")
    # the nfet parallel stack of 1 and the pfet series stack of 2 of the Stacked-device bench, as this .op gave
    # them at tt, held to the bench's own agreement of 10 mV
    assert node_n == pytest.approx(0.04769, abs=stack.AGREEMENT)
    assert node_p == pytest.approx(1.79380, abs=stack.AGREEMENT)
    assert vth_n == pytest.approx(0.7746, abs=stack.AGREEMENT)
    assert vth_p == pytest.approx(0.8368, abs=stack.AGREEMENT)


# REPORT
def _row(polarity, count, model, measured, threshold=0.775):
    return Row(Stack(polarity, "series", count), model, measured, threshold)


@pytest.mark.parametrize("order", [1, -1])
def test_report_names_the_worst_stack_in_either_order(order):
    rows = [_row("n", 2, 0.080, 0.050), _row("n", 3, 0.110, 0.050), _row("p", 1, 1.760, 1.790, 0.836)][::order]
    text = stack.render(rows, VDD, "tt_025C_1v80", "command", "date")
    assert "on the nfet series stack of 3, at +60.00 mV" in text
    assert "within 50 to 50 mV of ground for nfets and 10 to 10 mV of Vdd" in text
    assert "| nfet_01v8 | series | 3 | 110.0 | 50.0 | +60.00 | no | 1025 | 775 |" in text
    assert "todo:law" not in text


def _closing(rows):
    return stack.render(rows, VDD, "tt_025C_1v80", "command", "date").strip().splitlines()[-1]


@pytest.mark.parametrize("order", [1, -1])
def test_report_names_every_row_past_10_mV(order):
    rows = [_row("n", 1, 0.0599, 0.050), _row("n", 2, 0.0601, 0.050), _row("p", 2, 1.7839, 1.7940, 0.836),
            _row("p", 3, 1.7838, 1.7940, 0.836)][::order]
    text = stack.render(rows, VDD, "tt_025C_1v80", "command", "date")
    assert "| nfet_01v8 | series | 1 | 59.9 | 50.0 | +9.90 | yes |" in text
    assert "| nfet_01v8 | series | 2 | 60.1 | 50.0 | +10.10 | no |" in text
    assert "| pfet_01v8_hvt | series | 2 | 1783.9 | 1794.0 | -10.10 | no |" in text
    assert "| pfet_01v8_hvt | series | 3 | 1783.8 | 1794.0 | -10.20 | no |" in text
    closing = _closing(rows)
    assert closing.startswith("1 of 4 rows are within 10 mV of ngspice .op. These miss: ")
    for name in ("the nfet series stack of 2 at +10.10 mV", "the pfet series stack of 2 at -10.10 mV",
                 "the pfet series stack of 3 at -10.20 mV"):
        assert name in closing
    assert "stack of 1 at" not in closing
    assert closing.endswith("Our balance is furthest from ngspice on the pfet series stack of 3, at -10.20 mV.")


def test_report_when_every_row_agrees_or_none_does():
    agreeing = [_row("n", 1, 0.0549, 0.050), _row("p", 1, 1.790, 1.7998, 0.836)]
    assert _closing(agreeing) == ("Every row is within 10 mV of ngspice .op. Our balance is furthest from ngspice "
                                  "on the pfet series stack of 1, at -9.80 mV.")
    missing = [_row("n", 1, 0.070, 0.050), _row("p", 1, 1.760, 1.790, 0.836)]
    assert _closing(missing).startswith("No row is within 10 mV of ngspice .op: the nfet series stack of 1 at +20.00 mV, "
                                        "the pfet series stack of 1 at -30.00 mV.")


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
