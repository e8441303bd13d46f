"""SAR logic bench and d_cosim smoke tests"""

import importlib.util
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("cosim_smoke", ROOT / "scripts" / "cosim_smoke.py")
smoke = importlib.util.module_from_spec(spec)
spec.loader.exec_module(smoke)


def good_figures():
    figures = {name: edge + 2.75 for name, edge in smoke.EDGES.items()}
    figures.update(smoke.CODES)
    figures.update(smoke.LEVELS)
    return figures


def make(target):
    return subprocess.run(["make", "-s", "-f", "rtl/logic.mk", target], cwd=ROOT, capture_output=True, text=True)


def test_rtl_bench_passes():
    print("running the RTL bench")
    done = make("logic-test")
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    closing = re.search(r"^(\d+) passed, (\d+) failed$", done.stdout, re.M)
    checked = re.search(r"^checked_conversions = (\d+)$", done.stdout, re.M)
    assert closing and checked, done.stdout[-2000:]
    assert int(closing[2]) == 0
    assert int(checked[1]) >= 1024


def test_cosim_smoke_passes():
    print("running the d_cosim smoke deck")
    done = make("cosim-smoke")
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert re.search(r"^19 passed, 0 failed$", done.stdout, re.M), done.stdout[-2000:]


def test_smoke_check_accepts_expected_run():
    print("checking figures of a clean run")
    passed, failed = smoke.check(good_figures())
    assert failed == [] and len(passed) == 19


def test_smoke_check_catches_swapped_phases():
    print("checking a reference that closes before the bottom plates open")
    figures = good_figures()
    figures["bot_open_ns"], figures["ref_close_ns"] = figures["ref_close_ns"], figures["bot_open_ns"]
    _, failed = smoke.check(figures)
    assert any("before the reference closes" in text for text in failed)
    assert any(text.startswith("ref_close_ns") for text in failed)


def test_smoke_check_catches_wrong_code_and_late_edge():
    print("checking a wrong code and an edge one clock late")
    figures = good_figures()
    figures["first_code"] = 719
    figures["valid_rise_ns"] += 125.0
    _, failed = smoke.check(figures)
    assert len(failed) == 2


def test_smoke_check_fails_on_missing_figure():
    print("checking a run with a figure missing")
    figures = good_figures()
    del figures["second_code"]
    with pytest.raises(smoke.ngspice.SimulationError, match="second_code"):
        smoke.check(figures)
