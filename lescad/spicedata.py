"""ngspice results for the benches"""

import numpy as np


class SimulationError(RuntimeError):
    pass


FATAL = ("error", "singular matrix", "timestep too small", "aborted", "simulation interrupted")

# d_cosim goes on without its Verilog when it cannot load the compiled file
NO_SEQUENCER = "unable to open input file"


def check_log(returncode, text):
    """Fail on a non-zero exit or any error line from ngspice."""
    if returncode != 0:
        raise SimulationError(f"ngspice exited with {returncode}")
    for line in text.splitlines():
        lowered = line.lower()
        if NO_SEQUENCER in lowered:
            raise SimulationError(f"the sequencer did not load in d_cosim, so no control line moved: {line.strip()}")
        if any(word in lowered for word in FATAL) and "no error" not in lowered:
            raise SimulationError(f"ngspice reported: {line.strip()}")


def read_wrdata(path, names):
    """Columns of a wrdata file, one (time, value) pair per vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 2 * len(names):
        raise SimulationError(f"{path} has {data.shape[1]} columns, expected {2 * len(names)}")
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds no usable waveform")
    columns = {"time": data[:, 0]}
    for index, name in enumerate(names):
        if not np.array_equal(data[:, 2 * index], data[:, 0]):
            raise SimulationError(f"{path}: vector {name} is on another time scale")
        columns[name] = data[:, 2 * index + 1]
    return columns


def _window(time, start, end):
    if not time[0] <= start < end <= time[-1]:
        raise SimulationError(f"window {start} to {end} lies outside the run ({time[0]} to {time[-1]})")


def value_at(time, values, at):
    if not time[0] <= at <= time[-1]:
        raise SimulationError(f"time {at} lies outside the run ({time[0]} to {time[-1]})")
    return float(np.interp(at, time, values))


def average(time, values, start, end):
    """Time average by the trapezoid rule over start..end."""
    _window(time, start, end)
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]))
    return float(np.sum((v[1:] + v[:-1]) / 2 * np.diff(t)) / (end - start))


def extreme(time, values, start, end):
    """The value of largest magnitude within start..end, with its sign."""
    _window(time, start, end)
    inside = (time >= start) & (time <= end)
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]))
    return float(v[np.argmax(np.abs(v))])


def read_op_raw(path, last=False):
    """Node voltages of an operating point, or of a run's last point, written as an ASCII rawfile."""
    try:
        with open(path) as handle:
            text = handle.read().splitlines()
    except OSError as error:
        raise SimulationError(f"cannot read {path}: {error}") from error
    try:
        variables_at = text.index("Variables:")
        values_at = text.index("Values:")
    except ValueError as error:
        raise SimulationError(f"{path} is not an ASCII rawfile") from error
    names = []
    for line in text[variables_at + 1:values_at]:
        fields = line.split()
        if len(fields) != 3:
            raise SimulationError(f"{path}: unreadable variable line {line!r}")
        names.append((fields[1], fields[2]))
    values = []
    for line in text[values_at + 1:]:
        fields = line.split()
        if fields:
            values.append(float(fields[-1]))
    if last and values and len(values) % len(names) == 0:
        values = values[-len(names):]
    if len(values) != len(names):
        raise SimulationError(f"{path} holds {len(values)} values for {len(names)} variables")
    levels = {}
    for (name, kind), value in zip(names, values):
        if kind == "voltage" and name.startswith("v(") and "#" not in name:
            levels[name[2:-1]] = value
    if not levels:
        raise SimulationError(f"{path} holds no node voltage")
    return levels

