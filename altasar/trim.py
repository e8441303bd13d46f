"""Host trim search."""

import numpy as np

SIGN = 16
MAGNITUDE_BITS = (8, 4, 2, 1)
VOTES = 9


def _decision(value):
    if not isinstance(value, (bool, np.bool_)):
        raise TypeError(f"a decision must be True or False, not {value!r}")
    return bool(value)


def vote(decisions):
    """Majority of an odd number of decisions, as the host takes it from repeated conversions."""
    decisions = [_decision(value) for value in decisions]
    if len(decisions) % 2 == 0:
        raise ValueError(f"a vote needs an odd number of decisions, not {len(decisions)}")
    return 2 * sum(decisions) > len(decisions)


def search(test):
    """Trim code (trim4 sign, trim[3:0] magnitude) from test(code, search) -> decision.

    The sign is the decision at code 0. Each magnitude bit from the MSB
    down is then tried with trim_search high and kept while the decision
    still equals the sign, so the search ends on the nearest level.
    """
    sign = _decision(test(0, False))
    code = SIGN if sign else 0
    for bit in MAGNITUDE_BITS:
        trial = code | bit
        if _decision(test(trial, True)) == sign:
            code = trial
    return code


def signed_level(code):
    """Trim level in steps, positive when trim4 steers to outp."""
    if not isinstance(code, (int, np.integer)) or not 0 <= code < 2 * SIGN:
        raise ValueError(f"a trim code is an integer from 0 to 31, not {code!r}")
    magnitude = int(code) % SIGN
    return magnitude if code & SIGN else -magnitude


def bisect(decide, low, high, count):
    """Input where decide(x) flips, between low and high, after count halvings.

    low and high may be sequences, in which case every element is searched
    at once and decide takes and returns lists of the same length.
    """
    if not isinstance(count, (int, np.integer)) or count < 1:
        raise ValueError(f"count must be a positive integer, not {count!r}")
    scalar = np.ndim(low) == 0
    low, high = np.atleast_1d(np.asarray(low, dtype=float)).copy(), np.atleast_1d(np.asarray(high, dtype=float)).copy()
    if low.shape != high.shape or not np.all(np.isfinite(low)) or not np.all(np.isfinite(high)) or np.any(low >= high):
        raise ValueError("bisect needs finite bounds with low < high, element by element")

    def ask(points):
        answer = decide(float(points[0])) if scalar else decide([float(point) for point in points])
        answer = [answer] if scalar else list(answer)
        if len(answer) != len(points):
            raise ValueError(f"decide gave {len(answer)} decisions for {len(points)} inputs")
        return np.array([_decision(value) for value in answer])

    # bracket, in one call when searching many at once
    if scalar:
        at_low, at_high = ask(low), ask(high)
    else:
        both = ask(np.concatenate([low, high]))
        at_low, at_high = both[:len(low)], both[len(low):]
    if np.any(at_low == at_high):
        raise ValueError("the decision does not flip between low and high")

    # halve
    for _ in range(count):
        middle = (low + high) / 2
        same = ask(middle) == at_low
        low = np.where(same, middle, low)
        high = np.where(same, high, middle)

    found = (low + high) / 2
    return float(found[0]) if scalar else found
