#!/usr/bin/env python3
"""Sampled noise of the copiers and the comparator, estimated from .noise"""

import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)

from lescad import spicedata  # noqa: E402

U = 10e-6
HOLD_OHMS = "10meg"
NOISE_SWEEP = "dec 20 1 10g"
# the comparator integrates from the reset release to the falling edge
INTEGRATION_NS = 52.5

SWITCHES = [f"{copier}_s{k}" for copier in ("n1", "n2", "p1", "p2") for k in range(1, 7)]
OTHERS = ["snk0_a", "snk1_a", "snk2_a", "src0_a", "src0_b", "src1_b", "src2_b", "in_a",
          "cmp_sel_a", "cmp_sel_b", "cmp_rst", "cmp_lat"]
COPIERS = ("n1", "n2", "p1", "p2")

# Each copy's weight in the input-referred total of one conversion. N1 and N2 in c1
# and c2 each count 1/2, because the first compare sees their sum 2I. The two copies
# made after the compare of bit k each count 1/2^k, because every later copy of
# 2I - ref is halved again on its way back to the input: P copies follow the even
# bits 2, 4, 6, 8 and N copies the odd bits 3, 5, 7, 9.
WEIGHT_INPUT = 2 * 0.5 ** 2
WEIGHT_P = sum(2 * 0.25 ** k for k in (2, 4, 6, 8))
WEIGHT_N = sum(2 * 0.25 ** k for k in (3, 5, 7, 9))
# Comparator noise enters each decision: b1 on the input itself, bit k on 2H, which
# stands for the input times 2^(k-1).
WEIGHT_COMPARATOR = sum(0.25 ** (k - 1) for k in range(1, 11))


class Naming:
    """Inner net names of the quad, schematic or extracted."""

    def __init__(self, netlist_path):
        with open(netlist_path) as handle:
            text = handle.read().lower()
        match = re.search(r"^\.subckt\s+lescad_quad\s.*?^\.ends", text, re.S | re.M)
        if not match:
            raise spicedata.SimulationError(f"{netlist_path} defines no lescad_quad")
        # a flat extracted quad names x1/n as x1_n
        self.flat = re.search(r"^x\S*\s.*\blescad_copier_[np]\b", match.group(0), re.M) is None

    def net(self, copier, name):
        separator = "_" if self.flat else "."
        return f"xadc.xquad.x{copier}{separator}{name}"


def copier_state(copier, mode):
    """Control levels of one copier: park, coarse, fine or deliver."""
    state = {f"{copier}_s{k}": 0 for k in range(1, 7)}
    if mode == "park":
        state[f"{copier}_s6"] = 1
    elif mode == "coarse":
        state.update({f"{copier}_s1": 1, f"{copier}_s4": 1, f"{copier}_s5": 1})
    elif mode == "fine":
        state.update({f"{copier}_s1": 1, f"{copier}_s3": 1})
    elif mode == "deliver":
        state[f"{copier}_s2"] = 1
    else:
        raise ValueError(mode)
    return state


def controls(modes, units=()):
    state = {name: 0 for name in SWITCHES + OTHERS}
    for copier, mode in modes.items():
        state.update(copier_state(copier, mode))
    for name in units:
        state[name] = 1
    return state


def alter_lines(state, vdd):
    return [f"alter vc_{name} dc = {vdd if level else 0}" for name, level in state.items()]


def common_deck(header, netlist, top, vdd, iin, naming, title):
    lines = [
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {top}",
        "",
        "* supply",
        f"vsupply vdda 0 {vdd}",
        "vground vssa 0 0",
        "",
        "* sensor: 0 to 20 uA returned to vdda, 10 Mohm || 1 pF",
        f"isensor vdda iin {iin}",
        "rsensor vdda iin 10meg",
        "csensor vdda iin 1p",
        "",
        "* reference with its routing",
        "ireference vdda iref 20u",
        "rreference vdda iref 1g",
        "creference iref 0 0.5p",
        "",
        "* static control lines",
    ]
    lines += [f"vc_{name} {name} 0 0" for name in SWITCHES + OTHERS]
    lines += ["", "* held gates: a noiseless 10 Mohm from a source set from the copier's own sampling"]
    for copier in COPIERS:
        for gate in ("gc", "gf"):
            # start parked gates near their working level, so the first op finds it
            start = 0.5 if copier.startswith("n") else vdd - 1.0
            lines.append(f"vh_{copier}_{gate} h_{copier}_{gate} 0 {start}")
            lines.append(f"rh_{copier}_{gate} h_{copier}_{gate} {naming.net(copier, gate)} {HOLD_OHMS} noisy=0")
    lines += [
        "",
        "* bench currents that set the deliverers while they sample; zero in the noise runs",
        "iset_a vdda xadc.bus_a 0",
        "iset_b xadc.bus_b 0 0",
        "",
        "xadc iin iref cmp " + " ".join(SWITCHES + OTHERS) + " vdda vssa lescad_adc",
        "",
    ]
    return lines


