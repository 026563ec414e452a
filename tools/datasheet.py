#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import os
import re
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import sndr  # noqa: E402
from lescad import model  # noqa: E402
CORNERS = ["tt", "ss_cold", "ff_hot"]
COPIERS = ["n1", "n2", "p1", "p2"]


def read_figures(path):
    """name = value lines of a bench log, as floats; a missing log stops the plot."""
    if not os.path.exists(path):
        raise SystemExit(f"datasheet: {path} is missing; run make test first")
    figures = {}
    for line in open(path):
        match = re.match(r"^\s*([A-Za-z_][\w]*)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def copy_errors(signoff_dir):
    """{corner: {copier: (error at 10 uA, error at 20 uA)}} in percent, from the copy bench's logs."""
    table = {}
    for corner in CORNERS:
        figures = read_figures(os.path.join(signoff_dir, "spec", "copy", corner, "run.log"))
        table[corner] = {}
        for copier in COPIERS:
            keys = (f"error_{copier}_10u_pct", f"error_{copier}_pct")
            missing = [key for key in keys if key not in figures]
            if missing:
                raise SystemExit(f"datasheet: the copy log at {corner} gives no {', '.join(missing)}")
            table[corner][copier] = (figures[keys[0]], figures[keys[1]])
    return table


def plot_copy_errors(table, out):
    figure, axis = plt.subplots(figsize=(5.0, 3.2), dpi=110)
    styles = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
    colours = {"n1": "tab:blue", "n2": "tab:cyan", "p1": "tab:red", "p2": "tab:orange"}
    for corner, copiers in table.items():
        for copier, (at_10, at_20) in copiers.items():
            axis.plot([10, 20], [at_10, at_20], styles[corner], marker="o", color=colours[copier],
                      label=f"{copier.upper()} {corner}")
    axis.axhline(0.1, color="black", linewidth=0.8)
    axis.axhline(-0.1, color="black", linewidth=0.8)
    axis.set_xlabel("Held current (uA)")
    axis.set_ylabel("Copy error (%)")
    axis.set_xticks([10, 20])
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=5.5, ncol=3, loc="lower center")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    print(f"datasheet: wrote {out}")


def plot_linearity(folder, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.0, 4.0), dpi=110, sharex=True)
    for corner in CORNERS:
        path = os.path.join(folder, f"linearity_{corner}.csv")
        if not os.path.exists(path):
            raise SystemExit(f"datasheet: {path} is missing; run make linearity first")
        data = np.loadtxt(path)
        if data.ndim != 2 or data.shape[1] != 3:
            raise SystemExit(f"datasheet: {path} is not a table of code, DNL and INL")
        top.plot(data[:, 0], data[:, 1], linewidth=0.6, label=corner)
        bottom.plot(data[:, 0], data[:, 2], linewidth=0.6, label=corner)
    top.set_ylabel("DNL (LSB)")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("Code")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    top.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    print(f"datasheet: wrote {out}")


def plot_spectrum(params, out):
    """The sndr bench's sine on the model with the parameters of its tt run, noise on."""
    if not os.path.exists(params):
        raise SystemExit(f"datasheet: {params} is missing; run make test first")
    vvp = model.build(os.path.join(ROOT, "build", "datasheet_model.vvp"))
    codes = np.asarray(sndr.sine_codes(vvp, params), dtype=float)
    spectrum = np.abs(np.fft.rfft(codes - np.mean(codes))) ** 2
    spectrum_db = 10 * np.log10(spectrum / np.max(spectrum) + 1e-30)
    bins = np.arange(len(spectrum)) * model.SAMPLE_RATE_HZ / len(codes) / 1e3
    figure, axis = plt.subplots(figsize=(5.0, 3.0), dpi=110)
    axis.plot(bins, spectrum_db, linewidth=0.5)
    axis.set_ylim(-130, 5)
    axis.set_xlabel("Frequency (kHz)")
    axis.set_ylabel("Power (dB of the signal)")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    print(f"datasheet: wrote {out}")


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet's plots")
    parser.add_argument("--signoff-dir", default=os.path.join(ROOT, "build", "signoff", "lescad"),
                        help="run folder of signoff run signoff/lescad.toml")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))

    parser.add_argument("--linearity-dir", default=os.path.join(ROOT, "build", "linearity"))
    args = parser.parse_args()

    plot_copy_errors(copy_errors(args.signoff_dir), os.path.join(args.out, "datasheet_copy_error.png"))
    plot_linearity(args.linearity_dir, os.path.join(args.out, "datasheet_linearity.png"))
    plot_spectrum(os.path.join(args.signoff_dir, "spec", "sndr", "tt", sndr.NOISY),
                  os.path.join(args.out, "datasheet_spectrum.png"))


if __name__ == "__main__":
    sys.exit(main())
