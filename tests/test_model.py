"""Model measurements and runs."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from altasar import model, ngspice

CASES = Path(__file__).parent / "cases" / "model"
IDEAL = CASES / "ideal.params"
COUNT = 4096
CYCLES = 2047


def sine(amplitude, cycles=CYCLES, count=COUNT):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count + 0.3)


def quantise(difference):
    return np.clip(np.floor((difference + 1.0) * model.CODES / 2), 0, model.CODES - 1)


# Spectrum

def test_ideal_quantised_sine_reaches_ten_bits_less_backoff():
    print("ideal 10-bit sine at -0.5 dBFS")
    found = model.spectrum(quantise(sine(10 ** (-0.5 / 20))), CYCLES)
    assert found["sndr_db"] == pytest.approx(61.96 - 0.5, abs=0.3)
    assert found["enob"] == pytest.approx((found["sndr_db"] - 1.76) / 6.02)


def test_added_tone_sets_sfdr_and_sndr():
    print("sine with a tone 40 dB below it")
    record = sine(1.0) + 0.01 * np.sin(2 * np.pi * 301 * np.arange(COUNT) / COUNT)
    found = model.spectrum(record, CYCLES)
    assert found["sfdr_db"] == pytest.approx(40.0, abs=0.01)
    assert found["sndr_db"] == pytest.approx(40.0, abs=0.01)


def test_added_noise_sets_sndr():
    print("sine with white noise 50 dB below it")
    sigma = math.sqrt(0.5) * 10 ** (-50 / 20)
    record = sine(1.0) + sigma * np.random.default_rng(3).standard_normal(COUNT)
    assert model.spectrum(record, CYCLES)["sndr_db"] == pytest.approx(50.0, abs=0.3)


@pytest.mark.parametrize("record, cycles", [
    (sine(1.0, count=3000), 1499),
    (sine(1.0, cycles=2048), 2048),
    (sine(1.0, cycles=1024), 1024),
    (np.where(np.arange(COUNT) == 7, np.nan, sine(1.0)), CYCLES),
])
def test_spectrum_refuses_bad_records(record, cycles):
    with pytest.raises(ValueError):
        model.spectrum(record, cycles)


def test_coherent_cycles_are_odd_and_below_nyquist():
    assert model.coherent_cycles(2048, 0.5) == 1023
    assert model.coherent_cycles(1024, 0.25) == 255


# Linearity

def ramp_codes(widths):
    """Codes of a uniform ramp, 16 hits a code except where widths says."""
    hits = np.full(model.CODES, 16)
    for code, count in widths.items():
        hits[code] = count
    return np.repeat(np.arange(model.CODES), hits)


@pytest.mark.parametrize("wide, narrow", [(300, 600), (600, 300)])
def test_code_density_finds_wide_and_narrow_codes(wide, narrow):
    print(f"histogram with code {wide} wide and {narrow} narrow")
    dnl, inl = model.code_density(ramp_codes({wide: 24, narrow: 8}))
    assert dnl[wide - 1] == pytest.approx(0.5)
    assert dnl[narrow - 1] == pytest.approx(-0.5)
    assert abs(dnl).argmax() + 1 in (wide, narrow)
    assert abs(inl).max() == pytest.approx(0.5, abs=0.02)


def test_code_density_refuses_sparse_or_bad_codes():
    with pytest.raises(ValueError):
        model.code_density(np.arange(model.CODES))
    with pytest.raises(ValueError):
        model.code_density(np.array([0, 5, 1024]))


def ideal_levels(lsb=2.0 / model.CODES):
    return -1.0 + np.arange(1, model.CODES) * lsb


@pytest.mark.parametrize("wide, narrow", [(100, 900), (900, 100)])
def test_transition_linearity_finds_wide_and_narrow_codes(wide, narrow):
    print(f"transitions with code {wide} wide and {narrow} narrow")
    lsb = 2.0 / model.CODES
    levels = ideal_levels()
    # Move the upper edge of wide up and of narrow down by 0.6 LSB
    levels[wide:] += 0.6 * lsb
    levels[narrow:] -= 0.6 * lsb
    dnl, inl = model.transition_linearity(levels)
    assert dnl[wide - 1] == pytest.approx(0.6, abs=1e-9)
    assert dnl[narrow - 1] == pytest.approx(-0.6, abs=1e-9)
    sign = 1 if wide < narrow else -1
    assert inl[(wide + narrow) // 2 - 1] == pytest.approx(sign * 0.6, abs=1e-9)


def test_transition_levels_by_bisection():
    print("bisection of a quantiser with a wide code 512")
    lsb = 2.0 / model.CODES
    levels = ideal_levels()
    levels[512:] += 0.4 * lsb

    def decide(inputs):
        return np.searchsorted(levels, np.asarray(inputs), side="right")

    found = model.transition_levels(decide, 1.0, halvings=12, reach_lsb=2.0)
    assert found == pytest.approx(levels, abs=0.002 * lsb)
    dnl, _ = model.transition_linearity(found)
    assert dnl[511] == pytest.approx(0.4, abs=0.01)


def test_transition_levels_fail_outside_reach():
    levels = ideal_levels() + 3 * 2.0 / model.CODES
    with pytest.raises(ValueError):
        model.transition_levels(lambda inputs: np.searchsorted(levels, np.asarray(inputs), side="right"), 1.0, 4, 2.0)


def test_transition_linearity_refuses_short_list():
    with pytest.raises(ValueError):
        model.transition_linearity(ideal_levels()[:-1])


# Parameter files

def edited(tmp_path, old, new):
    text = IDEAL.read_text()
    assert old in text
    path = tmp_path / "edited.params"
    path.write_text(text.replace(old, new, 1))
    return path


def test_parameters_round_trip(tmp_path):
    values, taus = model.read_parameters(IDEAL)
    assert values["weight_p_9"] == 0.5 and len(taus) == 2
    written = model.write_parameters(tmp_path / "copy.params", values, taus)
    assert model.read_parameters(written) == (values, taus)


@pytest.mark.parametrize("old, new", [
    ("weight_n_3 0.0078125\n", ""),
    ("noise_mv 0\n", "noise_mv zero\n"),
    ("vcm 0.6\n", "vcm 0.6\nvcm 0.6\n"),
    ("tau 2.0 1.0\n", "tau 2.0 1.0\ntau 1.5 1.0\n"),
    ("decision_ns 5\n", "decision_ns 5\nwidth_um 3\n"),
])
def test_garbled_parameters_fail(tmp_path, old, new):
    with pytest.raises(model.ModelError):
        model.read_parameters(edited(tmp_path, old, new))


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(OSError):
        model.read_parameters(tmp_path / "absent.params")


def test_write_refuses_missing_key(tmp_path):
    values, taus = model.read_parameters(IDEAL)
    del values["threshold_mv"]
    with pytest.raises(model.ModelError):
        model.write_parameters(tmp_path / "short.params", values, taus)


# Model output

@pytest.mark.parametrize("name", ["codes_garbled.txt", "codes_short.txt", "codes_out_of_range.txt", "absent.txt"])
def test_bad_model_output_fails(name):
    with pytest.raises(model.ModelError):
        model.read_codes(CASES / name, 3)


def test_failed_model_run_fails():
    with pytest.raises(model.ModelError):
        model.read_codes(CASES / "codes_short.txt", 2, status=1)
    with pytest.raises(model.ModelError):
        model.read_codes(CASES / "codes_short.txt", 2, log="FATAL: sar_adc_model: vref missing")


def test_ngspice_log_with_error_fails():
    with pytest.raises(ngspice.SimulationError):
        ngspice.values((CASES / "weights_error.log").read_text())


def test_array_counts_units_as_drawn(tmp_path):
    print("capacitor units of the cdac netlist")
    netlist = (Path(__file__).parents[1] / "spice" / "cdac.spice").read_text()
    found = model.array_capacitors(Path(__file__).parents[1] / "spice" / "cdac.spice")
    assert len(found) == model.CODES
    assert sum(1 for _, bit in found if bit == 9) == 512 and sum(1 for _, bit in found if bit == model.BITS) == 1
    short = tmp_path / "short.spice"
    short.write_text(netlist.replace("xc4_3 top b4 cap_cmim w=1.5u l=1.5u\n", ""))
    assert sum(1 for _, bit in model.array_capacitors(short) if bit == 4) == 15


def test_array_with_an_empty_bit_fails(tmp_path):
    print("cdac netlist with bit 0 removed")
    netlist = (Path(__file__).parents[1] / "spice" / "cdac.spice").read_text()
    broken = tmp_path / "cdac.spice"
    broken.write_text(netlist.replace("xc0_0 top b0 cap_cmim w=1.5u l=1.5u\n", ""))
    with pytest.raises(model.ModelError):
        model.array_capacitors(broken)


def test_array_unit_counts_on_its_plate(tmp_path):
    print("cdac netlist with a unit of bit 3 wired to plate b2")
    netlist = (Path(__file__).parents[1] / "spice" / "cdac.spice").read_text()
    moved = tmp_path / "cdac.spice"
    moved.write_text(netlist.replace("xc3_0 top b3 cap_cmim", "xc3_0 top b2 cap_cmim"))
    found = model.array_capacitors(moved)
    assert sum(1 for _, bit in found if bit == 3) == 7
    assert sum(1 for _, bit in found if bit == 2) == 5


# Icarus runs

def require_icarus():
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH"


needs_icarus = pytest.mark.usefixtures("icarus")


@pytest.fixture
def icarus():
    require_icarus()


@needs_icarus
def test_model_converts_known_inputs(tmp_path):
    print("ideal model on the known inputs")
    rows = [line.split() for line in (CASES / "known_inputs.txt").read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    inputs = [float(positive) - float(negative) for positive, negative, _ in rows]
    codes = model.convert(inputs, IDEAL, tmp_path)
    assert list(codes) == [int(code) for *_, code in rows]


@needs_icarus
def test_model_run_with_short_parameters_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.convert([0.0], edited(tmp_path, "weight_n_3 0.0078125\n", ""), tmp_path)


@needs_icarus
def test_model_run_with_parameters_that_only_icarus_reads_fails(tmp_path, monkeypatch):
    # The model's own reader must stop as well, not only the Python one
    monkeypatch.setattr(model, "read_parameters", lambda path: None)
    with pytest.raises(model.ModelError):
        model.convert([0.0], edited(tmp_path, "noise_mv 0\n", "noise_mv 0\nnoise_mv 0\n"), tmp_path)
