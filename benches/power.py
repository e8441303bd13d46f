#!/usr/bin/env python3
"""Whole converter with gate-level logic: power over one conversion."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from altasar import adcbench, codes, ngspice  # noqa: E402

TARGET = 300
# Tolerance of the deck
# make converter-tolerance runs it at the configuration's 1e-4 as well.
RELTOL = 1e-3


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reference-reltol", type=float,
                        help="run the deck at this reltol too, and print how far its power lies")
    reference = parser.parse_args().reference_reltol
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/power"))
    levels = adcbench.corner()
    vdd = levels["vdd"]
    includes = ngspice.signoff_includes()
    if not (adcbench.ROOT / "build" / "rtl" / "sar_logic_gates.spice").is_file():
        raise RuntimeError("build/rtl/sar_logic_gates.spice is missing; run make synth")

    # Average both supplies over one conversion period
    # Reset holds the sampling phase, so the first conversion after reset
    # switches the same charge as any later one. The window runs from the
    # falling edge in its first cycle to the same edge one conversion later,
    # so it holds every edge of a conversion at 500 kS/s once, the edge that
    # ends the conversion and closes the samplers included. Codes 300, 512
    # and 700 in decks of their own drew 48.41 to 48.63 uW in the run that
    # measured 48.506 uW before this bench took one code.
    start = adcbench.START_NS + adcbench.PERIOD_NS / 2
    stop = start + adcbench.CONVERSION_NS
    measures = "\n".join([
        f".meas tran vdd_current avg i(vdd) from={start:g}n to={stop:g}n",
        f".meas tran vref_current avg i(vref_src) from={start:g}n to={stop:g}n",
        f".meas tran vcm_current avg i(vcm_src) from={start:g}n to={stop:g}n",
        adcbench.code_measures(1),
    ])
    print(f"running one conversion at code {TARGET} with the gate netlist", flush=True)

    def measure(reltol, stem):
        deck = adcbench.deck(f"Converter power, gate-level logic, code {TARGET}", includes, [codes.code_centre(TARGET)],
                             0, False, stop + 5.0, logic="gates", extra=measures, reltol=reltol)

        # Run again on a time-step stop
        # At reltol 1e-3 with ngspice's default trtol of 7 the deck stopped at
        # vref, so it keeps the configuration's trtol=1, and a stop at the
        # bench's own reltol runs again at the configuration's.
        try:
            values = adcbench.run(deck, folder, stem)
        except ngspice.SimulationError as error:
            if reltol != RELTOL or reference is not None or "timestep too small" not in str(error).lower():
                raise
            print("the deck stopped on the time step; running it again at the configuration's reltol", flush=True)
            values = adcbench.run(adcbench.deck(f"Converter power, gate-level logic, code {TARGET}", includes,
                                                [codes.code_centre(TARGET)], 0, False, stop + 5.0, logic="gates",
                                                extra=measures), folder, f"{stem}_rerun")

        found = adcbench.read_codes(values, 1, vdd)[0]
        print(f"input {codes.code_centre(TARGET) * 1e3:+9.3f} mV: ideal {TARGET:4d}, code {found:4d} at reltol {reltol:g}")
        if found != TARGET:
            raise RuntimeError(f"the conversion read {found}, not {TARGET}")
        return values

    tolerances = [RELTOL] if reference is None else [RELTOL, reference]
    with ThreadPoolExecutor(len(tolerances)) as pool:
        runs = list(pool.map(measure, tolerances, ["power", "power_reference"][:len(tolerances)]))

    # Report power
    totals = []
    for index, values in enumerate(runs):
        supply = codes.supply_power([(vdd, values["vdd_current"])])
        from_reference = codes.supply_power([(levels["vref"], values["vref_current"])])
        totals.append(supply + from_reference)
        if index > 0:
            print(f"power_reference_uw = {totals[-1] * 1e6:.3f}")
            print(f"power_gap_percent = {abs(totals[-1] - totals[0]) / totals[-1] * 100:.3f}")
            continue
        print(f"supply_uw = {supply * 1e6:.3f}")
        print(f"reference_uw = {from_reference * 1e6:.3f}")
        print(f"power_uw = {totals[-1] * 1e6:.3f}")
        # The specification's power is supply and reference; the top-plate
        # common mode also comes from the bench, so its share is printed beside.
        print(f"vcm_uw = {codes.exchanged_power(levels['vcm'], values['vcm_current']) * 1e6:.3f}")
    print(f"cpu_minutes = {ngspice.cpu_seconds() / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, RuntimeError, ValueError, KeyError) as error:
        sys.exit(f"power bench failed: {error}")