def hold(copier, naming):
    """Set a copier's holders to its present gate levels."""
    lines = []
    for gate in ("gc", "gf"):
        lines.append(f"let held = v({naming.net(copier, gate)})")
        lines.append(f"alter vh_{copier}_{gate} dc = $&held")
    return lines


def setup_deck(case, common, naming, vdd):
    """Op runs that set a copier's real feed and bring the copier to its fine step."""
    sampler = case["sampler"]
    lines = list(common)
    lines += [".control", "set num_threads=1", "option reltol=1e-5"]

    # set each deliverer from its own coarse step on a bench current
    for deliverer in case["deliverers"]:
        bus = "a" if deliverer.startswith("n") else "b"
        modes = {c: "park" for c in COPIERS}
        modes[deliverer] = "coarse"
        lines += [f"echo \"{case['name']}: {deliverer} samples {case['held'] * 1e6:g} uA\""]
        lines += alter_lines(controls(modes), vdd)
        lines += [f"alter iset_{bus} dc = {case['held']}", "op"]
        lines += hold(deliverer, naming)
        lines += [f"alter iset_{bus} dc = 0"]

    # the sampler's coarse step on the real feed, then its fine step with gc held
    modes = {c: "park" for c in COPIERS}
    for deliverer in case["deliverers"]:
        modes[deliverer] = "deliver"
    modes[sampler] = "coarse"
    lines += [f"echo \"{case['name']}: {sampler} coarse step\""]
    lines += alter_lines(controls(modes, case["units"]), vdd)
    lines += ["op"]
    lines += hold(sampler, naming)
    modes[sampler] = "fine"
    lines += alter_lines(controls(modes, case["units"]), vdd)
    lines += ["op", "set filetype=ascii", "write fine_op.raw"]
    for copier in COPIERS:
        for gate in ("gc", "gf"):
            lines += [f"let level = @vh_{copier}_{gate}[dc]", f"echo \"{copier}_{gate} = $&level\""]
    lines += [".endc", ".end"]
    return lines, controls(modes, case["units"])


def noise_deck(common, state, held, nodeset, naming, sampler, vdd):
    """Fine step from the setup's op: gain and noise at the fine gate."""
    lines = list(common)
    for name, level in state.items():
        lines = [f"vc_{name} {name} 0 {vdd if level else 0}" if line.startswith(f"vc_{name} ") else line
                 for line in lines]
    for key, level in held.items():
        lines = [f"vh_{key} h_{key} 0 {level}" if line.startswith(f"vh_{key} ") else line for line in lines]
    lines += [f".nodeset v({node})={level}" for node, level in nodeset.items()]
    gate = naming.net(sampler, "gf")
    lines += [
        f"itest 0 {naming.net(sampler, 'd')} dc 0 ac 1",
        "",
        ".control",
        "set num_threads=1",
        "option reltol=1e-5",
        "op",
        f"let level = v({gate})",
        "echo \"fine_gate = $&level\"",
        "",
        "* transfer from a current at d to the fine gate, for gm of the fine memory",
        "ac dec 10 1 10g",
        f"let zmag = mag(v({gate}))",
        "meas ac z_low find zmag at=1k",
        "let zhalf = z_low/sqrt(2)",
        "meas ac f3db when zmag=zhalf fall=1",
        "",
        f"noise v({gate}) itest {NOISE_SWEEP} 1",
        "print all",
        "setplot previous",
        "let spectrum = onoise_spectrum",
        "let gain = onoise_spectrum/inoise_spectrum",
        "wrdata noise_spectrum.dat spectrum gain",
        ".endc",
        ".end",
    ]
    return lines


