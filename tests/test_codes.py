"""Code and power measurements."""

import math

import pytest

from altasar import codes


def test_ideal_code_ends_and_middle():
    assert codes.ideal_code(0.0) == 512
    assert codes.ideal_code(-1e-6) == 511
    assert codes.ideal_code(-1.0) == 0
    assert codes.ideal_code(5.0) == 1023
    assert codes.ideal_code(codes.code_centre(700)) == 700


def test_code_centre_is_half_an_lsb_in():
    assert codes.code_centre(512) == pytest.approx(codes.LSB / 2)
    assert codes.code_centre(0) == pytest.approx(-1.0 + 0.9765625e-3)
    with pytest.raises(ValueError):
        codes.code_centre(1024)


def test_sweep_reaches_both_ends():
    points = codes.sweep_codes(16)
    assert len(points) == 16 and points[0] == 3 and points[-1] == 1020
    assert points == sorted(set(points))


def test_bits_read_msb_first():
    assert codes.from_bits([1.2] + [0.0] * 9, 0.6) == 512
    assert codes.from_bits([0.0] * 9 + [1.2], 0.6) == 1
    with pytest.raises(ValueError):
        codes.from_bits([0.0] * 9, 0.6)
    with pytest.raises(ValueError):
        codes.from_bits([math.nan] + [0.0] * 9, 0.6)


def test_worst_error_in_both_orders():
    inputs = [codes.code_centre(100), codes.code_centre(900)]
    assert codes.worst_error([100, 902], inputs) == 2
    assert codes.worst_error([102, 900], inputs) == 2
    assert codes.worst_error([99, 902], inputs) == 2
    assert codes.worst_error([98, 901], inputs) == 2
    with pytest.raises(ValueError):
        codes.worst_error([100], inputs)


def test_supply_power_signs_and_sum():
    assert codes.supply_power([(1.2, -50e-6), (1.0, -10e-6)]) == pytest.approx(70e-6)
    assert codes.supply_power([(1.0, -10e-6), (1.2, -50e-6)]) == pytest.approx(70e-6)
    with pytest.raises(ValueError):
        codes.supply_power([(1.2, 50e-6)])
    with pytest.raises(ValueError):
        codes.supply_power([])
    with pytest.raises(ValueError):
        codes.supply_power([(1.2, math.nan)])


def test_exchanged_power_either_direction():
    assert codes.exchanged_power(0.6, -10e-6) == pytest.approx(6e-6)
    assert codes.exchanged_power(0.6, 10e-6) == pytest.approx(6e-6)
    assert codes.exchanged_power(0.6, -2e-6) == pytest.approx(1.2e-6)
    with pytest.raises(ValueError):
        codes.exchanged_power(0.6, math.nan)
    with pytest.raises(ValueError):
        codes.exchanged_power(math.inf, 1e-6)
