#!/usr/bin/env python3
"""Conversions on transistors"""

import argparse
import math
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)

import model_params  # noqa: E402
from lescad import buses  # noqa: E402
from lescad import measure  # noqa: E402
from lescad import model  # noqa: E402
from lescad import sequencer  # noqa: E402
from lescad import spicedata  # noqa: E402
from lescad.quadnet import QuadNets  # noqa: E402

CYCLE_NS = 125.0
# Timestep control. With an XSPICE device in the circuit ngspice cuts the truncation-error
# tolerance trtol from 7 to 1 for every device, and the bus, held-gate and clamp figures of
# the convert bench need that accuracy (at 2 they moved by up to 1.5 mV, at 7 by up to 7 mV
# and one code by 1 LSB). A run that reads codes alone takes ngspice's default of 7 back
# (xtrtol) and a step limit of 4 ns, which halves its time with the same codes; at 10 ns one
# rippled code moved by 1 LSB.
STEP_LIMIT_NS = 1
CODES_TRTOL = 7
CODES_STEP_LIMIT_NS = 4
RESET_NS = 300.0
FRAME_CYCLES = 40
LOAD_CYCLE = 28
FRAME_NS = FRAME_CYCLES * CYCLE_NS
# The sequencer leaves reset at the first rising edge after RESET_NS into its refresh
# cycles c29 to c39, so c0 starts 11 cycles after that edge.
LEAD_CYCLES = FRAME_CYCLES - LOAD_CYCLE - 1
FRAME_START_NS = (math.floor(RESET_NS / CYCLE_NS) + 1 + LEAD_CYCLES) * CYCLE_NS
# the first frame after reset is valid, since the refresh cycles set every copier
WARM_FRAMES = 0

SWITCHES = [f"{copier}_s{k}" for copier in ("n1", "n2", "p1", "p2") for k in (1, 2, 3, 4, 6)]
OTHERS = ["snk0_a", "snk1_a", "snk2_a", "src0_a", "src0_b", "src1_b", "src2_b", "in_a",
          "cmp_sel_a", "cmp_sel_b", "cmp_rst", "cmp_lat"]
CODE_BITS = [f"code{k}" for k in range(9, -1, -1)]

COPIERS = ("n1", "n2", "p1", "p2")
# single-type gate switches and the two nodes each one joins; the lower is its source
GATE_SWITCHES = {"s3": ("gf", "d"), "s4": ("gc", "d")}
HELD_GATES = ("gc", "gf")

# the clamp takes up to about 15 ns to turn on from idle at ss_cold
CLAMP_SETTLE_NS = 20.0
# idle cycles of a frame after the refresh, where no compare disturbs the reset levels
QUIET_CYCLES = (37, 39)


def frame_start(frame, origin_ns=FRAME_START_NS):
    return origin_ns + frame * FRAME_NS


def compare_cycles(frame):
    """(bit, bus, start) of every compare cycle of a frame, in ns."""
    cycles = []
    for bit in range(1, 11):
        start = frame_start(frame) + 3 * (bit - 1) * CYCLE_NS
        cycles.append((bit, "a" if bit % 2 else "b", start))
    return cycles


def gate_switch_sizes():
    """W and L of every gate switch, read from the copier netlists."""
    sizes = {}
    for kind in ("n", "p"):
        path = os.path.join(ROOT, "spice", f"lescad_copier_{kind}.spice")
        with open(path) as handle:
            for line in handle:
                words = line.split()
                if words and words[0].lower() in ("xs3", "xs4"):
                    values = dict(word.split("=", 1) for word in words if "=" in word)
                    if "w" not in values or "l" not in values or words[5] != "sky130_fd_pr__nfet_01v8_lvt":
                        raise SystemExit(f"{path}: gate switch {words[0]} is not an lvt nfet with W and L")
                    sizes[(kind, words[0].lower()[1:])] = (values["w"], values["l"])
    if len(sizes) != 4:
        raise SystemExit(f"expected two gate switches in each copier netlist, found {sorted(sizes)}")
    return sizes


def replica_lines(sizes, vdd, stop_ns):
    """Gate-switch replicas outside the quad, their source swept slowly from 0 to vdd."""
    lines = [
        "* gate-switch replicas: threshold against source level, swept slowly over the run",
        f"vreplica_s replica_s 0 pwl(0 0 {stop_ns}n {vdd})",
        "vreplica_d replica_d replica_s 0.01",
    ]
    names = []
    for index, (w, l) in enumerate(sorted(set(sizes.values()))):
        area = float(w) * 0.29
        lines.append(f"xreplica{index} replica_d vdda replica_s 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l} "
                     f"ad={area:.4g} as={area:.4g} pd={2 * float(w) + 0.58:.4g} ps={2 * float(w) + 0.58:.4g}")
        names.append(((w, l), f"@m.xreplica{index}.msky130_fd_pr__nfet_01v8_lvt[vth]"))
    return lines, dict(names)


