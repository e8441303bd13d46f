"""Trim DAC threshold at the carries and the search steps."""

import argparse
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from altasar import ngspice, trim  # noqa: E402
from altasar.comparator_bench import Bench  # noqa: E402

# Every level on either side of a carry, so each bit's turn-on is a measured step.
# The recorded sweep takes every level.
LEVELS = (1, 2, 3, 4, 7, 8, -1, -2, -3, -4, -7, -8)
ALL_LEVELS = tuple(level for level in range(-15, 16) if level not in (0, 15, -15))
SEARCHED = (1, 2, 4, 8, -1, -2, -4, -8)
END_MV = 25.0
END_HALVINGS = 9
NEAR_STEPS = 0.5
NEAR_HALVINGS = 4
# The recorded sweep resolves each threshold to a 64th of a step, so the
# search half step, a ratio of two differences, is known to about 0.03.
NEAR_HALVINGS_ALL = 6


def code_of(level):
    return trim.SIGN | level if level > 0 else -level


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    choice = parser.add_mutually_exclusive_group()
    choice.add_argument("--ends", action="store_true", help="only levels 0 and +-15, for the step and range")
    choice.add_argument("--all", action="store_true", help="every level, not only those beside a carry")
    arguments = parser.parse_args()
    started = time.monotonic()
    bench = Bench()
    print(f"trim curve at {os.environ.get('SIGNOFF_CORNER', '?')}", flush=True)

    # Bisect several points at once
    # Every decision is a run of its own from the operating point at its
    # code, as a static trim is, and never waits for a code change to settle.
    # A decision rises with the input, so the bracket is asked only where
    # the halvings end at its edge.
    def bisect(points, low, high, halvings, label):
        def decide(inputs_mv):
            return bench.decisions([(code_of(level), search, value) for (level, search), value in zip(points, inputs_mv)], label)
        return dict(zip(points, trim.bisect(decide, low, high, halvings, rising=True)))

    # Bisect the ends and level 0 from wide brackets
    ends = [(0, False), (15, False), (-15, False)]
    found = bisect(ends, [-END_MV] * 3, [END_MV] * 3, END_HALVINGS, "ends")
    step = (found[(15, False)] - found[(-15, False)]) / 30
    print(f"level 0 {found[(0, False)]:+.4f} mV, +15 {found[(15, False)]:+.4f} mV, -15 {found[(-15, False)]:+.4f} mV", flush=True)
    if step <= 0:
        raise ValueError(f"levels -15 to 15 span {30 * step:.4g} mV")
    if arguments.ends:
        figures = trim.curve(found)
        print(f"trim_step_mv = {figures['step_mv']:.5g}")
        print(f"trim_range_mv = {figures['range_mv']:.5g}")
        print(f"curve_runs = {bench.runs}")
        print(f"curve_reruns = {bench.reruns}")
        bench.close()
        print(f"curve_cpu_seconds = {ngspice.cpu_seconds():.1f}")
        return

    # Bisect every other point within a step of the line
    levels = ALL_LEVELS if arguments.all else LEVELS
    points = [(level, False) for level in levels] + [(level, True) for level in SEARCHED]
    expected = [found[(0, False)] + step * (level - 0.5 * search * (1 if level > 0 else -1)) for level, search in points]
    found.update(bisect(points, [value - NEAR_STEPS * step for value in expected],
                        [value + NEAR_STEPS * step for value in expected],
                        NEAR_HALVINGS_ALL if arguments.all else NEAR_HALVINGS, "near"))
    for (level, search), value in sorted(found.items()):
        print(f"level {level:+3d} search {int(search)}: {value:+.4f} mV", flush=True)

    # Print figures
    figures = trim.curve(found)
    print(f"trim_step_mv = {figures['step_mv']:.5g}")
    print(f"trim_range_mv = {figures['range_mv']:.5g}")
    print(f"min_step_ratio = {figures['min_step_ratio']:.4g}")
    print(f"max_step_ratio = {figures['max_step_ratio']:.4g}")
    print(f"step_error_steps = {figures['error_steps']:.4g}")
    print(f"half_step_min = {figures['half_step_min']:.4g}")
    print(f"half_step_max = {figures['half_step_max']:.4g}")
    print(f"curve_runs = {bench.runs}")
    print(f"curve_reruns = {bench.reruns}")
    print(f"curve_seconds = {time.monotonic() - started:.1f}")
    bench.close()
    print(f"curve_cpu_seconds = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, TypeError, OSError) as error:
        print(f"trim curve failed: {error}", file=sys.stderr)
        sys.exit(1)
