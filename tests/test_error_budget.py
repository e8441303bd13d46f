"""Error budget arithmetic."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import error_budget  # noqa: E402


def test_ideal_quantisation_error():
    print("10-bit quantisation at full scale")
    lsb_mv = 2000 / 1024
    assert error_budget.error_mv(6.02 * 10 + 1.76, 1.0) == pytest.approx(lsb_mv / 12 ** 0.5, rel=2e-3)


def test_error_halves_with_six_db():
    print("6.02 dB more SNDR, half the error")
    assert error_budget.error_mv(66.02, 1.0) == pytest.approx(error_budget.error_mv(60.0, 1.0) / 2, rel=1e-3)


def test_term_leaves_quantisation_out():
    print("one term beside quantisation")
    assert error_budget.term_mv(0.5, 0.3) == pytest.approx(0.4)
    assert error_budget.term_mv(0.3, 0.3) == 0.0
    assert error_budget.term_mv(0.29, 0.3) == 0.0


def test_ideal_weights_are_binary():
    print("ideal weights")
    weights = error_budget.ideal_weights()
    assert weights["weight_p_9"] == 0.5 and weights["weight_n_0"] == 1 / 1024
    assert sum(value for key, value in weights.items() if key.startswith("weight_p")) == pytest.approx(1.0)
