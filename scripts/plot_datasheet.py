#!/usr/bin/env python3
"""Datasheet plots from recorded runs."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from altasar import model  # noqa: E402

FIGURE = (6.0, 3.6)
DPI = 100


class PlotError(RuntimeError):
    pass


def figure_of(log, name):
    """Last value printed under a name in a command log."""
    found = re.findall(rf"^{name} = (\S+)$", Path(log).read_text(), re.M)
    if not found:
        raise PlotError(f"{log} prints no {name}")
    return float(found[-1])


def worst_dnl_run(folder):
    """Run folder of the sample with the largest DNL."""
    logs = sorted(Path(folder).glob("spec/dnl/*/command.log"))
    if not logs:
        raise PlotError(f"no DNL runs under {folder}")
    return max(logs, key=lambda log: figure_of(log, "dnl_max_lsb")).parent


def plot_linearity(run, picture):
    """Transfer curve near mid-scale and DNL of one draw."""
    table = np.genfromtxt(run / "transitions.csv", delimiter=",", names=True)
    if table.size != model.CODES - 1:
        raise PlotError(f"{run}/transitions.csv holds {table.size} transitions")
    lsb = 2 / model.CODES
    figure, (transfer, dnl) = plt.subplots(1, 2, figsize=FIGURE, dpi=DPI)
    middle = slice(511 - 8, 511 + 8)
    transfer.step(table["level_v"][middle] / lsb, table["code"][middle], where="post")
    transfer.set_xlabel("input (LSB)")
    transfer.set_ylabel("code")
    transfer.set_title("Transfer near mid-scale")
    dnl.plot(table["code"][:-1], table["dnl_lsb"][:-1], linewidth=0.6)
    dnl.axhline(0.7, color="red", linewidth=0.8)
    dnl.axhline(-0.7, color="red", linewidth=0.8)
    dnl.set_xlabel("code")
    dnl.set_ylabel("DNL (LSB)")
    dnl.set_title(f"DNL, {run.name.replace('_', ' ')}")
    figure.tight_layout()
    figure.savefig(picture)
    plt.close(figure)


def plot_spectrum(run, picture):
    """Spectrum of the model's near-Nyquist sine."""
    codes = np.loadtxt(run / "icarus" / "sine_codes.txt")[model.SETTLE_CONVERSIONS:]
    count = codes.size
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power_db = 10 * np.log10(power / power.max() + 1e-20)
    frequency = np.arange(power.size) * 500 / count
    figure, axis = plt.subplots(figsize=FIGURE, dpi=DPI)
    axis.plot(frequency, power_db, linewidth=0.6)
    axis.set_ylim(-130, 5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("power (dBc)")
    axis.set_title(f"Model spectrum, {run.name}, SNDR {figure_of(run / 'command.log', 'sndr_db'):.1f} dB")
    figure.tight_layout()
    figure.savefig(picture)
    plt.close(figure)


def plot_offsets(folder, picture):
    """Offset before and after trim over the mismatch samples."""
    logs = sorted(Path(folder).glob("spec/trim_record/*/command.log"))
    if not logs:
        raise PlotError(f"no trim runs under {folder}")
    before = [figure_of(log, "offset_before_mv") for log in logs]
    after = [figure_of(log, "offset_after_mv") for log in logs]
    figure, axis = plt.subplots(figsize=FIGURE, dpi=DPI)
    bins = np.linspace(-6, 6, 49)
    axis.hist(before, bins=bins, alpha=0.6, label="before trim")
    axis.hist(after, bins=bins, alpha=0.8, label="after trim (magnitude)")
    axis.axvline(1.0, color="red", linewidth=0.8)
    axis.set_xlabel("comparator offset (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"Offset over {len(logs)} samples, extracted core")
    axis.legend()
    figure.tight_layout()
    figure.savefig(picture)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dnl", required=True, help="folder of a dnl run on mismatch samples")
    parser.add_argument("--sndr", required=True, help="run folder of one sndr run")
    parser.add_argument("--trim", required=True, help="folder of a trim run on mismatch samples")
    parser.add_argument("--out", default="doc/plots")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    # Draw each plot
    run = worst_dnl_run(arguments.dnl)
    print(f"plot_datasheet: DNL of {run}", flush=True)
    plot_linearity(run, out / "linearity.png")
    print(f"plot_datasheet: spectrum of {arguments.sndr}", flush=True)
    plot_spectrum(Path(arguments.sndr), out / "spectrum.png")
    print(f"plot_datasheet: offsets of {arguments.trim}", flush=True)
    plot_offsets(arguments.trim, out / "offset_trim.png")


if __name__ == "__main__":
    try:
        main()
    except (PlotError, OSError, ValueError) as error:
        sys.exit(f"plot_datasheet: {error}")
