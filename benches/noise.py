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
from lescad.quadnet import QuadNets  # noqa: E402

HOLD_OHMS = "10meg"
NOISE_SWEEP = "dec 20 1 10g"
# the comparator integrates from the reset release to the falling edge
INTEGRATION_NS = 52.5
# the fine loop runs from S4 opening at the falling edge to S3 opening at the next rising edge
FINE_NS = 61.0
# settling after the operating point of the parked converter
START_US = 1
# step limit of the settling transients, where the truncation error sets the step
SETTLE_STEP_LIMIT_NS = 10

SWITCHES = [f"{copier}_s{k}" for copier in ("n1", "n2", "p1", "p2") for k in (1, 2, 3, 4, 6)]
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


def copier_state(copier, mode):
    """Control levels of one copier: park, coarse, fine or deliver."""
    state = {f"{copier}_s{k}": 0 for k in (1, 2, 3, 4, 6)}
    if mode == "park":
        state[f"{copier}_s6"] = 1
    elif mode == "coarse":
        state.update({f"{copier}_s1": 1, f"{copier}_s3": 1, f"{copier}_s4": 1})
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
        "* An idle bus has no DC path, so a noiseless 1 Mohm holds it near its reset level.",
        "rdc_a xadc.bus_a xadc.vrst_a 1meg noisy=0",
        "rdc_b xadc.bus_b xadc.vrst_b 1meg noisy=0",
        "",
        "* bench currents that set the deliverers while they sample; zero in the noise runs",
        "iset_a vdda xadc.bus_a 0",
        "iset_b xadc.bus_b 0 0",
        "",
        "xadc iin iref cmp " + " ".join(SWITCHES + OTHERS) + " vdda vssa lescad_adc",
        "",
    ]
    return lines


def fixed_deck(common, state, held, nodeset, vdd, currents=None, holders=None):
    """The common deck with its control lines, holders and bench currents set to DC values."""
    values = {f"vc_{name}": vdd if level else 0 for name, level in state.items()}
    values.update({f"vh_{key}": level for key, level in held.items()})
    values.update(currents or {})
    for key, ohms in (holders or {}).items():
        values[f"rh_{key}"] = ohms
    lines = []
    for line in common:
        fields = line.split()
        if fields and fields[0] in values:
            value = values[fields[0]]
            if fields[0].startswith("rh_"):
                fields[3] = value
            else:
                fields[-1] = f"{value:.9g}"
            line = " ".join(fields)
        lines.append(line)
    lines += [f".nodeset v({node})={level:.9g}" for node, level in (nodeset or {}).items()]
    return lines


def settle_run(name, common, state, held, vdd, workdir, start=None, currents=None, stop_ns=300):
    """The levels at the end of a transient, from the levels of the step before.

    ngspice's op on this netlist can settle on another solution, or fail, when
    the switches change, so each step is settled in time instead: START_US
    after the operating point of the parked converter, or stop_ns from the
    step before.
    """
    # While settling, a held gate is held through 100 kohm, so that it reaches its level in
    # the run's time; a sampling copier's gates are left to its own loop.
    holders = {}
    for copier in COPIERS:
        sampling = state[f"{copier}_s1"] == 1
        for gate in ("gc", "gf"):
            holders[f"{copier}_{gate}"] = "1t" if sampling else "100k"
    lines = fixed_deck(common, state, held, None, vdd, currents, holders)
    # Only the last points are kept, and ngspice would take a fiftieth of that span (0.1 to
    # 0.4 ns) as its step limit for the whole run, so the limit is given.
    if start is None:
        analysis = f"tran 10n {START_US}u {START_US - 0.02:.2f}u {SETTLE_STEP_LIMIT_NS}n"
        fallback = f"tran 0.1n {START_US}u {START_US - 0.02:.2f}u"
    else:
        lines += [f".ic v({node})={level:.9g}" for node, level in start.items()]
        analysis = f"tran 1n {stop_ns}n {stop_ns - 5}n {SETTLE_STEP_LIMIT_NS}n uic"
        fallback = f"tran 0.1n {stop_ns}n {stop_ns - 5}n uic"
    control = [".control", "set num_threads=1", "option reltol=1e-5", analysis, "set filetype=ascii",
               f"write {name}.raw", ".endc", ".end"]
    try:
        run(lines + control, workdir, name)
    except spicedata.SimulationError:
        # At ff_cold_1v98 a switch step at t = 0 can stop the run with "timestep too small"
        # in a driver; the same run with a print step of 0.1 ns, which also sets ngspice's
        # first step and step limit, goes through.
        with open(os.path.join(workdir, f"{name}.log")) as handle:
            if "timestep too small" not in handle.read().lower():
                raise
        print(f"# {name}: timestep too small, run again with a step of 0.1 ns", flush=True)
        control[3] = fallback
        run(lines + control, workdir, f"{name}_fine_step")
    return spicedata.read_op_raw(os.path.join(workdir, f"{name}.raw"), last=True)


