#!/usr/bin/env python3
"""Start-up of the reference bank and the first valid code"""

import os
import subprocess
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import convert  # noqa: E402
from lescad import measure  # noqa: E402
from lescad import sequencer  # noqa: E402
from lescad import spicedata  # noqa: E402

RAMP_US = 10.0
# bank-only run of the late case: iref arrives this long after vdda has settled
LATE_IREF_US = RAMP_US + 10.0
# the bank-only runs end well after every unit has settled; the final value is the mean of the last microsecond
BANK_STOP_US = {"ramp": 40.0, "late": 50.0}
SETTLE_TOLERANCE = 1e-3
# a final window that still drifts by more than this means the run was too short to judge
FINAL_DRIFT = 2e-4

# The converter run of the late case starts from the operating point with vdda at its
# final value and no iref, which stands for a supply that settled long before. Frames
# that start less than the datasheet wait after iref are not counted; the units settle to
# 0.1 % within 13.9 us of iref at ss_cold. Here iref arrives 50 ns before the first
# frame after reset, so the frame counted is the fourth.
WAIT_AFTER_IREF_US = 15.0
LATE_RESET_NS = convert.RESET_NS
LATE_IREF_NS = convert.FRAME_START_NS - 50.0

# The power-on reset holds rst_n for 10 us after vdda reaches its final value; the bank
# settles to 0.1 % within 8.8 us of the end of the ramp at ss_cold. The 30 ns keep the
# release off a clock edge.
POR_HOLD_US = 10.0
RAMP_RESET_NS = (RAMP_US + POR_HOLD_US) * 1e3 + 30.0

# Sensor and reference cannot drive a node above vdda: both fade out over the last few
# millivolts of headroom, which leaves them exact at the input's 0.1 V and iref's 1 V.
HEADROOM_V = 0.005


def compliance(node):
    return f"(1 - exp(-max(v(vdda) - v({node}), 0)/{HEADROOM_V}))"


def reference_lines(enable_ns):
    if enable_ns is None:
        enable = "1"
    else:
        enable = "v(iref_on)"
    lines = []
    if enable_ns is not None:
        lines.append(f"vreference_on iref_on 0 pwl(0 0 {enable_ns}n 0 {enable_ns + 0.2}n 1)")
    lines += [
        f"breference vdda iref i = 20u*{enable}*{compliance('iref')}",
        "rreference vdda iref 1g",
        "creference iref 0 0.5p",
    ]
    return lines


def supply_lines(vdd, ramp):
    if ramp:
        return [f"vsupply supply 0 pwl(0 0 {RAMP_US}u {vdd})"]
    return [f"vsupply supply 0 {vdd}"]