def node(copier, name, nets):
    return f"v({nets.net(copier, name)})"


RIPPLE_MVPP = 50.0
RIPPLE_MHZ = 1.1


def supply(vdd, ripple_phase):
    if ripple_phase is None:
        return [f"vsupply supply 0 {vdd}"]
    # the ripple starts after the quiet frame, at its phase
    start_ns = frame_start(WARM_FRAMES + 1)
    amplitude = RIPPLE_MVPP / 2e3
    phase = math.radians(ripple_phase)
    return [
        f"vsupply supply_dc 0 {vdd}",
        f"bripple supply supply_dc v = time > {start_ns}n ? "
        f"{amplitude} * sin(2 * pi * {RIPPLE_MHZ}e6 * (time - {start_ns}n) + {phase:.6f}) : 0",
    ]


def internal_vectors(nets):
    """Node probes inside the quad, under the names of the schematic or the extraction."""
    names = []
    for copier in COPIERS:
        names += [node(copier, name, nets) for name in ("gc", "gf", "d")]
    return names


def clock(vddd, stop_ns):
    """The clock source, 50 % duty with 200 ps edges, written out corner by corner up to stop_ns.

    ngspice's pulse source loses the breakpoint at the top of some rising edges
    when the step before the edge is long, so the sequencer sees those edges up
    to a step late. Every corner of a PWL source is a breakpoint.
    """
    if not stop_ns > 0:
        raise ValueError(f"the clock needs a positive end time, not {stop_ns}")
    edge_ns = 0.2
    corners = ["0 0"]
    for period in range(math.ceil(stop_ns / CYCLE_NS) + 1):
        start = period * CYCLE_NS
        corners.append(f"{start + edge_ns:.3f}n {vddd} {start + CYCLE_NS / 2:.3f}n {vddd} "
                       f"{start + CYCLE_NS / 2 + edge_ns:.3f}n 0 {start + CYCLE_NS:.3f}n 0")
    return ["vclock clk 0 pwl(" + corners[0], *(f"+ {corner}" for corner in corners[1:]), "+ )"]


def sources(code_in, vdd, vddd, stop_ns, ripple_phase=None, iin_ua=None):
    """Supply, sensor, reference, clock and reset of a conversion from a settled supply.
    The sensor carries iin_ua, or by default the middle of code_in."""
    if iin_ua is None:
        iin_ua = measure.input_current_ua(code_in)
    return [
        "* supplies through their source resistance",
        *supply(vdd, ripple_phase),
        "rsupply supply vdda 1",
        "vground vssa 0 0",
        "",
        "* sensor: 0 to 20 uA returned to vdda, 10 Mohm || 1 pF",
        f"isensor vdda iin {iin_ua:.9g}u",
        "rsensor vdda iin 10meg",
        "csensor vdda iin 1p",
        "",
        "* reference: a cascoded bias-block output with its routing",
        "ireference vdda iref 20u",
        "rreference vdda iref 1g",
        "creference iref 0 0.5p",
        "",
        "* clock and reset, 200 ps edges",
        *clock(vddd, stop_ns),
        f"vreset rst_n 0 pwl(0 0 {RESET_NS}n 0 {RESET_NS + 0.2}n {vddd})",
    ]


