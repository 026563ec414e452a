"""Real-number model: parameter files and runs in Icarus"""

import math
import os
import re
import subprocess

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SOURCES = ["model/lescad_model_bench.sv", "model/lescad_adc_model.sv", "rtl/lescad_seq.sv"]
IDEAL = os.path.join(ROOT, "tests", "cases", "model_ideal.params")

# Every key of a parameter file, in the order the writer puts them
KEYS = (
    "iref_ua",
    "sensor_r_mohm", "input_drop_v", "input_offset_na",
    "unit_snk0_ratio", "unit_snk1_ratio", "unit_snk2_ratio",
    "unit_src0_a_ratio", "unit_src0_b_ratio", "unit_src1_ratio", "unit_src2_ratio",
    "copy_n_error_10ua_pct", "copy_n_error_20ua_pct",
    "copy_p_error_10ua_pct", "copy_p_error_20ua_pct",
    "comparator_offset_na",
    "noise", "noise_seed",
    "noise_input_copy_na", "noise_n_copy_na", "noise_p_copy_na", "noise_comparator_na",
    "b1_late",
)
SWITCHES = ("noise", "b1_late")
WHOLE = ("noise_seed",)

FRAME_NS = 40 * 125.0
SAMPLE_RATE_HZ = 1e9 / FRAME_NS


class ModelError(RuntimeError):
    pass


def _check(values, where):
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise ModelError(f"{where}: missing {', '.join(missing)}")
    unknown = [key for key in values if key not in KEYS]
    if unknown:
        raise ModelError(f"{where}: unknown {', '.join(unknown)}")
    for key, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{where}: {key} = {value!r} is not a finite number")
        if key in SWITCHES and value not in (0, 1):
            raise ModelError(f"{where}: {key} must be 0 or 1, not {value}")
        if key in WHOLE and value != int(value):
            raise ModelError(f"{where}: {key} must be a whole number, not {value}")


def format_params(values, title, notes=()):
    """The text of a parameter file: a title, notes and one 'name value' line a key."""
    _check(values, "parameters")
    lines = [f"# {title}"]
    lines += [f"# {note}" for note in notes]
    lines.append("")
    for key in KEYS:
        value = values[key]
        text = str(int(value)) if key in SWITCHES + WHOLE else f"{float(value):.9g}"
        lines.append(f"{key:<24}{text}")
    return "\n".join(lines) + "\n"


def write_params(values, path, title, notes=()):
    with open(path, "w") as handle:
        handle.write(format_params(values, title, notes))
    return path


def parse_params(text, where="parameters"):
    """Values of a parameter file, held to the same rules as the model's own reader."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise ModelError(f"{where}:{number}: expected 'name value', got {line.strip()!r}")
        name, text_value = words
        if name not in KEYS:
            raise ModelError(f"{where}:{number}: unknown parameter {name}")
        if name in values:
            raise ModelError(f"{where}:{number}: {name} is given twice")
        try:
            values[name] = float(text_value)
        except ValueError:
            raise ModelError(f"{where}:{number}: {name} has no usable value in {text_value!r}") from None
    _check(values, where)
    return values


def read_params(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ModelError(f"cannot read the parameter file {path}: {error}") from error
    return parse_params(text, path)


def build(out):
    """Compile the model with its bench and the sequencer."""
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    command = ["iverilog", "-g2012", "-o", out] + [os.path.join(ROOT, source) for source in SOURCES]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise ModelError(f"iverilog is not on the path: {error}") from error
    if result.returncode != 0 or not os.path.isfile(out) or os.path.getsize(out) == 0:
        raise ModelError(f"the model did not compile:\n{result.stdout}{result.stderr}")
    return out


def run(vvp, params, frames, offset_ua=0.0, amplitude_ua=0.0, frequency_hz=0.0, phase_rad=0.0,
        slope_ua_per_us=0.0):
    """Codes of frames conversions of offset + amplitude sin(2 pi f t + phase) + slope t."""
    if frames < 1:
        raise ModelError(f"need at least one frame, not {frames}")
    command = ["vvp", "-n", vvp, f"+params={params}", f"+frames={int(frames)}",
               f"+offset_ua={offset_ua:.12g}", f"+amplitude_ua={amplitude_ua:.12g}",
               f"+frequency_hz={frequency_hz:.12g}", f"+phase_rad={phase_rad:.12g}",
               f"+slope_ua_per_us={slope_ua_per_us:.12g}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise ModelError(f"vvp is not on the path: {error}") from error
    output = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in output or "ERROR" in output:
        raise ModelError(f"the model run failed (exit {result.returncode}):\n{output[-2000:]}")
    codes = [int(value) for value in re.findall(r"^code = (\d+)$", result.stdout, re.M)]
    if len(codes) != frames:
        raise ModelError(f"the model printed {len(codes)} codes, expected {frames}")
    return np.array(codes, dtype=int)