def comparator_deck(common, naming, vdd):
    """The comparator integrating on bus_a, then in reset."""
    lines = list(common)
    lines += ["itest 0 xadc.xcomparator.cin dc 0 ac 1",
              "rbus xadc.bus_a xadc.vrst_a 10meg noisy=0"]
    for node in ("hold_in", "hold_dm"):
        lines += [f"vh_{node} h_{node} 0 0", f"rh_{node} h_{node} xadc.xcomparator.{node} {HOLD_OHMS} noisy=0"]
    lines += ["", ".control", "set num_threads=1", "option reltol=1e-5"]

    # zero the preamplifier in reset, then hold its loads and integrate
    modes = {c: "park" for c in COPIERS}
    lines += alter_lines(controls(modes, ["cmp_sel_a", "cmp_rst"]), vdd)
    lines += ["op"]
    for node in ("hold_in", "hold_dm"):
        lines += [f"let held = v(xadc.xcomparator.{node})", f"alter vh_{node} dc = $&held"]
    lines += alter_lines(controls(modes, ["cmp_sel_a"]), vdd)
    lines += [
        "op",
        "ac dec 10 1 10g",
        "let zpre = mag(v(xadc.xcomparator.pre_in, xadc.xcomparator.pre_dm))",
        "let zcin = mag(v(xadc.xcomparator.cin))",
        "meas ac zcin_hf find zcin at=1g",
        "let ccin = 1/(2*pi*1e9*zcin_hf)",
        "echo \"ccin = $&ccin\"",
        "noise v(xadc.xcomparator.pre_in, xadc.xcomparator.pre_dm) itest " + NOISE_SWEEP,
        "setplot previous",
        "let spectrum = inoise_spectrum",
        "wrdata comparator_integrate.dat spectrum",
    ]
    lines += alter_lines(controls(modes, ["cmp_sel_a", "cmp_rst"]), vdd)
    lines += [
        "noise v(xadc.xcomparator.cin) itest " + NOISE_SWEEP,
        "let total = onoise_total",
        "echo \"reset_noise_v = $&total\"",
        ".endc",
        ".end",
    ]
    return lines


def run(deck_lines, workdir, name):
    path = os.path.join(workdir, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(deck_lines) + "\n")
    result = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(workdir, f"{name}.log"), "w") as handle:
        handle.write(log)
    spicedata.check_log(result.returncode, log)
    return log


def logged(log, name):
    match = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not match:
        raise spicedata.SimulationError(f"no value of {name} in the ngspice log")
    return float(match.group(1))


def integrate(frequency, density_squared):
    return float(np.sum((density_squared[1:] + density_squared[:-1]) / 2 * np.diff(frequency)))


def copy_noise(case, common, naming, vdd, workdir):
    """Held-current noise of one copy, in A rms, and the fine loop's -3 dB point."""
    lines, state = setup_deck(case, common, naming, vdd)
    log = run(lines, workdir, f"{case['name']}_setup")
    held = {f"{copier}_{gate}": logged(log, f"{copier}_{gate}") for copier in COPIERS for gate in ("gc", "gf")}
    nodeset = spicedata.read_op_raw(os.path.join(workdir, "fine_op.raw"))

    # the noise run starts from the setup's operating point, written as .nodeset
    log = run(noise_deck(common, state, held, nodeset, naming, case["sampler"], vdd), workdir, case["name"])
    fine_gate = logged(log, "fine_gate")
    expected = nodeset[naming.net(case["sampler"], "gf")]
    if abs(fine_gate - expected) > 1e-3:
        raise spicedata.SimulationError(
            f"{case['name']}: the noise run's fine gate sits at {fine_gate:.4f} V, the setup's at {expected:.4f} V")
    z_low = logged(log, "z_low")
    f3db = logged(log, "f3db")
    data = spicedata.read_wrdata(os.path.join(workdir, "noise_spectrum.dat"), ["spectrum", "gain"])
    frequency = data["time"]
    # the noise run must see the operating point of the ac run
    gain_low = float(np.interp(1e3, frequency, data["gain"]))
    if abs(gain_low / z_low - 1) > 0.01:
        raise spicedata.SimulationError(
            f"{case['name']}: noise gain {gain_low:.4g} differs from the ac gain {z_low:.4g}")
    volts = math.sqrt(integrate(frequency, data["spectrum"] ** 2))
    total = logged(log, "onoise_total")
    if abs(total / volts - 1) > 0.05:
        raise spicedata.SimulationError(f"{case['name']}: integrated noise {volts:.4g} V against ngspice's {total:.4g} V")

    # name the largest sources, by their share of the noise power
    shares = {}
    for name, value in re.findall(r"^onoise_total_(\S+)\s*=\s*([-+0-9.eE]+)", log, re.M):
        if not re.search(r"_(1overf|id|rd|rs|rg|thermal|flicker|igd|igs|igb|ibd|ibs|igidl|igisl|corl|shot)$", name):
            shares[name] = (float(value) / volts) ** 2
    largest = sorted(shares.items(), key=lambda item: -item[1])[:6]
    print(f"# {case['name']} largest sources: " + ", ".join(f"{name} {100 * share:.0f} %" for name, share in largest))
    return volts / z_low, f3db


