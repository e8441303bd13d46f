#!/usr/bin/env python3
"""SAR logic d_cosim smoke run"""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from altasar import ngspice  # noqa: E402

DECK = ROOT / "tests" / "cases" / "sar_logic_cosim.sp"
LAG_NS = (0.0, 5.0)

# Clock edges that each phase must follow, in ns
EDGES = {
    "top_open_ns": 1038.0,
    "bot_open_ns": 1100.5,
    "ref_close_ns": 1163.0,
    "latch_first_ns": 1225.5,
    "latch_tenth_ns": 2350.5,
    "ref_open_ns": 2413.0,
    "bot_close_ns": 2475.5,
    "valid_rise_ns": 2475.5,
    "valid_fall_ns": 2600.5,
    "latch_eleventh_ns": 3225.5,
}
CODES = {"first_code": 718, "second_code": 301}
LEVELS = {"dac_p9_mid": 1.2, "dac_n9_mid": 1.2, "dac_p0_mid": 0.0, "dac_n0_mid": 0.0}


def check(figures):
    """Pass and fail lists for the figures of one run."""
    passed, failed = [], []

    def judge(ok, text):
        (passed if ok else failed).append(text)
        print(f"  {'ok  ' if ok else 'FAIL'} {text}")

    missing = [name for name in (*EDGES, *CODES, *LEVELS) if name not in figures]
    if missing:
        raise ngspice.SimulationError(f"figures missing from the run: {', '.join(missing)}")

    for name, edge in EDGES.items():
        lag = figures[name] - edge
        judge(LAG_NS[0] <= lag <= LAG_NS[1], f"{name} = {figures[name]:.2f} (clock edge {edge}, lag {lag:.2f})")

    for name, code in CODES.items():
        judge(round(figures[name]) == code, f"{name} = {figures[name]:.0f} (expected {code})")

    for name, level in LEVELS.items():
        judge(abs(figures[name] - level) < 0.05, f"{name} = {figures[name]:.2f} V (expected {level})")

    judge(figures["bot_open_ns"] < figures["ref_close_ns"], "bottom plates open before the reference closes")
    judge(figures["ref_open_ns"] < figures["bot_close_ns"], "reference opens before the bottom plates close")
    judge(figures["top_open_ns"] < figures["bot_open_ns"], "top plates open before the bottom plates")
    return passed, failed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("vvp", type=Path, help="compiled sar_logic for ivlng")
    parser.add_argument("folder", type=Path, help="run folder")
    arguments = parser.parse_args()

    if not arguments.vvp.is_file():
        sys.exit(f"no compiled logic at {arguments.vvp}")

    # Prepare run folder
    print(f"d_cosim smoke run in {arguments.folder}")
    folder = arguments.folder
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    link = folder / "sar_logic.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(os.path.relpath(arguments.vvp.resolve(), folder.resolve()))

    # Run two conversions
    print("running ngspice")
    try:
        figures = ngspice.run(DECK.read_text(), folder, "sar_logic_cosim")
        passed, failed = check(figures)
    except ngspice.SimulationError as error:
        print(f"  FAIL {error}")
        print("0 passed, 1 failed")
        return 1

    print(f"{len(passed)} passed, {len(failed)} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