def bank_deck(header, netlist, case, vdd, vddd, slot):
    """Bank alone, sink unit and source unit `slot` on their buses from the start."""
    stop_us = BANK_STOP_US[case]
    enable_ns = None if case == "ramp" else LATE_IREF_US * 1e3
    steer = {name: 0.0 for name in ("snk0_a", "snk1_a", "snk2_a", "src0_a", "src0_b", "src1_b", "src2_b")}
    steer[f"snk{slot}_a"] = vddd
    steer[f"src{slot}_b"] = vddd
    lines = [
        f"* Lescad bank start-up, {case}, units {slot} and {slot + 3} on the buses",
        f".include {header}",
        f".include {netlist}",
        "",
        *supply_lines(vdd, True),
        "rsupply supply vdda 1",
        "vground vssa 0 0",
        "",
        *reference_lines(enable_ns),
        "",
        "* buses at their reset levels through a real load",
        "ba level_a vssa v = v(vrst_a)",
        "va_meas level_a load_a 0",
        "ra load_a bus_a 1k",
        "ca bus_a vssa 150f",
        "bb level_b vssa v = v(vrst_b)",
        "vb_meas level_b load_b 0",
        "rb load_b bus_b 1k",
        "cb bus_b vssa 150f",
        "",
        "* steering lines from the logic supply",
        *[f"vs_{name} s_{name} vssa {level}\nrs_{name} s_{name} {name} 100" for name, level in steer.items()],
        "",
        "* bias lines loaded as by the other blocks",
        "cl_vbn vbn vssa 200f",
        "cl_vbp vbp vdda 200f",
        "cl_vcn vcn vssa 50f",
        "cl_vcp vcp vdda 50f",
        "cl_vxn vxn vssa 50f",
        "cl_vin_ref vin_ref vdda 50f",
        "cl_park_n park_n vssa 50f",
        "cl_park_p park_p vssa 50f",
        "",
        "xbank iref bus_a bus_b snk0_a snk1_a snk2_a src0_a src0_b src1_b src2_b vbn vbp vcn vcp vxn",
        "+ vrst_a vrst_b vin_ref park_n park_p vdda vssa lescad_bank",
        "",
        ".control",
        "set num_threads=1",
        "save i(va_meas) i(vb_meas)",
        f"tran 10n {stop_us}u 0 20n",
        "wrdata units.dat i(va_meas) i(vb_meas)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(workdir, name, text):
    path = os.path.join(workdir, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(workdir, f"{name}.log"), "w") as handle:
        handle.write(log)
    spicedata.check_log(result.returncode, log)
    # ngspice goes on without the sequencer when d_cosim cannot load it
    if "Unable to open input file" in log:
        raise spicedata.SimulationError(f"{name}: the sequencer was not loaded")


def settle_time_us(time_us, current, event_us, stop_us):
    """Time after event_us from which the current stays within SETTLE_TOLERANCE of its final value."""
    last = time_us >= stop_us - 1.0
    final = float(np.mean(current[last]))
    if abs(final) < 1e-6:
        raise spicedata.SimulationError(f"the unit carries {final:.3g} A at the end of the run")
    drift = float(np.max(np.abs(current[last] / final - 1)))
    if drift > FINAL_DRIFT:
        raise spicedata.SimulationError(f"the unit still moves by {drift:.2%} in the last microsecond")
    outside = np.nonzero(np.abs(current / final - 1) > SETTLE_TOLERANCE)[0]
    if len(outside) == 0:
        return 0.0
    return max(float(time_us[outside[-1] + 1]) - event_us, 0.0)


def unit_settling(header, netlist, workdir, case, vdd, vddd):
    event_us = 0.0 if case == "ramp" else LATE_IREF_US
    times = {}
    for slot in range(3):
        name = f"bank_{case}_{slot}"
        print(f"startup: bank alone, {case}, units {slot} and {slot + 3}", flush=True)
        run_ngspice(workdir, name, bank_deck(header, netlist, case, vdd, vddd, slot))
        data = spicedata.read_wrdata(os.path.join(workdir, "units.dat"), ["sink", "source"])
        time_us = data["time"] * 1e6
        times[slot] = settle_time_us(time_us, data["sink"], event_us, BANK_STOP_US[case])
        times[slot + 3] = settle_time_us(time_us, data["source"], event_us, BANK_STOP_US[case])
    return times


def first_frame(case):
    """(frame origin in ns, index of the frame counted, reset release in ns)."""
    if case == "ramp":
        release_ns = RAMP_RESET_NS
        # the sequencer leaves reset at the next rising edge into its refresh cycles
        edge_ns = np.ceil(release_ns / convert.CYCLE_NS) * convert.CYCLE_NS
        return edge_ns + convert.LEAD_CYCLES * convert.CYCLE_NS, convert.WARM_FRAMES, release_ns
    origin_ns = convert.FRAME_START_NS
    frame = 0
    while convert.frame_start(frame, origin_ns) < LATE_IREF_NS + WAIT_AFTER_IREF_US * 1e3:
        frame += 1
    return origin_ns, max(frame, convert.WARM_FRAMES), LATE_RESET_NS


def converter_stimulus(case, code_in, vdd, vddd, release_ns, stop_ns):
    iin_ua = measure.input_current_ua(code_in)
    enable_ns = None if case == "ramp" else LATE_IREF_NS
    return [
        "* supplies through their source resistance",
        *supply_lines(vdd, case == "ramp"),
        "rsupply supply vdda 1",
        "vground vssa 0 0",
        "",
        "* sensor: 0 to 20 uA returned to vdda, 10 Mohm || 1 pF",
        f"bsensor vdda iin i = {iin_ua:.9g}u*{compliance('iin')}",
        "rsensor vdda iin 10meg",
        "csensor vdda iin 1p",
        "",
        "* reference: a bias-block output with its routing",
        *reference_lines(enable_ns),
        "",
        "* clock from the start, reset released as the power-on reset releases it, 200 ps edges",
        *convert.clock(vddd, stop_ns),
        f"vreset rst_n 0 pwl(0 0 {release_ns}n 0 {release_ns + 0.2}n {vddd})",
    ]


def first_code(header, netlist, workdir, case, code_in, vdd, vddd):
    origin_ns, frame, release_ns = first_frame(case)
    load_ns = convert.frame_start(frame, origin_ns) + (convert.LOAD_CYCLE + 1) * convert.CYCLE_NS
    print(f"startup: converter, {case}, reset released at {release_ns / 1e3:.3f} us, "
          f"frame {frame} from {convert.frame_start(frame, origin_ns) / 1e3:.3f} us counted", flush=True)
    stimulus = converter_stimulus(case, code_in, vdd, vddd, release_ns, load_ns)
    sim_args = sequencer.link(os.path.join(ROOT, "build", "lescad_seq.vvp"), workdir)
    text = convert.deck(header, netlist, code_in, vdd, vddd, sim_args=sim_args, stimulus=stimulus,
                        stop_ns=load_ns, inner=False, codes_only=True)
    run_ngspice(workdir, f"convert_{case}", text)
    names = ["iin", "vin_ref", "bus_a", "vrst_a", "bus_b", "vrst_b", "vdda", "isupply"]
    waves = spicedata.read_wrdata(os.path.join(workdir, "waves.dat"), names + convert.CODE_BITS + ["valid"])
    time_ns = waves["time"] * 1e9
    return convert.read_code(time_ns, waves, frame, vddd, origin_ns), frame


def main():
    # late_iref = 0: vdda ramps with iref present; late_iref = 1: iref arrives after vdda has settled
    late = os.environ["SIGNOFF_LATE_IREF"]
    if late not in ("0", "1", "0.0", "1.0"):
        raise SystemExit(f"late_iref must be 0 or 1, not {late}")
    case = "late" if float(late) else "ramp"
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = os.environ.get("SIGNOFF_DIR", ".")
    code_in = float(os.environ["SIGNOFF_CODE_IN"])
    if not code_in.is_integer():
        raise SystemExit(f"code_in must be a whole code, not {code_in}")
    code_in = int(code_in)
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ.get("SIGNOFF_VDDD", vdd))
    print(f"startup: {case} at {os.environ.get('SIGNOFF_CORNER', '?')}, code {code_in}", flush=True)

    times = unit_settling(header, netlist, workdir, case, vdd, vddd)
    code, frame = first_code(header, netlist, workdir, case, code_in, vdd, vddd)

    event = "the start of the vdda ramp" if case == "ramp" else "iref"
    print(f"# unit settling to 0.1 % after {event}, bank alone; units 0 to 2 sink, 3 to 5 source")
    for unit, value in sorted(times.items()):
        print(f"settle_u{unit}_us = {value:.3f}")
    print(f"unit_settle_us = {max(times.values()):.3f}")
    print(f"# code of frame {frame} after reset")
    print(f"first_code = {code}")
    print(f"first_code_error_lsb = {measure.code_error(code, code_in)}")


if __name__ == "__main__":
    try:
        main()
    except (spicedata.SimulationError, measure.MeasurementError) as error:
        sys.exit(f"startup: {error}")
