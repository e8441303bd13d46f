"""Comparator bench netlist handling."""

import pytest

from altasar import ngspice
from altasar import comparator_bench
from altasar.comparator_bench import latch_prefix

SCHEMATIC = """.subckt comparator vdd vss inp inn clk outp outn
xpreamp vdd vss inp inn amp_p amp_n preamp
xlatch vdd vss amp_p amp_n clk outp outn latch
.ends comparator
"""

EXTRACTED = """* comparator, extracted by Magic
.subckt comparator vdd vss inp inn clk outp outn
X0 xlatch_on xlatch_op vdd vdd sg13_lv_pmos w=2u l=0.13u
C1 xlatch_on vss 1.2f
.ends
"""


def test_schematic_latch_is_an_instance():
    print("schematic comparator")
    assert latch_prefix(SCHEMATIC) == "xlatch."


def test_extracted_latch_nets_are_flat():
    print("extracted comparator")
    assert latch_prefix(EXTRACTED) == "xlatch_"


def test_other_subcircuits_are_not_read():
    print("latch instance outside the comparator")
    netlist = EXTRACTED.replace("X0 xlatch_on", "X0 other_on").replace("C1 xlatch_on", "C1 other_on")
    netlist += ".subckt top a b\nxlatch a b latch\n.ends\n"
    with pytest.raises(ngspice.SimulationError):
        latch_prefix(netlist)


def test_missing_comparator_fails():
    print("netlist without a comparator")
    with pytest.raises(ngspice.SimulationError):
        latch_prefix(".subckt preamp a b\n.ends\n")


SCHEMATIC_LATCH = """.subckt latch vdd vss inp inn clk outp outn
xinput vss inp inn clk dp dq latch_input
.ends latch
.subckt latch_input vss inp inn clk dp dq
xtail tail clk vss vss sg13_lv_nmos w=4u l=0.13u
.ends latch_input
"""


def test_latch_tail_in_schematic_and_extracted():
    print("latch input tail in the schematic and in the extracted core")
    from altasar.comparator_bench import latch_tail
    assert latch_tail(SCHEMATIC + SCHEMATIC_LATCH) == "xlatch.xinput.tail"
    assert latch_tail(EXTRACTED.replace("C1 xlatch_on", "C1 xlatch_xinput_tail")) == "xlatch_xinput_tail"


def test_missing_latch_tail_fails():
    print("comparators without the latch's input tail")
    from altasar.comparator_bench import latch_tail
    for netlist in (SCHEMATIC, SCHEMATIC + SCHEMATIC_LATCH.replace("xtail tail", "xtail foot"), EXTRACTED):
        with pytest.raises(ngspice.SimulationError):
            latch_tail(netlist)


def test_decision_follows_the_idle_tail_as_in_a_conversion(monkeypatch, tmp_path):
    print("one decision a run, the tail from the idle run, the clock 100 ns later")
    from altasar.comparator_bench import CYCLE, FIRST_EDGE, IDLE, LAST_EVALUATION_END
    bench = clocked_bench(monkeypatch, tmp_path)
    with pytest.raises(ngspice.SimulationError):
        bench.deck(bench.sources(0, False, 0.0))
    bench.tail_start[None] = 0.777
    deck = bench.deck(bench.sources(0, False, 0.0))
    assert ".ic v(xcomp.xlatch_xinput_tail)=0.777" in deck
    assert float(source(deck, "vclk_src").split()[5]) == pytest.approx(FIRST_EDGE - 0.5e-9)
    assert "find v(outp) at=1.55000e-07" in deck

    # the idle run and the run after it end seven cycles after the last evaluation began
    assert LAST_EVALUATION_END + IDLE + FIRST_EDGE == pytest.approx(7 * CYCLE)
    assert source(bench.deck(bench.sources(0, False, 0.0), tail_start=0.0, clocked=False), "vclk_src") == "vclk_src clk_s 0 dc 0"


# A first decision as a conversion clocks it

def test_conversion_residues_known():
    print("residues of a conversion from +2 mV and -2 mV")
    from altasar.comparator_bench import conversion_residues
    expected = [0.002, -0.498, -0.248, -0.123, -0.0605, -0.02925, -0.013625, -0.0058125, -0.00190625, 0.000046875]
    assert conversion_residues(2e-3) == pytest.approx(expected, abs=1e-12)
    assert conversion_residues(-2e-3) == pytest.approx([-value for value in expected], abs=1e-12)


def test_conversion_residues_refuse_garbled_input():
    print("first residues outside the full scale or not a number")
    from altasar.comparator_bench import conversion_residues
    for value in (float("nan"), 1.5, -1.0):
        with pytest.raises(ValueError):
            conversion_residues(value)


