#!/usr/bin/env python3
"""gm/ID sweep of the lv devices"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from altasar import gmid  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid", help="folder for sweeps and tables")
    parser.add_argument("--width", type=float, default=1.0, help="device width in um")
    parser.add_argument("--vds", type=float, default=0.6)
    parser.add_argument("--step", type=float, default=0.01, help="VGS step in V")
    args = parser.parse_args()
    out = Path(args.out)

    for device in gmid.DEVICES:
        # sweep at tt, 27 C
        print(f"sweeping {device}: W = {args.width:g} um, VDS = {args.vds:g} V, "
              f"L = {', '.join(f'{length:g}' for length in gmid.LENGTHS_UM)} um", flush=True)
        path = gmid.run_sweep(device, out, width=args.width, vds=args.vds, step=args.step)
        print(f"  raw sweep in {path}", flush=True)

        # tabulate against gm/ID
        sweep = gmid.read_sweep(path)
        tables = out / f"{device}_tables.txt"
        gmid.write_tables(sweep, tables)
        for length in gmid.LENGTHS_UM:
            rows = gmid.table(sweep, length)
            print(f"  L = {length:4g} um at gm/ID = 15: ID/W = {gmid.lookup(rows, 15, 'id_w') * 1e6:6.3f} uA/um, "
                  f"fT = {gmid.lookup(rows, 15, 'ft') / 1e6:7.1f} MHz, "
                  f"gm*ro = {gmid.lookup(rows, 15, 'gm_ro'):6.1f}", flush=True)
        print(f"  tables in {tables}", flush=True)


if __name__ == "__main__":
    main()
