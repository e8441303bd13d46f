"""Whole-converter decks."""

import os
import re
from pathlib import Path

from altasar import codes, ngspice

ROOT = Path(__file__).resolve().parents[1]
PERIOD_NS = 125.0
FIRST_EDGE_NS = 20.0
RESET_RELEASE_NS = 80.0
# The RTL's synchroniser clears only on a clock edge under reset, so reset
# spans the first rising edge. Two more edges release the logic, and the
# first conversion starts on the third edge and takes 16 cycles.
START_NS = FIRST_EDGE_NS + 2 * PERIOD_NS
# The latch's first rising clock edge comes in this cycle of a conversion.
FIRST_BIT_CYCLE = 6
CONVERSION_NS = 16 * PERIOD_NS
FIRST_VALID_NS = START_NS + CONVERSION_NS
# Largest time step of each kind of deck. The gate-level decks stopped on
# 'timestep too small' at clock edges with a 10 ns step, and ran no faster
# at 5 ns than at 2 ns.
MAX_STEP_NS = {"rtl": 5.0, "gates": 2.0}
INPUT_CM = 0.5
TRIM_SOURCE_OHMS = 1000

CONTROLS = (["sample_top", "sample_bot", "ref_en"] + [f"dac_p{bit}" for bit in range(9, -1, -1)]
            + [f"dac_n{bit}" for bit in range(9, -1, -1)] + ["latch_clk"])
DATA = [f"data{bit}" for bit in range(9, -1, -1)]
TRIMS = ["trim4", "trim3", "trim2", "trim1", "trim0", "trim_search"]
OP_FALLBACK = re.compile(r"source stepping failed|transient op started", re.I)


def corner():
    """Supply and references of the corner that signoff runs."""
    try:
        return {name: float(os.environ[f"SIGNOFF_{name.upper()}"]) for name in ("vdd", "vref", "vcm")}
    except (KeyError, ValueError) as error:
        raise RuntimeError(f"corner setting missing or garbled: {error}") from None


def valid_time_ns(conversion):
    """Time at which the code of a conversion (0 first) is read, mid-way through valid."""
    return FIRST_VALID_NS + conversion * CONVERSION_NS + PERIOD_NS / 2


def input_pwl(differences):
    """PWL points for vinp and vinn, one level a conversion.

    Each level is set 275 ns before its conversion starts sampling, while
    the previous conversion's bottom plates are open."""
    if not differences:
        raise ValueError("no input levels")
    positive, negative = [], []
    for index, difference in enumerate(differences):
        start = START_NS + index * CONVERSION_NS - 275.0
        for text, level in ((positive, INPUT_CM + difference / 2), (negative, INPUT_CM - difference / 2)):
            if text:
                text.append(f"{start:g}n {text[-1].split()[-1]}")
                text.append(f"{start + 1:g}n {level:.6f}")
            else:
                text.append(f"0 {level:.6f}")
    return " ".join(positive), " ".join(negative)


def trim_levels(code, search, vdd):
    """Levels of trim4 to trim0 and trim_search for a 5-bit code."""
    if not 0 <= code < 32:
        raise ValueError(f"trim code {code} is outside 0 to 31")
    bits = [(code >> shift) & 1 for shift in (4, 3, 2, 1, 0)] + [int(bool(search))]
    return [vdd * bit for bit in bits]


def first_decision_ns():
    """Just before the falling edge that registers the first decision."""
    return START_NS + FIRST_BIT_CYCLE * PERIOD_NS + PERIOD_NS / 2 - 2.0


def decision_ns(conversion, order):
    """Just before the clock edge on which the latch takes a decision (0 for bit 9) of a conversion."""
    if not 0 <= order < codes.BITS:
        raise ValueError(f"decision {order} is outside 0 to {codes.BITS - 1}")
    return START_NS + conversion * CONVERSION_NS + (FIRST_BIT_CYCLE + order) * PERIOD_NS - 0.5


def residue_measures(conversions, decisions=codes.BITS):
    """Measures of both top plates before each decision; the comparator sees top_n less top_p."""
    return "\n".join(f".meas tran {plate}{conversion}_{order} find v(xadc.{plate}) at={decision_ns(conversion, order):g}n"
                     for conversion in range(conversions) for order in range(decisions) for plate in ("top_n", "top_p"))


def read_residues(values, conversions, decisions=codes.BITS):
    """Residues in volts, top_n less top_p, of each conversion's decisions, from residue_measures."""
    found = []
    for conversion in range(conversions):
        try:
            found.append([values[f"top_n{conversion}_{order}"] - values[f"top_p{conversion}_{order}"]
                          for order in range(decisions)])
        except KeyError as error:
            raise RuntimeError(f"the residues of conversion {conversion} were not measured: {error}") from None
    return found


