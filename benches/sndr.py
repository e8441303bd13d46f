#!/usr/bin/env python3
"""SNDR of the model near Nyquist with parameters from block runs at the corner."""

import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from altasar import model, ngspice  # noqa: E402

SAMPLES = 2048
RATE_HZ = 500e3
BACKOFF_DB = 0.5


def main():
    started = time.monotonic()
    folder = model.run_folder()
    settings = model.corner()
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    print(f"SNDR testbench at {os.environ.get('SIGNOFF_CORNER', '?')}, seed {seed}", flush=True)

    # Measure every parameter at the corner
    values, taus, code = model.block_parameters(folder, settings, seed, log=lambda text: print(text, flush=True))
    parameters = model.write_parameters(folder / "sndr.params", values, taus,
                                        f"Model at {os.environ.get('SIGNOFF_CORNER', '?')}, block runs")

    # Convert a sine near Nyquist
    cycles = model.coherent_cycles(SAMPLES, 0.5)
    amplitude = settings["vref"] * 10 ** (-BACKOFF_DB / 20)
    frequency = cycles * RATE_HZ / SAMPLES
    print(f"sine of {amplitude:.4f} V peak at {frequency / 1e3:.3f} kHz, {cycles} cycles in {SAMPLES} samples",
          flush=True)
    codes = model.convert_sine(parameters, folder / "icarus", SAMPLES, amplitude, frequency, seed)
    found = model.spectrum(codes, cycles)

    print(f"sndr_db = {found['sndr_db']:.3f}")
    print(f"enob = {found['enob']:.3f}")
    print(f"sfdr_db = {found['sfdr_db']:.3f}")
    print(f"trim_code = {code}")
    print(f"threshold_mv = {values['threshold_mv']:.4f}")
    print(f"sndr_cpu_s = {model.cpu_seconds():.1f}")
    print(f"sndr_wall_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, model.ModelError, ValueError, TypeError, OSError) as error:
        print(f"SNDR testbench failed: {error}", file=sys.stderr)
        sys.exit(1)
