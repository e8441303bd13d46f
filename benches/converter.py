#!/usr/bin/env python3
"""Whole converter: power-up trim, then a 16-point DC sweep."""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from altasar import adcbench, codes, ngspice, trim  # noqa: E402

POINTS = 16
CHUNKS = 4


def main():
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
        decision = ngspice.run(deck, folder, f"trim{len(runs)}")["first"] > vdd / 2
        runs.append((code, search, decision))
        print(f"trim test {len(runs)}: code {code}, search {int(search)}, first decision {int(decision)}", flush=True)
        return decision

    code = trim.search(test)
    print(f"trim code {code} after {len(runs)} tests", flush=True)

    # Sweep code centres
    # The points run in a few shorter decks side by side, each from reset.
    targets = codes.sweep_codes(POINTS)
    inputs = [codes.code_centre(target) for target in targets]
    size = POINTS // CHUNKS

    def convert(chunk):
        part = inputs[chunk * size:(chunk + 1) * size]
        place = folder / f"sweep{chunk}"
        place.mkdir(exist_ok=True)
        adcbench.link_logic(place)
        deck = adcbench.deck(f"Converter DC sweep, part {chunk}", includes, part, code, False,
                             adcbench.valid_time_ns(size - 1) + 5.0, extra=adcbench.code_measures(size))
        found = adcbench.read_codes(ngspice.run(deck, place, "sweep"), size, vdd)
        print(f"sweep part {chunk} done", flush=True)
        return found

    with ThreadPoolExecutor(CHUNKS) as pool:
        found = [result for part in pool.map(convert, range(CHUNKS)) for result in part]
    for difference, result in zip(inputs, found):
        print(f"input {difference * 1e3:+9.3f} mV: ideal {codes.ideal_code(difference):4d}, code {result:4d}")

    print(f"trim_code = {code}")
    print(f"dc_error_lsb = {codes.worst_error(found, inputs)}")
    print(f"run_minutes = {(time.time() - started) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, RuntimeError, ValueError) as error:
        sys.exit(f"converter bench failed: {error}")
