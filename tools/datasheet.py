#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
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


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet's plots")
    parser.add_argument("--signoff-dir", default=os.path.join(ROOT, "build", "signoff", "lescad"),
                        help="run folder of signoff run signoff/lescad.toml")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    args = parser.parse_args()

    plot_copy_errors(copy_errors(args.signoff_dir), os.path.join(args.out, "datasheet_copy_error.png"))


if __name__ == "__main__":
    sys.exit(main())
