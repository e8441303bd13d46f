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

def test_reads_fall_inside_their_cycles():
    # valid is high in the cycle after the 16th edge of each conversion
    first_valid = adcbench.FIRST_EDGE_NS + 19 * adcbench.PERIOD_NS
    assert first_valid < adcbench.valid_time_ns(0) < first_valid + adcbench.PERIOD_NS
    assert adcbench.valid_time_ns(2) - adcbench.valid_time_ns(0) == pytest.approx(32 * adcbench.PERIOD_NS)

    # the first decision is registered on the falling edge of cycle 6
    falling = adcbench.FIRST_EDGE_NS + 9 * adcbench.PERIOD_NS + adcbench.PERIOD_NS / 2
    assert falling - 5 < adcbench.first_decision_ns() < falling


def test_input_levels_change_before_sampling():
    positive, negative = adcbench.input_pwl([0.4, -0.2])
    points = [float(value.rstrip("n")) for value in positive.split()]
    pairs = list(zip(points[::2], points[1::2]))
    assert pairs[0] == (0.0, pytest.approx(0.7))
    assert pairs[-1][1] == pytest.approx(0.4)
    assert negative.split()[-1] == "0.600000"

    # the second level settles before the second conversion samples
    second_start = adcbench.FIRST_EDGE_NS + 3 * adcbench.PERIOD_NS + adcbench.CONVERSION_NS
    assert max(time for time, _ in pairs) < second_start - 200


def test_trim_levels_bits_and_range():
    assert adcbench.trim_levels(0b10011, True, 1.0) == [1.0, 0.0, 0.0, 1.0, 1.0, 1.0]
    with pytest.raises(ValueError):
        adcbench.trim_levels(32, False, 1.0)
