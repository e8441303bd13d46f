"""Power-up trim search with seeded noise."""

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from altasar import ngspice, trim  # noqa: E402
from altasar.comparator_bench import Bench  # noqa: E402

BEFORE_MV = 25.0
AFTER_MV = 5.0
HALVINGS = 9


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--untrimmed", action="store_true", help="also bisect the threshold at trim code 0")
    untrimmed = parser.parse_args().untrimmed
    started = time.monotonic()
    bench = Bench()
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    print(f"trim testbench at {os.environ.get('SIGNOFF_CORNER', '?')}, seed {seed}", flush=True)

    # Size the injected noise
    sigma_mv = bench.noise_mv()
    print(f"input-referred noise {sigma_mv:.4f} mV rms from .noise", flush=True)
    rng = np.random.default_rng(seed)

    # Search as the host does, each test a vote of nine noisy conversions
    # The transient is noiseless, so the vote is the one decision at the
    # median of the nine noise values.
    def test(code, search):
        noise = sigma_mv * rng.standard_normal(trim.VOTES)
        median = trim.vote_input(noise)
        result = bench.decisions([(code, search, median)], f"search{code:02d}")[0]
        print(f"search test code {code:2d} search {int(search)}: noise median {median:+.4f} mV, vote {int(result)}", flush=True)
        return result

    code = trim.search(test)
    print(f"search ends on code {code} (level {trim.signed_level(code):+d})", flush=True)

    # Bisect thresholds after trim, and before it on request, noiseless, side by side
    # The untrimmed threshold is a record for the datasheet, so CI leaves it out.
    codes = [code, 0] if untrimmed else [code]

    def decide(inputs_mv):
        return bench.decisions([(codes[k % len(codes)], False, value) for k, value in enumerate(inputs_mv)], "bisect")

    found = trim.bisect(decide, [-AFTER_MV, -BEFORE_MV][:len(codes)], [AFTER_MV, BEFORE_MV][:len(codes)], HALVINGS, rising=True)
    after = found[0]
    print(f"trimmed threshold {after:+.4f} mV", flush=True)

    # Print figures
    print(f"offset_after_mv = {abs(after):.5g}")
    if untrimmed:
        print(f"offset_before_mv = {found[1]:.5g}")
    print(f"trim_code = {code}")
    print(f"trim_level = {trim.signed_level(code)}")
    print(f"noise_injected_mv = {sigma_mv:.5g}")
    print(f"trim_runs = {bench.runs + 1}")
    print(f"trim_reruns = {bench.reruns}")
    print(f"trim_seconds = {time.monotonic() - started:.1f}")
    bench.close()
    print(f"trim_cpu_seconds = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, TypeError, OSError) as error:
        print(f"trim testbench failed: {error}", file=sys.stderr)
        sys.exit(1)
