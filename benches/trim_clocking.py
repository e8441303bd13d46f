"""First decisions as a conversion clocks them, against the trim bench's.

The trim bench takes each decision in a run of its own, from the operating
point at its code and input with the latch's input tail where an idle run
from the end of an evaluation leaves it, 100 ns before the latch clock
rises. In a conversion the first decision follows the last
conversion's ten decisions and six cycles of reset and sampling, and in
the host's search the trim code changes as a conversion starts. For each
case the first decision's threshold is bisected on the bench's deck
clocked so, and set against the bench's threshold at the same code.
"""

import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from altasar import ngspice, trim  # noqa: E402
from altasar.comparator_bench import Bench, conversion_deck, own_threshold  # noqa: E402

# The last conversion's first residue: with the inputs shorted, as in the
# host's trim, the residues then run from 0.5 V down to one LSB.
FIRST_RESIDUE = 2e-3

# (name, code and search before, after, cycles before the tested conversion
# starts at which the code turns, first residues of the conversion before)
# The first test of the host's search moves the code furthest: from level 0
# to bit 3 with trim_search high. It turns as the tested conversion starts,
# or as the one before it starts, which the host then discards.
CASES = (("held", (0, False), (0, False), 0, (FIRST_RESIDUE, -FIRST_RESIDUE)),
         ("changed", (0, False), (8, True), 0, (FIRST_RESIDUE,)),
         ("changed_before", (0, False), (8, True), 16, (FIRST_RESIDUE,)))

# The bench's threshold to 0.003 mV, the clocked one to 0.01 mV about it
BENCH_BRACKET_MV = 25.0
BENCH_HALVINGS = 14
CLOCKED_BRACKET_MV = 5.0
CLOCKED_HALVINGS = 10


def main():
    started = time.monotonic()
    bench = Bench()
    print(f"trim clocking at {os.environ.get('SIGNOFF_CORNER', '?')}, seed {os.environ.get('SIGNOFF_SEED', '?')}", flush=True)

    gaps, references = {}, {}
    for name, before, after, change_cycles, firsts in CASES:
        code, search = after
        if after not in references:
            references[after] = trim.bisect(lambda inputs: bench.decisions([(code, search, value) for value in inputs], f"bench{code:02d}"),
                                            [-BENCH_BRACKET_MV], [BENCH_BRACKET_MV], BENCH_HALVINGS, rising=True)[0]
            print(f"bench threshold at code {code}, search {int(search)}: {references[after]:+.4f} mV", flush=True)
        reference = references[after]
        for first in firsts:
            title, body = conversion_deck(bench, first, before, after, change_cycles)
            stem = f"clocked_{name}_{'high' if first > 0 else 'low'}"
            found, probe = own_threshold(bench, title, body, stem, centre_mv=reference,
                                         bracket_mv=CLOCKED_BRACKET_MV, halvings=CLOCKED_HALVINGS)

            # same mismatch draw as the bench's runs
            if abs(probe - bench.probes[None]) > 1e-5:
                raise ngspice.SimulationError(f"vbn at the operating point of {stem} is {probe:.9g} V, the bench's {bench.probes[None]:.9g} V, so they saw different mismatch draws")
            gaps.setdefault(name, []).append(found - reference)
            print(f"{name}: code {code} from {change_cycles} cycles before, after a conversion from {first * 1e3:+g} mV: "
                  f"{found:+.4f} mV, {found - reference:+.4f} mV from the bench's", flush=True)

    # Print figures
    for name, values in gaps.items():
        print(f"clocking_gap_{name}_mv = {max(abs(value) for value in values):.4g}")
    print(f"clocking_gap_mv = {max(abs(value) for values in gaps.values() for value in values):.4g}")
    print(f"clocking_reruns = {bench.reruns}")
    print(f"clocking_seconds = {time.monotonic() - started:.1f}")
    bench.close()
    print(f"clocking_cpu_seconds = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, TypeError, OSError) as error:
        print(f"trim clocking failed: {error}", file=sys.stderr)
        sys.exit(1)
