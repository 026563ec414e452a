#!/usr/bin/env python3
"""Convert a current or a sine on the model"""

import argparse
import os
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import sndr  # noqa: E402
from lescad import measure  # noqa: E402
from lescad import model  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=model.IDEAL, help="parameter file (default: the ideal converter)")
    parser.add_argument("--iin-ua", type=float, help="convert this DC current")
    parser.add_argument("--sine", action="store_true", help="convert the sndr bench's sine and print its SNDR")
    parser.add_argument("--frames", type=int, default=4, help="frames of a DC conversion")
    parser.add_argument("--vvp", default=os.path.join(ROOT, "build", "lescad_model.vvp"))
    args = parser.parse_args()
    if (args.iin_ua is not None) == args.sine:
        parser.error("give either --iin-ua or --sine")

    values = model.read_params(args.params)
    print(f"model: {args.params}, noise {'on' if values['noise'] else 'off'}", flush=True)
    vvp = model.build(args.vvp)
    if args.sine:
        codes = sndr.sine_codes(vvp, args.params)
        print(f"codes {codes.min()} to {codes.max()} over {len(codes)} samples")
        print(f"sndr_db = {measure.sndr_db(codes):.3f}")
        return
    codes = model.run(vvp, args.params, args.frames, offset_ua=args.iin_ua)
    ideal = int(args.iin_ua / measure.LSB_UA)
    print(f"input {args.iin_ua} uA, ideal code {ideal}")
    print("codes: " + " ".join(str(code) for code in codes))


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, measure.MeasurementError) as error:
        raise SystemExit(f"run_model.py: {error}")
