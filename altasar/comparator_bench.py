"""Comparator core decks for the trim benches."""

import os
import re
from pathlib import Path

from altasar import ngspice, trim

ROOT = Path(__file__).resolve().parents[1]
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PINS = ("trim4", "trim3", "trim2", "trim1", "trim0", "trim_search")

# One decision a slot, as the first decision of a conversion: the latch
# clock rises once and then idles for the rest of the slot, longer than the
# sampling phase of a conversion.
SLOT = 1e-6
HIGH = 61.5e-9
EDGE = 1e-9
FIRST_EDGE = 100e-9
READ_AFTER = 55e-9
STEP = 2e-9
MAX_STEP = 10e-9
RERUN_OPTIONS = (".option reltol=5e-5", ".option trtol=1")
TRUNCATION = 7


def setting(name):
    """A corner setting that signoff hands the command, as a number."""
    value = os.environ.get(f"SIGNOFF_{name}", "")
    try:
        return float(value)
    except ValueError:
        raise ngspice.SimulationError(f"SIGNOFF_{name} is {value!r}, not a number; run the bench through signoff") from None


def pin_levels(code, search):
    """Logic levels of trim4 to trim0 and trim_search for a code."""
    trim.signed_level(code)
    return (code >> 4 & 1, code >> 3 & 1, code >> 2 & 1, code >> 1 & 1, code & 1, int(bool(search)))


def edge_time(slot):
    """Rising latch clock edge of a slot."""
    return FIRST_EDGE + slot * SLOT


def pwl(levels, scale, offset):
    """A waveform at levels[k] through slot k, moving just after each falling clock edge.

    The first level holds from time zero, so the operating point already
    has the first slot's code and input."""
    points = [(0.0, offset + scale * levels[0])]
    for slot in range(1, len(levels)):
        moves = edge_time(slot - 1) + HIGH + 2 * EDGE
        points += [(moves, offset + scale * levels[slot - 1]), (moves + EDGE, offset + scale * levels[slot])]
    return "pwl(" + " ".join(f"{time:.5e} {value:.9g}" for time, value in points) + ")"


def latch_prefix(netlist):
    """Prefix of the latch's inner nets in the comparator: xlatch. in the schematic, xlatch_ once extracted."""
    body = re.search(r"^\.subckt comparator\b(.*?)^\.ends", netlist, re.M | re.S | re.I)
    if not body:
        raise ngspice.SimulationError("the netlist holds no comparator subcircuit")
    if re.search(r"^xlatch\s", body[1], re.M | re.I):
        return "xlatch."
    if re.search(r"\bxlatch_on\b", body[1]):
        return "xlatch_"
    raise ngspice.SimulationError("the comparator holds neither a latch instance nor the extracted net xlatch_on")


