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


# Residues on the top plates

def trial_levels(code):
    """Transitions, in codes, that the ten decisions tested on the way to a code, MSB first."""
    if not 0 <= code < 2 ** BITS:
        raise ValueError(f"code {code} is outside 0 to {2 ** BITS - 1}")
    levels = []
    for order in range(BITS):
        shift = BITS - order
        levels.append((code >> shift << shift) + (1 << (shift - 1)))
    return levels


def decisions(code):
    """Decisions that gave a code, MSB first, True where the input lay above the trial."""
    return [bool(code >> (BITS - 1 - order) & 1) for order in range(BITS)]


def plate_lsb(residues):
    """One LSB at the top plates, in volts, from the conversions' residues at each decision.

    The trial moves by 256 LSB between the first two decisions, whichever way
    the first one went, so their residues differ by 256 LSB of the plates."""
    steps = []
    for conversion in residues:
        if len(conversion) < 2:
            continue
        if not all(math.isfinite(value) for value in conversion[:2]):
            raise ValueError(f"residues {conversion[:2]!r} are not numbers")
        steps.append(abs(conversion[1] - conversion[0]) / 2 ** (BITS - 2))
    if not steps:
        raise ValueError("no conversion holds two decisions")
    if min(steps) <= 0 or max(steps) > 1.05 * min(steps):
        raise ValueError(f"the first steps of the conversions disagree ({min(steps):.4g} to {max(steps):.4g} V an LSB)")
    return sum(steps) / len(steps)


def threshold_bracket(conversions):
    """Comparator thresholds, in LSB, that agree with every decision of (residues in LSB, code) pairs.

    A decision is high where its residue lies at or above the threshold, so
    each high decision bounds it from above and each low one from below.
    Returns (low, high, conflicts). Where decisions conflict, the two bounds
    are swapped back into order, so that they span the thresholds between
    the conflicting residues, and conflicts counts the decisions involved."""
    lows, highs = [], []
    for residues, code in conversions:
        if len(residues) != BITS:
            raise ValueError(f"{len(residues)} residues for code {code}, not {BITS}")
        for residue, decision in zip(residues, decisions(code)):
            if not math.isfinite(residue):
                raise ValueError(f"residue {residue!r} is not a number")
            (highs if decision else lows).append(residue)
    if not lows or not highs:
        raise ValueError("the decisions all went one way, so they bound no threshold")
    low, high = max(lows), min(highs)
    if low < high:
        return low, high, 0
    conflicts = sum(value >= high for value in lows) + sum(value <= low for value in highs)
    return high, low, conflicts


def array_errors(residues, code, difference):
    """Input as the top plates hold it at each decision less the input, in LSB.

    residues are the decisions' residues in LSB, positive where the plates
    lie above the trial. Each decision's error holds the sampled input's
    error and that of the DAC's level at its trial."""
    if len(residues) != BITS:
        raise ValueError(f"{len(residues)} residues for code {code}, not {BITS}")
    if not (all(math.isfinite(value) for value in residues) and math.isfinite(difference)):
        raise ValueError(f"residues {residues!r} or input {difference!r} are not numbers")
    position = (difference + FULL_SCALE / 2) / LSB
    return [level + residue - position for level, residue in zip(trial_levels(code), residues)]


def transition_error(errors, residues, low, high, near=2.0):
    """Largest distance from the ideal of a transition that a conversion tested near its input, in LSB.

    A decision flips where the input lies the threshold less the array's
    error above its trial, so each tested transition moves by threshold -
    array error, for any threshold from low to high. Only decisions whose
    residue lies within near LSB count: one further off could not have gone
    the other way unless the code itself were that far out, and its array
    error mostly holds the plates' gain error times a large residue. Where
    none lies that near, the nearest one counts."""
    if len(errors) != len(residues) or not errors:
        raise ValueError(f"{len(errors)} array errors for {len(residues)} residues")
    if not all(math.isfinite(value) for value in (*errors, *residues, low, high)) or low > high:
        raise ValueError(f"array errors {errors!r} with thresholds {low!r} to {high!r}")
    counted = [error for error, residue in zip(errors, residues) if abs(residue) <= near]
    if not counted:
        counted = [min(zip(errors, residues), key=lambda pair: abs(pair[1]))[0]]
    return max(max(abs(low - error), abs(high - error)) for error in counted)


def largest_residue_gap(reference, candidate, lsb):
    """Largest difference between the residues of two runs at the same decisions, in LSB."""
    if not (math.isfinite(lsb) and lsb > 0):
        raise ValueError(f"an LSB of {lsb!r} V")
    if len(reference) != len(candidate) or not reference:
        raise ValueError(f"{len(reference)} conversions against {len(candidate)}")
    largest = 0.0
    for first, second in zip(reference, candidate):
        if len(first) != len(second):
            raise ValueError(f"{len(first)} decisions against {len(second)}")
        for one, other in zip(first, second):
            if not (math.isfinite(one) and math.isfinite(other)):
                raise ValueError(f"residue {one!r} or {other!r} is not a number")
            largest = max(largest, abs(one - other) / lsb)
    return largest
