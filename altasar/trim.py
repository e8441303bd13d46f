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


def vote_input(noise):
    """Input at which one noiseless decision equals the vote over noisy ones.

    A noiseless comparator decides 1 for input n exactly when n lies above
    its threshold, so the majority over an odd number of inputs is 1
    exactly when their median lies above it.
    """
    noise = np.asarray(noise, dtype=float)
    if noise.ndim != 1 or len(noise) % 2 == 0 or not np.all(np.isfinite(noise)):
        raise ValueError(f"a vote needs an odd number of finite inputs, not {noise!r}")
    return float(np.median(noise))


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


def bisect(decide, low, high, count, rising=False):
    """Input where decide(x) flips, between low and high, after count halvings.

    low and high may be sequences, in which case every element is searched
    at once and decide takes and returns lists of the same length.

    With rising, decide is known to be False below the flip and True above
    it, so the bracket is not asked first. Where the halvings end at an
    edge of the bracket, that edge is asked afterwards, and a decision
    there that does not fit fails, as an unflipped bracket does.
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
    first_low, first_high = low.copy(), high.copy()
    if rising:
        at_low, at_high = np.zeros(len(low), dtype=bool), np.ones(len(low), dtype=bool)
    elif scalar:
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

    # ask an edge that the halvings never left, in one call for all
    if rising:
        at_top = high == first_high
        if np.any(low == first_low) or np.any(at_top):
            if np.any(ask(np.where(at_top, first_high, first_low)) != at_top):
                raise ValueError("the decision does not flip between low and high")

    found = (low + high) / 2
    return float(found[0]) if scalar else found


def curve(thresholds):
    """Figures of a trim DAC from comparator thresholds in mV.

    thresholds maps (level, search) to the input at which the decision
    flips, level from -15 to 15 in steps and search True where trim_search
    was high. Levels 0, 15 and -15 must be there. Steps between measured
    levels that are next to each other give the monotonicity, each level's
    distance from the line through -15 and 15 gives the error, and each
    searched level m gives the half step, (T(m, search) - T(m - 1)) /
    (T(m) - T(m - 1)) on the side of m.
    """
    values = {}
    for key, value in thresholds.items():
        if not (isinstance(key, tuple) and len(key) == 2 and isinstance(key[0], (int, np.integer))
                and -15 <= key[0] <= 15 and isinstance(key[1], (bool, np.bool_))):
            raise ValueError(f"a threshold key is (level, search), not {key!r}")
        if not np.isfinite(value):
            raise ValueError(f"the threshold at {key} is {value!r}")
        values[(int(key[0]), bool(key[1]))] = float(value)
    for level in (0, 15, -15):
        if (level, False) not in values:
            raise ValueError(f"level {level} was not measured")

    step = (values[(15, False)] - values[(-15, False)]) / 30
    if step <= 0:
        raise ValueError(f"levels -15 to 15 span {30 * step:.4g} mV, so the trim does not move the threshold up")
    levels = sorted(level for level, search in values if not search)
    zero = values[(0, False)]

    # steps between neighbouring levels, in steps
    ratios = [(values[(upper, False)] - values[(lower, False)]) / step
              for lower, upper in zip(levels, levels[1:]) if upper == lower + 1]

    # distance of each level from the line, in steps
    errors = [(values[(level, False)] - zero) / step - level for level in levels]
    line = [(values[(level, False)] - values[(-15, False)]) / step - (level + 15) for level in levels]

    # half steps where trim_search was high
    halves = []
    for level, search in values:
        if not search:
            continue
        below = level - int(np.sign(level))
        if level == 0 or (below, False) not in values or (level, False) not in values:
            raise ValueError(f"search at level {level} needs levels {below} and {level} measured")
        halves.append((values[(level, True)] - values[(below, False)]) / (values[(level, False)] - values[(below, False)]))

    return {
        "step_mv": step,
        "range_mv": min(values[(15, False)] - zero, zero - values[(-15, False)]),
        "min_step_ratio": min(ratios) if ratios else float("nan"),
        "max_step_ratio": max(ratios) if ratios else float("nan"),
        "error_steps": max(max(abs(value) for value in errors), max(abs(value) for value in line)),
        "half_step_min": min(halves) if halves else float("nan"),
        "half_step_max": max(halves) if halves else float("nan"),
    }
