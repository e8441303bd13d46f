"""Comparator trim search with seeded noise."""

import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from altasar import ngspice, trim  # noqa: E402

PERIOD = 125e-9
HIGH = 61.5e-9
EDGE = 1e-9
FIRST_CLOCK = 250e-9
SETTLE_START = 20e-9
SAMPLE_AFTER = 55e-9
STEP = 2e-9
BRACKET_MV = 25.0
RESIDUAL_MV = 5.0
HALVINGS = 9
PINS = ("trim4", "trim3", "trim2", "trim1", "trim0", "trim_search")
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def setting(name, default=None):
    value = os.environ.get(f"SIGNOFF_{name}", "")
    if value == "":
        if default is None:
            raise ngspice.SimulationError(f"SIGNOFF_{name} is not set; run the bench through signoff")
        return default
    return float(value)


def pin_levels(code, search):
    return (code >> 4 & 1, code >> 3 & 1, code >> 2 & 1, code >> 1 & 1, code & 1, int(search))


def pwl(levels, scale, offset):
    """A waveform that holds levels[k] through clock k and moves just after each falling edge."""
    points = [(0.0, offset), (SETTLE_START, offset), (SETTLE_START + EDGE, offset + scale * levels[0])]
    for k in range(1, len(levels)):
        moves = FIRST_CLOCK + (k - 1) * PERIOD + HIGH + 2 * EDGE
        points += [(moves, offset + scale * levels[k - 1]), (moves + EDGE, offset + scale * levels[k])]
    return "pwl(" + " ".join(f"{t:.4e} {v:.9g}" for t, v in points) + ")"


class Bench:
    def __init__(self):
        self.folder = Path(os.environ.get("SIGNOFF_DIR", "")) if os.environ.get("SIGNOFF_DIR") else None
        if self.folder is None or not self.folder.is_dir():
            raise ngspice.SimulationError("SIGNOFF_DIR does not name a folder; run the bench through signoff")
        self.vdd = setting("VDD")
        self.vcm = setting("VCM")
        self.includes = ngspice.signoff_includes()
        self.includes += f'.include "{ROOT / "spice" / "comparator.spice"}"\n.include "{os.path.expandvars(STDCELLS)}"\n'
        self.runs = 0
        self.probes = []

    def transient(self, clocks, label):
        """Decisions of one transient, one per clock of (code, search, input_mv)."""
        self.runs += 1
        codes = [pin_levels(code, search) for code, search, _ in clocks]
        inputs = [input_mv * 1e-3 for _, _, input_mv in clocks]
        stop = FIRST_CLOCK + (len(clocks) - 1) * PERIOD + HIGH
        lines = [
            "Comparator trim testbench",
            self.includes,
            "vdd vdd 0 {vdd}",
            "vref_src vref_s 0 {vref}",
            "rref vref_s vref 100",
            f"vclk_src clk_s 0 pulse(0 {{vdd}} {FIRST_CLOCK - EDGE / 2:.4e} {EDGE:.1e} {EDGE:.1e} {HIGH:.4e} {PERIOD:.4e})",
            "rclk clk_s clk 100",
            f"vinp_src inp_s 0 {pwl(inputs, 0.5, self.vcm)}",
            f"vinn_src inn_s 0 {pwl(inputs, -0.5, self.vcm)}",
            "rinp inp_s inp 1k",
            "rinn inn_s inn 1k",
        ]
        for index, pin in enumerate(PINS):
            lines += [f"v{pin}_src {pin}_s 0 {pwl([levels[index] for levels in codes], self.vdd, 0.0)}", f"r{pin} {pin}_s {pin} 1k"]
        lines += [
            "xbias vdd 0 vbn vbt bias",
            "xcomp vdd 0 inp inn clk vbt vref " + " ".join(PINS) + " outp outn comparator",
            "xloadp qp outp vdd 0 sg13g2_inv_1",
            "xloadn qn outn vdd 0 sg13g2_inv_1",
            ".save v(outp) v(xcomp.amp_p) v(xcomp.amp_n)",
            f".tran {STEP:.1e} {stop:.4e}",
            ".meas tran probe find par('v(xcomp.amp_p)-v(xcomp.amp_n)') at=0",
        ]
        lines += [f".meas tran decision{k} find v(outp) at={FIRST_CLOCK + k * PERIOD + SAMPLE_AFTER:.4e}" for k in range(len(clocks))]
        found = ngspice.run("\n".join(lines + [".end"]), self.folder, f"trim_{self.runs:02d}_{label}")

        # one mismatch draw in every run
        self.probes.append(found["probe"])
        if abs(self.probes[-1] - self.probes[0]) > 1e-9:
            raise ngspice.SimulationError(f"the untrimmed preamp output moved between runs ({self.probes[0]:.6g} V, then {self.probes[-1]:.6g} V), so the runs saw different mismatch draws")

        # logic levels only
        decisions = []
        for k in range(len(clocks)):
            level = found[f"decision{k}"]
            if 0.1 * self.vdd < level < 0.9 * self.vdd:
                raise ngspice.SimulationError(f"decision {k} of run {self.runs} is {level:.3f} V, not a logic level")
            decisions.append(level > self.vdd / 2)
        return decisions

    def noise_mv(self):
        """Input-referred comparator noise from the noise testbench's .noise estimate."""
        deck = (ROOT / "benches" / "noise.sp").read_text().split("\n", 1)[1]
        deck = deck.replace(".include ../spice/comparator.spice", "")
        found = ngspice.run("Comparator noise for the trim testbench\n" + self.includes + deck, self.folder, "trim_noise")
        if "input_noise_mv" not in found:
            raise ngspice.SimulationError("the noise run printed no input_noise_mv")
        return found["input_noise_mv"]


