#!/usr/bin/env python3
"""Preamp sizing from the gm/ID tables"""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from altasar import gmid  # noqa: E402

# targets
GAIN = 4.0
GM_ID = 15.0
BANDWIDTH = 20e6
TAIL_MAX = 25e-6
OFFSET_SIGMA = 1.0e-3

# load and source estimates
LATCH_LOAD = 40e-15
WIRE_LOAD = 5e-15
OWN_LOAD = 13e-15
SOURCE_RESISTANCE = 2e3

# kit and bias facts
AVT = 3.9e-3
UNIT_W, UNIT_L, UNIT_CURRENT = 2.0, 4.0, 1.0e-6


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", default="build/gmid/sg13_lv_nmos.txt", help="nmos sweep from make gmid")
    args = parser.parse_args()
    if not Path(args.sweep).is_file():
        sys.exit(f"{args.sweep} is missing; run make gmid first")
    sweep = gmid.read_sweep(args.sweep)
    tables = {length: gmid.table(sweep, length) for length in sweep["lengths"]}
    load = LATCH_LOAD + WIRE_LOAD + OWN_LOAD

    # load resistor from load and bandwidth
    print(f"targets: gain {GAIN:g}, gm/ID {GM_ID:g}, bandwidth {BANDWIDTH / 1e6:g} MHz, "
          f"tail at most {TAIL_MAX * 1e6:g} uA, pair offset sigma {OFFSET_SIGMA * 1e3:g} mV")
    print(f"1. CL = {load * 1e15:.0f} fF (latch pair 8/0.5 um evaluating {LATCH_LOAD * 1e15:.0f}, "
          f"wire {WIRE_LOAD * 1e15:.0f}, "
          f"own drains and rppd {OWN_LOAD * 1e15:.0f})")
    resistance = 1 / (2 * math.pi * load * BANDWIDTH)
    print(f"   RL = 1/(2 pi CL BW) = {resistance / 1e3:.0f} kohm at most")

    # transconductance from gain
    gm = GAIN / resistance
    print(f"2. gm = G/RL = {gm * 1e6:.1f} uS at least")

    # gate capacitance from the input pole
    cgg_max = 1 / (2 * math.pi * SOURCE_RESISTANCE * 10 * BANDWIDTH)
    print(f"3. input pole at 10 BW through {SOURCE_RESISTANCE / 1e3:g} kohm: Cgg = {cgg_max * 1e15:.0f} fF at most")

    # fT and the gm/ID limit
    ft_min = gm / (2 * math.pi * cgg_max)
    print(f"4. fT = gm/(2 pi Cgg) = {ft_min / 1e6:.1f} MHz at least; fT at gm/ID {GM_ID:g} from the tables:")
    for length, rows in tables.items():
        ft = gmid.lookup(rows, GM_ID, "ft")
        print(f"   L = {length:4g} um: fT = {ft / 1e6:8.1f} MHz {'ok' if ft >= ft_min else 'too slow'}")

    # current and width at gm/ID 15
    current = gm / GM_ID
    print(f"5. ID = gm/(gm/ID) = {current * 1e6:.2f} uA a side")
    print("6. W = ID/(ID/W), and the pair's offset sigma(dVT) = sqrt(2) AVT/sqrt(WL), "
          f"AVT = {AVT * 1e3:.1f} mV um:")
    best = math.inf
    for length, rows in tables.items():
        width = current / gmid.lookup(rows, GM_ID, "id_w")
        sigma = math.sqrt(2) * AVT / math.sqrt(width * length)
        best = min(best, sigma)
        print(f"   L = {length:4g} um: W = {width:6.2f} um, sigma = {sigma * 1e3:5.2f} mV")

    # Pelgrom area sets the pair
    area = 2 * (AVT / OFFSET_SIGMA) ** 2
    verdict = "every pair above misses" if best > OFFSET_SIGMA else "some pairs above meet"
    print(f"7. {verdict} {OFFSET_SIGMA * 1e3:g} mV; the area for it is WL = {area:.1f} um2")
    choice = None
    for length, rows in tables.items():
        width = area / length
        side = width * gmid.lookup(rows, GM_ID, "id_w")
        cgg = width * gmid.lookup(rows, GM_ID, "cgg_w")
        fits = 2 * side <= TAIL_MAX and cgg <= cgg_max
        print(f"   L = {length:4g} um: W = {width:6.2f} um, ID = {side * 1e6:6.2f} uA, "
              f"tail = {2 * side * 1e6:6.2f} uA, Cgg = {cgg * 1e15:5.0f} fF {'ok' if fits else 'rejected'}")
        if fits and (choice is None or side < choice[1]):
            choice = (length, side)
    if choice is None:
        sys.exit("no length meets tail current and input capacitance")
    length = choice[0]
    rows = tables[length]
    print(f"   L = {length:g} um draws the least current, since ID/W falls as 1/L at fixed gm/ID")

    # round to bias units
    fingers = math.ceil(area / (UNIT_W * UNIT_L))
    width = fingers * UNIT_W
    side = fingers * UNIT_CURRENT
    density = side / width
    ratio = gmid.gm_id_at(rows, density)
    gm = ratio * side
    gain_ro = gmid.lookup(rows, ratio, "gm_ro")
    resistance = 1 / (gm / GAIN - gm / gain_ro)
    cgg = width * gmid.lookup(rows, ratio, "cgg_w")
    sigma = math.sqrt(2) * AVT / math.sqrt(width * length)
    bandwidth = 1 / (2 * math.pi * resistance * load)
    print(f"8. in bias units ({UNIT_W:g}/{UNIT_L:g} um, {UNIT_CURRENT * 1e6:g} uA at tt): "
          f"{fingers} fingers a side, W = {width:g} um, tail = {2 * fingers} units = {2 * side * 1e6:g} uA")
    print(f"   ID/W = {density * 1e6:.3f} uA/um gives gm/ID = {ratio:.1f}, gm = {gm * 1e6:.1f} uS, gm*ro = {gain_ro:.0f}")
    print(f"   RL = 1/(gm/G - 1/ro) = {resistance / 1e3:.1f} kohm, bandwidth = {bandwidth / 1e6:.0f} MHz, "
          f"Cgg = {cgg * 1e15:.0f} fF, sigma = {sigma * 1e3:.2f} mV")
    print(f"   VGS = {gmid.lookup(rows, ratio, 'vgs'):.3f} V at tt without body effect, "
          f"so the tail sits near {0.6 - gmid.lookup(rows, ratio, 'vgs'):.2f} V")


if __name__ == "__main__":
    main()
