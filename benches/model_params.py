#!/usr/bin/env python3
"""Model parameters at one corner, from block simulations"""

import argparse
import math
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import noise as noise_bench  # noqa: E402
from lescad import model  # noqa: E402
from lescad import spicedata  # noqa: E402
from lescad.quadnet import QuadNets  # noqa: E402

CYCLE_NS = 125.0
EDGE_NS = 0.2
IREF_UA = 20.0
SENSOR_MOHM = 10.0
# the sensor current of the input-stage op, in the middle of the range
STAGE_SENSOR_UA = 10.0
NOISE_SEED = 1
# the noise bench's cases whose held currents sit at 20 uA, the larger figure of each kind at ff_hot
NOISE_CASES = {"noise_input_copy_na": "n_from_input_20u", "noise_n_copy_na": "n_from_p_20u",
               "noise_p_copy_na": "p_from_n_20u"}

COPIERS = ("n1", "n2", "p1", "p2")
EXTERNAL = {"nx": "n", "px": "p", "ns": "n"}

# The copy deck, one cycle a row: (cycle, samplers, deliverers, steered lines). The external
# N copier nx feeds the P copiers, px takes what an N copier delivers and ns what a P copier
# delivers, so that every copier delivers into its next stage. Source unit 0 gives the 10 uA.
COPY_SCHEDULE = (
    (1, ["nx"], [], ["in_a"]),
    (2, ["n1", "p1"], ["nx"], ["in_a"]),
    (3, ["n2"], [], ["src0_a"]),
    (4, ["nx", "px"], ["n1"], ["src0_a"]),
    (5, ["p2", "ns"], ["nx", "p1"], []),
    (6, ["px"], ["n2"], []),
    (7, ["ns"], ["p2"], []),
)
COPY_CYCLES = 8
# (figure, ammeter, cycle at whose end it is read): what each copy took and what it gave
COPY_READS = (
    ("in_n_20", "vam_a", 2), ("out_n_20", "vm_px", 4),
    ("in_n_10", "vam_bank", 3), ("out_n_10", "vm_px", 6),
    ("in_p_20", "vam_b", 2), ("out_p_20", "vm_ns", 5),
    ("in_p_10", "vam_b", 5), ("out_p_10", "vm_ns", 7),
)
# Each unit's slot in the op deck: the sink on bus_a and the source on bus_b, then source unit 0 on bus_a
UNIT_SLOTS = (
    (("snk0_a", "src0_b"), ("unit_snk0_ratio", "unit_src0_b_ratio")),
    (("snk1_a", "src1_b"), ("unit_snk1_ratio", "unit_src1_ratio")),
    (("snk2_a", "src2_b"), ("unit_snk2_ratio", "unit_src2_ratio")),
    (("src0_a",), ("unit_src0_a_ratio",)),
)
STEERING = ("snk0_a", "snk1_a", "snk2_a", "src0_a", "src0_b", "src1_b", "src2_b")


class ParameterError(RuntimeError):
    pass


def pwl(name, node, spans, vdd):
    """A control source, high over each (start, end) span in ns, with 200 ps edges."""
    points = [(0.0, 0.0)]
    for start, end in sorted(spans):
        if start <= points[-1][0]:
            points[-1] = (points[-1][0], vdd)
        else:
            points += [(start, 0.0), (start + EDGE_NS, vdd)]
        points += [(end, vdd), (end + EDGE_NS, 0.0)]
    text = " ".join(f"{time:g}n {level:g}" for time, level in points)
    return f"{name} {node} 0 pwl({text})"


def merge(spans):
    merged = []
    for start, end in sorted(spans):
        if merged and start <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(end, merged[-1][1]))
        else:
            merged.append((start, end))
    return merged


