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


def test_transition_sits_between_codes():
    assert codes.transition(512) == 0.0
    assert codes.transition(1) == pytest.approx(-1.0 + 1.953125e-3)
    assert codes.ideal_code(codes.transition(300)) == 300
    assert codes.ideal_code(codes.transition(300) - 1e-9) == 299
    for code in (0, 1024, -3):
        with pytest.raises(ValueError):
            codes.transition(code)


def test_carry_points_a_quarter_lsb_either_side():
    below, above = codes.carry_inputs((512,))
    assert below == pytest.approx(-0.48828125e-3, abs=1e-12)
    assert above == pytest.approx(0.48828125e-3, abs=1e-12)
    assert [codes.ideal_code(value) for value in codes.carry_inputs()] == [255, 256, 511, 512, 767, 768]


def test_sweep_holds_carries_and_both_ends():
    inputs = codes.sweep_inputs()
    assert len(inputs) == 16 and inputs == sorted(inputs)
    ideal = [codes.ideal_code(value) for value in inputs]
    assert ideal[0] == 3 and ideal[-1] == 1020
    for carry in codes.CARRIES:
        assert ideal.count(carry - 1) == 1 and ideal.count(carry) == 1

    # ten code centres, and six points a quarter LSB from a transition
    fractions = sorted(round((value + 1.0) / codes.LSB % 1, 9) for value in inputs)
    assert fractions == [0.25] * 3 + [0.5] * 10 + [0.75] * 3


def test_sweep_refuses_garbled_settings():
    for margin in (0.0, 0.5, -0.25, math.nan):
        with pytest.raises(ValueError):
            codes.sweep_inputs(margin=margin)
    with pytest.raises(ValueError):
        codes.sweep_inputs(count=7)
    with pytest.raises(ValueError):
        codes.sweep_inputs(carries=(512, 1024))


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


def test_worst_error_at_a_carry_in_both_orders():
    inputs = codes.carry_inputs((512,))
    assert codes.worst_error([511, 512], inputs) == 0
    assert codes.worst_error([512, 512], inputs) == 1
    assert codes.worst_error([511, 511], inputs) == 1
    assert codes.worst_error([509, 512], inputs) == 2
    assert codes.worst_error([511, 514], inputs) == 2


def test_largest_gap_in_both_orders():
    print("model against transistor codes")
    assert codes.largest_gap([100, 512, 900], [100, 510, 901]) == 2
    assert codes.largest_gap([100, 510, 901], [100, 512, 900]) == 2
    assert codes.largest_gap([97, 512, 900], [100, 512, 901]) == 3
    assert codes.largest_gap([512], [512]) == 0
    with pytest.raises(ValueError):
        codes.largest_gap([100, 512], [100])
    with pytest.raises(ValueError):
        codes.largest_gap([], [])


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