def deck(title, includes, differences, trim_code, trim_search, stop_ns, logic="rtl", extra="", reltol=None):
    """A deck of the whole converter with its logic, inputs and trim, at the configuration's reltol unless given."""
    if logic not in ("rtl", "gates"):
        raise ValueError(f"logic must be rtl or gates, not {logic!r}")
    if reltol is not None and not 1e-6 <= reltol <= 1e-2:
        raise ValueError(f"reltol {reltol!r} is outside 1e-6 to 1e-2")
    levels = corner()
    vdd = levels["vdd"]
    positive, negative = input_pwl(differences)
    lines = [
        title,
        includes,
        f".include {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        f".include {ROOT}/spice/sar_adc.spice",
        "",
        "* A 1 Tohm shunt on every node (1 pA at 1 V) lets the operating point",
        "* converge: without it some trim codes at ss_cold ended in 'transient op",
        "* failed'. 1 pA on a 3.7 pF top plate for a 2 us conversion is 0.5 uV,",
        "* below a thousandth of an LSB.",
        ".option rshunt=1e12",
        *([f".option reltol={reltol:g}"] if reltol is not None else []),
        "",
        "* Reset holds the top switches open, so the top plates float in the",
        "* operating point, where only leakage sets them, and the gate-level",
        "* deck's operating point failed gmin and source stepping. They start",
        "* at vcm, as a conversion leaves them, and are free from time zero.",
        f".ic v(xadc.top_p)={levels['vcm']} v(xadc.top_n)={levels['vcm']}",
        "",
        "* supplies",
        "* The bench's own cells run from vdd_bench, so vdd and vref carry the IP alone.",
        f"vdd vdd 0 {vdd}",
        f"vdd_bench vdd_bench 0 {vdd}",
        f"vref_src vref_s 0 {levels['vref']}",
        "rref vref_s vref 100",
        f"vcm_src vcm_s 0 {levels['vcm']}",
        "rcm vcm_s vcm 100",
        "",
        "* inputs through 1 kohm",
        f"vinp_src vinp_s 0 pwl({positive})",
        f"vinn_src vinn_s 0 pwl({negative})",
        "rinp vinp_s vinp 1k",
        "rinn vinn_s vinn 1k",
        "",
        "* clock and reset through 100 ohm",
        f"vclk_src clk_s 0 pulse(0 {vdd} {FIRST_EDGE_NS:g}n 1n 1n {PERIOD_NS / 2 - 1:g}n {PERIOD_NS:g}n)",
        "rclk clk_s clk_pad 100",
        f"vrst_src rst_s 0 pwl(0 0 {RESET_RELEASE_NS:g}n 0 {RESET_RELEASE_NS + 1:g}n {vdd})",
        "rrst rst_s rst_pad 100",
        "* estimated wire loads, pad routes",
        "xclk_pad_wire clk_pad 0 cap_cmim w=3.5u l=3.5u",
        "xrst_pad_wire rst_pad 0 cap_cmim w=3.5u l=3.5u",
        "",
        f"* static trim from the host's register through {TRIM_SOURCE_OHMS} ohm",
    ]
    for name, level in zip(TRIMS, trim_levels(trim_code, trim_search, vdd)):
        lines += [f"v{name}_src {name}_s 0 {level:g}", f"r{name} {name}_s {name} {TRIM_SOURCE_OHMS}"]
    lines += ["", "* analog core"]
    dacs = " ".join(name.replace("dac_", "d") for name in CONTROLS[3:23])
    lines += [f"xadc vdd 0 vinp vinn vref vcm sample_top sample_bot ref_en latch_clk {dacs} {' '.join(TRIMS)} cmp sar_adc"]
    lines += ["", *(_rtl(vdd) if logic == "rtl" else _gates()), ""]
    lines += [
        extra,
        f".tran 1n {stop_ns:g}n 0 {MAX_STEP_NS[logic]:g}n",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _rtl(vdd):
    """The SAR RTL in Icarus through d_cosim, with a kit inverter on every analog control."""
    digital = " ".join(f"{name}_d" for name in CONTROLS + DATA + ["valid"])
    lines = [
        "* SAR logic RTL through d_cosim",
        "* ngspice lowers the case of sim_args, so the run folder holds a link to the .vvp.",
        '.model sar_rtl d_cosim simulation="ivlng" sim_args=["sar_logic.vvp"]',
        f".model to_digital adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g}",
        f".model to_analog dac_bridge out_low=0 out_high={vdd:g}",
        ".model complement d_inverter rise_delay=1p fall_delay=1p",
        ".model complement_or d_nor rise_delay=1p fall_delay=1p",
        "xclk_wire clk_pad 0 cap_cmim w=5u l=5u",
        "xcmp_buf cmp_in cmp vdd_bench 0 sg13g2_buf_1",
        "ainputs [clk_pad rst_pad cmp_in] [clk_d rst_n_d cmp_d] to_digital",
        f"alogic [clk_d rst_n_d cmp_d] [{digital}] sar_rtl",
        f"adata [{' '.join(f'{name}_d' for name in DATA + ['valid'])}] [{' '.join(DATA + ['valid'])}] to_analog",
        "",
        "* samplers closed under reset",
        "* The RTL's registers reset on an event, so at the operating point all",
        "* its outputs read 0 and every switch of the IP is open. The samplers",
        "* are held closed while rst_n is low, as the gate-level logic's",
        "* asynchronous reset holds them, so the operating point has no floating",
        "* plate.",
        "areset rst_n_d reset_d complement",
        "",
        "* output cells of the logic",
        "* Each control leaves through a kit inverter, so the complement is taken",
        "* before the bridge. A dac_bridge with out_low above out_high steps",
        "* without its ramp, so the bridge itself is not inverted.",
    ]
    for name in CONTROLS:
        pin = name.replace("dac_", "d")
        if name in ("sample_top", "sample_bot"):
            lines.append(f"a{name}_inv [{name}_d reset_d] {name}_b complement_or")
        else:
            lines.append(f"a{name}_inv {name}_d {name}_b complement")
        lines += [
            f"a{name}_bridge [{name}_b] [{name}_a] to_analog",
            f"x{name}_out {pin} {name}_a vdd_bench 0 sg13g2_inv_2",
        ]
    return lines


def _gates():
    """The SAR logic as its sg13g2 gate netlist in transistors, on the IP's supply."""
    pins = " ".join(name.replace("dac_", "d") for name in CONTROLS)
    return [
        "* SAR logic as sg13g2 gates, behind kit input buffers",
        "xclk_buf clk clk_pad vdd_bench 0 sg13g2_buf_4",
        "xrst_buf rst_n rst_pad vdd_bench 0 sg13g2_buf_1",
        "xclk_wire clk 0 cap_cmim w=5u l=5u",
        f".include {ROOT}/build/rtl/sar_logic_gates.spice",
        f"xlogic clk rst_n cmp {pins} {' '.join(DATA)} valid vdd 0 sar_logic_gates",
    ]


def run(deck, folder, stem):
    """ngspice.run, refusing a run whose operating point fell back to a transient one.

    ngspice then carries on from a state that no circuit settles to, with
    latches possibly metastable, and reports no error."""
    values = ngspice.run(deck, folder, stem)
    check_operating_point((Path(folder) / f"{stem}.log").read_text())
    return values


def check_operating_point(log):
    """Raise RuntimeError if a log shows the operating point fell back to a transient one."""
    if "Initial Transient Solution" not in log:
        raise RuntimeError("the log holds no initial transient solution")
    fallback = OP_FALLBACK.search(log)
    if fallback:
        raise RuntimeError(f"the operating point did not converge ({fallback[0]})")


def link_logic(folder):
    """Link the compiled logic into a run folder under a lower-case name."""
    compiled = ROOT / "build" / "rtl" / "sar_logic.vvp"
    if not compiled.is_file():
        raise RuntimeError(f"{compiled} is missing; run make cosim")
    link = Path(folder) / "sar_logic.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(compiled)


def code_measures(conversions):
    """Measures that read every data bit of each conversion."""
    lines = []
    for conversion in range(conversions):
        at = valid_time_ns(conversion)
        lines += [f".meas tran code{conversion}_{name} find v({name}) at={at:g}n" for name in DATA]
        lines.append(f".meas tran valid{conversion} find v(valid) at={at:g}n")
    return "\n".join(lines)


def read_codes(values, conversions, vdd):
    """Codes of each conversion from the measured bit levels, checking valid."""
    found = []
    for conversion in range(conversions):
        try:
            valid = values[f"valid{conversion}"]
            levels = [values[f"code{conversion}_{name}"] for name in DATA]
        except KeyError as error:
            raise RuntimeError(f"conversion {conversion} was not measured: {error}") from None
        if valid < vdd / 2:
            raise RuntimeError(f"valid is low where conversion {conversion} should be read")
        found.append(codes.from_bits(levels, vdd / 2))
    return found
