#!/usr/bin/env python3
"""Conversions on transistors"""

import argparse
import math
import os
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)

from lescad import measure  # noqa: E402
from lescad import sequencer  # noqa: E402
from lescad import spicedata  # noqa: E402

CYCLE_NS = 125.0
RESET_NS = 300.0
# the sequencer leaves reset at the clock edge after RESET_NS in cycle 39, so c0 starts one cycle later
FRAME_START_NS = 500.0
FRAME_CYCLES = 40
LOAD_CYCLE = 28
FRAME_NS = FRAME_CYCLES * CYCLE_NS
# the sequencer drops the code of the first frame after reset, which primes the copiers
WARM_FRAMES = 1

SWITCHES = [f"{copier}_s{k}" for copier in ("n1", "n2", "p1", "p2") for k in range(1, 7)]
OTHERS = ["snk0_a", "snk1_a", "snk2_a", "src0_a", "src0_b", "src1_b", "src2_b", "in_a",
          "cmp_sel_a", "cmp_sel_b", "cmp_rst", "cmp_lat"]
CODE_BITS = [f"code{k}" for k in range(9, -1, -1)]

# single-type gate switches, whose overdrive with body effect sets the bus window
GATE_SWITCHES = [(copier, switch) for copier in ("n1", "n2", "p1", "p2") for switch in ("s3", "s4", "s5")]


def switch_vectors(copier, switch):
    device = f"@m.xadc.xquad.x{copier}.x{switch}.msky130_fd_pr__nfet_01v8_lvt"
    gate = f"v(xadc.{copier}_g{switch[1]})"
    return f"{device}[vgs]", f"{device}[vth]", gate


def frame_start(frame):
    return FRAME_START_NS + frame * FRAME_NS


def compare_windows(frame):
    """(bus, start, end) of the integration in every compare cycle of a frame, in ns."""
    windows = []
    for bit in range(1, 11):
        start = frame_start(frame) + 3 * (bit - 1) * CYCLE_NS
        bus = "a" if bit % 2 else "b"
        # from the reset release, about 8 ns after the edge at ss, to the falling edge
        windows.append((bus, start + 10.0, start + CYCLE_NS / 2))
    return windows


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