def comparator_noise(common, naming, vdd, workdir):
    """Input-referred current noise of one decision, in A rms."""
    log = run(comparator_deck(common, naming, vdd), workdir, "comparator")
    data = spicedata.read_wrdata(os.path.join(workdir, "comparator_integrate.dat"), ["spectrum"])
    frequency = data["time"]
    period = INTEGRATION_NS * 1e-9
    # an integration over T averages the current with a sinc weight
    weight = np.sinc(frequency * period) ** 2
    integrated = integrate(frequency, data["spectrum"] ** 2 * weight)
    capacitance = logged(log, "ccin")
    reset_volts = logged(log, "reset_noise_v")
    reset_amps = reset_volts * capacitance / period
    return math.sqrt(integrated + reset_amps ** 2), capacitance


CASES = [
    dict(name="n_from_p_20u", sampler="n1", deliverers=["p1", "p2"], held=15e-6, units=["snk0_a"], iin=0.0),
    dict(name="n_from_p_10u", sampler="n1", deliverers=["p1", "p2"], held=10e-6, units=["snk0_a"], iin=0.0),
    dict(name="p_from_n_20u", sampler="p1", deliverers=["n1", "n2"], held=15e-6, units=["src0_b"], iin=0.0),
    dict(name="p_from_n_10u", sampler="p1", deliverers=["n1", "n2"], held=10e-6, units=["src0_b"], iin=0.0),
    dict(name="n_from_input_20u", sampler="n1", deliverers=[], held=0.0, units=["in_a"], iin=20e-6),
    dict(name="n_from_input_10u", sampler="n1", deliverers=[], held=0.0, units=["in_a"], iin=10e-6),
    dict(name="n_from_input_unit_10u", sampler="n1", deliverers=[], held=0.0, units=["in_a", "src0_a"], iin=0.0),
]


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    top = os.path.join(ROOT, "spice", "lescad_adc.spice")
    naming = Naming(netlist)
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print(f"noise: estimates from .noise at {corner}", flush=True)

    figures = {}
    for case in CASES:
        print(f"noise: {case['name']}", flush=True)
        common = common_deck(header, netlist, top, vdd, case["iin"], naming, f"* Lescad noise, {case['name']}")
        amps, f3db = copy_noise(case, common, naming, vdd, os.path.abspath(workdir))
        figures[case["name"]] = amps
        print(f"# {case['name']}: fine loop -3 dB at {f3db / 1e6:.1f} MHz")
        print(f"{case['name']}_na = {amps * 1e9:.3f}")

    common = common_deck(header, netlist, top, vdd, 0.0, naming, "* Lescad noise, comparator")
    comparator, capacitance = comparator_noise(common, naming, vdd, os.path.abspath(workdir))
    print(f"# comparator input node {capacitance * 1e15:.0f} fF, integration {INTEGRATION_NS} ns")
    print(f"comparator_na = {comparator * 1e9:.3f}")

    per_input = max(figures[name] for name in figures if name.startswith("n_from_input"))
    per_n = max(figures["n_from_p_20u"], figures["n_from_p_10u"])
    per_p = max(figures["p_from_n_20u"], figures["p_from_n_10u"])
    total = math.sqrt(WEIGHT_INPUT * per_input ** 2 + WEIGHT_P * per_p ** 2 + WEIGHT_N * per_n ** 2)
    with_comparator = math.sqrt(total ** 2 + WEIGHT_COMPARATOR * comparator ** 2)
    print("# input-referred, worst case of each kind of copy, estimates from .noise")
    print(f"input_referred_na = {total * 1e9:.3f}")
    print(f"input_referred_with_comparator_na = {with_comparator * 1e9:.3f}")


if __name__ == "__main__":
    main()
