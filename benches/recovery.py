#!/usr/bin/env python3
"""Frame pairs: a conversion that leaves the copiers out of range, then a normal one"""

import os
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import convert  # noqa: E402
from lescad import measure  # noqa: E402
from lescad import sequencer  # noqa: E402
from lescad import spicedata  # noqa: E402

# the second frame converts 0.4 of full scale
SECOND_CODE = 409

# First frame of each pair, by its sensor current in uA: the code it must read
# (None where the first code is not judged). At 11 uA the input falls to 9 uA after
# the b1 compare, which ends at the falling edge of c0, and before N1 samples in c1.
CASES = {
    30.0: dict(name="over-range", first_code=1023),
    0.0: dict(name="open sensor", first_code=0),
    11.0: dict(name="input stepped through U", first_code=None),
}
STEP_UA = 9.0
STEP_NS = 0.75 * convert.CYCLE_NS
EDGE_NS = 0.2


def sensor_pwl(first):
    """Sensor current: the first frame's, then the second frame's from c29 of the first frame."""
    second = measure.input_current_ua(SECOND_CODE)
    start = convert.frame_start(0)
    points = [(0.0, first)]
    if first == 11.0:
        points += [(start + STEP_NS, first), (start + STEP_NS + EDGE_NS, STEP_UA)]
    change = start + (convert.LOAD_CYCLE + 1) * convert.CYCLE_NS
    points += [(change, points[-1][1]), (change + EDGE_NS, second)]
    return "isensor vdda iin pwl(" + " ".join(f"{t:.4f}n {i:.9g}u" for t, i in points) + ")"


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = os.environ.get("SIGNOFF_DIR", ".")
    first_ua = float(os.environ["SIGNOFF_FIRST_UA"])
    if first_ua not in CASES:
        raise SystemExit(f"no recovery case starts at {first_ua} uA; known: {', '.join(str(k) for k in CASES)}")
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ.get("SIGNOFF_VDDD", vdd))
    print(f"recovery: {CASES[first_ua]['name']} at {first_ua:g} uA, then code {SECOND_CODE} "
          f"at {os.environ.get('SIGNOFF_CORNER', '?')}", flush=True)

    stop_ns = convert.frame_start(1) + (convert.LOAD_CYCLE + 1) * convert.CYCLE_NS
    stimulus = [sensor_pwl(first_ua) if line.startswith("isensor ") else line
                for line in convert.sources(SECOND_CODE, vdd, vddd, stop_ns)]
    if sum(line.startswith("isensor ") for line in stimulus) != 1:
        raise SystemExit("recovery: the conversion sources hold no single sensor line")
    sim_args = sequencer.link(os.path.join(ROOT, "build", "lescad_seq.vvp"), workdir)
    path = os.path.join(workdir, "recovery.sp")
    with open(path, "w") as handle:
        handle.write(convert.deck(header, netlist, SECOND_CODE, vdd, vddd, sim_args=sim_args, stimulus=stimulus,
                                  stop_ns=stop_ns, inner=False, codes_only=True))
    result = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True)
    with open(os.path.join(workdir, "ngspice.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    spicedata.check_log(result.returncode, result.stdout + result.stderr)

    names = ["iin", "vin_ref", "bus_a", "vrst_a", "bus_b", "vrst_b", "vdda", "isupply"]
    waves = spicedata.read_wrdata(os.path.join(workdir, "waves.dat"), names + convert.CODE_BITS + ["valid"])
    time_ns = waves["time"] * 1e9
    first = convert.read_code(time_ns, waves, 0, vddd)
    second = convert.read_code(time_ns, waves, 1, vddd)

    print(f"first_code = {first}")
    expected = CASES[first_ua]["first_code"]
    if expected is not None:
        print(f"first_error_lsb = {abs(first - expected)}")
    print(f"second_code = {second}")
    print(f"error_lsb = {measure.code_error(second, SECOND_CODE)}")


if __name__ == "__main__":
    main()
