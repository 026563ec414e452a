#!/usr/bin/env python3
"""Supply ripple at 1.1 MHz on held gates, bias lines and the input node, from .ac"""

import os
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import noise  # noqa: E402
from lescad import heldcaps  # noqa: E402
from lescad import ripple  # noqa: E402

RIPPLE_HZ = 1.1e6
# the supply_ripple row converts 0.4 of full scale
SENSOR_A = 8e-6

N_LIMIT_PCT = 0.1
P_LIMIT_PCT = 0.2
IIN_LIMIT_PCT = 2.3
N_LINES = ["vbn", "vcn", "vxn", "vrst_a"]
P_LINES = ["vbp", "vcp", "vrst_b", "vin_ref"]
GATES = ("gc", "gf")

# A holder's inductor keeps the DC level that its source sets but is about 7e12 ohm at
# 1.1 MHz, against about 1.2 Mohm of a fine gate, so the gate's own coupling sets its share.
HOLDER_HENRY = "1e6"

# N1 samples while the P pair delivers, P1 while the N pair delivers, and N1 samples
# the input with source unit 0, as in c1 of a conversion at 0.4 of full scale (b1 = 0)
CASES = [
    dict(name="n_from_p_20u", sampler="n1", deliverers=["p1", "p2"], held=15e-6, units=["snk0_a"]),
    dict(name="p_from_n_20u", sampler="p1", deliverers=["n1", "n2"], held=15e-6, units=["src0_b"]),
    dict(name="n_from_input_8u", sampler="n1", deliverers=[], held=0.0, units=["in_a", "src0_a"]),
]


def rail_of(label):
    if label in P_LINES or label.startswith("p"):
        return "vdda"
    return "vssa"


def rail_holders(lines, vdd):
    """Refer each held gate's holder to the gate's own rail, behind its inductor."""
    held = []
    for line in lines:
        fields = line.split()
        if fields and fields[0].startswith("vh_"):
            copier = fields[0][3:5]
            level = float(fields[3])
            if copier.startswith("p"):
                fields[2], level = "vdda", level - vdd
            else:
                fields[2] = "vssa"
            fields[3] = f"{level:.9g}"
            held.append(" ".join(fields))
        elif fields and fields[0].startswith("rh_"):
            key = fields[0][3:]
            gate = fields[2]
            fields[2] = f"m_{key}"
            held.append(" ".join(fields))
            held.append(f"lh_{key} m_{key} {gate} {HOLDER_HENRY}")
        else:
            held.append(line)
    return held


def transfer_deck(common, state, held, nodeset, names, vdd):
    lines = noise.fixed_deck(common, state, held, nodeset, vdd)
    lines = [f"vsupply vdda 0 {vdd} ac 1" if line.startswith("vsupply ") else line for line in lines]
    lines = rail_holders(lines, vdd)
    lines += [".control", "set num_threads=1", "option reltol=1e-5",
              f"ac lin 1 {RIPPLE_HZ:g} {RIPPLE_HZ:g}"]
    for label, node in names.items():
        lines += ripple.echo_lines(label, node)
    lines += [".endc", ".end"]
    return lines


