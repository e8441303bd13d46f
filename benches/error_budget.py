#!/usr/bin/env python3
"""SNDR error budget of the model, one error term at a time."""

import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from altasar import model, ngspice  # noqa: E402

SAMPLES = 2048
RATE_HZ = 500e3
BACKOFF_DB = 0.5
# A 1 F array stands for a sampler without kT/C
NO_KTC_F = 1.0


def ideal_weights():
    values = {}
    for side in model.SIDES:
        for bit in range(model.BITS):
            values[f"weight_{side}_{bit}"] = 2 ** bit / model.CODES
        values[f"weight_{side}_dummy"] = 1 / model.CODES
    return values


def error_mv(sndr_db, amplitude):
    """Rms noise and distortion in mV that a sine of the given peak amplitude leaves at this SNDR."""
    return 1e3 * amplitude / math.sqrt(2) * 10 ** (-sndr_db / 20)


def term_mv(total_mv, quantisation_mv):
    """Rms share of one term, taken out of its run beside quantisation."""
    return math.sqrt(max(total_mv ** 2 - quantisation_mv ** 2, 0.0))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mismatch", action="store_true",
                        help="only the capacitor mismatch term, from the arrays of this sample's draw")
    mismatch_only = parser.parse_args().mismatch
    folder = model.run_folder()
    settings = model.corner()
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    print(f"error budget at {os.environ.get('SIGNOFF_CORNER', '?')}, seed {seed}", flush=True)

    # Measure the parameters at the corner
    # A mismatch sample needs only its arrays, and the comparator decks
    # are run where every term is measured.
    if mismatch_only:
        measured = model.array_weights(folder, settings)
        taus = model.ideal_taus()
        noise = threshold = 0.0
        decision = 1.0
    else:
        measured, taus, code = model.block_parameters(folder, settings, seed, log=lambda text: print(text, flush=True))
        noise, threshold, decision = measured["noise_mv"], measured["threshold_mv"], measured["decision_ns"]

    # Name each term by what it adds to an ideal converter
    ideal = dict(ideal_weights(), vref=settings["vref"], vcm=settings["vcm"], temp_c=settings["temp"],
                 array_cap_f=NO_KTC_F, threshold_mv=0.0, noise_mv=0.0, decision_ns=decision)
    weights = {key: value for key, value in measured.items() if key.startswith("weight_")}
    if mismatch_only:
        cases = {
            "quantisation": ({}, taus),
            "capacitor_mismatch": (weights, taus),
        }
    else:
        cases = {
            "quantisation": ({}, model.ideal_taus()),
            "comparator_noise": ({"noise_mv": noise}, model.ideal_taus()),
            "residual_offset": ({"threshold_mv": threshold}, model.ideal_taus()),
            "capacitor_mismatch": (weights, model.ideal_taus()),
            "sampler_tracking": ({}, taus),
            "ktc": ({"array_cap_f": measured["array_cap_f"]}, model.ideal_taus()),
            "all": (dict(weights, noise_mv=noise, threshold_mv=threshold, array_cap_f=measured["array_cap_f"]), taus),
        }

    # Convert the sine with each
    cycles = model.coherent_cycles(SAMPLES, 0.5)
    amplitude = settings["vref"] * 10 ** (-BACKOFF_DB / 20)
    frequency = cycles * RATE_HZ / SAMPLES
    results = {}
    for name, (change, table) in cases.items():
        parameters = model.write_parameters(folder / f"{name}.params", dict(ideal, **change), table,
                                            f"Error budget, {name}")
        codes = model.convert_sine(parameters, folder / "icarus", SAMPLES, amplitude, frequency, seed, stem=name)
        results[name] = model.spectrum(codes, cycles)["sndr_db"]
        print(f"{name}: SNDR {results[name]:.3f} dB", flush=True)

    # Report each term in rms mV
    quantisation = error_mv(results["quantisation"], amplitude)
    print(f"quantisation_mv = {quantisation:.4f}")
    for name in cases:
        if name not in ("quantisation", "all"):
            print(f"{name}_mv = {term_mv(error_mv(results[name], amplitude), quantisation):.4f}")
        print(f"{name}_sndr_db = {results[name]:.3f}")
    if "all" in results:
        print(f"all_mv = {error_mv(results['all'], amplitude):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, model.ModelError, ValueError, OSError) as error:
        print(f"error budget failed: {error}", file=sys.stderr)
        sys.exit(1)
