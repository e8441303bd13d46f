"""Comparator core decks for the trim benches."""

import atexit
import os
import re
from pathlib import Path

import numpy as np

from altasar import ngspice, trim

ROOT = Path(__file__).resolve().parents[1]
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PINS = ("trim4", "trim3", "trim2", "trim1", "trim0", "trim_search")

# One decision a run, as the first decision of a conversion
# Each evaluation pulls the latch's input tail to vss, and in reset the tail
# charges only through the input pair's subthreshold current. At ss_cold it
# has not settled when the next conversion's first decision comes, seven
# cycles after the last evaluation began, and from the settled operating
# point that decision's threshold came out up to 0.083 mV off (make
# trim-clocking). So at each temperature one idle run starts as an
# evaluation ends, with the tail discharged, and finds the tail's voltage
# 100 ns before the next first decision. Each decision run then starts from
# the operating point at its code and input with the tail at that voltage,
# and the latch clock rises 100 ns later.
CYCLE = 125e-9
HIGH = 61.5e-9
EDGE = 1e-9
LAST_EVALUATION_END = HIGH + 3 * EDGE / 2
FIRST_EDGE = 100e-9
IDLE = 7 * CYCLE - LAST_EVALUATION_END - FIRST_EDGE
DECIDE_AFTER = 55e-9
READ_AT = FIRST_EDGE + DECIDE_AFTER
STOP = READ_AT + 2 * EDGE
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


def latch_tail(netlist):
    """The latch's input tail in the comparator: xlatch.xinput.tail in the schematic, xlatch_xinput_tail once extracted."""
    prefix = latch_prefix(netlist)
    if prefix == "xlatch.":
        latch = re.search(r"^\.subckt latch\b(.*?)^\.ends", netlist, re.M | re.S | re.I)
        cell = re.search(r"^\.subckt latch_input\b(.*?)^\.ends", netlist, re.M | re.S | re.I)
        if latch and cell and re.search(r"^xinput\s", latch[1], re.M | re.I) and re.search(r"^\S+\s+tail\s", cell[1], re.M | re.I):
            return "xlatch.xinput.tail"
        raise ngspice.SimulationError("the latch holds no instance xinput of a latch_input with a net tail")
    body = re.search(r"^\.subckt comparator\b(.*?)^\.ends", netlist, re.M | re.S | re.I)
    if not re.search(r"\bxlatch_xinput_tail\b", body[1]):
        raise ngspice.SimulationError("the extracted comparator holds no net xlatch_xinput_tail")
    return "xlatch_xinput_tail"


