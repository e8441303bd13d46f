"""Comparator bench netlist handling."""

import pytest

from altasar import ngspice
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
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VCM", "0.6")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return Bench()


def source(body, name):
    return next(line for line in body.splitlines() if line.split(" ", 1)[0] == name)


def test_conversion_deck_clocks_a_conversion(monkeypatch, tmp_path):
    print("deck of a conversion from code 0 to code 8 with trim_search")
    from altasar.comparator_bench import conversion_deck
    bench = clocked_bench(monkeypatch, tmp_path)
    title, body = conversion_deck(bench, 2e-3, (0, False), (8, True))

    # first decision of the next conversion, 16 cycles after the last one's first
    assert ".meas tran first_decision_v find v(outp) at=2.155000e-06" in body
    assert source(body, "vclk_src").count(" 1.2 ") == 2 * 11

    # the code turns as the next conversion starts: trim3 and trim_search rise, trim4 stays low
    assert source(body, "vtrim3_src").endswith("1.350000e-06 0 1.351000e-06 1.2)")
    assert source(body, "vtrim_search_src").endswith("1.351000e-06 1.2)")
    assert source(body, "vtrim4_src").endswith("1.351000e-06 0)")

    # the test input after sampling, positive on inp
    assert source(body, "vinp_src").endswith("{vcm+0.5*(threshold-overdrive)})")
    assert source(body, "vinn_src").endswith("{vcm-0.5*(threshold-overdrive)})")
    assert "1.165500e-06 {vcm+(2.34375e-05)}" in source(body, "vinp_src")


def test_conversion_deck_keeps_the_bench_devices_in_order(monkeypatch, tmp_path):
    print("devices of the clocked deck against the bench's deck")
    from altasar.comparator_bench import conversion_deck
    bench = clocked_bench(monkeypatch, tmp_path)
    title, body = conversion_deck(bench, -2e-3, (0, False), (0, False))
    plain = bench.deck(bench.sources(0, False, 0.0), analysis=False)

    def devices(text):
        return [line.split(" ", 1)[0] for line in text.splitlines() if line and line[0].lower() in "xrc"]

    assert devices(body) == devices(plain.split("\n", 1)[1])
    assert len(devices(body)) > 10
    assert title == plain.split("\n", 1)[0]