def copy_controls(vdd):
    """Switch lines of every copier and the steering of the copy deck."""
    stop_ns = COPY_CYCLES * CYCLE_NS
    high = {}
    for cycle, samplers, deliverers, steered in COPY_SCHEDULE:
        start, end = cycle * CYCLE_NS, (cycle + 1) * CYCLE_NS
        for copier in samplers:
            for switch in ("s1", "s3"):
                high.setdefault(f"{copier}_{switch}", []).append((start, end))
            # the coarse step ends at the falling edge
            high.setdefault(f"{copier}_s4", []).append((start, start + CYCLE_NS / 2))
        for copier in deliverers:
            high.setdefault(f"{copier}_s2", []).append((start, end))
        for line in steered:
            high.setdefault(line, []).append((start, end))

    lines = []
    for copier in COPIERS + tuple(EXTERNAL):
        busy = merge(high.get(f"{copier}_s1", []) + high.get(f"{copier}_s2", []))
        idle, last = [], 0.0
        for start, end in busy:
            if start > last:
                idle.append((last, start))
            last = end
        if last < stop_ns:
            idle.append((last, stop_ns))
        for switch in ("s1", "s2", "s3", "s4"):
            # the external samplers never deliver
            if copier in ("px", "ns") and switch == "s2":
                continue
            lines.append(pwl(f"v{copier}_{switch}", f"{copier}_{switch}", merge(high.get(f"{copier}_{switch}", [])),
                             vdd))
        lines.append(pwl(f"v{copier}_s6", f"{copier}_s6", idle, vdd))
    for line in STEERING + ("in_a",):
        lines.append(pwl(f"v{line}", line, merge(high.get(line, [])), vdd))
    return lines


def copier_includes(netlist):
    """The plain copiers for the external ones, unless the netlist already defines them."""
    with open(netlist) as handle:
        text = handle.read().lower()
    lines = []
    for kind in ("n", "p"):
        if not re.search(rf"^\.subckt\s+lescad_copier_{kind}\s", text, re.M):
            lines.append(f".include {os.path.join(ROOT, 'spice', f'lescad_copier_{kind}.spice')}")
    return lines


