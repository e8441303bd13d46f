"""Whole-converter deck helpers."""

import pytest

from altasar import adcbench

VDD = 1.2


def levels(code, conversion=0, valid=VDD):
    values = {f"valid{conversion}": valid}
    for bit in range(10):
        values[f"code{conversion}_data{bit}"] = VDD if code >> bit & 1 else 0.0
    return values


# Read codes

def test_read_codes_known_word():
    assert adcbench.read_codes(levels(0b1000000011), 1, VDD) == [515]
    assert adcbench.read_codes(levels(0b0000000011), 1, VDD) == [3]


def test_read_codes_two_conversions_in_order():
    values = {**levels(700, 0), **levels(300, 1)}
    assert adcbench.read_codes(values, 2, VDD) == [700, 300]


def test_read_codes_refuses_low_valid():
    with pytest.raises(RuntimeError, match="valid is low"):
        adcbench.read_codes(levels(515, valid=0.1), 1, VDD)


def test_read_codes_refuses_missing_bit():
    values = levels(515)
    del values["code0_data4"]
    with pytest.raises(RuntimeError, match="not measured"):
        adcbench.read_codes(values, 1, VDD)


# Timing

def test_reset_spans_one_rising_edge():
    # the synchroniser clears on the first edge, so reset must still be low there
    assert adcbench.FIRST_EDGE_NS + 5 < adcbench.RESET_RELEASE_NS < adcbench.FIRST_EDGE_NS + adcbench.PERIOD_NS - 5


def test_reads_fall_inside_their_cycles():
    # edge 0 clears the synchroniser, edges 1 and 2 release it, and valid is
    # high in the cycle after the 16th edge of each conversion
    first_valid = adcbench.FIRST_EDGE_NS + 18 * adcbench.PERIOD_NS
    assert first_valid < adcbench.valid_time_ns(0) < first_valid + adcbench.PERIOD_NS
    assert adcbench.valid_time_ns(2) - adcbench.valid_time_ns(0) == pytest.approx(32 * adcbench.PERIOD_NS)

    # the first decision is registered on the falling edge of cycle 6
    falling = adcbench.FIRST_EDGE_NS + 8 * adcbench.PERIOD_NS + adcbench.PERIOD_NS / 2
    assert falling - 5 < adcbench.first_decision_ns() < falling


def test_input_levels_change_before_sampling():
    positive, negative = adcbench.input_pwl([0.4, -0.2])
    points = [float(value.rstrip("n")) for value in positive.split()]
    pairs = list(zip(points[::2], points[1::2]))
    assert pairs[0] == (0.0, pytest.approx(0.7))
    assert pairs[-1][1] == pytest.approx(0.4)
    assert negative.split()[-1] == "0.600000"

    # the second level settles before the second conversion samples
    second_start = adcbench.FIRST_EDGE_NS + 2 * adcbench.PERIOD_NS + adcbench.CONVERSION_NS
    assert max(time for time, _ in pairs) < second_start - 200
    assert min(time for time, _ in pairs[1:]) > second_start - adcbench.CONVERSION_NS + 5 * adcbench.PERIOD_NS

    # one level holds from the start
    assert adcbench.input_pwl([0.0]) == ("0 0.500000", "0 0.500000")
    with pytest.raises(ValueError):
        adcbench.input_pwl([])


def test_trim_levels_bits_and_range():
    assert adcbench.trim_levels(0b10011, True, 1.0) == [1.0, 0.0, 0.0, 1.0, 1.0, 1.0]
    with pytest.raises(ValueError):
        adcbench.trim_levels(32, False, 1.0)


# Decks