def deck(header, netlist, code_in, vdd, vddd, frames=1, ripple_phase=None, sim_args=sequencer.LINK):
    iin_ua = measure.input_current_ua(code_in)
    top = os.path.join(ROOT, "spice", "lescad_adc.spice")
    stop_ns = frame_start(frames)
    digital = " ".join(f"d_{name}" for name in SWITCHES + OTHERS + CODE_BITS + ["valid"])
    analog_controls = " ".join(SWITCHES + OTHERS)
    probes = " ".join(" ".join(switch_vectors(*item)) for item in GATE_SWITCHES)
    lines = [
        f"* Lescad conversion of code {code_in}",
        f".include {header}",
        f".include {netlist}",
        f".include {top}",
        "",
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
        f"vclock clk 0 pulse(0 {vddd} 0 0.2n 0.2n {CYCLE_NS / 2 - 0.2}n {CYCLE_NS}n)",
        f"vreset rst_n 0 pwl(0 0 {RESET_NS}n 0 {RESET_NS + 0.2}n {vddd})",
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
        ".control",
        "set num_threads=1",
        "save v(iin) v(vdda) i(vsupply) v(xadc.bus_a) v(xadc.bus_b) v(xadc.vrst_a) v(xadc.vrst_b)",
        "+ v(xadc.vin_ref) " + " ".join(f"v({name})" for name in CODE_BITS + ["valid"]),
        f"+ {probes}",
        # a step limit of 1 ns instead of the 0.1 ns print step runs 5x faster at reltol 1e-4
        f"tran 0.1n {stop_ns}n 0 1n",
        "wrdata waves.dat v(iin) v(xadc.vin_ref) v(xadc.bus_a) v(xadc.vrst_a) v(xadc.bus_b) v(xadc.vrst_b)"
        " v(vdda) i(vsupply) " + " ".join(f"v({name})" for name in CODE_BITS + ["valid"]),
        f"wrdata switches.dat {probes}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_code(time_ns, waves, frame, vddd):
    """Code loaded in cycle 28 of a frame, read while valid is high."""
    load_ns = frame_start(frame) + (LOAD_CYCLE + 0.5) * CYCLE_NS
    if spicedata.value_at(time_ns, waves["valid"], load_ns) < vddd / 2:
        raise spicedata.SimulationError(f"valid is not asserted in cycle 28 of frame {frame}")
    bits = [int(spicedata.value_at(time_ns, waves[name], load_ns) > vddd / 2) for name in CODE_BITS]
    return measure.bits_to_code(bits)


def smallest_overdrive(workdir, vddd, start_ns):
    """Least vgs - vth, body effect included, of any gate switch while its gate is high."""
    names = []
    for copier, switch in GATE_SWITCHES:
        names += [f"{copier}_{switch}_vgs", f"{copier}_{switch}_vth", f"{copier}_{switch}_gate"]
    data = spicedata.read_wrdata(os.path.join(workdir, "switches.dat"), names)
    worst = None
    for copier, switch in GATE_SWITCHES:
        key = f"{copier}_{switch}"
        # skip the gate's own edges: judge only where it has settled at the rail
        on = (data[f"{key}_gate"] > 0.98 * vddd) & (data["time"] * 1e9 >= start_ns)
        if not on.any():
            raise spicedata.SimulationError(f"gate switch {key} never closed")
        value = float(min(data[f"{key}_vgs"][on] - data[f"{key}_vth"][on]))
        if worst is None or value < worst[0]:
            worst = (value, f"{copier.upper()} {switch.upper()}")
    return worst


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["convert", "ripple"])
    args = parser.parse_args()
    frames = WARM_FRAMES + (1 if args.bench == "convert" else 5)
    ripple_phase = None if args.bench == "convert" else float(os.environ["SIGNOFF_RIPPLE_PHASE"])

    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = os.environ.get("SIGNOFF_DIR", ".")
    code_in = float(os.environ["SIGNOFF_CODE_IN"])
    if not code_in.is_integer():
        raise SystemExit(f"code_in must be a whole code, not {code_in}")
    code_in = int(code_in)
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ.get("SIGNOFF_VDDD", vdd))

    print(f"{args.bench}: code {code_in} at {os.environ.get('SIGNOFF_CORNER', '?')}, {frames} frames", flush=True)
    sim_args = sequencer.link(os.path.join(ROOT, "build", "lescad_seq.vvp"), workdir)
    path = os.path.join(workdir, f"{args.bench}.sp")
    with open(path, "w") as handle:
        handle.write(deck(header, netlist, code_in, vdd, vddd, frames, ripple_phase, sim_args))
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
    overdrive, worst_switch = smallest_overdrive(workdir, vddd, frame_start(WARM_FRAMES))

    # average the supply power over the measured frame
    measured = WARM_FRAMES
    current = spicedata.average(time_ns, -waves["isupply"], frame_start(measured), frame_start(measured + 1))
    power_uw = current * vdd * 1e6

    excursion = 0.0
    for bus, start, end in compare_windows(measured):
        deviation = spicedata.extreme(time_ns, waves[f"bus_{bus}"] - waves[f"vrst_{bus}"], start, end)
        excursion = max(excursion, abs(deviation))

    print(f"code = {code_out}")
    for cycle in (1, 2):
        end_ns = frame_start(measured) + (cycle + 1) * CYCLE_NS - 0.5
        offset = spicedata.value_at(time_ns, waves["iin"] - waves["vin_ref"], end_ns)
        print(f"iin_dev_c{cycle}_mv = {offset * 1e3:.4f}")
    print(f"bus_excursion_mv = {excursion * 1e3:.2f}")
    print(f"# smallest gate-switch overdrive on {worst_switch}")
    print(f"min_overdrive_mv = {overdrive * 1e3:.1f}")
    print(f"error_lsb = {measure.code_error(code_out, code_in)}")
    print(f"power_uw = {power_uw:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spicedata.SimulationError, sequencer.SequencerError, measure.MeasurementError) as error:
        raise SystemExit(f"convert.py: {error}")
