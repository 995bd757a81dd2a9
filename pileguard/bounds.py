# Error of a current over its bound
import math


def bound(reference, relative, floor):
    """The bound of a value and the term that sets it: the relative share of the reference, or the floor."""
    share = relative * abs(reference)
    return (share, "relative") if share >= floor else (floor, "floor")


def state_error(generated, reference, relative, floor):
    """|value - reference| over the bound of the reference, with the term that set the bound."""
    for value in (generated, reference):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"cannot compare a current of {value!r} A")
    if not (relative > 0 and floor > 0):
        raise ValueError(f"a bound of {relative!r} and {floor!r} A is not positive")
    size, term = bound(reference, relative, floor)
    return abs(generated - reference) / size, term


def worst(compared):
    """The item with the greatest ratio; the first in order wins a tie."""
    if not compared:
        raise ValueError("nothing to judge")
    return max(compared, key=lambda item: item.ratio)
