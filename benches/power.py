#!/usr/bin/env python3
"""Whole converter with gate-level logic: power over one conversion."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from altasar import adcbench, codes, ngspice  # noqa: E402

TARGET = 300


def main():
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
    deck = adcbench.deck(f"Converter power, gate-level logic, code {TARGET}", includes, [codes.code_centre(TARGET)],
                         0, False, stop + 5.0, logic="gates", extra=measures)
    print(f"running one conversion at code {TARGET} with the gate netlist", flush=True)

    # Run at ngspice's default truncation tolerance
    # It measured the same power as the configuration's trtol=1 in two thirds
    # of the time. A deck that stops on the time step runs again at trtol=1.
    try:
        values = adcbench.run(deck.replace("\n.tran ", "\n.option trtol=7\n.tran ", 1), folder, "power")
    except ngspice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        print("the deck stopped on the time step; running it again at the configuration's trtol", flush=True)
        values = adcbench.run(deck, folder, "power_rerun")

    # Report code and power
    found = adcbench.read_codes(values, 1, vdd)[0]
    print(f"input {codes.code_centre(TARGET) * 1e3:+9.3f} mV: ideal {TARGET:4d}, code {found:4d}")
    if found != TARGET:
        raise RuntimeError(f"the conversion read {found}, not {TARGET}")
    supply = codes.supply_power([(vdd, values["vdd_current"])])
    reference = codes.supply_power([(levels["vref"], values["vref_current"])])
    print(f"supply_uw = {supply * 1e6:.3f}")
    print(f"reference_uw = {reference * 1e6:.3f}")
    print(f"power_uw = {(supply + reference) * 1e6:.3f}")
    # The specification's power is supply and reference; the top-plate
    # common mode also comes from the bench, so its share is printed beside.
    print(f"vcm_uw = {codes.exchanged_power(levels['vcm'], values['vcm_current']) * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, RuntimeError, ValueError, KeyError) as error:
        sys.exit(f"power bench failed: {error}")
