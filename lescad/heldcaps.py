"""Held-gate capacitance of the extracted quad"""

import re
import sys

COPIERS = ("n1", "n2", "p1", "p2")
PARTNERS = (("n1", "n2"), ("p1", "p2"))
GATES = ("gc", "gf")
RAILS = {"n": "vssa", "p": "vdda"}

# MIM figures of the kit's typical corner: 2.00 fF/um2 and 0.19 fF/um of perimeter, on the
# drawn sides less 0.025 um (camimc, cpmimc and m3_dw in its r+c model files)
MIM_AREA_F = 2.00e-15
MIM_PERIMETER_F = 0.19e-15
MIM_BIAS_UM = -0.025

# Gate oxide from the tt model cards: epsrox 3.9 over toxe 4.148 nm (nfets) and 4.23 nm (pfets), in F/um2
EPSILON_OX = 3.9 * 8.854e-12
COX_F = {"nfet": EPSILON_OX / 4.148e-9 * 1e-12, "pfet": EPSILON_OX / 4.23e-9 * 1e-12}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class NetlistError(ValueError):
    pass


def number(text):
    """A SPICE number, with or without a scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise NetlistError(f"cannot read the number {text!r}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def quad_lines(netlist_path):
    """The element lines of the lescad_quad subcircuit, continuations joined and comments dropped."""
    try:
        with open(netlist_path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {netlist_path}: {error}") from error
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s[$;].*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{netlist_path} starts with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside, found = False, None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == "lescad_quad":
            inside, found = True, []
        elif inside and words[0] == ".ends":
            return found
        elif inside:
            found.append(words)
    if found is None:
        raise NetlistError(f"{netlist_path} defines no lescad_quad")
    raise NetlistError(f"the lescad_quad of {netlist_path} has no .ends")


def net(name):
    # a resistive extraction splits a net into pieces named NET__N
    return name.split("__")[0]


def read_quad(netlist_path):
    """Wiring couplings {net: {other net: F}}, MIM capacitance {net: F} and gate capacitance {net: F}."""
    wiring, mim, gate = {}, {}, {}
    for words in quad_lines(netlist_path):
        kind = words[0][0]
        if kind == "c":
            if len(words) < 4:
                raise NetlistError(f"cannot read the capacitor {' '.join(words)}")
            one, other, value = net(words[1]), net(words[2]), number(words[3])
            if one != other:
                wiring.setdefault(one, {})[other] = wiring.get(one, {}).get(other, 0.0) + value
                wiring.setdefault(other, {})[one] = wiring.get(other, {}).get(one, 0.0) + value
        elif kind == "x":
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            model = plain[-1] if plain else ""
            try:
                if "cap_mim" in model:
                    w, l = number(params["w"]) + MIM_BIAS_UM, number(params["l"]) + MIM_BIAS_UM
                    top = net(plain[0])
                    mim[top] = mim.get(top, 0.0) + MIM_AREA_F * w * l + MIM_PERIMETER_F * 2 * (w + l)
                elif "fet" in model:
                    gate_net = net(plain[1])
                    oxide = COX_F["pfet" if "pfet" in model else "nfet"]
                    gate[gate_net] = gate.get(gate_net, 0.0) + oxide * number(params["w"]) * number(params["l"])
            except (KeyError, IndexError) as error:
                raise NetlistError(f"cannot read the device {' '.join(words)}") from error
    return wiring, mim, gate


def partner_name(name):
    return re.sub(r"\b(x?)([np])([12])_", lambda match: f"{match[1]}{match[2]}{3 - int(match[3])}_", name)


def held_nets():
    """(copier, node, net name, own rail or None) for every held gate and x node."""
    return [(copier, node, f"x{copier}_{node}", RAILS[copier[0]] if node in GATES else None)
            for copier in COPIERS for node in GATES + ("x",)]


def report(netlist_path):
    """Printable lines and figures: each held gate's wiring to every other net, its share against its own rail,
    and each held net against its partner in the other member."""
    wiring, mim, gate = read_quad(netlist_path)
    lines = [f"# held-gate capacitance of the extracted quad in {netlist_path}",
             "# wiring is the extracted C elements; whole adds the MIM (w, l and the kit's area and perimeter",
             "# figures) and the memories' gate oxide (W, L and the kit's Cox). The switches' junctions and",
             "# overlaps are device capacitance and are not counted."]
    figures, totals = {}, {}
    shares = {"n": [], "p": []}
    for copier, node, name, rail in held_nets():
        if name not in wiring:
            raise NetlistError(f"{netlist_path} has no capacitance on the held net {name}")
        couplings = wiring[name]
        total = sum(couplings.values())
        totals[name] = total
        listed = ", ".join(f"{other} {value * 1e15:.3f}" for other, value in
                           sorted(couplings.items(), key=lambda item: (-item[1], item[0])))
        if rail is None:
            lines.append(f"# {name}: wiring {total * 1e15:.2f} fF: {listed}")
            continue
        if name not in mim or name not in gate:
            raise NetlistError(f"{netlist_path} has no MIM or no memory gate on the held net {name}")
        whole = total + mim[name] + gate[name]
        foreign = total - couplings.get(rail, 0.0)
        share = 100 * foreign / whole
        figures[f"{copier}_{node}_wiring_share_pct"] = share
        shares[copier[0]].append(share)
        lines.append(f"# {name}: share {share:.3f} % ({foreign * 1e15:.3f} fF off {rail} of {whole * 1e15:.1f} fF whole: "
                     f"wiring {total * 1e15:.2f}, MIM {mim[name] * 1e15:.1f}, gate {gate[name] * 1e15:.1f})")
        lines.append(f"#   wiring in fF: {listed}")
    figures["p_wiring_share_pct"] = max(shares["p"])
    figures["n_wiring_share_pct"] = max(shares["n"])

    # Compare each held net with its partner, against the smaller of the two
    worst = 0.0
    for one, other in PARTNERS:
        for node in GATES + ("x",):
            first, second = totals[f"x{one}_{node}"], totals[f"x{other}_{node}"]
            mismatch = 100 * abs(first - second) / min(first, second)
            figures[f"{one[0]}_{node}_partner_pct"] = mismatch
            worst = max(worst, mismatch)
            lines.append(f"# x{one}_{node} {first * 1e15:.2f} fF against x{other}_{node} {second * 1e15:.2f} fF: {mismatch:.2f} %")
    figures["partner_mismatch_pct"] = worst

    # Compare each coupling with its mirror image in the other member
    uneven, where = 0.0, ""
    for one, other in PARTNERS:
        for node in GATES + ("x",):
            name = f"x{one}_{node}"
            mirror = wiring[partner_name(name)]
            for neighbour in set(wiring[name]) | {partner_name(key) for key in mirror}:
                difference = abs(wiring[name].get(neighbour, 0.0) - mirror.get(partner_name(neighbour), 0.0))
                if difference > uneven:
                    uneven, where = difference, f"{name} to {neighbour}"
    figures["coupling_asymmetry_af"] = uneven * 1e18
    lines.append(f"# largest difference between a coupling and its mirror in the other member: {uneven * 1e18:.0f} aF ({where})")
    lines.append(f"# worst share: P {figures['p_wiring_share_pct']:.3f} %, N {figures['n_wiring_share_pct']:.3f} %; "
                 f"worst partner mismatch {worst:.2f} %")
    return lines, figures


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m lescad.heldcaps NETLIST")
    try:
        lines, figures = report(sys.argv[1])
    except NetlistError as error:
        sys.exit(f"heldcaps: {error}")
    print("\n".join(lines))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