def test_pwl_text_and_order():
    print("pwl text, and times that do not rise from zero")
    from altasar.comparator_bench import pwl
    assert pwl([(0.0, 0.0), (1e-9, "{vcm}"), (2e-9, 1.2)]) == "pwl(0.000000e+00 0 1.000000e-09 {vcm} 2.000000e-09 1.2)"
    for points in ([(0.0, 0.0), (2e-9, 1.0), (1e-9, 0.0)], [(1e-9, 0.0)], []):
        with pytest.raises(ValueError):
            pwl(points)


def test_clock_points_rise_at_each_edge():
    print("latch clock with edges at 100 ns and 225 ns")
    from altasar.comparator_bench import EDGE, HIGH, clock_points
    points = clock_points([100e-9, 225e-9], 1.2)
    rising = [earlier[0] + EDGE / 2 for earlier, later in zip(points, points[1:]) if earlier[1] == 0 and later[1] == 1.2]
    assert rising == pytest.approx([100e-9, 225e-9])
    high = [time for time, value in points if value == 1.2]
    assert high[1] - high[0] == pytest.approx(HIGH)


def clocked_bench(monkeypatch, tmp_path):
    from altasar.comparator_bench import Bench
    (tmp_path / "header.spice").write_text("* empty\n")
    (tmp_path / "cells.spice").write_text(EXTRACTED.replace("C1 xlatch_on vss 1.2f", "C1 xlatch_xinput_tail vss 1.2f"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VCM", "0.6")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return Bench()


def source(body, name):
    return next(line for line in body.splitlines() if line.split(" ", 1)[0] == name)


def test_conversion_deck_clocks_a_conversion(monkeypatch, tmp_path):
    print("deck of two conversions, the code turning from 0 to 8 with trim_search as the second starts")
    from altasar.comparator_bench import conversion_deck
    bench = clocked_bench(monkeypatch, tmp_path)
    title, body = conversion_deck(bench, 2e-3, (0, False), (8, True), 0)

    # first decision of the second conversion, 22 cycles after the first one starts at 50 ns
    assert ".meas tran first_decision_v find v(outp) at=2.855000e-06" in body
    assert source(body, "vclk_src").count(" 1.2 ") == 2 * 11

    # the code turns as the second conversion starts: trim3 and trim_search rise, trim4 stays low
    assert source(body, "vtrim3_src").endswith("2.050000e-06 0 2.051000e-06 1.2)")
    assert source(body, "vtrim_search_src").endswith("2.051000e-06 1.2)")
    assert source(body, "vtrim4_src").endswith("2.051000e-06 0)")

    # the first residue as the first conversion samples, its last after its ninth
    # decision, and the test input as the second samples, positive on inp
    assert "6.780000e-07 {vcm+(0.001)}" in source(body, "vinp_src")
    assert "1.866000e-06 {vcm+(2.34375e-05)}" in source(body, "vinp_src")
    assert "1.866000e-06 {vcm+(-2.34375e-05)}" in source(body, "vinn_src")
    assert source(body, "vinp_src").endswith("2.678000e-06 {vcm+0.5*(threshold-overdrive)})")
    assert source(body, "vinn_src").endswith("{vcm-0.5*(threshold-overdrive)})")


def test_conversion_deck_code_turns_a_conversion_earlier(monkeypatch, tmp_path):
    print("code turning as the first conversion starts, and too early to fit")
    from altasar.comparator_bench import conversion_deck
    bench = clocked_bench(monkeypatch, tmp_path)
    title, body = conversion_deck(bench, 2e-3, (0, False), (8, True), 16)
    assert source(body, "vtrim3_src").endswith("5.000000e-08 0 5.100000e-08 1.2)")
    for cycles in (17, -1):
        with pytest.raises(ValueError):
            conversion_deck(bench, 2e-3, (0, False), (8, True), cycles)


def test_conversion_deck_keeps_the_bench_devices_in_order(monkeypatch, tmp_path):
    print("devices of the clocked deck against the bench's deck")
    from altasar.comparator_bench import conversion_deck
    bench = clocked_bench(monkeypatch, tmp_path)
    title, body = conversion_deck(bench, -2e-3, (0, False), (0, False), 0)
    plain = bench.deck(bench.sources(0, False, 0.0), analysis=False, tail_start=0.0)

    def devices(text):
        return [line.split(" ", 1)[0] for line in text.splitlines() if line and line[0].lower() in "xrc"]

    assert devices(body) == devices(plain.split("\n", 1)[1])
    assert len(devices(body)) > 10
    assert title == plain.split("\n", 1)[0]


# A deck's own threshold, on a toy comparator with a known threshold

TOY = """.param threshold=0
.param overdrive=0
vbn vbn 0 0.35
vinp inp 0 {0.6+0.5*(threshold-overdrive)}
vinn inn 0 {0.6-0.5*(threshold-overdrive)}
bout outp 0 v = 0.6 + 0.6*tanh(1e7*(v(inp)-v(inn)-0.3e-3))
rout outp 0 1k
.tran 1n 10n
.meas tran first_decision_v find v(outp) at=5n
.end
"""


def toy_bench(tmp_path):
    from types import SimpleNamespace
    return SimpleNamespace(includes="", folder=tmp_path, vdd=1.2, reruns=0)


def test_own_threshold_finds_a_known_threshold(tmp_path):
    print("toy comparator at +0.3 mV, bisected about -1 mV and about +2 mV")
    from altasar.comparator_bench import own_threshold
    bench = toy_bench(tmp_path)
    found, probe = own_threshold(bench, "toy comparator", TOY, "toy", centre_mv=-1.0, bracket_mv=5.0, halvings=10)
    assert found == pytest.approx(0.3, abs=0.01)
    assert probe == pytest.approx(0.35)
    found, _ = own_threshold(bench, "toy comparator", TOY.replace("-0.3e-3", "+0.3e-3"), "toy_negative",
                             centre_mv=2.0, bracket_mv=5.0, halvings=10)
    assert found == pytest.approx(-0.3, abs=0.01)
    assert bench.reruns == 0


def test_own_threshold_runs_a_stopped_run_again(monkeypatch, tmp_path):
    print("toy comparator whose first run in the pipe stops on 'timestep too small'")
    from altasar.comparator_bench import own_threshold
    command = ngspice.Pipe.command
    stops = []

    def stopping(self, line):
        if line.startswith("tran") and not stops:
            stops.append(line)
            raise ngspice.SimulationError("ngspice: doAnalyses: TRAN:  Timestep too small; trouble with node \"vref\"")
        return command(self, line)

    monkeypatch.setattr(ngspice.Pipe, "command", stopping)
    bench = toy_bench(tmp_path)
    found, _ = own_threshold(bench, "toy comparator", TOY, "toy", bracket_mv=5.0, halvings=10)
    assert found == pytest.approx(0.3, abs=0.01)
    assert bench.reruns == 1 and len(stops) == 1
    assert (tmp_path / "toy_rerun1.log").is_file()


def test_own_threshold_refuses_a_deck_without_its_measure(tmp_path):
    print("deck without its first_decision_v measure")
    from altasar.comparator_bench import own_threshold
    with pytest.raises(ngspice.SimulationError):
        own_threshold(toy_bench(tmp_path), "toy comparator", TOY.replace("first_decision_v", "decision"), "toy")


# Operating point as nodesets

PRINTED = """Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
clk = 6.0246590152e-09
vbn = 3.4588907130e-01
xcomp.xlatch_on = 1.0799999968e+00
n.xcomp.x16.nsg13_lv_pmos#gp = 6.4576126050e-01
vdd#branch = -1.2e-05
"""


def test_node_voltages_known_and_internal_nodes_left_out():
    found = comparator_bench.node_voltages(PRINTED)
    assert found == {"clk": pytest.approx(6.0246590152e-09), "vbn": pytest.approx(0.3458890713),
                     "xcomp.xlatch_on": pytest.approx(1.0799999968)}


def test_node_voltages_refuse_an_empty_log():
    with pytest.raises(ngspice.SimulationError):
        comparator_bench.node_voltages("Doing analysis at TEMP = 27\nno figures here\n")


def test_seeded_deck_holds_its_operating_point(tmp_path):
    print("toy deck seeded with its own operating point")
    deck = "toy\n" + TOY.replace(".tran 1n 10n\n", "").replace(".meas tran first_decision_v find v(outp) at=5n\n", "")
    deck = deck.replace("rout outp 0 1k", "rout outp 0 1k\nvtrim_lo trim_lo 0 1.2\nrtrim trim_lo 0 1k\nrkept kept 0 1k")
    seeded = comparator_bench.seeded(deck, tmp_path, "toy_op", keep=("kept",))
    lines = seeded.splitlines()
    assert ".nodeset v(vbn)=0.35" in lines
    assert any(line.startswith(".nodeset v(outp)=") for line in lines)
    assert not any("trim" in line or "kept" in line for line in lines if line.startswith(".nodeset"))
    assert lines[-1] == ".end" and lines[:len(deck.splitlines()) - 1] == deck.splitlines()[:-1]
    with pytest.raises(ngspice.SimulationError):
        comparator_bench.seeded(deck.replace("vbn vbn 0 0.35", "vbias vbias 0 0.35"), tmp_path, "toy_no_vbn")
    with pytest.raises(ngspice.SimulationError):
        comparator_bench.seeded(deck.replace(".end", ""), tmp_path, "toy_no_end")