def main():
    started = time.monotonic()
    bench = Bench()
    seed = int(setting("SEED", 1))
    print(f"trim testbench at {os.environ.get('SIGNOFF_CORNER', '?')}, seed {seed}", flush=True)

    # noise to inject
    sigma_mv = bench.noise_mv()
    print(f"input-referred noise {sigma_mv:.4f} mV rms from .noise", flush=True)
    rng = np.random.default_rng(seed)

    # host search, each test a vote of nine noisy clocks
    def test(code, search):
        noise = sigma_mv * rng.standard_normal(trim.VOTES)
        decisions = bench.transient([(code, search, value) for value in noise], f"search{code:02d}")
        result = trim.vote(decisions)
        print(f"search test code {code:2d} search {int(search)}: {sum(decisions)} of {len(decisions)} say 1, vote {int(result)}", flush=True)
        return result

    code = trim.search(test)
    print(f"search ends on code {code} (level {trim.signed_level(code):+d})", flush=True)

    # thresholds by bisection, noiseless, four codes in one run
    codes = [0, code, trim.SIGN | 15, 15]

    def decide(inputs_mv):
        clocks = [(codes[k % len(codes)], False, value) for k, value in enumerate(inputs_mv)]
        return bench.transient(clocks, "bisect")

    low = [-BRACKET_MV, -RESIDUAL_MV, -BRACKET_MV, -BRACKET_MV]
    high = [BRACKET_MV, RESIDUAL_MV, BRACKET_MV, BRACKET_MV]
    before, after, plus, minus = trim.bisect(decide, low, high, HALVINGS)
    print(f"thresholds in mV: untrimmed {before:+.4f}, trimmed {after:+.4f}, code +15 {plus:+.4f}, code -15 {minus:+.4f}", flush=True)

    # figures
    seconds = time.monotonic() - started
    print(f"offset_after_mv = {abs(after):.5g}")
    print(f"offset_before_mv = {before:.5g}")
    print(f"trim_code = {code}")
    print(f"trim_step_mv = {(plus - minus) / 30:.5g}")
    print(f"trim_range_mv = {min(plus - before, before - minus):.5g}")
    print(f"noise_injected_mv = {sigma_mv:.5g}")
    print(f"trim_runs = {bench.runs + 1}")
    print(f"trim_seconds = {seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, TypeError, OSError) as error:
        print(f"trim testbench failed: {error}", file=sys.stderr)
        sys.exit(1)