@pytest.fixture
def corner(monkeypatch, tmp_path):
    for name, value in (("VDD", "1.2"), ("VREF", "1.0"), ("VCM", "0.6")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def test_rtl_deck_drives_controls_through_inverters(corner):
    text = adcbench.deck("t", "", [0.1], 5, True, 1000.0)
    lines = text.splitlines()

    # each control is complemented, bridged, then inverted onto its pin
    assert sum(line.endswith("sg13g2_inv_2") for line in lines) == 24
    assert "alatch_clk_inv latch_clk_d latch_clk_b complement" in lines
    assert "alatch_clk_bridge [latch_clk_b] [latch_clk_a] to_analog" in lines
    assert "xlatch_clk_out latch_clk latch_clk_a vdd_bench 0 sg13g2_inv_2" in lines
    assert "xdac_n0_out dn0 dac_n0_a vdd_bench 0 sg13g2_inv_2" in lines
    assert ".model to_analog dac_bridge out_low=0 out_high=1.2" in lines

    # the samplers close under reset, the other controls only follow the logic
    assert "areset rst_n_d reset_d complement" in lines
    assert "asample_bot_inv [sample_bot_d reset_d] sample_bot_b complement_or" in lines
    assert "aref_en_inv ref_en_d ref_en_b complement" in lines

    # static trim through the source resistance, code 5 with search high
    assert "rtrim0 trim0_s trim0 1000" in lines
    assert [line.split()[-1] for line in lines if line.startswith("vtrim")] == ["0", "0", "1.2", "0", "1.2", "1.2"]
    assert not any("_buf" in line and "trim" in line for line in lines)
    assert ".tran 1n 1000n 0 5n" in lines


def test_gate_deck_has_no_cosim(corner):
    text = adcbench.deck("t", "", [0.1], 0, False, 1000.0, logic="gates")
    assert "d_cosim" not in text and "sg13g2_inv_2" not in text
    assert "xlogic clk rst_n cmp sample_top sample_bot ref_en dp9 dp8" in text
    assert "xclk_buf clk clk_pad vdd_bench 0 sg13g2_buf_4" in text
    assert ".tran 1n 1000n 0 2n" in text.splitlines()
    with pytest.raises(ValueError):
        adcbench.deck("t", "", [0.1], 0, False, 1000.0, logic="verilog")


# Operating point

GOOD_LOG = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed

Initial Transient Solution
--------------------------
"""


def test_operating_point_passes_when_converged():
    adcbench.check_operating_point(GOOD_LOG)


def test_operating_point_fallback_fails():
    fallback = GOOD_LOG.replace("Dynamic gmin stepping completed", "Warning: source stepping failed\nNote: Transient op started")
    with pytest.raises(RuntimeError, match="did not converge"):
        adcbench.check_operating_point(fallback)
    with pytest.raises(RuntimeError, match="no initial"):
        adcbench.check_operating_point("Note: Starting dynamic gmin stepping\n")


# Residues

def test_decisions_read_before_each_latch_edge():
    # the latch clock rises with the clock in cycles 6 to 15 of each conversion
    edge = adcbench.FIRST_EDGE_NS + 8 * adcbench.PERIOD_NS
    assert edge - 1 < adcbench.decision_ns(0, 0) < edge
    assert adcbench.decision_ns(1, 9) - adcbench.decision_ns(0, 0) == pytest.approx(
        adcbench.CONVERSION_NS + 9 * adcbench.PERIOD_NS)
    assert adcbench.decision_ns(0, 0) < adcbench.first_decision_ns()
    with pytest.raises(ValueError):
        adcbench.decision_ns(0, 10)


def test_residues_read_back_in_order():
    lines = adcbench.residue_measures(2).splitlines()
    assert len(lines) == 40
    assert lines[0].startswith(".meas tran top_n0_0 find v(xadc.top_n) at=")
    assert lines[1].startswith(".meas tran top_p0_0 find v(xadc.top_p) at=")
    values = {}
    for conversion in range(2):
        for order in range(10):
            values[f"top_n{conversion}_{order}"] = 0.6 + conversion + order / 10
            values[f"top_p{conversion}_{order}"] = 0.6
    found = adcbench.read_residues(values, 2)
    assert found[1][3] == pytest.approx(1.3) and len(found[0]) == 10
    values["top_p0_2"] = 0.7
    assert adcbench.read_residues(values, 1)[0][2] == pytest.approx(0.1)
    del values["top_p1_9"]
    with pytest.raises(RuntimeError, match="conversion 1"):
        adcbench.read_residues(values, 2)


def test_deck_reltol_only_where_given(corner):
    assert ".option reltol" not in adcbench.deck("t", "", [0.1], 0, False, 1000.0)
    assert ".option reltol=0.001" in adcbench.deck("t", "", [0.1], 0, False, 1000.0, reltol=1e-3).splitlines()
    with pytest.raises(ValueError):
        adcbench.deck("t", "", [0.1], 0, False, 1000.0, reltol=0.5)
