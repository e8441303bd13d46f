"""Latch-up and wide-metal spacing check."""

import importlib.util
import os
import struct
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "kit_rules.py"

# The test GDS files are written here without klayout, so this module imports
# under any Python. The script itself runs under one that has klayout.
if importlib.util.find_spec("klayout") is not None:
    PYTHON = sys.executable
else:
    PYTHON = os.environ.get("PYTHON_EXE", "python3")

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)
METALS = {"metal1": METAL1, "metal2": METAL2, "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0)}


# GDSII records
def record(tag, payload=b""):
    return struct.pack(">HH", len(payload) + 4, tag) + payload


def shorts(*values):
    return struct.pack(f">{len(values)}h", *values)


def longs(*values):
    return struct.pack(f">{len(values)}i", *values)


def name(value):
    data = value.encode()
    return data + b"\0" * (len(data) % 2)


def real8(value):
    exponent = 64
    while value >= 1:
        value /= 16
        exponent += 1
    while value < 1 / 16:
        value *= 16
        exponent -= 1
    return bytes([exponent]) + round(value * 2 ** 56).to_bytes(7, "big")


def nm(value):
    return round(value * 1000)


def write_gds(path, cells):
    data = record(0x0002, shorts(600)) + record(0x0102, shorts(*[0] * 12))
    data += record(0x0206, name("kit_rules")) + record(0x0305, real8(1e-3) + real8(1e-9))
    for cell, items in cells.items():
        data += record(0x0502, shorts(*[0] * 12)) + record(0x0606, name(cell))
        for item in items:
            if item[0] == "ref":
                _, child, x, y = item
                data += record(0x0A00) + record(0x1206, name(child)) + record(0x1003, longs(nm(x), nm(y)))
            else:
                (layer, datatype), (x1, y1, x2, y2) = item
                corners = [x1, y1, x2, y1, x2, y2, x1, y2, x1, y1]
                data += record(0x0800) + record(0x0D02, shorts(layer)) + record(0x0E02, shorts(datatype))
                data += record(0x1003, longs(*[nm(value) for value in corners]))
            data += record(0x1100)
        data += record(0x0700)
    path.write_bytes(data + record(0x0400))
    return path


# Shapes
def box(layer, x1, y1, x2, y2):
    return (layer, (x1, y1, x2, y2))


def tie(x, y, size=2.0):
    return [box(ACTIV, x, y, x + size, y + size), box(PSD, x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2)]


def tied_device():
    return tie(-20, 0) + [box(ACTIV, -15, 0, -14, 2)]


def wide_line(layer, gap, run, width=1.0, length=10.0, start=2.0, neighbour=0.16):
    return [box(layer, 0, 0, length, width),
            box(layer, start, width + gap, start + run, width + gap + neighbour)]


# Script runs
class Result:
    def __init__(self, completed):
        self.code = completed.returncode
        self.stderr = completed.stderr
        lines = completed.stdout.strip().splitlines()
        self.verdict = lines[-1] if lines else ""
        self.figures = {}
        for line in lines[:-1]:
            key, value = line.split(" = ")
            self.figures[key] = float(value)


def run(path, top="top", *options):
    completed = subprocess.run([PYTHON, str(SCRIPT), str(path), top, *options],
                               capture_output=True, text=True, check=False)
    return Result(completed)


def check(tmp_path, shapes, cells=None):
    return run(write_gds(tmp_path / "case.gds", {"top": shapes, **(cells or {})}))


def assert_pass(result):
    assert (result.code, result.verdict) == (0, "PASS"), result.stderr


def assert_fail(result):
    assert result.code != 0 and result.verdict == "FAIL", result.stderr


# LU.b
def test_lu_b_area_15_um_from_tie_passes(tmp_path):
    result = check(tmp_path, tie(0, 0) + [box(ACTIV, 16, 0, 17, 1)])
    assert_pass(result)
    assert result.figures["lu_b_violations"] == 0
    assert result.figures["lu_b_worst_um"] == pytest.approx(15.0, abs=0.1)


def test_lu_b_area_25_um_from_tie_fails(tmp_path):
    result = check(tmp_path, tie(0, 0) + [box(ACTIV, 26, 0, 27, 1)])
    assert_fail(result)
    assert result.code == 1
    assert result.figures["lu_b_violations"] == 1
    assert result.figures["lu_b_worst_um"] == pytest.approx(25.0, abs=0.1)


def test_lu_b_far_end_of_long_area_fails(tmp_path):
    result = check(tmp_path, tie(0, 0) + [box(ACTIV, 6, 0, 24, 1)])
    assert_fail(result)
    assert result.figures["lu_b_violations"] == 1
    assert result.figures["lu_b_worst_um"] == pytest.approx(22.0, abs=0.1)


def test_lu_b_diagonal_distance_is_euclidean(tmp_path):
    result = check(tmp_path, tie(0, 0) + [box(ACTIV, 13, 13, 14, 14)])
    assert_pass(result)
    assert result.figures["lu_b_worst_um"] == pytest.approx(12 * 2 ** 0.5, abs=0.1)


@pytest.mark.parametrize("worst_first", [True, False], ids=["worst_first", "worst_last"])
def test_lu_b_worst_of_two_areas(tmp_path, worst_first):
    near, far = box(ACTIV, 13, 0, 14, 1), box(ACTIV, 0, 19, 1, 20)
    areas = [far, near] if worst_first else [near, far]
    result = check(tmp_path, tie(0, 0) + areas)
    assert_pass(result)
    assert result.figures["lu_b_areas"] == 2
    assert result.figures["lu_b_worst_um"] == pytest.approx(18.0, abs=0.1)


def test_lu_b_area_inside_nwell_is_not_judged(tmp_path):
    shapes = tie(0, 0) + [box(ACTIV, 6, 0, 7, 1), box(ACTIV, 26, 0, 27, 1), box(NWELL, 25, -1, 28, 2)]
    result = check(tmp_path, shapes)
    assert_pass(result)
    assert result.figures["lu_b_areas"] == 1
    assert result.figures["lu_b_worst_um"] == pytest.approx(5.0, abs=0.1)


def test_lu_b_tie_inside_nwell_is_not_a_tie(tmp_path):
    shapes = tie(0, 0) + tie(19, 0) + [box(NWELL, 18, -1, 22, 3), box(ACTIV, 16, 0, 17, 1)]
    result = check(tmp_path, shapes)
    assert_pass(result)
    assert result.figures["lu_b_ties"] == 1
    assert result.figures["lu_b_worst_um"] == pytest.approx(15.0, abs=0.1)


def test_lu_b_sees_areas_in_subcells(tmp_path):
    device = [box(ACTIV, 0, 0, 1, 1)]
    result = check(tmp_path, tie(0, 0) + [("ref", "device", 26, 0)], {"device": device})
    assert_fail(result)
    assert result.figures["lu_b_worst_um"] == pytest.approx(25.0, abs=0.1)


def test_lu_b_without_any_tie_cannot_measure(tmp_path):
    result = check(tmp_path, [box(ACTIV, 0, 0, 1, 1)] + wide_line(METAL1, 0.25, 2.0))
    assert_fail(result)
    assert result.code == 2
    assert "lu_b_worst_um" not in result.figures
    assert "metal1_wide_space_min_um" in result.figures


def test_lu_b_without_n_plus_cannot_measure(tmp_path):
    result = check(tmp_path, tie(0, 0) + wide_line(METAL1, 0.25, 2.0))
    assert_fail(result)
    assert result.code == 2
    assert "lu_b_worst_um" not in result.figures


# Metal1
@pytest.mark.parametrize("gap, passes", [(0.20, False), (0.25, True)])
def test_metal1_wide_line_over_2_um_run(tmp_path, gap, passes):
    result = check(tmp_path, tied_device() + wide_line(METAL1, gap, 2.0))
    (assert_pass if passes else assert_fail)(result)
    assert result.figures["metal1_wide_violations"] == (0 if passes else 1)
    assert result.figures["metal1_wide_space_min_um"] == pytest.approx(gap, abs=0.001)


def test_metal1_wide_line_over_short_run_is_not_judged(tmp_path):
    result = check(tmp_path, tied_device() + wide_line(METAL1, 0.20, 0.5))
    assert_pass(result)
    assert result.figures["metal1_wide_spaces"] == 0


@pytest.mark.parametrize("width, judged", [(0.16, False), (0.30, False), (0.31, True)])
def test_metal1_line_width_against_wide_rule(tmp_path, width, judged):
    lines = [box(METAL1, 0, 0, 5, width), box(METAL1, 0, width + 0.20, 5, 2 * width + 0.20)]
    result = check(tmp_path, tied_device() + lines)
    assert result.figures["metal1_wide_spaces"] == (1 if judged else 0)
    assert result.figures["metal1_wide_violations"] == (1 if judged else 0)
    (assert_fail if judged else assert_pass)(result)


@pytest.mark.parametrize("worst_first", [True, False], ids=["worst_first", "worst_last"])
def test_metal1_smallest_of_two_spaces(tmp_path, worst_first):
    near = box(METAL1, 2, 1.21, 6, 1.37)
    far = box(METAL1, 2, -0.46, 6, -0.30)
    lines = [box(METAL1, 0, 0, 10, 1)] + ([near, far] if worst_first else [far, near])
    result = check(tmp_path, tied_device() + lines)
    assert_fail(result)
    assert result.figures["metal1_wide_spaces"] == 2
    assert result.figures["metal1_wide_violations"] == 1
    assert result.figures["metal1_wide_space_min_um"] == pytest.approx(0.21, abs=0.001)


@pytest.mark.parametrize("gap, passes", [(0.5, False), (0.7, True)])
def test_metal1_line_wider_than_10_um(tmp_path, gap, passes):
    lines = wide_line(METAL1, gap, 12.0, width=12.0, length=12.0, start=0.0, neighbour=0.5)
    result = check(tmp_path, tied_device() + lines)
    (assert_pass if passes else assert_fail)(result)
    assert result.figures["metal1_wide10_violations"] == (0 if passes else 1)
    assert result.figures["metal1_wide10_space_min_um"] == pytest.approx(gap, abs=0.001)
    assert result.figures["metal1_wide_violations"] == 0


# Metal2 to TopMetal2
@pytest.mark.parametrize("metal", ["metal2", "metal3", "metal4", "metal5"])
@pytest.mark.parametrize("gap, passes", [(0.23, False), (0.25, True)])
def test_upper_metal_wide_line(tmp_path, metal, gap, passes):
    result = check(tmp_path, tied_device() + wide_line(METALS[metal], gap, 2.0, width=0.5))
    (assert_pass if passes else assert_fail)(result)
    assert result.figures[f"{metal}_wide_violations"] == (0 if passes else 1)
    assert result.figures[f"{metal}_wide_space_min_um"] == pytest.approx(gap, abs=0.001)
    for other in METALS:
        if other != metal:
            assert result.figures[f"{other}_wide_spaces"] == 0


def test_metal2_line_of_035_um_is_not_wide(tmp_path):
    result = check(tmp_path, tied_device() + wide_line(METAL2, 0.21, 2.0, width=0.35))
    assert_pass(result)
    assert result.figures["metal2_wide_spaces"] == 0


@pytest.mark.parametrize("gap, run, passes", [(4.0, 60.0, False), (5.5, 60.0, True), (4.0, 40.0, True)])
def test_topmetal2_wide_line(tmp_path, gap, run, passes):
    lines = wide_line(TOPMETAL2, gap, run, width=6.0, length=70.0, start=5.0, neighbour=2.0)
    result = check(tmp_path, tied_device() + lines)
    (assert_pass if passes else assert_fail)(result)
    assert result.figures["topmetal2_wide_violations"] == (0 if passes else 1)
    assert result.figures["topmetal2_wide_spaces"] == (1 if run > 50 else 0)


# Inputs that cannot be measured
def test_missing_file_fails(tmp_path):
    assert_fail(run(tmp_path / "absent.gds"))


def test_missing_top_cell_fails(tmp_path):
    path = write_gds(tmp_path / "case.gds", {"top": tied_device()})
    assert_fail(run(path, "comparator"))


@pytest.mark.parametrize("damage", ["noise", "truncated"])
def test_garbled_gds_fails(tmp_path, damage):
    path = write_gds(tmp_path / "case.gds", {"top": tied_device() + wide_line(METAL1, 0.25, 2.0)})
    data = path.read_bytes()
    path.write_bytes(bytes(range(256)) * 4 if damage == "noise" else data[:len(data) // 2])
    assert_fail(run(path))


def test_unknown_kit_fails(tmp_path):
    path = write_gds(tmp_path / "case.gds", {"top": tied_device()})
    assert_fail(run(path, "top", "--kit", "nokit"))