class Bench:
    """Bias and comparator core, clocked once a slot, in the run folder that signoff gives."""

    def __init__(self):
        folder = os.environ.get("SIGNOFF_DIR", "")
        if not folder or not Path(folder).is_dir():
            raise ngspice.SimulationError("SIGNOFF_DIR does not name a folder; run the bench through signoff")
        self.folder = Path(folder)
        self.vdd = setting("VDD")
        self.vcm = setting("VCM")
        self.includes = ngspice.signoff_includes()
        self.includes += f'.include "{os.path.expandvars(STDCELLS)}"\n'
        self.temperature = None
        self.runs = 0
        self.reruns = 0
        self.probes = {}

    def deck(self, slots):
        """Deck for a list of (code, search, input_mv), one decision a slot."""
        codes = [pin_levels(code, search) for code, search, _ in slots]
        inputs = [input_mv * 1e-3 for _, _, input_mv in slots]
        stop = edge_time(len(slots) - 1) + READ_AFTER + 2 * EDGE
        lines = [
            "Comparator core, one decision a slot",
            self.includes,
            f".temp {self.temperature:g}" if self.temperature is not None else "",
            "* supplies, reference and clock through their source resistance",
            "vdd vdd 0 {vdd}",
            "vref_src vref_s 0 {vref}",
            "rref vref_s vref 100",
            "* reference line as in a conversion, its wire and both arrays' halves",
            "* behind their closed reference switches",
            "xvref_wire vref 0 cap_cmim w=5u l=5u",
            "xvref_arrays vref 0 cap_cmim w=49.6u l=49.6u",
            f"vclk_src clk_s 0 pulse(0 {{vdd}} {FIRST_EDGE - EDGE / 2:.5e} {EDGE:.1e} {EDGE:.1e} {HIGH:.5e} {SLOT:.5e})",
            "rclk clk_s clk_in 100",
            "* latch clock from a logic output cell, as in the converter, with its wire",
            "xclk_buf clk clk_in vdd 0 sg13g2_buf_2",
            "xclk_wire clk 0 cap_cmim w=3.5u l=3.5u",
            "",
            "* inputs through 1 kohm",
            f"vinp_src inp_s 0 {pwl(inputs, 0.5, self.vcm)}",
            f"vinn_src inn_s 0 {pwl(inputs, -0.5, self.vcm)}",
            "rinp inp_s inp 1k",
            "rinn inn_s inn 1k",
            "",
            "* trim pins from the host's register through 1 kohm",
        ]
        for index, pin in enumerate(PINS):
            lines += [f"v{pin}_src {pin}_s 0 {pwl([levels[index] for levels in codes], self.vdd, 0.0)}",
                      f"r{pin} {pin}_s {pin} 1k"]
        lines += [
            "",
            "* core and bias, outputs into logic inputs",
            "xbias vdd 0 vbn vbt bias",
            "xcomp vdd 0 inp inn clk vbt vref " + " ".join(PINS) + " outp outn comparator",
            "xloadp qp outp vdd 0 sg13g2_inv_1",
            "xloadn qn outn vdd 0 sg13g2_inv_1",
            "",
            ".save v(outp) v(vbn)",
            "* ngspice's default truncation tolerance, which gave the same decisions",
            "* as the configuration's trtol=1 in a third less time",
            f".option trtol={TRUNCATION}",
            f".tran {STEP:.1e} {stop:.5e} 0 {MAX_STEP:.1e}",
            ".meas tran probe find v(vbn) at=0",
        ]
        lines += [f".meas tran decision{slot} find v(outp) at={edge_time(slot) + READ_AFTER:.5e}" for slot in range(len(slots))]
        return "\n".join(lines + [".end"]) + "\n"

    def decisions(self, slots, label):
        """Decisions of one transient, True where the input lies above the threshold."""
        self.runs += 1
        deck, stem = self.deck(slots), f"core_{self.runs:02d}_{label}"

        # Rerun a stopped deck with tighter tolerances
        # Each takes the solver along another path. Near the threshold the
        # latch regenerates slowly, and about one deck in a hundred stopped on
        # 'timestep too small' there, each time at a different node.
        for attempt, option in enumerate(("", *RERUN_OPTIONS)):
            try:
                found = ngspice.run(deck.replace("\n.tran ", f"\n{option}\n.tran ", 1) if option else deck,
                                    self.folder, stem + (f"_rerun{attempt}" if attempt else ""))
                break
            except ngspice.SimulationError as error:
                if "timestep too small" not in str(error).lower() or attempt == len(RERUN_OPTIONS):
                    raise
                self.reruns += 1

        # same mismatch draw in every run at one temperature
        # The bias generator's reference voltage at the operating point
        # depends on its own devices' draws alone, not on the code or input.
        first = self.probes.setdefault(self.temperature, found["probe"])
        if abs(found["probe"] - first) > 1e-5:
            raise ngspice.SimulationError(f"vbn at the operating point moved between runs ({first:.9g} V, then {found['probe']:.9g} V), so the runs saw different mismatch draws")

        # logic levels only
        result = []
        for slot in range(len(slots)):
            level = found[f"decision{slot}"]
            if 0.1 * self.vdd < level < 0.9 * self.vdd:
                raise ngspice.SimulationError(f"decision {slot} of run {self.runs} is {level:.3f} V, not a logic level")
            result.append(level > self.vdd / 2)
        return result

    def noise_mv(self):
        """Input-referred comparator noise from the noise testbench's .noise estimate."""
        deck = (ROOT / "benches" / "noise.sp").read_text().split("\n", 1)[1]
        deck = deck.replace(".include ../spice/comparator.spice", "")
        deck = deck.replace(".include ../spice/latch.spice", f'.include "{ROOT / "spice" / "latch.spice"}"')
        deck = deck.replace("xcomp.xlatch.", f"xcomp.{latch_prefix(Path(os.environ['SIGNOFF_NETLIST']).read_text())}")
        found = ngspice.run("Comparator noise for the trim testbench\n" + self.includes + deck, self.folder, "core_noise")
        if "input_noise_mv" not in found:
            raise ngspice.SimulationError("the noise run printed no input_noise_mv")
        return found["input_noise_mv"]
