"""Converter codes and their errors."""

import math

BITS = 10
FULL_SCALE = 2.0
LSB = FULL_SCALE / 2 ** BITS
CARRIES = (256, 512, 768)


def ideal_code(difference):
    """Offset-binary code of a differential input in volts, limited to the range."""
    if not math.isfinite(difference):
        raise ValueError(f"input {difference!r} is not a number")
    return min(2 ** BITS - 1, max(0, math.floor((difference + FULL_SCALE / 2) / LSB)))


def code_centre(code):
    """Differential input at the centre of a code."""
    if not 0 <= code < 2 ** BITS:
        raise ValueError(f"code {code} is outside 0 to {2 ** BITS - 1}")
    return (code + 0.5) * LSB - FULL_SCALE / 2


def transition(code):
    """Differential input at which the ideal code steps from code - 1 to code."""
    if not 0 < code < 2 ** BITS:
        raise ValueError(f"code {code} has no lower neighbour in 0 to {2 ** BITS - 1}")
    return code * LSB - FULL_SCALE / 2


def sweep_codes(count, first=3, last=1020):
    """Evenly spread codes of a DC sweep, near both ends of the range."""
    if count < 2:
        raise ValueError("a sweep needs at least two points")
    return [first + round(index * (last - first) / (count - 1)) for index in range(count)]


def carry_inputs(carries=CARRIES, margin=0.25):
    """Inputs margin LSB below and above the transition of each carry, so an
    error of margin LSB in either direction moves a code."""
    if not 0 < margin < 0.5:
        raise ValueError(f"margin {margin!r} LSB must lie between 0 and 0.5")
    inputs = []
    for code in carries:
        inputs += [transition(code) - margin * LSB, transition(code) + margin * LSB]
    return inputs


def sweep_inputs(count=16, carries=CARRIES, margin=0.25):
    """Inputs of a DC sweep in ascending order: a pair around each carry,
    and code centres spread over the range near both ends for the rest."""
    centres = count - 2 * len(carries)
    if centres < 2:
        raise ValueError(f"{count} points leave fewer than two code centres beside {len(carries)} carries")
    return sorted([code_centre(code) for code in sweep_codes(centres)] + carry_inputs(carries, margin))


def from_bits(levels, threshold):
    """Code from the output levels of data[9] down to data[0]."""
    if len(levels) != BITS:
        raise ValueError(f"{len(levels)} bits read, not {BITS}")
    code = 0
    for level in levels:
        if not math.isfinite(level):
            raise ValueError(f"bit level {level!r} is not a number")
        code = 2 * code + (level > threshold)
    return code


def worst_error(codes, inputs):
    """Largest code error magnitude in LSB over a sweep."""
    if len(codes) != len(inputs) or not codes:
        raise ValueError(f"{len(codes)} codes for {len(inputs)} inputs")
    return max(abs(code - ideal_code(difference)) for code, difference in zip(codes, inputs))


def largest_gap(first, second):
    """Largest difference in LSB between two lists of codes for the same inputs."""
    if len(first) != len(second) or not len(first):
        raise ValueError(f"{len(first)} codes against {len(second)}")
    return max(abs(int(one) - int(other)) for one, other in zip(first, second))


def exchanged_power(volts, current):
    """Power that a bench source exchanges with the IP, whichever way it flows.

    The common-mode source both delivers charge to the top plates and takes
    it back, and a buffer in its place dissipates either way, so the
    magnitude counts."""
    if not (math.isfinite(volts) and math.isfinite(current)):
        raise ValueError(f"source {volts!r} V, {current!r} A is not a number")
    return abs(volts * current)


def supply_power(supplies):
    """Power drawn from supplies given as (volts, mean source current) pairs.

    ngspice counts a source's current positive into its positive node, so a
    supply that delivers power reads negative. One that absorbs power
    beyond a small reverse current is refused."""
    if not supplies:
        raise ValueError("no supplies")
    total = 0.0
    for volts, current in supplies:
        if not (math.isfinite(volts) and math.isfinite(current)):
            raise ValueError(f"supply {volts!r} V, {current!r} A is not a number")
        if current > 1e-7:
            raise ValueError(f"the {volts} V supply absorbs {current:.3g} A")
        total += -volts * current
    return total
