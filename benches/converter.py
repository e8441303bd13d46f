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

# Tolerance of every deck of this bench
# make converter-tolerance runs each deck at the configuration's 1e-4 as
# well and prints the largest difference of the residues at the decisions.
RELTOL = 1e-3
MAX_DECKS = 4


def deck_count(points, cores):
    """Sweep decks side by side: three for every eight cores found, at most MAX_DECKS and one a point.

    signoff runs a bench a core, and the three corners' converter benches
    run at once. With one deck for two cores the CI run held about 20 runs
    on 8 cores, and each run's CPU time grew by a fifth; with one for four,
    a converter bench took 15 minutes when the machine ran slow."""
    if points < 1 or cores < 1:
        raise ValueError(f"{points} points on {cores} cores")
    return max(1, min(MAX_DECKS, 3 * cores // 8, points))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mid-scale", action="store_true",
                        help="after the trim search, convert only the two points a quarter LSB either side of mid-scale")
    parser.add_argument("--reference-reltol", type=float,
                        help="run every deck at this reltol too, and print how far its residues and codes lie")
    arguments = parser.parse_args()
    mid_scale, reference = arguments.mid_scale, arguments.reference_reltol
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/converter"))
    vdd = adcbench.corner()["vdd"]
    includes = ngspice.signoff_includes()
    adcbench.link_logic(folder)
    cores = len(os.sched_getaffinity(0))
    tolerances = [RELTOL] if reference is None else [RELTOL, reference]
    started = time.time()

    reruns = []

    def run_all(make_deck, place, stem):
        """Run a deck at each tolerance side by side and return their figures in that order.

        A deck at the bench's own reltol that stops on 'timestep too small'
        runs again at the configuration's, which the tolerance runs compare
        it with. Those runs themselves take no second try."""
        def one(index):
            name = stem if index == 0 else f"{stem}_reference"
            try:
                return adcbench.run(make_deck(tolerances[index]), place, name)
            except ngspice.SimulationError as error:
                if reference is not None or "timestep too small" not in str(error).lower():
                    raise
                print(f"{name} stopped on the time step; running it again at the configuration's reltol", flush=True)
                reruns.append(name)
                return adcbench.run(make_deck(None), place, f"{name}_rerun")
        with ThreadPoolExecutor(len(tolerances)) as pool:
            return list(pool.map(one, range(len(tolerances))))

    # Search trim with inputs shorted
    # Transients are noiseless, so each of the host's tests is one conversion,
    # and the run stops once the first decision is registered.
    tests = []
    read_at = adcbench.first_decision_ns()
    extra = f".meas tran first find v(cmp) at={read_at:g}n\n" + adcbench.residue_measures(1, 1)

    def test(code, search):
        found = run_all(lambda reltol: adcbench.deck(f"Converter trim test, code {code}", includes, [0.0], code, search,
                                                     read_at + 2.0, extra=extra, reltol=reltol),
                        folder, f"trim{len(tests)}")
        decisions = [values["first"] > vdd / 2 for values in found]
        tests.append((code, search, decisions, [values["top_n0_0"] - values["top_p0_0"] for values in found]))
        print(f"trim test {len(tests)}: code {code}, search {int(search)}, first decision {int(decisions[0])}", flush=True)
        return decisions[0]

    code = trim.search(test)
    print(f"trim code {code} (level {trim.signed_level(code):+d}) after {len(tests)} tests", flush=True)

    # Convert the sweep
    # The points run in decks side by side, each from reset, and the model's
    # block runs beside them. The two points about mid-scale share one deck,
    # so that the second conversion follows another.
    inputs = codes.carry_inputs((512,)) if mid_scale else codes.sweep_inputs()
    decks = 1 if mid_scale else deck_count(len(inputs), cores)
    parts = [inputs[index::decks] for index in range(decks)]
    print(f"{len(inputs)} points in {decks} decks side by side, {cores} cores found", flush=True)

    def convert(index):
        part = parts[index]
        place = folder / f"sweep{index}"
        place.mkdir(exist_ok=True)
        adcbench.link_logic(place)
        measures = adcbench.code_measures(len(part)) + "\n" + adcbench.residue_measures(len(part))
        found = run_all(lambda reltol: adcbench.deck(f"Converter DC sweep, part {index}", includes, part, code, False,
                                                     adcbench.valid_time_ns(len(part) - 1) + 5.0, extra=measures,
                                                     reltol=reltol),
                        place, "sweep")
        print(f"sweep part {index} done", flush=True)
        return [(adcbench.read_codes(values, len(part), vdd), adcbench.read_residues(values, len(part)))
                for values in found]

    with_model = not mid_scale and reference is None
    with ThreadPoolExecutor(decks + 1) as pool:
        blocks = pool.submit(block_runs, folder, code) if with_model else None
        results = list(pool.map(convert, range(decks)))
        parameters = blocks.result() if blocks else None

    # Gather each tolerance's codes and residues in input order
    runs = []
    for which in range(len(tolerances)):
        found, residues = [None] * len(inputs), [None] * len(inputs)
        for index, result in enumerate(results):
            found[index::decks], residues[index::decks] = result[which]
        runs.append((found, residues))
    found, residues = runs[0]

    report(inputs, found, residues, tests)
    print(f"trim_code = {code}")
    print(f"dc_error_lsb = {codes.worst_error(found, inputs)}")
    if reference is not None:
        compare_tolerances(inputs, runs, tests, reference)
    if parameters:
        compare_model(folder, inputs, found, parameters)
    print(f"converter_reruns = {len(reruns)}")
    print(f"run_minutes = {(time.time() - started) / 60:.2f}")
    print(f"cpu_minutes = {ngspice.cpu_seconds() / 60:.2f}")


def report(inputs, found, residues, tests):
    """Print each point's code error, and its analog error from the residues at the decisions."""
    lsb = codes.plate_lsb(residues)
    scaled = [[value / lsb for value in conversion] for conversion in residues]
    low, high, conflicts = codes.threshold_bracket(list(zip(scaled, found)))
    print(f"plate_lsb_mv = {lsb * 1e3:.5f}")
    print(f"threshold_low_lsb = {low:.4f}")
    print(f"threshold_high_lsb = {high:.4f}")
    print(f"threshold_conflicts = {conflicts}")
    worst = 0.0
    for difference, result, conversion in zip(inputs, found, scaled):
        errors = codes.array_errors(conversion, result, difference)
        transition = codes.transition_error(errors, conversion, low, high)
        worst = max(worst, transition)
        print(f"input {difference * 1e3:+9.3f} mV: ideal {codes.ideal_code(difference):4d}, code {result:4d}, "
              f"array error {errors[-1]:+.3f} LSB at the last decision, transition error at most {transition:.3f} LSB")
    for number, (code, search, decisions, tops) in enumerate(tests, 1):
        print(f"trim test {number}: code {code}, search {int(search)}, residue {tops[0] / lsb:+.4f} LSB, "
              f"decision {int(decisions[0])}")
    print(f"dc_error_analog_lsb = {worst:.4f}")


def compare_tolerances(inputs, runs, tests, reference):
    """Print how far the reference tolerance's residues, decisions and codes lie from the bench's own."""
    (found, residues), (other, other_residues) = runs
    lsb = codes.plate_lsb(residues)
    for difference, result, second in zip(inputs, found, other):
        print(f"input {difference * 1e3:+9.3f} mV: code {result:4d} at reltol {RELTOL:g}, {second:4d} at {reference:g}")
    sweep_gap = codes.largest_residue_gap(other_residues, residues, lsb)
    trim_gap = codes.largest_residue_gap([[tops[1]] for *_, tops in tests], [[tops[0]] for *_, tops in tests], lsb)
    print(f"sweep_residue_gap_lsb = {sweep_gap:.5f}")
    print(f"trim_residue_gap_lsb = {trim_gap:.5f}")
    print(f"residue_gap_lsb = {max(sweep_gap, trim_gap):.5f}")
    print(f"trim_decisions_differ = {sum(decisions[0] != decisions[1] for _, _, decisions, _ in tests)}")
    print(f"code_gap_lsb = {codes.largest_gap(found, other)}")


def block_runs(folder, code):
    """The model's parameters from block runs at this corner and trim code."""
    values, taus, code = model.block_parameters(folder, model.corner(), 1, code, log=lambda text: print(text, flush=True))
    return model.write_parameters(folder / "converter.params", values, taus,
                                  f"Model at {os.environ.get('SIGNOFF_CORNER', '?')}, block runs")


def compare_model(folder, inputs, found, parameters):
    """Convert the sweep with the model and print the largest gap to the transistors' codes."""
    predicted = model.convert(inputs, parameters, folder / "model")
    for difference, transistors, modelled in zip(inputs, found, predicted):
        print(f"input {difference * 1e3:+9.3f} mV: code {transistors:4d}, model {modelled:4d}")
    print(f"model_gap_lsb = {codes.largest_gap(found, predicted)}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, model.ModelError, RuntimeError, ValueError, OSError) as error:
        sys.exit(f"converter bench failed: {error}")
