"""gm/ID sweeps and tables."""

import math
import os
from pathlib import Path

import numpy as np

from altasar import ngspice

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
LENGTHS_UM = (0.13, 0.5, 1.0, 2.0, 4.0)
QUANTITIES = ("id", "gm", "gds", "cgg", "cgsol", "cgdol")
FIELDS = {"id": "ids", "gm": "gm", "gds": "gds", "cgg": "cgg", "cgsol": "cgsol", "cgdol": "cgdol"}

MODELS = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class SweepError(ValueError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root or not (Path(root) / MODELS).is_file():
        raise SweepError(f"PDK_ROOT ({root!r}) holds no ihp-sg13g2 model library")
    return Path(root)


def spiceinit():
    """A .spiceinit for one-thread runs with the kit's compiled models."""
    osdi = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ngbehavior=hsa"]
    lines += [f"osdi '{osdi / name}'" for name in OSDI]
    return "\n".join(lines) + "\n"


def _um(value):
    return f"{value:g}u"


def sweep_deck(device, lengths, width, vds, vgs_max, step, corner="tt", temp=27, data="sweep.dat"):
    """An ngspice deck that sweeps VGS on one device at several lengths and writes a data file."""
    if device not in DEVICES:
        raise SweepError(f"unknown device {device}")
    sign = 1 if device.endswith("nmos") else -1
    inner = "n" + device
    lines = [f"gm/ID sweep of {device}",
             f".lib {pdk_root() / MODELS} mos_{corner}",
             f".temp {temp}",
             f"vd d 0 {sign * vds}",
             "vg g 0 0"]

    # one device a length, all on one gate and drain
    for index, length in enumerate(lengths):
        area = width * 0.34
        perimeter = 2 * (width + 0.34)
        lines.append(f"x{index} d g 0 0 {device} w={_um(width)} l={_um(length)} "
                     f"as={area:g}p ad={area:g}p ps={_um(perimeter)} pd={_um(perimeter)}")

    # save the operating-point quantities
    probes = [f"@n.x{index}.{inner}[{FIELDS[name]}]" for index in range(len(lengths)) for name in QUANTITIES]
    lines.append(".save v(g) " + " ".join(probes))

    # sweep and write one column per quantity
    vgs_stop = sign * vgs_max
    lines += [".control",
              f"dc vg 0 {vgs_stop:g} {sign * step:g}",
              "let vgs = abs(v(g))"]
    names = ["vgs"]
    for index in range(len(lengths)):
        for name in QUANTITIES:
            vector = f"{name}_{index}"
            lines.append(f"let {vector} = abs(@n.x{index}.{inner}[{FIELDS[name]}])")
            names.append(vector)
    lines += ["set wr_singlescale", "set wr_vecnames",
              f"wrdata {data} " + " ".join(names),
              "echo sweep_done = 1",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_sweep(device, folder, lengths=LENGTHS_UM, width=1.0, vds=0.6, vgs_max=1.2, step=0.01,
              corner="tt", temp=27):
    """Run one sweep in its own folder and write DEVICE.txt there; returns its path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    data = f"{device}.dat"
    deck = sweep_deck(device, lengths, width, vds, vgs_max, step, corner, temp, data)
    found = ngspice.run(deck, folder, device)
    if found.get("sweep_done") != 1:
        raise SweepError(f"{device} sweep did not finish; see {folder / (device + '.log')}")

    # put a header in front of the raw columns
    rows = (folder / data).read_text().splitlines()
    points = round(vgs_max / step) + 1
    header = [f"# device: {device}",
              f"# corner: {corner}",
              f"# temp: {temp:g}",
              f"# width_um: {width:g}",
              f"# vds: {vds:g}",
              "# lengths_um: " + " ".join(f"{length:g}" for length in lengths),
              f"# points: {points}"]
    path = folder / f"{device}.txt"
    path.write_text("\n".join(header + rows) + "\n")
    return path


def read_sweep(path):
    """Parse a sweep file into its header and, for each length, arrays of each quantity."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no such sweep file")
    header, names, rows = {}, None, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("#"):
            key, _, value = text[1:].partition(":")
            header[key.strip()] = value.strip()
            continue
        if names is None:
            names = text.split()
            continue
        fields = text.split()
        if len(fields) != len(names):
            raise SweepError(f"{path}:{number}: {len(fields)} columns where the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SweepError(f"{path}:{number}: not a number in {text[:60]!r}") from None

    # check the header against the columns
    for key in ("device", "width_um", "lengths_um", "points"):
        if key not in header:
            raise SweepError(f"{path}: header has no {key}")
    if names is None or not rows:
        raise SweepError(f"{path}: no data rows")
    lengths = [float(value) for value in header["lengths_um"].split()]
    expected = ["v-sweep", "vgs"] + [f"{name}_{index}" for index in range(len(lengths)) for name in QUANTITIES]
    if names != expected:
        raise SweepError(f"{path}: columns {' '.join(names[:4])}... do not match {len(lengths)} lengths")
    if len(rows) != int(header["points"]):
        raise SweepError(f"{path}: {len(rows)} rows where the header promises {header['points']} (truncated?)")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SweepError(f"{path}: values that are not finite")
    sweep = {"device": header["device"], "width_um": float(header["width_um"]),
             "vgs": data[:, 1], "lengths": {}}
    for index, length in enumerate(lengths):
        sweep["lengths"][length] = {name: data[:, names.index(f"{name}_{index}")] for name in QUANTITIES}
    return sweep


def table(sweep, length):
    """gm/ID table of one length: VGS, gm/ID (1/V), ID/W (A/um), fT (Hz), gm*ro, Cgg/W (F/um)."""
    if length not in sweep["lengths"]:
        raise SweepError(f"no sweep at L = {length} um")
    values = sweep["lengths"][length]
    width = sweep["width_um"]

    # add the overlaps
    # PSP's cgg leaves out the gate overlap capacitances, which an AC run of
    # the gate current shows to be about a quarter of the total at L = 0.5 um.
    cgg = values["cgg"] + values["cgsol"] + values["cgdol"]
    usable = (values["id"] > 1e-12) & (values["gm"] > 0) & (values["gds"] > 0) & (cgg > 0)
    if usable.sum() < 2:
        raise SweepError(f"L = {length} um: fewer than two usable points")
    gm, current = values["gm"][usable], values["id"][usable]
    return {"vgs": sweep["vgs"][usable],
            "gm_id": gm / current,
            "id_w": current / width,
            "ft": gm / (2 * math.pi * cgg[usable]),
            "gm_ro": gm / values["gds"][usable],
            "cgg_w": cgg[usable] / width}


def _branch(rows):
    """Indices from the gm/ID peak on, where gm/ID falls at every step."""
    peak = int(np.argmax(rows["gm_id"]))
    keep = [peak]
    for point in range(peak + 1, len(rows["gm_id"])):
        if rows["gm_id"][point] < rows["gm_id"][keep[-1]]:
            keep.append(point)
    if len(keep) < 2:
        raise SweepError("gm/ID never falls in this table")
    return np.array(keep)


def lookup(rows, gm_id, column):
    """A table column at a given gm/ID, above the gm/ID peak."""
    keep = _branch(rows)
    branch, values = rows["gm_id"][keep], rows[column][keep]
    if not branch[-1] <= gm_id <= branch[0]:
        raise SweepError(f"gm/ID = {gm_id:g} is outside {branch[-1]:.3g} to {branch[0]:.3g}")
    return float(np.interp(gm_id, branch[::-1], values[::-1]))


def gm_id_at(rows, id_w):
    """gm/ID at a given current density ID/W (A/um)."""
    keep = _branch(rows)
    density, branch = rows["id_w"][keep], rows["gm_id"][keep]
    if not density[0] <= id_w <= density[-1]:
        raise SweepError(f"ID/W = {id_w:g} A/um is outside {density[0]:.3g} to {density[-1]:.3g}")
    return float(np.interp(id_w, density, branch))


def write_tables(sweep, path):
    """Write every length's table as aligned text."""
    lines = [f"# {sweep['device']}, tables from a sweep at W = {sweep['width_um']:g} um"]
    for length in sweep["lengths"]:
        rows = table(sweep, length)
        lines += ["", f"# L = {length:g} um",
                  f"{'vgs':>6} {'gm_id':>8} {'id_w_ua':>10} {'ft_ghz':>9} {'gm_ro':>8} {'cgg_w_ff':>9}"]
        for point in range(len(rows["vgs"])):
            lines.append(f"{rows['vgs'][point]:6.3f} {rows['gm_id'][point]:8.3f} "
                         f"{rows['id_w'][point] * 1e6:10.4g} {rows['ft'][point] / 1e9:9.4g} "
                         f"{rows['gm_ro'][point]:8.2f} {rows['cgg_w'][point] * 1e15:9.3f}")
    Path(path).write_text("\n".join(lines) + "\n")

