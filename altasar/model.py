"""Real-number model runs."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from altasar import ngspice, trim
from altasar.comparator_bench import Bench, own_threshold

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "sar_adc_model.sv"
LOGIC = ROOT / "rtl" / "sar_logic.sv"
ADC = ROOT / "spice" / "sar_adc.spice"
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

BITS = 10
CODES = 2 ** BITS
SIDES = ("p", "n")
SCALARS = ("vref", "vcm", "temp_c", "array_cap_f", "threshold_mv", "noise_mv", "decision_ns")
WEIGHTS = tuple(f"weight_{side}_{name}" for side in SIDES for name in [*map(str, range(BITS)), "dummy"])
KEYS = SCALARS + WEIGHTS

INPUT_CM = 0.5
# Signal frequency of the weight run, and ten times it as a check. The
# bottom switches' lag takes (2 pi f tau)^2 off the real part, so the gain
# at 10 MHz may lie up to 5e-3 low (tau near 1 ns at ss_cold and ff_hot),
# which leaves less than 5e-5 at 1 MHz.
WEIGHT_HZ = 1e6
GAIN_AGREEMENT = 5e-3
# Time constant that stands for ideal tracking
IDEAL_TAU_NS = 1e-3
TAU_LEVELS_MV = (0, 125, 250, 375, 500, 625, 750, 875, 1000)
TRIMMED_BRACKET_MV = 5.0
TRIMMED_HALVINGS = 9


class ModelError(RuntimeError):
    pass


def corner():
    """Corner settings that signoff hands a command bench."""
    found = {}
    for name in ("VDD", "VREF", "VCM", "TEMP"):
        text = os.environ.get(f"SIGNOFF_{name}", "")
        try:
            found[name.lower()] = float(text)
        except ValueError:
            raise ModelError(f"SIGNOFF_{name} is {text!r}, not a number; run the bench through signoff") from None
    return found


def run_folder():
    """The folder of this run, as signoff names it."""
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder or not Path(folder).is_dir():
        raise ModelError("SIGNOFF_DIR does not name a folder; run the bench through signoff")
    return Path(folder)


# Capacitor weights

CAPACITOR = re.compile(r"^\s*(x\w+)\s+top\s+b(\d+|d)\s+cap_cmim\b", re.I)
ARRAY_CAP = re.compile(r"^@c\.xdac_([pn])\.(\w+)\.c1\[capacitance\]\s*=\s*(" + ngspice.NUMBER + r")\s*$", re.I)
PRINTED_CAP = re.compile(r"^@c\.xadc\.xdac_([pn])\.(\w+)\.c1\[capacitance\]\s*=\s*(" + ngspice.NUMBER + r")\s*$", re.I)


def array_capacitors(netlist):
    """Capacitor instances of the cdac subcircuit, as (name, bit) by bottom plate, bit BITS for the dummy."""
    found, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "cdac"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside:
            # Take each unit's bit from the plate that it is wired to
            match = CAPACITOR.match(line)
            if match:
                bit = BITS if match[2].lower() == "d" else int(match[2])
                if bit > BITS:
                    raise ModelError(f"{match[1]} joins the top plate to b{match[2]}, which is no bit of the array")
                found.append((match[1].lower(), bit))
    # Measure whatever each bit holds, but stop on a bit with no capacitor
    counts = [sum(1 for _, bit in found if bit == index) for index in range(BITS + 1)]
    if 0 in counts:
        raise ModelError(f"the cdac subcircuit in {netlist} holds {counts} units a bit, so a bit has no capacitor")
    return found


def _pins(levels, vdd):
    lines = []
    for pin, level in levels.items():
        lines += [f"v{pin}_src {pin}_s 0 {level * vdd:g}", f"r{pin} {pin}_s {pin} 1k"]
    return lines


def weight_deck(includes, settings, capacitors):
    """Deck that prints every array capacitor and the gain from each input to its top plate.

    Both inputs drive every bottom plate through the closed bottom switches,
    the top switches are open and the comparator input sits on the plates,
    so the gain is the arrays' share of all the capacitance on a top plate.
    vinn carries its signal in quadrature, so each side's gain is the real
    part of its own transfer.
    """
    vdd, vcm = settings["vdd"], settings["vcm"]
    codes = {f"d{side}{bit}": 0 for side in SIDES for bit in range(BITS - 1, -1, -1)}
    trims = {pin: 0 for pin in ("trim4", "trim3", "trim2", "trim1", "trim0", "trim_search")}
    controls = {"sample_top": 0, "sample_bot": 1, "ref_en": 0, "latch_clk": 0}
    ports = " ".join(["vdd 0 vinp vinn vref vcm sample_top sample_bot ref_en latch_clk", *codes, *trims, "cmp"])
    lines = [
        "Capacitor weights of both arrays",
        includes,
        f".include {ADC}",
        "",
        "* The top plates float in the operating point and settle where the",
        "* leakage of their switches and of the comparator input balances. The",
        "* guess at vcm saves the operating point half its gmin steps.",
        f".nodeset v(xadc.top_p)={vcm:g} v(xadc.top_n)={vcm:g}",
        "",
        "* supplies and references through 100 ohm",
        f"vdd vdd 0 {vdd:g}",
        f"vref_src vref_s 0 {settings['vref']:g}",
        "rref vref_s vref 100",
        f"vcm_src vcm_s 0 {vcm:g}",
        "rcm vcm_s vcm 100",
        "",
        "* inputs through 1 kohm",
        f"vinp_src vinp_s 0 dc {INPUT_CM:g} ac 1",
        f"vinn_src vinn_s 0 dc {INPUT_CM:g} ac 1 90",
        "rinp vinp_s vinp 1k",
        "rinn vinn_s vinn 1k",
        "",
        "* logic pins through 1 kohm",
        *_pins(controls, vdd),
        *_pins(codes, vdd),
        *_pins(trims, vdd),
        "",
        f"xadc {ports} sar_adc",
        "",
        ".control",
        f"ac dec 1 {WEIGHT_HZ:g} {10 * WEIGHT_HZ:g}",
        "let gain_p = real(v(xadc.top_p)[0] / v(vinp)[0])",
        "let gain_n = real(v(xadc.top_n)[0] / v(vinn)[0])",
        "let gain_p_high = real(v(xadc.top_p)[1] / v(vinp)[1])",
        "let gain_n_high = real(v(xadc.top_n)[1] / v(vinn)[1])",
        'echo "gain_p = $&gain_p"',
        'echo "gain_n = $&gain_n"',
        'echo "gain_p_high = $&gain_p_high"',
        'echo "gain_n_high = $&gain_n_high"',
    ]
    for side in SIDES:
        lines += [f"print @c.xadc.xdac_{side}.{name}.c1[capacitance]" for name, _ in capacitors]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def weights(folder, settings, stem="weights"):
    """Bit and dummy weights of both arrays and the array capacitance for kT/C, from one ngspice run."""
    capacitors = array_capacitors(os.environ.get("SIGNOFF_NETLIST", ""))
    found = ngspice.run(weight_deck(ngspice.signoff_includes(), settings, capacitors), folder, stem)
    values = {}
    for line in (Path(folder) / f"{stem}.log").read_text().splitlines():
        match = PRINTED_CAP.match(line.strip())
        if match:
            values[(match[1].lower(), match[2].lower())] = float(match[3])

    result = {}
    for side in SIDES:
        gain = found.get(f"gain_{side}")
        if gain is None or not 0.5 < gain < 1:
            raise ModelError(f"the gain to top plate {side} is {gain!r}, not between 0.5 and 1")
        if abs(found.get(f"gain_{side}_high", 0.0) / gain - 1) > GAIN_AGREEMENT:
            raise ModelError(f"the gain to top plate {side} is {gain:.6g} at {WEIGHT_HZ:g} Hz but "
                             f"{found.get(f'gain_{side}_high')!r} at ten times that")
        sums = [0.0] * (BITS + 1)
        for name, bit in capacitors:
            if (side, name) not in values:
                raise ModelError(f"the weight run printed no capacitance for {name} of array {side}")
            sums[bit] += values[(side, name)]
        top = sum(sums) / gain
        for bit in range(BITS):
            result[f"weight_{side}_{bit}"] = sums[bit] / top
        result[f"weight_{side}_dummy"] = sums[BITS] / top
        result[f"array_cap_{side}"] = sum(sums) * gain
    # kT/C on the held sample is kT/(C_top gain^2), and C_top gain is the array's own capacitance
    result["array_cap_f"] = 0.5 * (result.pop("array_cap_p") + result.pop("array_cap_n"))
    return result


def array_deck(includes, settings, capacitors):
    """Deck with both arrays alone, their bottom plates held through 1 kohm, that prints every capacitor."""
    vdd = settings["vdd"]
    lines = [
        "Capacitors of both arrays",
        includes,
        "* supplies and reference through 100 ohm",
        f"vdd vdd 0 {vdd:g}",
        f"vref_src vref_s 0 {settings['vref']:g}",
        "rref vref_s vref 100",
        f"vplate_src plate_s 0 {INPUT_CM:g}",
        "",
        "* drivers off, plates on the input common mode",
        "ven_src ref_en_s 0 0",
        "ren ref_en_s ref_en 1k",
    ]
    for side in SIDES:
        bottoms = [f"b{side}{bit}" for bit in range(BITS - 1, -1, -1)] + [f"b{side}d"]
        codes = [f"d{side}{bit}" for bit in range(BITS - 1, -1, -1)]
        lines += [f"xdac_{side} vdd 0 vref top_{side} {' '.join(bottoms)} {' '.join(codes)} ref_en cdac",
                  f"rtop_{side} top_{side} plate_s 1g"]
        lines += [f"r{node} {node} plate_s 1k" for node in bottoms]
        lines += [f"r{node} {node} 0 1k" for node in codes]
    lines += ["", ".control", "op"]
    for side in SIDES:
        lines += [f"print @c.xdac_{side}.{name}.c1[capacitance]" for name, _ in capacitors]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def array_weights(folder, settings, stem="arrays"):
    """Bit and dummy weights as shares of each array's own capacitance, from a run of the arrays alone.

    Top-plate parasitics scale every weight of a side alike, so the
    converter's linearity needs only these shares, and the run is a
    fraction of the whole converter's operating point.
    """
    capacitors = array_capacitors(os.environ.get("SIGNOFF_NETLIST", ""))
    ngspice.run(array_deck(ngspice.signoff_includes(), settings, capacitors), folder, stem)
    printed = {}
    for line in (Path(folder) / f"{stem}.log").read_text().splitlines():
        match = ARRAY_CAP.match(line.strip())
        if match:
            printed[(match[1].lower(), match[2].lower())] = float(match[3])
    result = {}
    for side in SIDES:
        sums = [0.0] * (BITS + 1)
        for name, bit in capacitors:
            if (side, name) not in printed:
                raise ModelError(f"the array run printed no capacitance for {name} of array {side}")
            sums[bit] += printed[(side, name)]
        for bit in range(BITS):
            result[f"weight_{side}_{bit}"] = sums[bit] / sum(sums)
        result[f"weight_{side}_dummy"] = sums[BITS] / sum(sums)
    return result


# Block runs for the other parameters

def tau_table(folder, includes):
    """Tracking time constant in ns against single-ended input level in V, from the sampler deck."""
    text = (ROOT / "benches" / "sampler.sp").read_text()
    title, body = text.split("\n", 1)
    stdcells = f'.include "{os.path.expandvars(STDCELLS)}"\n'
    found = ngspice.run("\n".join([title, includes + stdcells, body]), folder, "sampler")
    table = []
    for level in TAU_LEVELS_MV:
        key = f"tau_{level}"
        if key not in found or not 0 < found[key] < 1e-6:
            raise ModelError(f"the sampler deck printed {key} = {found.get(key)!r}, not a time constant in seconds")
        table.append((level / 1000, found[key] * 1e9))
    return table


def trimmed_threshold(bench, seed, log=print):
    """Comparator threshold in mV at the code of the host's trim search, with the noise of the .noise deck.

    The search runs as benches/trim.py runs it, each test a vote of nine
    noisy decisions taken as one noiseless decision at their median.
    """
    sigma_mv = bench.noise_mv()
    rng = np.random.default_rng(seed)

    def test(code, search):
        median = trim.vote_input(sigma_mv * rng.standard_normal(trim.VOTES))
        return bench.decisions([(code, search, median)], f"search{code:02d}")[0]

    code = trim.search(test)
    log(f"trim search ends on code {code} (level {trim.signed_level(code):+d})")
    threshold = trim.bisect(lambda inputs: bench.decisions([(code, False, value) for value in inputs], "trimmed"),
                            [-TRIMMED_BRACKET_MV], [TRIMMED_BRACKET_MV], TRIMMED_HALVINGS, rising=True)[0]
    return threshold, sigma_mv, code


def decision_ns(bench):
    """Decision time of the decision deck, run about its own threshold at trim code 0."""
    title, body = (ROOT / "benches" / "decision.sp").read_text().split("\n", 1)
    body = body.replace(".include ../spice/comparator.spice\n", "")
    if ".param threshold=0" not in body:
        raise ModelError("benches/decision.sp holds no '.param threshold=0' to set")
    threshold, _ = own_threshold(bench, title, body, "decision_threshold")
    body = body.replace(".param threshold=0", f".param threshold={threshold * 1e-3:.6e}")
    found = ngspice.run("\n".join([title, bench.includes, body]), bench.folder, "decision")
    if "decision_ns" not in found:
        raise ModelError("the decision deck printed no decision_ns")
    return found["decision_ns"]


def threshold_at(bench, code):
    """Comparator threshold in mV at a given trim code, noiseless."""
    return trim.bisect(lambda inputs: bench.decisions([(code, False, value) for value in inputs], "model"),
                       [-TRIMMED_BRACKET_MV], [TRIMMED_BRACKET_MV], TRIMMED_HALVINGS, rising=True)[0]


def block_parameters(folder, settings, seed, code=None, log=print):
    """Every model parameter from block runs at the corner, and the trim code that they hold for.

    With no code, the host's trim search picks it, as at power-up.
    """
    values = weights(folder, settings)
    log(f"weights measured, array {values['array_cap_f'] * 1e12:.3f} pF")
    taus = tau_table(folder, ngspice.signoff_includes())
    log("tau in ns: " + ", ".join(f"{tau:.3f} at {level:g} V" for level, tau in taus))

    # Measure the comparator
    bench = Bench()
    if code is None:
        threshold, noise, code = trimmed_threshold(bench, seed, log)
    else:
        noise, threshold = bench.noise_mv(), threshold_at(bench, code)
    decision = decision_ns(bench)
    log(f"noise {noise:.4f} mV rms, threshold {threshold:+.4f} mV at code {code}, decision {decision:.3f} ns")

    values.update(vref=settings["vref"], vcm=settings["vcm"], temp_c=settings["temp"],
                  threshold_mv=threshold, noise_mv=noise, decision_ns=decision)
    return values, taus, code


cpu_seconds = ngspice.cpu_seconds


# Parameter files

def write_parameters(path, values, taus, title="Model parameters"):
    """Write a parameter file for the model: every key once, then the tau table."""
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise ModelError(f"parameters missing: {', '.join(missing)}")
    if len(taus) < 2 or any(later[0] <= earlier[0] for earlier, later in zip(taus, taus[1:])):
        raise ModelError("the tau table needs two or more rising levels")
    lines = [f"# {title}", ""]
    lines += [f"{key} {values[key]:.10g}" for key in KEYS]
    lines += [""] + [f"tau {level:.6g} {tau_ns:.6g}" for level, tau_ns in taus]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read_parameters(path):
    """Keys and tau table of a parameter file, checked as the model checks them."""
    values, taus = {}, []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            numbers = [float(word) for word in words[1:]]
        except ValueError:
            raise ModelError(f"{path}:{number}: '{line}' holds no number where one belongs") from None
        if not all(map(math.isfinite, numbers)):
            raise ModelError(f"{path}:{number}: '{line}' holds a value that is not finite")
        if words[0] == "tau":
            if len(numbers) != 2 or numbers[1] <= 0 or (taus and numbers[0] <= taus[-1][0]):
                raise ModelError(f"{path}:{number}: '{line}' is not a tau line with a rising level and a positive time")
            taus.append(tuple(numbers))
        elif words[0] in KEYS and len(numbers) == 1:
            if words[0] in values:
                raise ModelError(f"{path}:{number}: {words[0]} appears twice")
            values[words[0]] = numbers[0]
        else:
            raise ModelError(f"{path}:{number}: '{line}' is no 'key value' line of the model")
    missing = [key for key in KEYS if key not in values]
    if missing or len(taus) < 2:
        raise ModelError(f"{path} lacks {', '.join(missing) or 'a tau table of two levels'}")
    return values, taus


def ideal_taus():
    return [(-1.0, IDEAL_TAU_NS), (2.0, IDEAL_TAU_NS)]


# Icarus runs

# The bottom switches stay open for 11 clock cycles, which the sine updates skip.
TESTBENCH = r"""// Model testbench
`timescale 1ns / 1ps

module tb_model;
  parameter real STEP_NS = 1.0;
  localparam real HALF_PERIOD_NS = 62.5;
  localparam real OPEN_NS = 11 * 2 * HALF_PERIOD_NS;
  localparam real PI = 3.141592653589793;

  real vinp = 0.5;
  real vinn = 0.5;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic sample_top, sample_bot, ref_en, latch_clk, cmp, valid;
  logic [9:0] dac_p, dac_n, data;

  int count;
  int done = 0;
  int inputs;
  int outputs;
  bit sine;
  real amplitude, frequency, common, level, last_fall;
  string path;

  sar_adc_model #(.STEP_NS(STEP_NS)) dut (
      .vinp(vinp), .vinn(vinn), .clk(clk), .rst_n(rst_n), .sample_top(sample_top),
      .sample_bot(sample_bot), .ref_en(ref_en), .latch_clk(latch_clk), .dac_p(dac_p),
      .dac_n(dac_n), .cmp(cmp), .data(data), .valid(valid));

  // Clock and reset
  always #(HALF_PERIOD_NS) clk = ~clk;
  initial #100 rst_n = 1'b1;

  // Set one differential level
  task automatic apply(real difference);
    vinp = common + 0.5 * difference;
    vinn = common - 0.5 * difference;
  endtask

  function automatic real sine_at(real time_ns);
    return amplitude * $sin(2.0 * PI * frequency * 1.0e-9 * time_ns);
  endfunction

  // Open files
  initial begin
    if (!$value$plusargs("count=%d", count) || count < 1) $fatal(1, "tb_model: no +count=N given");
    if (!$value$plusargs("common=%f", common)) $fatal(1, "tb_model: no +common=V given");
    if (!$value$plusargs("out=%s", path)) $fatal(1, "tb_model: no +out=FILE given");
    outputs = $fopen(path, "w");
    if (outputs == 0) $fatal(1, "tb_model: cannot write %s", path);
    sine = $value$plusargs("amplitude=%f", amplitude);
    if (sine) begin
      if (!$value$plusargs("frequency=%f", frequency)) $fatal(1, "tb_model: no +frequency=HZ given");
    end else begin
      if (!$value$plusargs("inputs=%s", path)) $fatal(1, "tb_model: no +inputs=FILE or +amplitude=V given");
      inputs = $fopen(path, "r");
      if (inputs == 0) $fatal(1, "tb_model: cannot open %s", path);
    end
  end

  // Levels a conversion
  // A new level is set while the bottom switches are open.
  initial begin
    #0;
    if (!sine) begin
      if ($fscanf(inputs, "%f", level) != 1) $fatal(1, "tb_model: input file holds no level");
      apply(level);
      forever begin
        @(negedge sample_bot);
        if ($fscanf(inputs, "%f", level) == 1) apply(level);
      end
    end
  end

  // Sine while the bottom switches track
  // Each update at an integer ns sets the value of the model's next step,
  // half a ns later, and updates pause while the switches are open.
  always @(negedge sample_bot) last_fall = $realtime;

  initial begin
    #0;
    if (sine) begin
      apply(sine_at(0.5));
      forever begin
        #1;
        if (sample_bot !== 1'b1 && last_fall + OPEN_NS - 0.5 > $realtime)
          #(last_fall + OPEN_NS - 0.5 - $realtime);
        apply(sine_at($realtime + 0.5));
      end
    end
  end

  // Record codes
  always @(posedge clk)
    if (valid === 1'b1) begin
      if ($isunknown(data)) $fatal(1, "tb_model: unknown code at %t", $realtime);
      $fdisplay(outputs, "%0d", data);
      done++;
      if (done == count) begin
        $fclose(outputs);
        $finish;
      end
    end
endmodule
"""

# Largest model step for inputs that hold through a conversion. The model's
# step is exact for a level that holds, and the top plate opens 562.5 ns after
# the bottom switches close, so a step of 50 ns never lands on that edge.
DC_STEP_NS = 50.0
SETTLE_CONVERSIONS = 2
SINE_STEP_NS = 1.0


def compile_model(folder, step_ns):
    """Build the testbench with the model and the SAR logic once in a folder."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    name = f"tb_model_{step_ns:g}ns".replace(".", "p")
    program = folder / f"{name}.vvp"
    if program.is_file():
        return program
    bench = folder / "tb_model.sv"
    bench.write_text(TESTBENCH)
    done = subprocess.run(["iverilog", "-g2012", "-s", "tb_model", f"-Ptb_model.STEP_NS={step_ns:g}",
                           "-o", str(program), str(bench), str(MODEL), str(LOGIC)],
                          capture_output=True, text=True)
    (folder / f"{name}_compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not program.is_file():
        raise ModelError(f"iverilog failed on the model testbench: {(done.stdout + done.stderr).strip()[:300]}")
    return program


def _simulate(program, parameters, count, arguments, seed, stem):
    folder = program.parent
    out = folder / f"{stem}_codes.txt"
    out.unlink(missing_ok=True)
    command = ["vvp", "-n", str(program), f"+params={Path(parameters).resolve()}", f"+seed={seed}",
               f"+count={count}", f"+out={out.name}", *arguments]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{stem}.log").write_text(done.stdout + done.stderr)
    return read_codes(out, count, done.returncode, done.stdout + done.stderr)


def read_codes(path, count, status=0, log=""):
    """Codes that the testbench wrote, or ModelError if the run failed or the file is short or garbled."""
    problems = [line.strip() for line in log.splitlines() if re.search(r"\b(fatal|error)\b", line, re.I)]
    if status != 0 or problems:
        raise ModelError(f"the model run failed ({problems[0] if problems else f'exit status {status}'})")
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"the model run wrote no {path.name}")
    codes = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not re.fullmatch(r"\s*\d+\s*", line) or int(line) >= CODES:
            raise ModelError(f"{path.name}:{number}: '{line}' is not a code from 0 to {CODES - 1}")
        codes.append(int(line))
    if len(codes) != count:
        raise ModelError(f"{path.name} holds {len(codes)} codes, not {count}")
    return np.array(codes)


def convert(inputs, parameters, folder, seed=1, stem="levels"):
    """Model codes for a list of differential DC inputs in volts, one conversion each."""
    inputs = [float(value) for value in inputs]
    if not inputs or not all(map(math.isfinite, inputs)):
        raise ModelError("convert needs one finite input or more")
    read_parameters(parameters)
    program = compile_model(folder, DC_STEP_NS)
    levels = program.parent / f"{stem}_inputs.txt"

    # Convert the first level twice and drop the conversion out of reset
    levels.write_text("".join(f"{value:.12g}\n" for value in [inputs[0], *inputs]))
    return _simulate(program, parameters, len(inputs) + 1, [f"+inputs={levels.name}", f"+common={INPUT_CM:g}"],
                     seed, stem)[1:]


def convert_sine(parameters, folder, count, amplitude, frequency, seed=1, stem="sine"):
    """Model codes of count conversions of a differential sine of peak amplitude in volts."""
    read_parameters(parameters)
    program = compile_model(folder, SINE_STEP_NS)

    # Drop the conversions out of reset
    codes = _simulate(program, parameters, count + SETTLE_CONVERSIONS,
                      [f"+amplitude={amplitude:.12g}", f"+frequency={frequency:.12g}", f"+common={INPUT_CM:g}"], seed, stem)
    return codes[SETTLE_CONVERSIONS:]


# Measurements

def code_density(codes):
    """DNL and INL in LSB over codes 1 to 1022 from the hits of a uniform ramp.

    The end codes collect the ramp beyond full scale, so they are left out and
    the width of the others is taken relative to their mean.
    """
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0 or np.any(codes < 0) or np.any(codes >= CODES):
        raise ValueError("code density needs a list of codes from 0 to 1023")
    hits = np.bincount(codes, minlength=CODES)[1:CODES - 1].astype(float)
    if hits.mean() < 4:
        raise ValueError(f"a mean of {hits.mean():.2f} hits a code is too few for a DNL")
    dnl = hits / hits.mean() - 1
    inl = np.cumsum(dnl) - dnl / 2
    inl -= np.linspace(inl[0], inl[-1], inl.size)
    return dnl, inl


def ramp_inputs(hits_per_code, vref):
    """Differential levels of a uniform ramp a little beyond both ends of the range."""
    if hits_per_code < 4:
        raise ValueError("a ramp needs four hits a code or more")
    lsb = 2 * vref / CODES
    start, stop = -vref - 2 * lsb, vref + 2 * lsb
    count = int(round((stop - start) / lsb * hits_per_code))
    # Offset by half a step so that no level sits exactly on an ideal transition
    return start + (np.arange(count) + 0.5) * (stop - start) / count


def coherent_cycles(count, near_fraction):
    """Odd number of cycles, coprime with count, nearest below near_fraction * count."""
    cycles = int(near_fraction * count)
    cycles -= 1 - cycles % 2
    while cycles > 1 and math.gcd(cycles, count) != 1:
        cycles -= 2
    if cycles < 1:
        raise ValueError(f"no odd cycle count below {near_fraction} of {count}")
    return cycles


def spectrum(samples, cycles):
    """SNDR, SFDR in dB and ENOB of a coherently sampled sine with cycles periods in the record.

    No window is applied, so the tone sits in bin cycles alone. DC is left out.
    """
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if count < 16 or count & (count - 1):
        raise ValueError(f"a record of {count} samples is not a power of two of 16 or more")
    if not 0 < cycles < count // 2 or math.gcd(int(cycles), count) != 1:
        raise ValueError(f"{cycles} cycles in {count} samples is not coherent")
    if not np.all(np.isfinite(samples)):
        raise ValueError("the record holds a sample that is not finite")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    power[1:count // 2] *= 2
    signal = power[cycles]
    others = np.delete(power[1:], cycles - 1)
    if signal <= 0 or others.sum() <= 0:
        raise ValueError("the record holds no tone or no noise")
    sndr = 10 * math.log10(signal / others.sum())
    return {"sndr_db": sndr, "sfdr_db": 10 * math.log10(signal / others.max()), "enob": (sndr - 1.76) / 6.02}


def transition_levels(decide_codes, vref, halvings=9, reach_lsb=4.0):
    """Input levels in volts at which the code steps up to 1 to 1023, by bisection on all at once.

    decide_codes takes a list of inputs and returns their codes. Each level
    is searched within reach_lsb of its ideal place, and the search fails
    if the code does not cross there.
    """
    lsb = 2 * vref / CODES
    targets = np.arange(1, CODES)
    ideal = -vref + targets * lsb

    # The bracket asks for the low and high ends in one list.
    def decide(inputs):
        codes = np.asarray(decide_codes(inputs))
        if codes.size != len(inputs) or len(inputs) % targets.size:
            raise ModelError(f"{codes.size} codes came back for {len(inputs)} inputs")
        return list(codes >= np.tile(targets, len(inputs) // targets.size))

    return trim.bisect(decide, ideal - reach_lsb * lsb, ideal + reach_lsb * lsb, halvings)


def transition_linearity(levels):
    """DNL of codes 1 to 1022 and end-point INL of codes 1 to 1023 in LSB from the transition levels of codes 1 to 1023."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODES - 1,) or not np.all(np.isfinite(levels)):
        raise ValueError(f"linearity needs {CODES - 1} finite transition levels")
    widths = np.diff(levels)
    lsb = (levels[-1] - levels[0]) / (CODES - 2)
    if lsb <= 0:
        raise ValueError("the transition levels do not rise")
    dnl = widths / lsb - 1
    inl = (levels - levels[0]) / lsb - np.arange(CODES - 1)
    return dnl, inl
