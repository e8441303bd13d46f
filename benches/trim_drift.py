"""Power-up trim at 27 C, residual at the ends of the temperature range."""

import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from altasar import ngspice, trim  # noqa: E402
from altasar.comparator_bench import Bench  # noqa: E402

TEMPERATURES = (-40.0, 125.0)
RESIDUAL_MV = 5.0
HALVINGS = 9


def main():
    started = time.monotonic()
    bench = Bench()
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    print(f"trim drift at {os.environ.get('SIGNOFF_CORNER', '?')}, {os.environ.get('SIGNOFF_TEMP', '?')} C, seed {seed}", flush=True)

    # Search at the corner's temperature, as the host does at power-up
    sigma_mv = bench.noise_mv()
    rng = np.random.default_rng(seed)

    def test(code, search):
        median = trim.vote_input(sigma_mv * rng.standard_normal(trim.VOTES))
        return bench.decisions([(code, search, median)], f"search{code:02d}")[0]

    code = trim.search(test)
    print(f"search ends on code {code} (level {trim.signed_level(code):+d})", flush=True)

    # Bisect the trimmed threshold here and at both ends of the range
    residuals = []
    for temperature in (None, *TEMPERATURES):
        bench.temperature = temperature
        found = trim.bisect(lambda inputs: bench.decisions([(code, False, value) for value in inputs], "residual"),
                            [-RESIDUAL_MV], [RESIDUAL_MV], HALVINGS, rising=True)[0]
        residuals.append(found)
        where = "power-up" if temperature is None else f"{temperature:g} C"
        print(f"threshold at {where}: {found:+.4f} mV", flush=True)

    # Print figures
    print(f"offset_after_mv = {abs(residuals[0]):.5g}")
    print(f"offset_cold_mv = {abs(residuals[1]):.5g}")
    print(f"offset_hot_mv = {abs(residuals[2]):.5g}")
    print(f"drift_max_mv = {max(abs(value) for value in residuals[1:]):.5g}")
    print(f"trim_code = {code}")
    print(f"drift_reruns = {bench.reruns}")
    print(f"drift_seconds = {time.monotonic() - started:.1f}")
    bench.close()
    print(f"drift_cpu_seconds = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, TypeError, OSError) as error:
        print(f"trim drift failed: {error}", file=sys.stderr)
        sys.exit(1)