def initial_holds(vdd):
    """Parked gates near their working levels, so that no copier starts far off."""
    return {f"{copier}_{gate}": (0.5 if copier.startswith("n") else vdd - 1.0)
            for copier in COPIERS for gate in ("gc", "gf")}


def power_up(common, vdd, workdir, name="power_up"):
    """Every copier parked, settled from the operating point, with the bank checked to be running."""
    print(f"noise: parked converter, {START_US} us from its operating point", flush=True)
    parked = controls({c: "park" for c in COPIERS})
    levels = settle_run(name, common, parked, initial_holds(vdd), vdd, workdir)
    # the P reference's follower must conduct and the bias diodes must carry current
    follower = levels["xadc.xbank.p2"] - levels["xadc.xbank.vgp"]
    if follower < 0.3 or levels["xadc.vbn"] < 0.4 or levels["xadc.vbp"] > vdd - 0.4:
        raise spicedata.SimulationError(
            f"the bank did not start: p2 - vgp {follower:.3f} V, vbn {levels['xadc.vbn']:.3f} V, "
            f"vbp {levels['xadc.vbp']:.3f} V")
    return levels


def setup(case, common, naming, vdd, workdir, start):
    """Ops that set a copier's real feed and bring it to its coarse and fine steps.

    Each op is its own run, started from the one before as .nodeset, because
    ngspice's op on this netlist can settle on another solution when it starts
    from nothing.
    """
    sampler = case["sampler"]
    held = initial_holds(vdd)
    parked = {c: "park" for c in COPIERS}
    levels = start

    # set each deliverer from its own coarse step on a bench current
    for deliverer in case["deliverers"]:
        bus = "a" if deliverer.startswith("n") else "b"
        modes = dict(parked)
        modes[deliverer] = "coarse"
        print(f"noise: {case['name']}: {deliverer} samples {case['held'] * 1e6:g} uA", flush=True)
        levels = settle_run(f"{case['name']}_{deliverer}", common, controls(modes), held, vdd, workdir, levels,
                            {f"iset_{bus}": case["held"]})
        for gate in ("gc", "gf"):
            held[f"{deliverer}_{gate}"] = levels[naming.net(deliverer, gate)]

    # the sampler's coarse step on the real feed, then its fine step with gc held
    modes = dict(parked)
    for deliverer in case["deliverers"]:
        modes[deliverer] = "deliver"
    modes[sampler] = "coarse"
    coarse_state = controls(modes, case["units"])
    # the input stage feeds its dump between samples, as in the converter, so the parked
    # converter is brought up again with the sensor current, and the input loop, whose 1.5 pF
    # slews for more than 1 us from no current at sf_cold, starts the coarse step from it;
    # that step gets 1 us all the same, and v(iin) must not move in the fine step after it
    fed_by_input = "in_a" in case["units"]
    if fed_by_input:
        levels = power_up(common, vdd, workdir, f"{case['name']}_power_up")
    coarse_op = settle_run(f"{case['name']}_coarse_op", common, coarse_state, held, vdd, workdir, levels,
                           stop_ns=1000 if fed_by_input else 300)
    for gate in ("gc", "gf"):
        held[f"{sampler}_{gate}"] = coarse_op[naming.net(sampler, gate)]
    modes[sampler] = "fine"
    fine_state = controls(modes, case["units"])
    # the fine loop is slowest at ss_cold, so it gets 1 us
    fine_op = settle_run(f"{case['name']}_fine_op", common, fine_state, held, vdd, workdir, coarse_op, stop_ns=1000)
    for gate in ("gc", "gf"):
        held[f"{sampler}_{gate}"] = fine_op[naming.net(sampler, gate)]

    # the input loop must have settled before the coarse step ended
    if fed_by_input and abs(fine_op["iin"] - coarse_op["iin"]) > 0.002:
        raise spicedata.SimulationError(
            f"{case['name']}: the input loop was still settling: v(iin) {coarse_op['iin']:.4f} V after the coarse "
            f"step, {fine_op['iin']:.4f} V after the fine step")

    # the fine step only corrects the coarse one, so its gate stays near it
    drift = fine_op[naming.net(sampler, "gf")] - coarse_op[naming.net(sampler, "gf")]
    if abs(drift) > 0.05:
        raise spicedata.SimulationError(f"{case['name']}: the fine step moved gf by {drift * 1e3:.0f} mV")
    return held, coarse_state, coarse_op, fine_state, fine_op


