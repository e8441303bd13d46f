#!/usr/bin/env python3
"""DNL of the model with the capacitor weights of one mismatch draw."""

import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from altasar import model, ngspice  # noqa: E402

HALVINGS = 7
REACH_LSB = 2.0


def main():
    started = time.monotonic()
    folder = model.run_folder()
    settings = model.corner()
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    print(f"DNL testbench at {os.environ.get('SIGNOFF_CORNER', '?')}, seed {seed}", flush=True)

    # Measure the weights of this draw
    values = model.array_weights(folder, settings)
    for side in model.SIDES:
        print(f"weights {side}: " + " ".join(f"{values[f'weight_{side}_{bit}']:.6g}" for bit in range(model.BITS))
              + f", dummy {values[f'weight_{side}_dummy']:.6g}", flush=True)

    # Write a noiseless parameter file
    # A 1 F array keeps kT/C out, and tracking is ideal.
    values.update(vref=settings["vref"], vcm=settings["vcm"], temp_c=settings["temp"], array_cap_f=1.0,
                  threshold_mv=0.0, noise_mv=0.0, decision_ns=1.0)
    parameters = model.write_parameters(folder / "dnl.params", values, model.ideal_taus(),
                                        f"Noiseless model with the weights of seed {seed}")

    # Bisect every transition
    rounds = []

    def decide(inputs):
        rounds.append(len(inputs))
        return model.convert(inputs, parameters, folder, stem=f"round{len(rounds):02d}")

    levels = model.transition_levels(decide, settings["vref"], HALVINGS, REACH_LSB)
    dnl, inl = model.transition_linearity(levels)

    # Keep the transitions for the datasheet's plots
    with open(folder / "transitions.csv", "w") as table:
        table.write("code,level_v,dnl_lsb,inl_lsb\n")
        for code, (level, step, bend) in enumerate(zip(levels, [*dnl, float("nan")], inl), 1):
            table.write(f"{code},{level:.9g},{step:.5f},{bend:.5f}\n")
    worst = int(abs(dnl).argmax()) + 1
    print(f"{len(rounds)} model runs, {sum(rounds)} conversions; largest DNL at code {worst}", flush=True)

    print(f"dnl_max_lsb = {abs(dnl).max():.4f}")
    print(f"inl_max_lsb = {abs(inl).max():.4f}")
    print(f"dnl_cpu_s = {model.cpu_seconds():.2f}")
    print(f"dnl_wall_s = {time.monotonic() - started:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, model.ModelError, ValueError, OSError) as error:
        print(f"DNL testbench failed: {error}", file=sys.stderr)
        sys.exit(1)