def memory_ratios():
    ratios = {}
    for kind in ("n", "p"):
        with open(os.path.join(ROOT, "spice", f"lescad_copier_{kind}.spice")) as handle:
            ratios[kind] = ripple.memory_ratio(handle.read())
    return ratios


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = os.path.abspath(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    top = os.path.join(ROOT, "spice", "lescad_adc.spice")
    naming = noise.QuadNets(netlist)
    ratios = memory_ratios()
    print(f"psrr: {RIPPLE_HZ / 1e6:g} MHz on vdda at {os.environ.get('SIGNOFF_CORNER', '?')}, "
          f"sensor {SENSOR_A * 1e6:g} uA", flush=True)
    print(f"# a fine gate counts {ratios['n']:.3g} (N) and {ratios['p']:.3g} (P) of a coarse gate by gm")

    # split each held gate's capacitance into wiring and devices, and compare the pair members
    devices = os.path.join(ROOT, "build", "layout", "lescad_quad_devices.json")
    lines, held_figures = heldcaps.report(netlist, devices)
    print("\n".join(lines))
    for name in ("p_wiring_share_pct", "n_wiring_share_pct", "p_device_share_pct", "n_device_share_pct",
                 "partner_mismatch_pct"):
        print(f"{name} = {held_figures[name]:.4f}")

    common = noise.common_deck(header, netlist, top, vdd, SENSOR_A, naming, "* Lescad supply ripple, power-up")
    start = noise.power_up(common, vdd, workdir)
    n_side, p_side, n_weighted, p_weighted, iin = {}, {}, {}, {}, {}
    for case in CASES:
        case = dict(case, iin=SENSOR_A)
        common = noise.common_deck(header, netlist, top, vdd, SENSOR_A, naming, f"* Lescad ripple, {case['name']}")
        held, _, _, fine_state, fine_op = noise.setup(case, common, naming, vdd, workdir, start)
        names = {line: f"xadc.{line}" for line in N_LINES + P_LINES}
        names["iin"] = "iin"
        for copier in noise.COPIERS:
            for gate in GATES:
                names[f"{copier}_{gate}"] = naming.net(copier, gate)
        log = noise.run(transfer_deck(common, fine_state, held, fine_op, names, vdd), workdir, f"psrr_{case['name']}")
        transfers = ripple.read_transfers(log, names)

        # take every line and held gate against its own rail
        for label, transfer in transfers.items():
            key = f"{case['name']} {label}"
            if label == "iin":
                iin[key] = ripple.deviation_pct(transfer, "vdda")
                print(f"# {key}: {iin[key]:.4f} % away from vdda")
                continue
            rail = rail_of(label)
            share = ripple.deviation_pct(transfer, rail)
            side, weighted = (p_side, p_weighted) if rail == "vdda" else (n_side, n_weighted)
            copier, _, gate = label.partition("_")
            if label in N_LINES + P_LINES:
                state, weight = "bias line", 1.0
            elif copier == case["sampler"] and gate == "gf":
                print(f"# {key}: {share:.4f} % {'away from vdda' if rail == 'vdda' else 'on the node'}, "
                      f"in the fine loop, not held")
                continue
            else:
                state = "deliverer" if copier in case["deliverers"] else (
                    "sampler" if copier == case["sampler"] else "parked")
                weight = 1.0 if gate == "gc" else ratios[copier[0]]
            side[key] = share
            weighted[key] = share * weight
            print(f"# {key}: {share:.4f} % {'away from vdda' if rail == 'vdda' else 'on the node'} "
                  f"({state}; {share * weight:.4f} % by gm), H = {transfer.real:.6f} {transfer.imag:+.6f}j")

    worst_n, worst_p = ripple.worst(n_side), ripple.worst(p_side)
    worst_nw, worst_pw = ripple.worst(n_weighted), ripple.worst(p_weighted)
    worst_iin = ripple.worst(iin)
    print(f"# worst N side {worst_n[0]}, worst P side {worst_p[0]}, worst input {worst_iin[0]}; "
          f"budgets {N_LIMIT_PCT} %, {P_LIMIT_PCT} % and {IIN_LIMIT_PCT} %")
    print(f"# by gm: worst N side {worst_nw[0]}, worst P side {worst_pw[0]}")
    print(f"n_side_pct = {worst_n[1]:.4f}")
    print(f"p_side_pct = {worst_p[1]:.4f}")
    print(f"n_side_by_gm_pct = {worst_nw[1]:.4f}")
    print(f"p_side_by_gm_pct = {worst_pw[1]:.4f}")
    print(f"iin_pct = {worst_iin[1]:.4f}")


if __name__ == "__main__":
    main()