class Bench:
    """Bias and comparator core, clocked once a run, in the run folder that signoff gives."""

    def __init__(self):
        folder = os.environ.get("SIGNOFF_DIR", "")
        if not folder or not Path(folder).is_dir():
            raise ngspice.SimulationError("SIGNOFF_DIR does not name a folder; run the bench through signoff")
        self.folder = Path(folder)
        self.vdd = setting("VDD")
        self.vcm = setting("VCM")
        self.includes = ngspice.signoff_includes()
        self.tail = latch_tail(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
        self.includes += f'.include "{os.path.expandvars(STDCELLS)}"\n'
        self.temperature = None
        self.runs = 0
        self.reruns = 0
        self.probes = {}
        self.pipes = {}
        self.tail_start = {}
        atexit.register(self.close)

    def sources(self, code, search, input_mv):
        """DC values of the input and trim pin sources for one decision."""
        values = {"vinp_src": self.vcm + 0.5e-3 * input_mv, "vinn_src": self.vcm - 0.5e-3 * input_mv}
        for pin, level in zip(PINS, pin_levels(code, search)):
            values[f"v{pin}_src"] = self.vdd * level
        return values

    def deck(self, values, analysis=True, tail_start=None, clocked=True):
        """Deck for one decision with its sources at values; without the analysis for a pipe.

        The latch's input tail starts at tail_start, by default the idle
        run's voltage at the bench's temperature. Without clocked the latch
        clock stays low, for the idle run.
        """
        if tail_start is None:
            if self.temperature not in self.tail_start:
                raise ngspice.SimulationError("the latch's input tail has no idle voltage at this temperature yet")
            tail_start = self.tail_start[self.temperature]
        clock = (f"pulse(0 {{vdd}} {FIRST_EDGE - EDGE / 2:.5e} {EDGE:.1e} {EDGE:.1e} {HIGH:.5e} {2 * STOP:.5e})"
                 if clocked else "dc 0")
        lines = [
            "Comparator core, one decision a run",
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
            f"vclk_src clk_s 0 {clock}",
            "rclk clk_s clk_in 100",
            "* latch clock from a logic output cell, as in the converter, with its wire",
            "xclk_buf clk clk_in vdd 0 sg13g2_buf_2",
            "xclk_wire clk 0 cap_cmim w=3.5u l=3.5u",
            "",
            "* inputs through 1 kohm",
            f"vinp_src inp_s 0 dc {values['vinp_src']:.9g}",
            f"vinn_src inn_s 0 dc {values['vinn_src']:.9g}",
            "rinp inp_s inp 1k",
            "rinn inn_s inn 1k",
            "",
            "* trim pins from the host's register through 1 kohm",
        ]
        for pin in PINS:
            lines += [f"v{pin}_src {pin}_s 0 dc {values[f'v{pin}_src']:.9g}", f"r{pin} {pin}_s {pin} 1k"]
        lines += [
            "",
            "* core and bias, outputs into logic inputs",
            "xbias vdd 0 vbn vbt bias",
            "xcomp vdd 0 inp inn clk vbt vref " + " ".join(PINS) + " outp outn comparator",
            "xloadp qp outp vdd 0 sg13g2_inv_1",
            "xloadn qn outn vdd 0 sg13g2_inv_1",
            "",
            "* the latch's input tail as an idle phase leaves it",
            f".ic v(xcomp.{self.tail})={tail_start:.9g}",
            ".save v(outp) v(vbn)",
            "* ngspice's default truncation tolerance, which gave the same decisions",
            "* as the configuration's trtol=1 in a third less time",
            f".option trtol={TRUNCATION}",
            "* no listing of the initial transient solution, which a pipe would print each run",
            ".option noinit",
        ]
        if analysis:
            lines += [f".tran {STEP:.1e} {STOP:.5e} 0 {MAX_STEP:.1e}",
                      ".meas tran probe find v(vbn) at=0",
                      f".meas tran decision0 find v(outp) at={READ_AT:.5e}"]
        return "\n".join(lines + [".end"]) + "\n"

    def idle_tail(self):
        """The latch's input tail in V, 100 ns before a first decision, from an idle run at the bench's temperature.

        The run starts as the last conversion's last evaluation ends, with
        the tail discharged, at code 0 and no input, and the latch clock
        stays low.
        """
        if self.temperature not in self.tail_start:
            stem = "core_idle" if self.temperature is None else f"core_idle_{self.temperature:g}C"
            deck = self.deck(self.sources(0, False, 0.0), analysis=False, tail_start=0.0, clocked=False)
            deck = deck.replace("\n.end\n", "\n".join(["", f".save v(xcomp.{self.tail})",
                                                      f".tran {STEP:.1e} {IDLE:.5e} 0 {MAX_STEP:.1e}",
                                                      ".meas tran probe find v(vbn) at=0",
                                                      f".meas tran tail_start find v(xcomp.{self.tail}) at={IDLE:.5e}",
                                                      ".end", ""]))
            found = ngspice.run(deck, self.folder, stem)
            first = self.probes.setdefault(self.temperature, found["probe"])
            if abs(found["probe"] - first) > 1e-5:
                raise ngspice.SimulationError(f"vbn at the idle run's operating point is {found['probe']:.9g} V, the bench's {first:.9g} V, so they saw different mismatch draws")
            if not 0 < found["tail_start"] < self.vdd:
                raise ngspice.SimulationError(f"the latch's input tail ends the idle run at {found['tail_start']:.4g} V")
            self.tail_start[self.temperature] = found["tail_start"]
        return self.tail_start[self.temperature]

    def pipe(self):
        """The ngspice process in pipe mode at the bench's temperature, started on first use.

        Each run's operating point starts from the node voltages of one
        operating point at code 0 and no input, held as nodesets, except on
        the trim pins and the trim DAC, which follow the code. From nothing,
        every run's operating point took about 600 Newton iterations of gmin
        stepping, as long as its transient; from there it takes under a
        hundred. The latch's tail keeps its initial condition."""
        if self.temperature not in self.pipes:
            self.idle_tail()
            stem = "core_pipe" if self.temperature is None else f"core_pipe_{self.temperature:g}C"
            deck = seeded(self.deck(self.sources(0, False, 0.0), analysis=False), self.folder, f"{stem}_op",
                          keep=(f"xcomp.{self.tail}",))
            self.pipes[self.temperature] = ngspice.Pipe(deck, self.folder, stem)
        return self.pipes[self.temperature]

    def close(self):
        """End the ngspice processes in pipe mode."""
        for pipe in self.pipes.values():
            pipe.close()
        self.pipes = {}

    def run_in_pipe(self, values):
        """Probe and decision of one run in the pipe, with its sources altered to values."""
        pipe = self.pipe()
        for name, value in values.items():
            pipe.command(f"alter {name} dc = {value:.9g}")
        pipe.command(f"tran {STEP:.1e} {STOP:.5e} 0 {MAX_STEP:.1e}")
        return {"probe": pipe.measure("tran", "probe", "find v(vbn) at=0"),
                "decision0": pipe.measure("tran", "decision0", f"find v(outp) at={READ_AT:.5e}")}

    def decisions(self, slots, label):
        """Decisions for a list of (code, search, input_mv), one run each, True where the input lies above the threshold."""
        result = []
        for code, search, input_mv in slots:
            self.runs += 1
            values = self.sources(code, search, input_mv)

            # Rerun a stopped run in a deck of its own with tighter tolerances
            # Each takes the solver along another path. Near the threshold the
            # latch regenerates slowly, and about one run in a hundred stopped
            # on 'timestep too small' there, each time at a different node. The
            # pipe that stopped is ended and a new one starts on the next run.
            try:
                found = self.run_in_pipe(values)
            except ngspice.SimulationError as error:
                if "timestep too small" not in str(error).lower():
                    raise
                self.pipes.pop(self.temperature).close()
                for attempt, option in enumerate(RERUN_OPTIONS, start=1):
                    self.reruns += 1
                    deck = self.deck(values).replace("\n.tran ", f"\n{option}\n.tran ", 1)
                    try:
                        found = ngspice.run(deck, self.folder, f"core_{self.runs:02d}_{label}_rerun{attempt}")
                        break
                    except ngspice.SimulationError as again:
                        if "timestep too small" not in str(again).lower() or attempt == len(RERUN_OPTIONS):
                            raise

            # same mismatch draw in every run at one temperature
            # The bias generator's reference voltage at the operating point
            # depends on its own devices' draws alone, not on the code or input.
            first = self.probes.setdefault(self.temperature, found["probe"])
            if abs(found["probe"] - first) > 1e-5:
                raise ngspice.SimulationError(f"vbn at the operating point moved between runs ({first:.9g} V, then {found['probe']:.9g} V), so the runs saw different mismatch draws")

            # logic levels only
            level = found["decision0"]
            if 0.1 * self.vdd < level < 0.9 * self.vdd:
                raise ngspice.SimulationError(f"the decision of run {self.runs} is {level:.3f} V, not a logic level")
            result.append(level > self.vdd / 2)
        return result

    def noise_mv(self):
        """Input-referred comparator noise from the noise testbench's .noise estimate."""
        deck = (ROOT / "benches" / "noise.sp").read_text().split("\n", 1)[1]

        # Leave out the rppd thermal noise check
        # It is the noise bench's, and its two noise analyses each solved the
        # operating point again.
        check, window = "* rppd noise over 1 to 2 MHz", "* integration window"
        if deck.count(check) != 1 or deck.count(window) != 1 or deck.index(check) > deck.index(window):
            raise ngspice.SimulationError("benches/noise.sp holds no rppd check ahead of its integration window")
        deck = deck[:deck.index(check)] + deck[deck.index(window):]
        deck = deck.replace(".include ../spice/comparator.spice", "")
        deck = deck.replace(".include ../spice/latch.spice", f'.include "{ROOT / "spice" / "latch.spice"}"')
        deck = deck.replace("xcomp.xlatch.", f"xcomp.{latch_prefix(Path(os.environ['SIGNOFF_NETLIST']).read_text())}")
        found = ngspice.run("Comparator noise for the trim testbench\n" + self.includes + deck, self.folder, "core_noise")
        if "input_noise_mv" not in found:
            raise ngspice.SimulationError("the noise run printed no input_noise_mv")
        return found["input_noise_mv"]


NODE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({ngspice.NUMBER})\s*$")


def seeded(deck, folder, stem, keep=()):
    """The deck with its own operating point as nodesets, but on trim nodes and the nets in keep.

    The operating point comes from one batch run of the deck as it stands.
    The trim pins and the trim DAC follow the code, so they are left free,
    as are nets that hold an initial condition."""
    lines = [line for line in deck.rstrip().splitlines() if not line.lower().startswith(".save")]
    if not lines or lines[-1].strip().lower() != ".end":
        raise ngspice.SimulationError(f"the deck for {stem} does not end on .end")
    ngspice.run("\n".join(lines[:-1] + [".control", "op", "print all", ".endc", ".end"]) + "\n", folder, stem)
    voltages = node_voltages((Path(folder) / f"{stem}.log").read_text())
    if "vbn" not in voltages:
        raise ngspice.SimulationError(f"the operating point run printed no vbn; see {stem}.log")
    nodesets = [f".nodeset v({name})={value:.9g}" for name, value in voltages.items()
                if "trim" not in name and name not in keep]
    body = deck.rstrip().splitlines()
    return "\n".join(body[:-1] + ["* the deck's own operating point as the starting guess", *nodesets, ".end"]) + "\n"


def node_voltages(log):
    """Node voltages that 'print all' wrote after an operating point, without the devices' internal nodes."""
    voltages = {}
    for line in log.splitlines():
        match = NODE.match(line)
        if match:
            voltages[match[1].lower()] = float(match[2])
    if not voltages:
        raise ngspice.SimulationError("the log holds no node voltages")
    return voltages


# A deck's own first decision
# The kit's mismatch models draw each device's deviation in the order in
# which the netlist expands, so a deck with other devices than the bench's
# decks (other cells, or the same ones in another order) gives its core
# other draws, and the bench's threshold is not the deck's. A deck that
# measures first_decision_v on outp, with its first input at
# threshold - overdrive, is therefore bisected on its own netlist, in one
# ngspice process in pipe mode with its parameters altered, and with the
# bench's time steps.
OWN_BRACKET_MV = 25.0
OWN_HALVINGS = 10
PLACEHOLDERS = (".param threshold=0", ".param overdrive=")


def own_threshold(bench, title, body, stem, centre_mv=0.0, bracket_mv=OWN_BRACKET_MV, halvings=OWN_HALVINGS):
    """Threshold in mV of the deck's first decision with no overdrive, on the deck's own netlist.

    The threshold is bisected from centre_mv - bracket_mv to centre_mv +
    bracket_mv in the given number of halvings.
    """
    for placeholder in PLACEHOLDERS:
        if placeholder not in body:
            raise ngspice.SimulationError(f"the deck {title!r} holds no line '{placeholder}...'")
    first = re.search(r"^\.meas tran first_decision_v find v\(outp\) (at=\S+)\s*$", body, re.M | re.I)
    tran = re.search(r"^\.tran\s+\S+\s+(\S+)", body, re.M | re.I)
    if not first or not tran:
        raise ngspice.SimulationError(f"the deck {title!r} has no .tran or no measure 'first_decision_v find v(outp) at=...'")
    circuit = "\n".join(line for line in body.splitlines() if not re.match(r"\s*\.(tran|meas)", line, re.I))
    deck = seeded("\n".join([title, bench.includes, circuit]), bench.folder, f"{stem}_op")
    pipes = [ngspice.Pipe(deck, bench.folder, stem)]
    probes = []

    def run_in_pipe(value):
        pipe = pipes[-1]
        pipe.command(f"alterparam threshold = {value * 1e-3:.9g}")
        pipe.command("alterparam overdrive = 0")
        pipe.command("reset")
        pipe.command(f"tran {STEP:.1e} {tran[1]} 0 {MAX_STEP:.1e}")
        return (pipe.measure("tran", "probe", "find v(vbn) at=0"),
                pipe.measure("tran", "first_decision_v", f"find v(outp) {first[1]}"))

    # A run that stops on 'timestep too small' runs again in a deck of its
    # own with tighter tolerances, as the bench's decisions do, and a new
    # pipe takes the next run.
    def run_again(value):
        pipes.pop().close()
        for attempt, option in enumerate(RERUN_OPTIONS, start=1):
            bench.reruns += 1
            lines = [line for line in deck.splitlines() if not line.lower().startswith(PLACEHOLDERS)]
            end = max(index for index, line in enumerate(lines) if line.strip().lower() == ".end")
            lines[end:end + 1] = [f".param threshold={value * 1e-3:.9g}", ".param overdrive=0", option,
                                  f".tran {STEP:.1e} {tran[1]} 0 {MAX_STEP:.1e}",
                                  ".meas tran probe find v(vbn) at=0",
                                  f".meas tran first_decision_v find v(outp) {first[1]}", ".end"]
            try:
                found = ngspice.run("\n".join(lines) + "\n", bench.folder, f"{stem}_rerun{bench.reruns}")
                break
            except ngspice.SimulationError as again:
                if "timestep too small" not in str(again).lower() or attempt == len(RERUN_OPTIONS):
                    raise
        pipes.append(ngspice.Pipe(deck, bench.folder, f"{stem}_{bench.reruns}"))
        return found["probe"], found["first_decision_v"]

    def decide(inputs_mv):
        result = []
        for value in inputs_mv:
            try:
                probe, level = run_in_pipe(value)
            except ngspice.SimulationError as error:
                if "timestep too small" not in str(error).lower():
                    raise
                probe, level = run_again(value)
            probes.append(probe)
            if abs(probes[-1] - probes[0]) > 1e-5:
                raise ngspice.SimulationError(f"vbn at the operating point moved between runs of {stem} ({probes[0]:.9g} V, then {probes[-1]:.9g} V)")
            if 0.1 * bench.vdd < level < 0.9 * bench.vdd:
                raise ngspice.SimulationError(f"the first decision of {stem} is {level:.3f} V, not a logic level")
            result.append(level > bench.vdd / 2)
        return result

    try:
        return trim.bisect(decide, [centre_mv - bracket_mv], [centre_mv + bracket_mv], halvings, rising=True)[0], probes[0]
    finally:
        for pipe in pipes:
            pipe.close()



# A first decision as a conversion clocks it
# In a conversion the first decision follows the last conversion's ten
# decisions and six cycles in which the top plates are reset and sample,
# and in the host's search the trim code changes as a conversion starts.
PREVIOUS_START = 50e-9
DECISIONS = 10
CONVERSION_CYCLES = 16
FIRST_DECISION_CYCLE = 6
SAMPLE_CYCLE = 5
PLATE_EDGE = 3e-9


def conversion_residues(first):
    """Differential top-plate residues in V at a conversion's ten decisions, from its first residue.

    After each decision the DAC moves the plates by half the last move
    against the residue's sign, from 0.5 V down to one LSB.
    """
    first = float(first)
    if not np.isfinite(first) or abs(first) >= 1.0:
        raise ValueError(f"a first residue lies inside the differential full scale of +-1 V, not {first!r}")
    residues = [first]
    for bit in range(DECISIONS - 1):
        move = 0.5 / 2**bit
        residues.append(residues[-1] - move if residues[-1] > 0 else residues[-1] + move)
    return residues


def pwl(points):
    """ngspice pwl() text from (time, value) pairs, times rising; a value may be a {expression}."""
    times = [time for time, _ in points]
    if not points or any(later <= earlier for earlier, later in zip(times, times[1:])) or times[0] != 0:
        raise ValueError(f"a pwl needs times rising from 0, not {times!r}")
    text = []
    for time, value in points:
        text.append(f"{time:.6e} {value if isinstance(value, str) else f'{value:.9g}'}")
    return "pwl(" + " ".join(text) + ")"


def clock_points(edges, vdd):
    """(time, value) pairs of the latch clock with a rising edge centred at each of edges."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge - EDGE / 2, 0.0), (edge + EDGE / 2, vdd), (edge + EDGE / 2 + HIGH, vdd), (edge + 3 * EDGE / 2 + HIGH, 0.0)]
    return points


def conversion_deck(bench, first_residue, before, after, change_cycles):
    """Title and body of the bench's deck, clocked as conversions, for own_threshold.

    A conversion with first residue first_residue runs, then the next one,
    whose first decision sees the input threshold - overdrive. The code
    (code, search) turns from before to after change_cycles cycles before
    the next conversion starts: 0 as it starts, 16 as the one before
    starts. The devices are the bench's, in its order, so a mismatch sample
    draws the same deviations.
    """
    start = PREVIOUS_START + CONVERSION_CYCLES * CYCLE
    change = start - change_cycles * CYCLE
    if not 0 < change <= start:
        raise ValueError(f"the code can change from 0 to {CONVERSION_CYCLES} cycles before the conversion starts, not {change_cycles!r}")
    edges = [PREVIOUS_START + (FIRST_DECISION_CYCLE + k) * CYCLE for k in range(DECISIONS)]
    test_edge = start + FIRST_DECISION_CYCLE * CYCLE
    read_at = test_edge + DECIDE_AFTER

    # plates: reset to vcm, then each residue of the conversion from the
    # clock's fall before its decision, reset again as the next conversion
    # starts, and the test input as it samples
    residues = conversion_residues(first_residue)
    sampled = PREVIOUS_START + SAMPLE_CYCLE * CYCLE
    inp, inn = [(0.0, "{vcm}"), (sampled, "{vcm}")], [(0.0, "{vcm}"), (sampled, "{vcm}")]
    for time, residue in zip([sampled] + [edge + LAST_EVALUATION_END for edge in edges], residues):
        for points, half in ((inp, residue / 2), (inn, -residue / 2)):
            if time > points[-1][0]:
                points.append((time, points[-1][1]))
            points.append((time + PLATE_EDGE, f"{{vcm+({half:.9g})}}"))
    for points, sign in ((inp, "+"), (inn, "-")):
        points += [(start, points[-1][1]), (start + PLATE_EDGE, "{vcm}"),
                   (start + SAMPLE_CYCLE * CYCLE, "{vcm}"),
                   (start + SAMPLE_CYCLE * CYCLE + PLATE_EDGE, f"{{vcm{sign}0.5*(threshold-overdrive)}}")]

    # sources of the bench's deck, replaced line by line
    replace = {
        "vclk_src": f"vclk_src clk_s 0 {pwl(clock_points(edges + [test_edge], bench.vdd))}",
        "vinp_src": f"vinp_src inp_s 0 {pwl(inp)}",
        "vinn_src": f"vinn_src inn_s 0 {pwl(inn)}",
    }
    for pin, old, new in zip(PINS, pin_levels(*before), pin_levels(*after)):
        levels = [(0.0, bench.vdd * old), (change, bench.vdd * old), (change + EDGE, bench.vdd * new)]
        replace[f"v{pin}_src"] = f"v{pin}_src {pin}_s 0 {pwl(levels)}"
    deck = bench.deck(bench.sources(after[0], after[1], 0.0), analysis=False, tail_start=0.0)
    title, body = deck.split("\n", 1)
    body = body.replace(bench.includes, "", 1)
    lines = body.splitlines()
    for name, line in replace.items():
        found = [index for index, text in enumerate(lines) if text.split(" ", 1)[0] == name]
        if len(found) != 1:
            raise ngspice.SimulationError(f"the bench's deck holds {len(found)} sources named {name}")
        lines[found[0]] = line
    if lines[-1] != ".end":
        raise ngspice.SimulationError("the bench's deck does not end on .end")
    lines[-1:] = [".param threshold=0", ".param overdrive=0",
                  f".tran {STEP:.1e} {read_at + 2 * EDGE:.6e} 0 {MAX_STEP:.1e}",
                  f".meas tran first_decision_v find v(outp) at={read_at:.6e}", ".end"]
    return title, "\n".join(lines) + "\n"
