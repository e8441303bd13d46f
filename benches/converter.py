#!/usr/bin/env python3
"""Whole converter: power-up trim, then a DC sweep."""

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from altasar import adcbench, codes, model, ngspice, trim  # noqa: E402

# One deck at a time, because signoff already runs a bench a core
CHUNKS = 1


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mid-scale", action="store_true",
                        help="after the trim search, convert only the two points a quarter LSB either side of mid-scale")
    mid_scale = parser.parse_args().mid_scale
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/converter"))
    vdd = adcbench.corner()["vdd"]
    includes = ngspice.signoff_includes()
    adcbench.link_logic(folder)
    started = time.time()

    # Search trim with inputs shorted
    # Transients are noiseless, so each of the host's tests is one conversion,
    # and the run stops once the first decision is registered.
    runs = []
    read_at = adcbench.first_decision_ns()

    def test(code, search):
        deck = adcbench.deck(f"Converter trim test, code {code}", includes, [0.0], code, search, read_at + 2.0,
                             extra=f".meas tran first find v(cmp) at={read_at:g}n")
        decision = adcbench.run(deck, folder, f"trim{len(runs)}")["first"] > vdd / 2
        runs.append((code, search, decision))
        print(f"trim test {len(runs)}: code {code}, search {int(search)}, first decision {int(decision)}", flush=True)
        return decision

    code = trim.search(test)
    print(f"trim code {code} (level {trim.signed_level(code):+d}) after {len(runs)} tests", flush=True)

    # Convert the sweep
    # The points run in a few decks side by side, each from reset.
    inputs = codes.carry_inputs((512,)) if mid_scale else codes.sweep_inputs()
    chunks = min(CHUNKS, len(inputs))
    parts = [inputs[chunk::chunks] for chunk in range(chunks)]

    def convert(chunk):
        part = parts[chunk]
        place = folder / f"sweep{chunk}"
        place.mkdir(exist_ok=True)
        adcbench.link_logic(place)
        deck = adcbench.deck(f"Converter DC sweep, part {chunk}", includes, part, code, False,
                             adcbench.valid_time_ns(len(part) - 1) + 5.0, extra=adcbench.code_measures(len(part)))
        found = adcbench.read_codes(adcbench.run(deck, place, "sweep"), len(part), vdd)
        print(f"sweep part {chunk} done", flush=True)
        return found

    with ThreadPoolExecutor(chunks) as pool:
        results = list(pool.map(convert, range(chunks)))
    found = [None] * len(inputs)
    for chunk, part in enumerate(results):
        found[chunk::chunks] = part
    for difference, result in zip(inputs, found):
        print(f"input {difference * 1e3:+9.3f} mV: ideal {codes.ideal_code(difference):4d}, code {result:4d}")

    print(f"trim_code = {code}")
    print(f"dc_error_lsb = {codes.worst_error(found, inputs)}")
    if not mid_scale:
        compare_model(folder, inputs, found, code)
    print(f"run_minutes = {(time.time() - started) / 60:.2f}")


def compare_model(folder, inputs, found, code):
    """Convert the sweep with the model, its parameters from block runs at this corner and trim code."""
    values, taus, code = model.block_parameters(folder, model.corner(), 1, code, log=lambda text: print(text, flush=True))
    parameters = model.write_parameters(folder / "converter.params", values, taus,
                                        f"Model at {os.environ.get('SIGNOFF_CORNER', '?')}, block runs")
    predicted = model.convert(inputs, parameters, folder / "model")
    for difference, transistors, modelled in zip(inputs, found, predicted):
        print(f"input {difference * 1e3:+9.3f} mV: code {transistors:4d}, model {modelled:4d}")
    print(f"model_gap_lsb = {codes.largest_gap(found, predicted)}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, model.ModelError, RuntimeError, ValueError, OSError) as error:
        sys.exit(f"converter bench failed: {error}")