def noise_deck(common, state, held, nodeset, naming, sampler, gate_name, vdd):
    """A step from the setup's op: gain and noise at the gate that the step sets."""
    lines = fixed_deck(common, state, held, nodeset, vdd)
    gate = naming.net(sampler, gate_name)
    lines += [
        f"itest 0 {naming.net(sampler, 'd')} dc 0 ac 1",
        "",
        ".control",
        "set num_threads=1",
        "option reltol=1e-5",
        "op",
        f"let level = v({gate})",
        "echo \"step_gate = $&level\"",
        "",
        "* transfer from a current at d to the gate, for the memory's gm",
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
    """The comparator integrating on bus_a from its zeroed state."""
    lines = list(common)
    lines += ["itest 0 xadc.xcomparator.cin dc 0 ac 1",
              ]
    # The integrating preamplifier's outputs have no DC path, so a noiseless
    # 100 kohm holds them at their zeroed levels and keeps the pair saturated.
    held_nodes = {"hold_in": HOLD_OHMS, "hold_dm": HOLD_OHMS, "cdummy": HOLD_OHMS,
                  "pre_in": "100k", "pre_dm": "100k"}
    for node, ohms in held_nodes.items():
        lines += [f"vh_{node} h_{node} 0 {vdd / 3:.3f}",
                  f"rh_{node} h_{node} xadc.xcomparator.{node} {ohms} noisy=0"]
    lines += ["", ".control", "set num_threads=1", "option reltol=1e-5"]

    # zero the preamplifier in reset, twice so that the holders carry no current
    modes = {c: "park" for c in COPIERS}
    lines += alter_lines(controls(modes, ["cmp_sel_a", "cmp_rst"]), vdd)
    for _ in range(2):
        lines += ["op"]
        for node in held_nodes:
            lines += [f"let held = v(xadc.xcomparator.{node})", f"alter vh_{node} dc = $&held"]
    lines += ["noise v(xadc.xcomparator.cin) itest " + NOISE_SWEEP,
              "let total = onoise_total",
              "echo \"reset_noise_v = $&total\""]

    # integrate, with the zeroed levels held
    lines += alter_lines(controls(modes, ["cmp_sel_a"]), vdd)
    lines += [
        "op",
        "ac dec 10 1 10g",
        "let zcin = mag(v(xadc.xcomparator.cin))",
        "meas ac zcin_hf find zcin at=1g",
        "let ccin = 1/(2*pi*1e9*zcin_hf)",
        "echo \"ccin = $&ccin\"",
        "noise v(xadc.xcomparator.pre_in, xadc.xcomparator.pre_dm) itest " + NOISE_SWEEP,
        "setplot previous",
        "let spectrum = inoise_spectrum",
        "wrdata comparator_input.dat spectrum",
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


def trim_coarse_gate(case, common, state, held, nodeset, naming, vdd, workdir):
    """Set the sampler's held coarse gate so that the DC fine gate sits where the fine step left it.

    Mf carries a tenth of the current or less, so a fraction of a percent of
    drift between the set-up's transient and the DC op moves its gate by tens of
    millivolts and its gm by several times. A few secant steps on the coarse
    gate's holder take the drift out.
    """
    sampler = case["sampler"]
    key = f"{sampler}_gc"
    target = nodeset[naming.net(sampler, "gf")]
    held = dict(held)
    points = []
    for step in range(6):
        lines = fixed_deck(common, state, held, nodeset, vdd)
        name = f"{case['name']}_trim{step}"
        lines += [".control", "set num_threads=1", "option reltol=1e-5", "op",
                  f"let level = v({naming.net(sampler, 'gf')})", "echo \"fine_gate = $&level\"",
                  ".endc", ".end"]
        level = logged(run(lines, workdir, name), "fine_gate")
        points.append((held[key], level))
        if abs(level - target) < 1e-3:
            return held
        if len(points) == 1:
            # a lower coarse gate leaves more current to Mf, about tenfold on its gate
            held[key] -= (target - level) / 10
        else:
            (x0, y0), (x1, y1) = points[-2], points[-1]
            if y1 == y0:
                break
            held[key] = x1 + (target - y1) * (x1 - x0) / (y1 - y0)
    raise spicedata.SimulationError(
        f"{case['name']}: the DC fine gate did not reach {target:.4f} V by trimming the coarse gate "
        f"(last {points[-1][1]:.4f} V)")


def step_noise(name, common, state, held, nodeset, naming, sampler, gate_name, vdd, workdir):
    """Integrated noise at a gate, referred to the current it sets, and the loop's -3 dB point."""
    log = run(noise_deck(common, state, held, nodeset, naming, sampler, gate_name, vdd), workdir, name)
    level = logged(log, "step_gate")
    expected = nodeset[naming.net(sampler, gate_name)]
    # the op must be the setup's, not another solution
    if abs(level - expected) > 0.005:
        raise spicedata.SimulationError(
            f"{name}: the noise run's {gate_name} sits at {level:.4f} V, the setup's at {expected:.4f} V")
    z_low = logged(log, "z_low")
    f3db = logged(log, "f3db")
    data = spicedata.read_wrdata(os.path.join(workdir, "noise_spectrum.dat"), ["spectrum", "gain"])
    frequency = data["time"]
    # the noise run must see the operating point of the ac run
    gain_low = float(np.interp(1e3, frequency, data["gain"]))
    if abs(gain_low / z_low - 1) > 0.01:
        raise spicedata.SimulationError(f"{name}: noise gain {gain_low:.4g} differs from the ac gain {z_low:.4g}")
    volts = math.sqrt(integrate(frequency, data["spectrum"] ** 2))
    total = logged(log, "onoise_total")
    if abs(total / volts - 1) > 0.05:
        raise spicedata.SimulationError(f"{name}: integrated noise {volts:.4g} V against ngspice's {total:.4g} V")

    # name the largest sources, by their share of the noise power
    shares = {}
    for device_name, value in re.findall(r"^onoise_total\.(\S+)\s*=\s*([-+0-9.eE]+)", log, re.M):
        parts = device_name.split(".")
        if parts[-1] in ("id", "1overf", "rd", "rs", "rg", "thermal", "flicker", "igs", "igd", "igb", "ibs", "ibd"):
            continue
        device = ".".join(part for part in parts[1:] if not part.startswith("msky130"))
        shares[device] = shares.get(device, 0.0) + (float(value) / volts) ** 2
    largest = sorted(shares.items(), key=lambda item: -item[1])[:5]
    print(f"# {name} largest sources: " + ", ".join(f"{device} {100 * share:.0f} %" for device, share in largest))
    return volts / z_low, f3db


def copy_noise(case, common, naming, vdd, workdir, start):
    """Held-current noise of one copy, in A rms.

    The fine step's own noise is frozen on gf when S3 opens. The coarse step's
    noise, frozen on gc when S4 opens, is an error that the fine loop corrects
    only as far as its time constant allows in the half cycle, so its residue
    is added in power.
    """
    held, coarse_state, coarse_op, fine_state, fine_op = setup(case, common, naming, vdd, workdir, start)

    # each step starts from the setup's operating point, written as .nodeset
    sampler = case["sampler"]
    fine_held = trim_coarse_gate(case, common, fine_state, held, fine_op, naming, vdd, workdir)
    fine, f3db = step_noise(case["name"], common, fine_state, fine_held, fine_op, naming, sampler, "gf", vdd, workdir)
    coarse, coarse_f3db = step_noise(f"{case['name']}_coarse", common, coarse_state, held, coarse_op, naming,
                                     sampler, "gc", vdd, workdir)
    residue = coarse * math.exp(-2 * math.pi * f3db * FINE_NS * 1e-9)
    print(f"# {case['name']}: fine loop -3 dB at {f3db / 1e6:.1f} MHz, {fine * 1e9:.2f} nA; "
          f"coarse loop {coarse_f3db / 1e6:.1f} MHz, {coarse * 1e9:.2f} nA, of which {residue * 1e9:.2f} nA "
          f"is left after the fine step")
    return math.hypot(fine, residue)


def comparator_noise(common, naming, vdd, workdir):
    """Input-referred current noise of one decision, in A rms.

    A current integrated for T is averaged with the weight sinc^2(f T), which
    is applied to the preamplifier's input-referred current noise while it
    integrates. The reset switch's kT/C on the input node is frozen at release
    and adds in power.
    """
    log = run(comparator_deck(common, naming, vdd), workdir, "comparator")
    data = spicedata.read_wrdata(os.path.join(workdir, "comparator_input.dat"), ["spectrum"])
    frequency = data["time"]
    period = INTEGRATION_NS * 1e-9
    preamp = math.sqrt(integrate(frequency, data["spectrum"] ** 2 * np.sinc(frequency * period) ** 2))
    capacitance = logged(log, "ccin")
    reset = logged(log, "reset_noise_v") * capacitance / period
    print(f"# comparator: preamplifier {preamp * 1e9:.2f} nA, reset {reset * 1e9:.2f} nA")
    return math.hypot(preamp, reset), capacitance


CASES = [
    dict(name="n_from_p_20u", sampler="n1", deliverers=["p1", "p2"], held=15e-6, units=["snk0_a"], iin=0.0),
    dict(name="n_from_p_10u", sampler="n1", deliverers=["p1", "p2"], held=10e-6, units=["snk0_a"], iin=0.0),
    dict(name="p_from_n_20u", sampler="p1", deliverers=["n1", "n2"], held=15e-6, units=["src0_b"], iin=0.0),
    dict(name="p_from_n_10u", sampler="p1", deliverers=["n1", "n2"], held=10e-6, units=["src0_b"], iin=0.0),
    dict(name="n_from_input_20u", sampler="n1", deliverers=[], held=0.0, units=["in_a"], iin=20e-6),
    dict(name="n_from_input_unit_10u", sampler="n1", deliverers=[], held=0.0, units=["in_a", "src0_a"], iin=0.0),
]


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    top = os.path.join(ROOT, "spice", "lescad_adc.spice")
    naming = QuadNets(netlist)
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print(f"noise: estimates from .noise at {corner}", flush=True)

    figures = {}
    common = common_deck(header, netlist, top, vdd, 0.0, naming, "* Lescad noise, power-up")
    start = power_up(common, vdd, os.path.abspath(workdir))
    for case in CASES:
        print(f"noise: {case['name']}", flush=True)
        common = common_deck(header, netlist, top, vdd, case["iin"], naming, f"* Lescad noise, {case['name']}")
        amps = copy_noise(case, common, naming, vdd, os.path.abspath(workdir), start)
        figures[case["name"]] = amps
        print(f"{case['name']}_na = {amps * 1e9:.3f}")

    common = common_deck(header, netlist, top, vdd, 0.0, naming, "* Lescad noise, comparator")
    comparator, capacitance = comparator_noise(common, naming, vdd, os.path.abspath(workdir))
    print(f"# comparator input node {capacitance * 1e15:.0f} fF, integration {INTEGRATION_NS} ns")
    # A wrong decision near a threshold costs at most the distance to it, so the comparator's
    # noise is not input noise and stays out of the total; the model draws it at every decision.
    print(f"comparator_na = {comparator * 1e9:.3f}")

    per_input = max(figures[name] for name in figures if name.startswith("n_from_input"))
    per_n = max(figures["n_from_p_20u"], figures["n_from_p_10u"])
    per_p = max(figures["p_from_n_20u"], figures["p_from_n_10u"])
    total = math.sqrt(WEIGHT_INPUT * per_input ** 2 + WEIGHT_P * per_p ** 2 + WEIGHT_N * per_n ** 2)
    print("# input-referred, worst case of each kind of copy, estimates from .noise")
    print(f"input_referred_na = {total * 1e9:.3f}")


if __name__ == "__main__":
    main()