def copy_deck(header, netlist, vdd):
    """N and P copies at 20 and 10 uA, each delivered into the copier that would sample it next."""
    stop_ns = COPY_CYCLES * CYCLE_NS
    quad_lines = " ".join(f"{copier}_s{k}" for copier in COPIERS for k in (1, 2, 3, 4, 6))
    gates_n = "g1 g1b g2 g2b g3 g3b g4 g4b g6"
    gates_p = "g1 g1b g2 g2b g3 g3b g4 g4b g6 g6b"
    quad_gates = " ".join(f"{copier}_{gate}" for copier in COPIERS
                          for gate in (gates_n if copier.startswith("n") else gates_p).split())

    def named(copier, gates):
        return " ".join(f"{copier}_{gate}" for gate in gates.split())

    lines = [
        "* Lescad model parameters: N and P copies at 20 and 10 uA",
        f".include {header}",
        f".include {netlist}",
        *copier_includes(netlist),
        "",
        "* no KLU: with it the operating point at ss_cold fails and the run starts from a dead bank",
        ".options method=gear",
        "",
        "* supply through its source resistance",
        f"vsupply supply 0 {vdd}",
        "rsupply supply vdda 1",
        "",
        "* sensor at 20 uA, 10 Mohm || 1 pF",
        "isensor vdda iin 20u",
        f"rsensor vdda iin {SENSOR_MOHM:g}meg",
        "csensor vdda iin 1p",
        "",
        "* reference with its routing",
        f"ireference vdda iref {IREF_UA:g}u",
        "rreference vdda iref 1g",
        "creference iref 0 0.5p",
        "",
        "* bank and input stage, each behind an ammeter onto bus_a",
        "xbank iref bank_a bus_b snk0_a snk1_a snk2_a src0_a src0_b src1_b src2_b vbn vbp vcn vcp vxn",
        "+ vrst_a vrst_b vin_ref park_n park_p vdda 0 lescad_bank",
        "vam_bank bank_a bus_a 0",
        "xinput iin in_out in_a vin_ref vbn vbp vdda 0 lescad_input",
        "vam_a in_out bus_a 0",
        "",
        "* quad with its drivers, comparator idle",
        f"xqd {quad_lines} {quad_gates} vdda 0 lescad_quad_drivers",
        f"xq bus_a bus_b park_n park_p {quad_gates} vxn vbn vbp vdda 0 lescad_quad",
        "xcomp bus_a bus_b cmp 0 0 0 0 vrst_a vrst_b vbn vbp vdda 0 lescad_comparator",
        "ccmp cmp 0 2f",
        "",
        "* routing between the blocks, as in lescad_adc",
        "cw_bus_a bus_a 0 20f",
        "cw_bus_b bus_b 0 20f",
        "cw_park_n park_n 0 15f",
        "cw_park_p park_p 0 15f",
        "cw_vbn vbn 0 20f",
        "cw_vbp vbp 0 20f",
        "cw_vxn vxn 0 10f",
        "cw_vrst_a vrst_a 0 10f",
        "cw_vrst_b vrst_b 0 10f",
        "cw_vin_ref vin_ref 0 10f",
        "cw_iin iin 0 20f",
        "",
        "* external N copier: samples on bus_a, delivers into P1 and P2 behind vam_b",
        f"xnxd nx_s1 nx_s2 nx_s3 nx_s4 nx_s6 {named('nx', gates_n)} vdda 0 lescad_drv_copier_n",
        f"xnx bus_a nx_out park_nx {named('nx', gates_n)} vxn vbn vbp vdda 0 lescad_copier_n",
        "vam_b bus_b nx_out 0",
        "xpkn park_nx park_nx vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of the bank's park_n load",
        "",
        "* external P sampler on bus_b behind vm_px, the next stage of N1 and N2",
        "vm_px px_in bus_b 0",
        f"xpxd px_s1 0 px_s3 px_s4 px_s6 {named('px', gates_p)} vdda 0 lescad_drv_copier_p",
        f"xpx px_in bus_a park_px {named('px', gates_p)} vbn vbp vdda 0 lescad_copier_p",
        "xpkp park_px park_px 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of the bank's park_p load",
        "",
        "* external N sampler on bus_a behind vm_ns, the next stage of P1 and P2",
        "vm_ns bus_a ns_in 0",
        f"xnsd ns_s1 0 ns_s3 ns_s4 ns_s6 {named('ns', gates_n)} vdda 0 lescad_drv_copier_n",
        f"xns ns_in park_ns park_ns {named('ns', gates_n)} vxn vbn vbp vdda 0 lescad_copier_n",
        "xpkns park_ns park_ns vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of the bank's park_n load",
        "",
        "* controls, 125 ns cycles; a sampler's coarse step is the first half, its fine step the second",
        *copy_controls(vdd),
        "",
        ".control",
        "set num_threads=1",
        "option reltol=1e-4",
        "save " + " ".join(sorted({f"i({meter})" for _, meter, _ in COPY_READS})),
        f"tran 0.5n {stop_ns:g}n 0 2n",
    ]
    for figure, meter, cycle in COPY_READS:
        end = (cycle + 1) * CYCLE_NS
        lines.append(f"meas tran {figure} avg i({meter}) from={end - 7:g}n to={end - 0.5:g}n")
    lines += [f"echo \"{figure} = $&{figure}\"" for figure, _, _ in COPY_READS]
    # echo keeps six digits, so each copy's change is echoed on its own, in pA
    for kind in ("n", "p"):
        for level in (20, 10):
            lines += [f"let change_{kind}_{level}_pa = 1e12*(out_{kind}_{level} - in_{kind}_{level})",
                      f"echo \"change_{kind}_{level}_pa = $&change_{kind}_{level}_pa\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def units_deck(header, netlist, vdd):
    """Unit currents and the input stage's offset, one op a unit slot, buses at their reset levels."""
    unit_amps = f"{IREF_UA / 2 * 1e-6:g}"
    sensor_amps = f"{STAGE_SENSOR_UA * 1e-6:g}"
    lines = [
        "* Lescad model parameters: unit ratios and input stage",
        f".include {header}",
        f".include {netlist}",
        "",
        f"vsupply vdda 0 {vdd}",
        "",
        "* sensor in mid-range, 10 Mohm || 1 pF",
        f"isensor vdda iin {STAGE_SENSOR_UA:g}u",
        f"rsensor vdda iin {SENSOR_MOHM:g}meg",
        "csensor vdda iin 1p",
        "",
        "* reference with its routing",
        f"ireference vdda iref {IREF_UA:g}u",
        "rreference vdda iref 1g",
        "creference iref 0 0.5p",
        "",
        "* buses and the input stage's output held at the reset levels behind ammeters",
        "ba level_a 0 v = v(vrst_a)",
        "va_meas level_a bus_a 0",
        "bb level_b 0 v = v(vrst_b)",
        "vb_meas level_b bus_b 0",
        "bi level_i 0 v = v(vrst_a)",
        "vi_meas in_out level_i 0",
        "",
        "* bias lines loaded as by the other blocks",
        "cl_vbn vbn 0 200f",
        "cl_vbp vbp vdda 200f",
        "",
        "xbank iref bus_a bus_b snk0_a snk1_a snk2_a src0_a src0_b src1_b src2_b vbn vbp vcn vcp vxn",
        "+ vrst_a vrst_b vin_ref park_n park_p vdda 0 lescad_bank",
        "xinput iin in_out in_a vin_ref vbn vbp vdda 0 lescad_input",
        f"vin_a in_a 0 {vdd}",
        *(f"v{line} {line} 0 0" for line in STEERING),
        "",
        ".control",
        "set num_threads=1",
    ]
    for slot, (steered, _) in enumerate(UNIT_SLOTS):
        lines += [f"alter v{line} dc = {vdd if line in steered else 0}" for line in STEERING]
        lines += [
            "op",
            "let ia = i(va_meas)",
            "let ib = i(vb_meas)",
            "let drop = v(vdda) - v(iin)",
            "let vbn_level = v(vbn)",
            # echo keeps six digits, so each current's distance from its nominal is echoed in pA
            f"let ia_pa = 1e12*(abs(ia) - {unit_amps})",
            f"let ib_pa = 1e12*(abs(ib) - {unit_amps})",
            f"let stage_pa = 1e12*(i(vi_meas) - {sensor_amps})",
            f"echo \"slot{slot}_a = $&ia\"",
            f"echo \"slot{slot}_b = $&ib\"",
            f"echo \"slot{slot}_a_pa = $&ia_pa\"",
            f"echo \"slot{slot}_b_pa = $&ib_pa\"",
            f"echo \"slot{slot}_stage_pa = $&stage_pa\"",
            f"echo \"slot{slot}_drop = $&drop\"",
            f"echo \"slot{slot}_vbn = $&vbn_level\"",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(text, workdir, name):
    path = os.path.join(workdir, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    try:
        result = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise ParameterError(f"ngspice is not on the path: {error}") from error
    log = result.stdout + result.stderr
    with open(os.path.join(workdir, f"{name}.log"), "w") as handle:
        handle.write(log)
    spicedata.check_log(result.returncode, log)
    return log


def logged(log, name):
    matches = re.findall(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
    if len(matches) != 1:
        raise ParameterError(f"expected one value of {name} in the ngspice log, found {len(matches)}")
    return float(matches[0])


def copy_errors(header, netlist, vdd, workdir):
    """Copy error of the N and P copiers in % of Iref, at 20 and 10 uA held."""
    log = run(copy_deck(header, netlist, vdd), workdir, "copies")
    values = {figure: logged(log, figure) for figure, _, _ in COPY_READS}
    errors = {}
    for kind in ("n", "p"):
        for level in (20, 10):
            taken = values[f"in_{kind}_{level}"]
            change = logged(log, f"change_{kind}_{level}_pa") * 1e-12
            # a copy far from its level means a copier or the bank did not work
            if abs(taken * 1e6 - level) > 0.05 * level:
                raise ParameterError(f"the {kind.upper()} copy at {level} uA took {taken * 1e6:.4f} uA")
            errors[f"copy_{kind}_error_{level}ua_pct"] = 100 * change / (IREF_UA * 1e-6)
    for key, value in errors.items():
        if abs(value) > 2:
            raise ParameterError(f"{key} = {value:.4f} % is not a working copy")
    return errors


def units_and_input(header, netlist, vdd, workdir):
    """Each unit's ratio to Iref/2, and the input stage's drop and offset."""
    log = run(units_deck(header, netlist, vdd), workdir, "units")
    unit_pa = IREF_UA / 2 * 1e6
    values = {}
    for slot, (steered, keys) in enumerate(UNIT_SLOTS):
        if logged(log, f"slot{slot}_vbn") < 0.3:
            raise ParameterError(f"the bank did not start in slot {slot}: vbn {logged(log, f'slot{slot}_vbn'):.3f} V")
        for line, key in zip(steered, keys):
            # sinks pull from bus_a, sources push into their bus
            bus = "a" if line.endswith("_a") else "b"
            sign = 1 if line.startswith("snk") else -1
            if sign * logged(log, f"slot{slot}_{bus}") <= 0:
                raise ParameterError(f"{line} drives bus_{bus} the wrong way in slot {slot}")
            values[key] = 1 + logged(log, f"slot{slot}_{bus}_pa") / unit_pa
    drop = logged(log, "slot0_drop")
    values["input_drop_v"] = drop
    values["input_offset_na"] = logged(log, "slot0_stage_pa") * 1e-3 - drop / SENSOR_MOHM * 1e3
    for key, value in values.items():
        if key.startswith("unit_") and abs(value - 1) > 0.05:
            raise ParameterError(f"{key} = {value:.5f} is not a working unit")
    if not 0.03 < drop < 0.3:
        raise ParameterError(f"the input node sits {drop:.4f} V below vdda")
    if abs(values["input_offset_na"]) > 200:
        raise ParameterError(f"the input stage's offset of {values['input_offset_na']:.1f} nA is not a working stage")
    return values


def noise_figures(header, netlist, vdd, workdir):
    """Sampled noise of the copies and the comparator, estimates from .noise by the noise bench's decks."""
    top = os.path.join(ROOT, "spice", "lescad_adc.spice")
    naming = QuadNets(netlist)
    cases = {case["name"]: case for case in noise_bench.CASES}
    common = noise_bench.common_deck(header, netlist, top, vdd, 0.0, naming, "* Lescad model noise, power-up")
    start = noise_bench.power_up(common, vdd, workdir)
    figures = {}
    for key, name in NOISE_CASES.items():
        case = cases[name]
        common = noise_bench.common_deck(header, netlist, top, vdd, case["iin"], naming, f"* Lescad model noise, {name}")
        figures[key] = noise_bench.copy_noise(case, common, naming, vdd, workdir, start) * 1e9
    common = noise_bench.common_deck(header, netlist, top, vdd, 0.0, naming, "* Lescad model noise, comparator")
    amps, _ = noise_bench.comparator_noise(common, naming, vdd, workdir)
    figures["noise_comparator_na"] = amps * 1e9
    return figures


def make(workdir, header, netlist, vdd, corner, with_noise, out):
    """Simulate the blocks at the corner and write the parameter file; returns its values."""
    os.makedirs(workdir, exist_ok=True)
    workdir = os.path.abspath(workdir)
    print(f"model parameters: units and input stage at {corner}", flush=True)
    values = {"iref_ua": IREF_UA, "sensor_r_mohm": SENSOR_MOHM}
    values.update(units_and_input(header, netlist, vdd, workdir))
    print(f"model parameters: copies at {corner}", flush=True)
    values.update(copy_errors(header, netlist, vdd, workdir))
    values["comparator_offset_na"] = 0.0
    values.update({"noise": 1 if with_noise else 0, "noise_seed": NOISE_SEED, "b1_late": 0})
    notes = ["Units, input stage and copies from their block decks; the comparator's nominal offset is taken as 0."]
    if with_noise:
        print(f"model parameters: noise at {corner}, estimates from .noise", flush=True)
        values.update(noise_figures(header, netlist, vdd, workdir))
        notes.append("Noise figures are estimates from .noise (noise bench decks, held currents at 20 uA).")
    else:
        values.update({key: 0.0 for key in ("noise_input_copy_na", "noise_n_copy_na", "noise_p_copy_na",
                                            "noise_comparator_na")})
        notes.append("Noise is off and its figures were not simulated.")
    model.write_params(values, out, f"Lescad model parameters at {corner}", notes)
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="parameter file to write")
    parser.add_argument("--noise", action="store_true", help="simulate the noise and switch it on")
    args = parser.parse_args()
    workdir = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "model_params")
    values = make(workdir, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                  float(os.environ["SIGNOFF_VDD"]), os.environ.get("SIGNOFF_CORNER", "?"), args.noise, args.out)
    for key in model.KEYS:
        print(f"# {key} {values[key]:.9g}")


if __name__ == "__main__":
    try:
        main()
    except (ParameterError, spicedata.SimulationError, model.ModelError) as error:
        raise SystemExit(f"model_params.py: {error}")