def deck(header, netlist, code_in, vdd, vddd, frames=1, ripple_phase=None, sim_args=sequencer.LINK,
         stimulus=None, stop_ns=None, inner=None, codes_only=False, iin_ua=None):
    """A conversion deck. stimulus replaces the lines of sources(), stop_ns the end of the
    run, inner (default: no ripple) saves the quad's nodes and the switch replicas,
    codes_only takes the looser timestep control of a run that reads codes alone, and
    iin_ua sets the sensor current in place of the middle of code_in."""
    top = os.path.join(ROOT, "spice", "lescad_adc.spice")
    if stop_ns is None:
        stop_ns = frame_start(frames)
    if stimulus is None:
        stimulus = sources(code_in, vdd, vddd, stop_ns, ripple_phase, iin_ua)
    digital = " ".join(f"d_{name}" for name in SWITCHES + OTHERS + CODE_BITS + ["valid"])
    analog_controls = " ".join(SWITCHES + OTHERS)
    # the ripple bench reads codes only
    if inner is None:
        inner = ripple_phase is None
    replicas, thresholds = replica_lines(gate_switch_sizes(), vdd, stop_ns) if inner else ([], {})
    nodes = " ".join(internal_vectors(QuadNets(netlist))) if inner else ""
    drives = " ".join(f"v(xadc.{copier}_g{switch[1]})" for copier in COPIERS for switch in GATE_SWITCHES)
    vths = " ".join(thresholds[size] for size in sorted(thresholds))
    saves = [f"+ {nodes}", f"+ {drives}", f"+ v(replica_s) {vths}"] if inner else []
    writes = [f"wrdata nodes.dat {nodes} {drives}", f"wrdata replicas.dat v(replica_s) {vths}"] if inner else []
    lines = [
        f"* Lescad conversion of code {code_in}",
        f".include {header}",
        f".include {netlist}",
        f".include {top}",
        "",
        *stimulus,
        "",
        "* sequencer in Icarus",
        "abridge_in [clk rst_n cmp] [d_clk d_rst_n d_cmp] bridge_in",
        f".model bridge_in adc_bridge in_low={vddd / 2} in_high={vddd / 2} rise_delay=10p fall_delay=10p",
        f"asequencer [d_clk d_rst_n d_cmp] [{digital}] sequencer",
        sequencer.model_line("sequencer", sim_args),
        f"abridge_out [{' '.join(f'd_{name}' for name in SWITCHES + OTHERS)}] [{analog_controls}] bridge_out",
        f"abridge_code [{' '.join(f'd_{name}' for name in CODE_BITS + ['valid'])}] "
        f"[{' '.join(CODE_BITS + ['valid'])}] bridge_out",
        f".model bridge_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd / 2} "
        "input_load=1e-15 t_rise=200p t_fall=200p",
        "",
        "* KLU runs this netlist about 20 % faster than the default solver",
        ".options klu",
        "",
        "* converter",
        f"xadc iin iref cmp {analog_controls} vdda vssa lescad_adc",
        "",
        *replicas,
        "",
        ".control",
        "set num_threads=1",
        "save v(iin) v(vdda) i(vsupply) v(xadc.bus_a) v(xadc.bus_b) v(xadc.vrst_a) v(xadc.vrst_b)",
        "+ v(xadc.vin_ref) " + " ".join(f"v({name})" for name in CODE_BITS + ["valid"]),
        *saves,
        *([f"set xtrtol={CODES_TRTOL}"] if codes_only else []),
        f"tran 0.1n {stop_ns}n 0 {CODES_STEP_LIMIT_NS if codes_only else STEP_LIMIT_NS}n",
        "wrdata waves.dat v(iin) v(xadc.vin_ref) v(xadc.bus_a) v(xadc.vrst_a) v(xadc.bus_b) v(xadc.vrst_b)"
        " v(vdda) i(vsupply) " + " ".join(f"v({name})" for name in CODE_BITS + ["valid"]),
        *writes,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_code(time_ns, waves, frame, vddd, origin_ns=FRAME_START_NS):
    """Code loaded in cycle 28 of a frame, read while valid is high."""
    load_ns = frame_start(frame, origin_ns) + (LOAD_CYCLE + 0.5) * CYCLE_NS
    if spicedata.value_at(time_ns, waves["valid"], load_ns) < vddd / 2:
        raise spicedata.SimulationError(f"valid is not asserted in cycle 28 of frame {frame}")
    bits = [int(spicedata.value_at(time_ns, waves[name], load_ns) > vddd / 2) for name in CODE_BITS]
    return measure.bits_to_code(bits)


def read_nodes(workdir):
    names = []
    for copier in COPIERS:
        names += [f"{copier}_{name}" for name in ("gc", "gf", "d")]
    names += [f"{copier}_drive_{switch}" for copier in COPIERS for switch in GATE_SWITCHES]
    return spicedata.read_wrdata(os.path.join(workdir, "nodes.dat"), names)


def read_thresholds(workdir):
    sizes = sorted(set(gate_switch_sizes().values()))
    data = spicedata.read_wrdata(os.path.join(workdir, "replicas.dat"),
                                 ["level"] + [f"vth{index}" for index in range(len(sizes))])
    return {size: buses.threshold_table(data["level"], data[f"vth{index}"]) for index, size in enumerate(sizes)}


def smallest_overdrive(data, tables, vddd, start_ns):
    """Least gate-source voltage above threshold of any gate switch while its gate is high."""
    sizes = gate_switch_sizes()
    worst = None
    time_ns = data["time"] * 1e9
    for copier in COPIERS:
        terminal = {name: data[f"{copier}_{name}"] for name in ("gc", "gf", "d")}
        for switch, (node_a, node_b) in GATE_SWITCHES.items():
            drive = data[f"{copier}_drive_{switch}"]
            # skip the gate's own edges: judge only where it has settled at the rail
            on = (drive > 0.98 * vddd) & (time_ns >= start_ns)
            try:
                value = buses.overdrive(drive, terminal[node_a], terminal[node_b], tables[sizes[(copier[0], switch)]], on)
            except buses.BusError as error:
                raise spicedata.SimulationError(f"{copier.upper()} {switch.upper()}: {error}") from error
            if worst is None or value < worst[0]:
                worst = (value, f"{copier.upper()} {switch.upper()}")
    return worst


def hold_windows(data, vddd, frame):
    """For every held gate, the span of each compare cycle over which it holds.

    A copier that sampled in the cycle before holds from the moment its S3
    opens, so that its own injection does not count.
    """
    time_ns = data["time"] * 1e9
    windows = {}
    for copier in COPIERS:
        drive = data[f"{copier}_drive_s3"]
        spans = []
        for _, _, start in compare_cycles(frame):
            begin = start
            if spicedata.value_at(time_ns, drive, start) > 0.1 * vddd:
                after = (time_ns > start) & (drive < 0.1 * vddd)
                if not after.any():
                    raise spicedata.SimulationError(f"{copier.upper()} S3 never opens after {start} ns")
                begin = float(time_ns[after][0]) + 0.2
            spans.append((begin, start + CYCLE_NS - 0.5))
        for gate in HELD_GATES:
            windows[f"{copier}_{gate}"] = spans
    return windows


def bus_figures(time_ns, waves, frame):
    """Largest deviation of each compared bus from its quiet reset level, clamped and from the edge."""
    quiet = {bus: buses.quiet_level(time_ns, waves[f"vrst_{bus}"],
                                    frame_start(frame) + QUIET_CYCLES[0] * CYCLE_NS,
                                    frame_start(frame) + QUIET_CYCLES[1] * CYCLE_NS, f"vrst_{bus}")
             for bus in ("a", "b")}
    clamped = peak = None
    for bit, bus, start in compare_cycles(frame):
        for kind, begin in (("clamped", start + CLAMP_SETTLE_NS), ("peak", start)):
            deviation, _, at = buses.excursion(time_ns, waves[f"bus_{bus}"], quiet[bus],
                                               [(begin, start + CYCLE_NS)], f"bus_{bus}")
            item = (deviation, bit, bus, at - start)
            if kind == "clamped" and (clamped is None or abs(deviation) > abs(clamped[0])):
                clamped = item
            if kind == "peak" and (peak is None or abs(deviation) > abs(peak[0])):
                peak = item
    return clamped, peak


def conversion_input(environment):
    """Sensor current in uA and the code that it ideally reads.

    code_in places the input at the middle of that code. iin_ua gives the
    current itself, and a code_in given with it must be its ideal code, since
    the rows judge the converted code against code_in.
    """
    def number(name):
        try:
            return float(environment[f"SIGNOFF_{name.upper()}"])
        except ValueError:
            raise SystemExit(f"{name} must be a number, not {environment[f'SIGNOFF_{name.upper()}']!r}") from None

    code_in = None
    if "SIGNOFF_CODE_IN" in environment:
        value = number("code_in")
        if not value.is_integer():
            raise SystemExit(f"code_in must be a whole code, not {value}")
        code_in = int(value)
    if "SIGNOFF_IIN_UA" not in environment:
        if code_in is None:
            raise SystemExit("convert needs code_in or iin_ua")
        return measure.input_current_ua(code_in), code_in
    iin_ua = number("iin_ua")
    ideal = measure.ideal_code(iin_ua)
    if code_in is not None and code_in != ideal:
        raise SystemExit(f"code_in {code_in} is not the ideal code {ideal} of iin_ua {iin_ua} uA")
    return iin_ua, ideal


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["convert", "ripple"])
    args = parser.parse_args()
    frames = WARM_FRAMES + (1 if args.bench == "convert" else 5)
    ripple_phase = None if args.bench == "convert" else float(os.environ["SIGNOFF_RIPPLE_PHASE"])

    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = os.environ.get("SIGNOFF_DIR", ".")
    iin_ua, code_in = conversion_input(os.environ)
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ.get("SIGNOFF_VDDD", vdd))

    print(f"{args.bench}: {iin_ua:.6f} uA (code {code_in}) at {os.environ.get('SIGNOFF_CORNER', '?')}, "
          f"{frames} frames", flush=True)
    sim_args = sequencer.link(os.path.join(ROOT, "build", "lescad_seq.vvp"), workdir)
    path = os.path.join(workdir, f"{args.bench}.sp")
    with open(path, "w") as handle:
        handle.write(deck(header, netlist, code_in, vdd, vddd, frames, ripple_phase, sim_args,
                          codes_only=args.bench == "ripple", iin_ua=iin_ua))
    result = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True)
    with open(os.path.join(workdir, "ngspice.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    spicedata.check_log(result.returncode, result.stdout + result.stderr)

    names = ["iin", "vin_ref", "bus_a", "vrst_a", "bus_b", "vrst_b", "vdda", "isupply"] + CODE_BITS + ["valid"]
    waves = spicedata.read_wrdata(os.path.join(workdir, "waves.dat"), names)
    time_ns = waves["time"] * 1e9

    codes = [read_code(time_ns, waves, frame, vddd) for frame in range(WARM_FRAMES, frames)]
    if args.bench == "ripple":
        print("# codes of the quiet frame and the four rippled ones: " + " ".join(str(code) for code in codes))
        print(f"code_shift_lsb = {max(abs(code - codes[0]) for code in codes[1:])}")
        return
    code_out = codes[0]
    measured = WARM_FRAMES

    # switch overdrive, bus excursion and held gates from node voltages only
    data = read_nodes(workdir)
    if not np.array_equal(data["time"], waves["time"]):
        raise spicedata.SimulationError("nodes.dat and waves.dat are on different time scales")
    overdrive, worst_switch = smallest_overdrive(data, read_thresholds(workdir), vddd, frame_start(measured))
    clamped, peak = bus_figures(time_ns, waves, measured)
    # a P memory holds its source-gate voltage, so its gate is read against vdda
    gates = {name: (waves["vdda"] - data[name]) if name.startswith("p") else data[name]
             for name in hold_windows(data, vddd, measured)}
    change, gate_name, compare = buses.held_change(time_ns, gates, hold_windows(data, vddd, measured))

    # average the supply power over the measured frame
    current = spicedata.average(time_ns, -waves["isupply"], frame_start(measured), frame_start(measured + 1))
    power_uw = current * vdd * 1e6

    print(f"code = {code_out}")
    print(f"ideal_code = {code_in}")
    for cycle in (1, 2):
        end_ns = frame_start(measured) + (cycle + 1) * CYCLE_NS - 0.5
        offset = spicedata.value_at(time_ns, waves["iin"] - waves["vin_ref"], end_ns)
        print(f"iin_dev_c{cycle}_mv = {offset * 1e3:.4f}")
    deviation, bit, bus, at = clamped
    print(f"# largest clamped excursion in bit {bit} on bus_{bus}, {at:.1f} ns into the compare")
    print(f"bus_excursion_mv = {abs(deviation) * 1e3:.2f}")
    deviation, bit, bus, at = peak
    print(f"# largest excursion from the edge in bit {bit} on bus_{bus}, {at:.1f} ns into the compare")
    print(f"bus_peak_mv = {abs(deviation) * 1e3:.2f}")
    print(f"# largest held-gate change on {gate_name.replace('_', ' ')} across the compare of bit {compare + 1}")
    print(f"held_gate_change_mv = {abs(change) * 1e3:.4f}")
    print(f"# smallest gate-switch overdrive on {worst_switch}")
    print(f"min_overdrive_mv = {overdrive * 1e3:.1f}")
    print(f"error_lsb = {measure.code_error(code_out, code_in)}")
    print(f"power_uw = {power_uw:.2f}")

    # the model with this corner's block parameters, noise off, on the same input
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    params = os.path.join(workdir, "model.params")
    model_params.make(os.path.join(workdir, "model_params"), header, netlist, vdd, corner, False, params)
    vvp = model.build(os.path.join(workdir, "lescad_model.vvp"))
    model_code = int(model.run(vvp, params, 1, offset_ua=iin_ua)[0])
    print(f"# model code {model_code}, transistor code {code_out}")
    print(f"code_diff_lsb = {abs(model_code - code_out)}")


if __name__ == "__main__":
    try:
        main()
    except (spicedata.SimulationError, sequencer.SequencerError, measure.MeasurementError, buses.BusError,
            model_params.ParameterError, model.ModelError) as error:
        raise SystemExit(f"convert.py: {error}")
