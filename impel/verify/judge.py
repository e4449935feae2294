import math
from dataclasses import dataclass

RELATIVE = 0.05  # of |ngspice|
FLOOR = 0.002  # ns

# CLASS BOUND
# Arcs switched at the bottom or an intermediate position of a stack may carry this one wider
# relative bound. Its measured reason is design review row 27.
CLASS_BOUND = 0.10
CLASS_POSITIONS = ("bottom", "intermediate")


class JudgeError(Exception):
    pass


def relative_bound(position):
    return CLASS_BOUND if position in CLASS_POSITIONS else RELATIVE


@dataclass(frozen=True)
class Judgement:
    model: float | None  # ns, None where the evaluation gave no value
    reference: float  # ns
    relative: float = RELATIVE

    @property
    def error(self):
        return None if self.model is None else self.model - self.reference

    @property
    def limit(self):
        return max(self.relative * abs(self.reference), FLOOR)

    @property
    def percent(self):
        if self.model is None or self.reference == 0.0:
            return None
        return 100.0 * self.error / abs(self.reference)

    @property
    def passed(self):
        return self.model is not None and abs(self.error) <= self.limit

    @property
    def ratio(self):
        return math.inf if self.model is None else abs(self.error) / self.limit


def judge(model, reference, relative=RELATIVE):
    if reference is None or isinstance(reference, bool):
        raise JudgeError("a point has no ngspice reference value")
    try:
        reference = float(reference)
    except (TypeError, ValueError):
        raise JudgeError(f"ngspice reference {reference!r} is not a number") from None
    if not math.isfinite(reference):
        raise JudgeError(f"ngspice reference {reference} is not finite")
    if model is not None:
        model = float(model)
        if not math.isfinite(model):
            raise JudgeError(f"model value {model} is not finite")
    if not 0.0 < relative <= CLASS_BOUND:
        raise JudgeError(f"relative bound {relative} is not above 0 and at most the class bound {CLASS_BOUND}")
    return Judgement(model, reference, relative)


def worst(judgements):
    """Index of the valued judgement with the largest error over its limit, the first of equals."""
    if not judgements:
        raise JudgeError("no points to judge")
    valued = [index for index, judgement in enumerate(judgements) if judgement.model is not None]
    if not valued:
        return None
    return max(valued, key=lambda index: judgements[index].ratio)
