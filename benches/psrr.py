#!/usr/bin/env python3
"""Supply ripple at 1.1 MHz on held gates, bias lines and the input node, from .ac"""

import os
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import noise  # noqa: E402

RIPPLE_HZ = 1.1e6

# Nodes referred to vssa must move by at most this share of the ripple, nodes
# referred to vdda must follow it within this share, and the input node must
# follow vdda within its own share.
N_LIMIT_PCT = 0.1
P_LIMIT_PCT = 0.2
IIN_LIMIT_PCT = 2.3
N_LINES = ["vbn", "vcn", "vxn", "vrst_a"]
P_LINES = ["vbp", "vcp", "vrst_b", "vin_ref"]

# Each case holds one pair: the P pair delivers while N1 samples, then the N pair
# delivers while P1 samples.
HOLDING = {"n_from_p_20u": ("p1", "p2"), "p_from_n_20u": ("n1", "n2")}


def transfer_deck(common, state, held, nodeset, names, vdd):
    lines = noise.fixed_deck(common, state, held, nodeset, vdd)
    lines = [f"vsupply vdda 0 {vdd} ac 1" if line.startswith("vsupply ") else line for line in lines]
    lines += [".control", "set num_threads=1", "option reltol=1e-5",
              f"ac lin 1 {RIPPLE_HZ:g} {RIPPLE_HZ:g}"]
    for label, node in names.items():
        lines += [f"let level = mag(v({node}))", f"echo \"{label} = $&level\""]
    lines += [".endc", ".end"]
    return lines


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = os.path.abspath(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    top = os.path.join(ROOT, "spice", "lescad_adc.spice")
    naming = noise.QuadNets(netlist)
    print(f"psrr: {RIPPLE_HZ / 1e6:g} MHz on vdda at {os.environ.get('SIGNOFF_CORNER', '?')}", flush=True)

    common = noise.common_deck(header, netlist, top, vdd, 0.0, naming, "* Lescad supply ripple, power-up")
    start = noise.power_up(common, vdd, workdir)
    worst_n = worst_p = (0.0, "")
    iin_pct = None
    for case in noise.CASES:
        if case["name"] not in HOLDING:
            continue
        common = noise.common_deck(header, netlist, top, vdd, case["iin"], naming, f"* Lescad ripple, {case['name']}")
        held, _, _, fine_state, fine_op = noise.setup(case, common, naming, vdd, workdir, start)
        names = {f"{line}": f"xadc.{line}" for line in N_LINES + P_LINES}
        names["iin"] = "iin"
        for copier in HOLDING[case["name"]]:
            for gate in ("gc", "gf"):
                names[f"{copier}_{gate}"] = naming.net(copier, gate)
        log = noise.run(transfer_deck(common, fine_state, held, fine_op, names, vdd), workdir, f"psrr_{case['name']}")
        for label in names:
            level = noise.logged(log, label)
            if label == "iin":
                share = 100 * abs(1 - level)
                iin_pct = share if iin_pct is None else max(iin_pct, share)
                continue
            referred_to_vdda = label in P_LINES or label.startswith("p")
            share = 100 * (abs(1 - level) if referred_to_vdda else level)
            print(f"# {case['name']} {label}: {share:.4f} % of the ripple "
                  f"{'away from vdda' if referred_to_vdda else 'on the node'}")
            if referred_to_vdda and share > worst_p[0]:
                worst_p = (share, label)
            if not referred_to_vdda and share > worst_n[0]:
                worst_n = (share, label)

    print(f"# worst N-side node {worst_n[1]}, worst P-side node {worst_p[1]}; "
          f"budgets {N_LIMIT_PCT} %, {P_LIMIT_PCT} % and {IIN_LIMIT_PCT} % for iin")
    print(f"n_side_pct = {worst_n[0]:.4f}")
    print(f"p_side_pct = {worst_p[0]:.4f}")
    print(f"iin_pct = {iin_pct:.4f}")


if __name__ == "__main__":
    main()
