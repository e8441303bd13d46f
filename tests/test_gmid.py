"""gm/ID sweeps and tables."""

import math
from pathlib import Path

import numpy as np
import pytest

from altasar import gmid

KNOWN = Path(__file__).parent / "cases" / "gmid_known.txt"


@pytest.fixture(scope="module")
def sweeps(tmp_path_factory):
    """Small real sweeps at W = 1 and 2 um."""
    found = {}
    for width in (1.0, 2.0):
        folder = tmp_path_factory.mktemp(f"w{width:g}")
        print(f"sweeping sg13_lv_nmos at W = {width:g} um")
        path = gmid.run_sweep("sg13_lv_nmos", folder, lengths=(0.5, 4.0), width=width, step=0.05)
        found[width] = gmid.read_sweep(path)
    return found


def test_known_case_table():
    rows = gmid.table(gmid.read_sweep(KNOWN), 1.0)

    # third row: gm/ID 15, fT 1 GHz with both overlaps, ID/W over 2 um
    assert rows["gm_id"][2] == pytest.approx(15.0, rel=1e-9)
    assert rows["ft"][2] == pytest.approx(1e9, rel=1e-6)
    assert rows["id_w"][2] == pytest.approx(0.5e-6, rel=1e-9)
    assert rows["gm_ro"][2] == pytest.approx(150.0, rel=1e-9)

    # interpolation between rows, and the rise before the peak ignored
    assert gmid.lookup(rows, 12.5, "id_w") == pytest.approx(1.25e-6, rel=1e-9)
    assert gmid.lookup(rows, 22.0, "vgs") == pytest.approx(0.33, rel=1e-9)
    assert gmid.gm_id_at(rows, 1.25e-6) == pytest.approx(12.5, rel=1e-9)
    with pytest.raises(gmid.SweepError, match="outside"):
        gmid.lookup(rows, 30.0, "ft")


def test_ft_of_a_simulated_row(sweeps):
    sweep = sweeps[1.0]
    rows = gmid.table(sweep, 0.5)
    raw = sweep["lengths"][0.5]

    # the row at VGS = 0.6 V against its own ngspice values
    row = int(np.argmin(abs(rows["vgs"] - 0.6)))
    point = int(np.argmin(abs(sweep["vgs"] - 0.6)))
    cgg = raw["cgg"][point] + raw["cgsol"][point] + raw["cgdol"][point]
    assert rows["ft"][row] == pytest.approx(raw["gm"][point] / (2 * math.pi * cgg), rel=1e-9)

    # a plausible value for a 0.5 um device above threshold
    assert 1e9 < rows["ft"][row] < 2e10


def test_width_doubling_keeps_gm_id_and_ft(sweeps):
    for length in (0.5, 4.0):
        narrow = gmid.table(sweeps[1.0], length)
        wide = gmid.table(sweeps[2.0], length)
        print(f"L = {length:g} um")

        # gm/ID at each VGS
        above = narrow["vgs"] >= 0.3
        assert np.allclose(wide["gm_id"][above], narrow["gm_id"][above], rtol=0.03)

        # current doubled
        # The kit's narrow-width effect moves VT by a few mV between 1 and
        # 2 um, so the current ratio is held near 2 only well above threshold.
        strong = narrow["vgs"] >= 0.5
        current_ratio = (wide["id_w"] * 2.0) / (narrow["id_w"] * 1.0)
        assert np.all(abs(current_ratio[strong] - 2) < 0.2)

        # fT and ID/W at fixed gm/ID
        for value in (10.0, 15.0):
            assert gmid.lookup(wide, value, "ft") == pytest.approx(gmid.lookup(narrow, value, "ft"), rel=0.05)
            assert gmid.lookup(wide, value, "id_w") == pytest.approx(gmid.lookup(narrow, value, "id_w"), rel=0.05)


def test_garbled_sweep_fails(tmp_path):
    lines = KNOWN.read_text().splitlines()
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines[:9] + [lines[9].replace("1.00000000000000e-07", "1.0e-0x")] + lines[10:]))
    with pytest.raises(gmid.SweepError, match=r"garbled.txt:10: not a number"):
        gmid.read_sweep(garbled)


def test_truncated_sweep_fails(tmp_path):
    lines = KNOWN.read_text().splitlines()

    # a missing last row
    short = tmp_path / "short.txt"
    short.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(gmid.SweepError, match="truncated"):
        gmid.read_sweep(short)

    # a row cut in the middle
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(lines[:-1] + [lines[-1][:40]]) + "\n")
    with pytest.raises(gmid.SweepError, match="columns"):
        gmid.read_sweep(cut)

    # no header or no file
    bare = tmp_path / "bare.txt"
    bare.write_text("\n".join(lines[7:]) + "\n")
    with pytest.raises(gmid.SweepError, match="header"):
        gmid.read_sweep(bare)
    with pytest.raises(gmid.SweepError, match="no such"):
        gmid.read_sweep(tmp_path / "missing.txt")


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(gmid.SweepError, match="PDK_ROOT"):
        gmid.run_sweep("sg13_lv_nmos", tmp_path, lengths=(1.0,), step=0.1)
