#!/usr/bin/env python3
"""INL and DNL of the model over a slow ramp, at three corners and over unit mismatch draws"""

import argparse
import glob
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)

from lescad import measure  # noqa: E402
from lescad import model  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
HITS_PER_CODE = 16
# the ramp runs half a code past each end, so that code 0 and code 1023 both fill
FIRST_UA = -0.5 * measure.LSB_UA
LAST_UA = measure.FULL_SCALE_UA + 0.5 * measure.LSB_UA
DRAWS = 30
# One sigma of a unit's deviation from Iref/2: the units bench's 30-sample mismatch run at tt
# gave mean +- 3 sigma of -0.275 % to +0.255 % over the six units (commit 1ee2e20).
UNIT_SIGMA_PCT = 0.09
# source unit 0 is one device on either bus, so it takes one draw
UNIT_DRAWS = {"snk0": ("unit_snk0_ratio",), "snk1": ("unit_snk1_ratio",), "snk2": ("unit_snk2_ratio",),
              "src0": ("unit_src0_a_ratio", "unit_src0_b_ratio"), "src1": ("unit_src1_ratio",),
              "src2": ("unit_src2_ratio",)}


def corner_params(corner, out):
    """Run the sndr bench at the corner through signoff and take its noise-off parameter file."""
    print(f"linearity: sndr bench at {corner} for its parameters", flush=True)
    start = time.time()
    result = subprocess.run(["signoff", "sim", "signoff/lescad.toml", "sndr", "--corner", corner],
                            cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(out, f"sndr_{corner}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    found = sorted(glob.glob(os.path.join(ROOT, "build", "signoff", "**", "sndr", corner, "model_quiet.params"),
                             recursive=True), key=os.path.getmtime)
    if not found or os.path.getmtime(found[-1]) < start:
        raise model.ModelError(f"the sndr bench at {corner} wrote no parameter file (exit {result.returncode}, "
                               f"log in {out}/sndr_{corner}.log)")
    figures = [line for line in result.stdout.splitlines() if line.strip().startswith("sndr")]
    print(f"linearity: {corner} in {(time.time() - start) / 60:.1f} minutes: " + "; ".join(figures), flush=True)
    return found[-1]


def ramp(vvp, params):
    """INL and DNL from a ramp that hits every code HITS_PER_CODE times on average."""
    frames = int(np.ceil(HITS_PER_CODE * (LAST_UA - FIRST_UA) / measure.LSB_UA))
    span_us = frames * model.FRAME_NS / 1e3
    slope = (LAST_UA - FIRST_UA) / span_us
    # the first frame's sample falls about 5 us after reset release, so the ramp starts one frame early
    codes = model.run(vvp, params, frames, offset_ua=FIRST_UA - slope * model.FRAME_NS / 1e3, slope_ua_per_us=slope)
    dnl, inl = measure.linearity(measure.ramp_transitions(codes, FIRST_UA, LAST_UA))
    return dnl, inl


def mismatch_params(base, draw, folder):
    rng = np.random.default_rng(draw)
    values = dict(base)
    for keys in UNIT_DRAWS.values():
        shift = rng.normal(0.0, UNIT_SIGMA_PCT / 100)
        for key in keys:
            values[key] = base[key] + shift
    return model.write_params(values, os.path.join(folder, f"mismatch_{draw:02d}.params"),
                              f"Lescad model parameters at tt, unit mismatch draw {draw}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "linearity"))
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    vvp = model.build(os.path.join(args.out, "lescad_model.vvp"))

    rows = []
    params = {}
    for corner in CORNERS:
        params[corner] = corner_params(corner, args.out)
        print(f"linearity: ramp at {corner}", flush=True)
        dnl, inl = ramp(vvp, params[corner])
        np.savetxt(os.path.join(args.out, f"linearity_{corner}.csv"), np.column_stack([np.arange(1, 1024), dnl, inl]),
                   header="code dnl_lsb inl_lsb", fmt=["%d", "%.4f", "%.4f"])
        rows.append((corner, float(np.max(np.abs(dnl))), float(np.max(np.abs(inl))), int(np.sum(dnl <= -0.999))))

    base = model.read_params(params["tt"])

    def draw_run(draw):
        dnl, inl = ramp(vvp, mismatch_params(base, draw, args.out))
        print(f"linearity: mismatch draw {draw}: DNL {np.max(np.abs(dnl)):.3f}, INL {np.max(np.abs(inl)):.3f} LSB",
              flush=True)
        return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl)))

    with ThreadPoolExecutor(max_workers=2) as pool:
        draws = list(pool.map(draw_run, range(DRAWS)))
    worst_dnl = np.array([item[0] for item in draws])
    worst_inl = np.array([item[1] for item in draws])

    lines = [
        "| Corner | Largest DNL (LSB) | Largest INL (LSB) | Missing codes |",
        "|---|---|---|---|",
        *(f"| {corner} | {dnl:.3f} | {inl:.3f} | {missing} |" for corner, dnl, inl, missing in rows),
        "",
        f"Unit mismatch at tt, {DRAWS} fixed-seed draws of sigma {UNIT_SIGMA_PCT} %:",
        "",
        "| Figure | Median | Largest |",
        "|---|---|---|",
        f"| Largest DNL (LSB) | {np.median(worst_dnl):.3f} | {np.max(worst_dnl):.3f} |",
        f"| Largest INL (LSB) | {np.median(worst_inl):.3f} | {np.max(worst_inl):.3f} |",
    ]
    with open(os.path.join(args.out, "linearity.md"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, measure.MeasurementError) as error:
        raise SystemExit(f"linearity.py: {error}")
