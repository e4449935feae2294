import pytest

from impel.verify.judge import CLASS_BOUND, JudgeError, judge, relative_bound, worst


# BOUND
@pytest.mark.parametrize("model, reference, passed", [
    (0.10499, 0.1, True),
    (0.10501, 0.1, False),  # just past 5 % of 100 ps
    (0.09499, 0.1, False),
    (0.01199, 0.01, True),
    (0.01201, 0.01, False),  # just past 2 ps, where 5 % is 0.5 ps
    (0.00799, 0.01, False),
    (0.00199, 0.0, True),
    (-0.0901 + 0.004504, -0.0901, True),  # 5 % of a negative delay
    (-0.0901 - 0.004506, -0.0901, False),
])
def test_bound_edges(model, reference, passed):
    assert judge(model, reference).passed is passed


def test_class_bound_edges():
    assert CLASS_BOUND == 0.10
    relative = relative_bound("bottom")
    assert judge(0.10999, 0.1, relative).passed
    assert not judge(0.11001, 0.1, relative).passed  # just past the class bound
    assert not judge(0.08999, 0.1, relative).passed
    assert judge(0.01199, 0.01, relative).passed  # the 2 ps floor still rules a small delay
    assert not judge(0.01201, 0.01, relative).passed


def test_class_bound_only_below_the_top():
    assert relative_bound("bottom") == relative_bound("intermediate") == CLASS_BOUND
    assert relative_bound("top") == 0.05
    assert not judge(0.10501, 0.1, relative_bound("top")).passed


def test_bound_over_the_class_bound_refused():
    with pytest.raises(JudgeError):
        judge(0.1, 0.1, 0.11)
    with pytest.raises(JudgeError):
        judge(0.1, 0.1, 0.0)


def test_no_model_value_misses():
    judgement = judge(None, 0.05)
    assert not judgement.passed
    assert judgement.error is None


def test_missing_reference_fails():
    for reference in (None, float("nan"), "garbled", True):
        with pytest.raises(JudgeError):
            judge(0.05, reference)


def test_model_not_finite_fails():
    with pytest.raises(JudgeError):
        judge(float("inf"), 0.05)


# WORST POINT
def test_worst_in_both_orders():
    inside = judge(0.103, 0.1)  # 3 ps of 5 ps allowed
    outside = judge(0.0125, 0.01)  # 2.5 ps of 2 ps allowed
    assert worst([inside, outside]) == 1
    assert worst([outside, inside]) == 0


def test_worst_by_ratio_not_by_picoseconds():
    large = judge(1.04, 1.0)  # 40 ps of 50 ps allowed
    small = judge(0.0135, 0.01)  # 3.5 ps of 2 ps allowed
    assert worst([large, small]) == 1
    assert worst([small, large]) == 0


def test_worst_skips_points_without_value():
    assert worst([judge(None, 0.1), judge(0.101, 0.1)]) == 1
    assert worst([judge(None, 0.1)]) is None


def test_worst_of_nothing_fails():
    with pytest.raises(JudgeError):
        worst([])
