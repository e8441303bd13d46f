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


# Residues at the decisions

def ideal_residues(difference, code, array=0.0):
    """Residues in LSB of a converter whose plates hold the input array LSB high."""
    position = (difference + 1.0) / codes.LSB + array
    return [position - level for level in codes.trial_levels(code)]


def test_trial_levels_of_a_known_code():
    assert codes.trial_levels(0b1000000011) == [512, 768, 640, 576, 544, 528, 520, 516, 514, 515]
    assert codes.trial_levels(0)[-1] == 1 and codes.trial_levels(1023)[-1] == 1023
    assert codes.decisions(0b1000000011) == [True] + [False] * 7 + [True, True]
    with pytest.raises(ValueError):
        codes.trial_levels(1024)


def test_ideal_residues_agree_with_the_code():
    print("an ideal converter's residues carry each decision's sign")
    for code in (3, 255, 256, 700, 1020):
        residues = ideal_residues(codes.code_centre(code), code)
        assert [residue >= 0 for residue in residues] == codes.decisions(code)
        assert codes.array_errors(residues, code, codes.code_centre(code)) == pytest.approx([0.0] * 10, abs=1e-9)


def test_plate_lsb_from_the_first_step():
    lsb = 1.9e-3
    residues = [[value * lsb for value in ideal_residues(codes.code_centre(code), code)] for code in (100, 900)]
    assert codes.plate_lsb(residues) == pytest.approx(lsb)
    with pytest.raises(ValueError, match="two decisions"):
        codes.plate_lsb([[0.1]])
    with pytest.raises(ValueError, match="disagree"):
        codes.plate_lsb([residues[0], [value * 2 for value in residues[1]]])
    with pytest.raises(ValueError):
        codes.plate_lsb([[math.nan, 0.1]])


def test_array_errors_known_shift_and_sign():
    # plates that hold the input 0.3 LSB high, and 0.4 LSB low
    difference = codes.code_centre(600)
    for array in (0.3, -0.4):
        residues = ideal_residues(difference, 600, array)
        assert codes.array_errors(residues, 600, difference) == pytest.approx([array] * 10)

    # a DAC level 0.5 LSB high at the third trial alone
    residues = ideal_residues(difference, 600)
    residues[2] -= 0.5
    errors = codes.array_errors(residues, 600, difference)
    assert errors[2] == pytest.approx(-0.5) and errors[3] == pytest.approx(0.0)
    with pytest.raises(ValueError):
        codes.array_errors(residues[:9], 600, difference)
    with pytest.raises(ValueError):
        codes.array_errors([math.nan] * 10, 600, difference)


def test_threshold_bracket_from_decisions():
    # decisions of a comparator whose threshold lies at +0.2 LSB
    conversions = []
    for difference in codes.sweep_inputs():
        code = codes.ideal_code(difference - 0.2 * codes.LSB)
        conversions.append((ideal_residues(difference, code), code))
    low, high, conflicts = codes.threshold_bracket(conversions)
    assert low < 0.2 <= high and conflicts == 0
    assert high - low < 0.6

    # one decision out of line spans both residues
    conversions.append(([0.5] + [-1.0] * 9, 0))
    low, high, conflicts = codes.threshold_bracket(conversions)
    assert conflicts >= 1 and high == pytest.approx(0.5)
    with pytest.raises(ValueError, match="one way"):
        codes.threshold_bracket([([1.0] * 10, 1023)])
    with pytest.raises(ValueError):
        codes.threshold_bracket([([1.0] * 9, 1023)])


def test_transition_error_picks_the_far_end_in_both_orders():
    assert codes.transition_error([0.1], [0.5], -0.3, 0.2) == pytest.approx(0.4)
    assert codes.transition_error([-0.1], [0.5], -0.3, 0.2) == pytest.approx(0.3)
    assert codes.transition_error([0.6], [0.5], 0.1, 0.2) == pytest.approx(0.5)

    # the worst near decision wherever it stands
    near = [0.5, -1.5, 1.0]
    assert codes.transition_error([0.0, 0.7, 0.1], near, -0.1, 0.1) == pytest.approx(0.8)
    assert codes.transition_error([0.1, 0.0, 0.7], near, -0.1, 0.1) == pytest.approx(0.8)
    assert codes.transition_error([-0.7, 0.0], near[:2], -0.1, 0.1) == pytest.approx(0.8)

    # a decision far from its trial does not count, unless none is near
    assert codes.transition_error([1.5, 0.1], [-120.0, 0.4], -0.1, 0.1) == pytest.approx(0.2)
    assert codes.transition_error([1.5, 0.1], [-120.0, 3.0], -0.1, 0.1) == pytest.approx(0.2)
    assert codes.transition_error([1.5, 0.1], [2.5, 3.0], -0.1, 0.1) == pytest.approx(1.6)
    with pytest.raises(ValueError):
        codes.transition_error([0.0], [0.0], 0.3, 0.1)
    with pytest.raises(ValueError):
        codes.transition_error([math.nan], [0.0], 0.0, 0.1)
    with pytest.raises(ValueError):
        codes.transition_error([0.0, 0.1], [0.0], 0.0, 0.1)


def test_residue_gap_in_both_orders():
    lsb = 2e-3
    first = [[0.010, 0.002], [0.004, -0.001]]
    second = [[0.0101, 0.002], [0.004, -0.0012]]
    assert codes.largest_residue_gap(first, second, lsb) == pytest.approx(0.1)
    assert codes.largest_residue_gap(second, first, lsb) == pytest.approx(0.1)
    swapped = [[0.010, 0.0022], [0.0041, -0.001]]
    assert codes.largest_residue_gap(first, swapped, lsb) == pytest.approx(0.1)
    with pytest.raises(ValueError):
        codes.largest_residue_gap(first, first[:1], lsb)
    with pytest.raises(ValueError):
        codes.largest_residue_gap(first, [[0.01], [0.0]], lsb)
    with pytest.raises(ValueError):
        codes.largest_residue_gap(first, second, 0.0)
