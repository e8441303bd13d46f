#!/usr/bin/env python3
"""Whole converter with gate-level logic: power over three conversions."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from altasar import adcbench, codes, ngspice  # noqa: E402

TARGETS = (300, 700, 512)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/power"))
    levels = adcbench.corner()
    vdd = levels["vdd"]
    includes = ngspice.signoff_includes()
    if not (adcbench.ROOT / "build" / "rtl" / "sar_logic_gates.spice").is_file():
        raise RuntimeError("build/rtl/sar_logic_gates.spice is missing; run make synth")

    # Average both supplies over the first whole conversion after reset
    # Each conversion runs in a deck of its own, side by side, because one deck
    # of three took over half an hour. Reset holds the sampling phase, so the
    # first conversion switches the same charge as any later one.
    start = adcbench.FIRST_VALID_NS - adcbench.CONVERSION_NS
    stop = adcbench.FIRST_VALID_NS
    measures = "\n".join([
        f".meas tran vdd_current avg i(vdd) from={start:g}n to={stop:g}n",
        f".meas tran vref_current avg i(vref_src) from={start:g}n to={stop:g}n",
        f".meas tran vcm_current avg i(vcm_src) from={start:g}n to={stop:g}n",
        adcbench.code_measures(1),
    ])

    def convert(index):
        target = TARGETS[index]
        deck = adcbench.deck(f"Converter power, gate-level logic, code {target}", includes, [codes.code_centre(target)],
                             0, False, adcbench.valid_time_ns(0) + 5.0, logic="gates", extra=measures)
        values = ngspice.run(deck, folder / f"conversion{index}", "power")
        print(f"conversion at code {target} done", flush=True)
        return values

    print(f"running {len(TARGETS)} conversions with the gate netlist", flush=True)
    with ThreadPoolExecutor(len(TARGETS)) as pool:
        runs = list(pool.map(convert, range(len(TARGETS))))

    # Report codes and power
    supply, reference, common_mode = 0.0, 0.0, 0.0
    for target, values in zip(TARGETS, runs):
        found = adcbench.read_codes(values, 1, vdd)[0]
        print(f"input {codes.code_centre(target) * 1e3:+9.3f} mV: ideal {target:4d}, code {found:4d}")
        supply += codes.supply_power([(vdd, values["vdd_current"])]) / len(TARGETS)
        reference += codes.supply_power([(levels["vref"], values["vref_current"])]) / len(TARGETS)
        common_mode += codes.exchanged_power(levels["vcm"], values["vcm_current"]) / len(TARGETS)
    print(f"supply_uw = {supply * 1e6:.3f}")
    print(f"reference_uw = {reference * 1e6:.3f}")
    print(f"power_uw = {(supply + reference) * 1e6:.3f}")
    # The specification's power is supply and reference; the top-plate
    # common mode also comes from the bench, so its share is printed beside.
    print(f"vcm_uw = {common_mode * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, RuntimeError, ValueError, KeyError) as error:
        sys.exit(f"power bench failed: {error}")
