import numbers
from typing import Callable, NamedTuple

import numpy as np

import model
from himara import chain

LEVEL = chain.TOP_TRANSITION * (1 - chain.STEP / 2)
# the search at reltol 1e-3 chose the code it chose at 1e-4 (tt, nominal: 16 both ways) in
# 35 CPU seconds against 57
RELTOL = 1e-3


class TrimResult(NamedTuple):
    code: int          # lowest trim code at which the level reads below 15
    evaluations: int   # calls of reads_below_15


class TrimRangeError(ValueError):
    """The die is outside the trim range: the level reads below 15 already at the lowest code, or
    not yet at the highest."""


def search(reads_below_15: Callable[[int], bool], lo=0, hi=31):
    """The lowest trim code at which the DC test level reads below 15.

    reads_below_15(code) is True when the converter, at that trim code, reads the level as a code
    below 15. Raising the code raises full scale, so it is False at low codes and True at high
    codes. Bisection over lo..hi takes 5 evaluations for 32 codes and one more when it ends at hi,
    which it never evaluates on its way. An answer of lo means lo itself read below 15, so the die
    is above the trim range; hi not reading below 15 means it is below. Both raise TrimRangeError.
    """
    if any(isinstance(x, bool) or not isinstance(x, numbers.Integral) for x in (lo, hi)):
        raise ValueError("lo and hi must be integer codes")
    lo, hi = int(lo), int(hi)
    if lo >= hi:
        raise ValueError(f"need lo < hi, got {lo}, {hi}")
    evaluations = 0

    def below(code):
        nonlocal evaluations
        evaluations += 1
        read = reads_below_15(code)
        if not isinstance(read, (bool, np.bool_)):
            raise ValueError(f"the reading at trim code {code} is {read!r}, not True or False")
        return bool(read)

    a, b = lo, hi
    while a < b:
        mid = (a + b) // 2
        if below(mid):
            b = mid
        else:
            a = mid + 1
    if a == lo:
        raise TrimRangeError(f"the level reads below 15 already at trim code {lo}")
    if a == hi and not below(hi):
        raise TrimRangeError(f"the level does not read below 15 even at trim code {hi}")
    return TrimResult(a, evaluations)


def on_chain(s, reltol=RELTOL, repeats=1, warmup=1):
    """The routine on this die's lighter chain at 27 C and 1.2 V. Only slice 15 decides there;
    slice 14's tap lies 25 mV below the level, so the code is below 15 exactly when slice 15 reads
    0. TRIM steps at a conversion's start: at tt, T15 at 7.4 ns of the first conversion after a
    step was within 0.03 mV of its value two conversions later."""
    with chain.Chain(s, LEVEL, 15, "trim", True, reltol=reltol, repeats=repeats,
                     warmup=warmup) as deck:
        result = search(lambda code: not deck.above(trim_code=code))
        deck.check_temp(27)
    return result


def on_model(parameters, level=LEVEL):
    """The routine on the model: the level reads below 15 where it lies below the model's T15."""
    return search(lambda code: bool(level < model.transition_levels(parameters, code)[-1]))
