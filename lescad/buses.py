"""Bus and held-gate measurements of a conversion"""

import numpy as np


class BusError(ValueError):
    pass


def _check_wave(time, values, name):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise BusError(f"{name}: time and values must be equal one-dimensional records")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise BusError(f"{name}: the record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise BusError(f"{name}: time must rise")
    return time, values


def _inside(time, values, start, end, name):
    if not time[0] <= start < end <= time[-1]:
        raise BusError(f"{name}: window {start} to {end} lies outside the run ({time[0]} to {time[-1]})")
    keep = (time > start) & (time < end)
    t = np.concatenate(([start], time[keep], [end]))
    v = np.concatenate(([np.interp(start, time, values)], values[keep], [np.interp(end, time, values)]))
    return t, v


def quiet_level(time, values, start, end, name="reset level"):
    """Mean of a bias line over a stretch where nothing disturbs it."""
    time, values = _check_wave(time, values, name)
    t, v = _inside(time, values, start, end, name)
    return float(np.sum((v[1:] + v[:-1]) / 2 * np.diff(t)) / (end - start))


def excursion(time, bus, level, windows, name="bus"):
    """Largest deviation of a bus from a fixed level over the windows.

    Returns (deviation with its sign, index of the window, time of the extreme).
    """
    time, bus = _check_wave(time, bus, name)
    if not np.isfinite(level):
        raise BusError(f"{name}: the reference level is not finite")
    windows = list(windows)
    if not windows:
        raise BusError(f"{name}: no window to judge")
    worst = None
    for index, (start, end) in enumerate(windows):
        t, v = _inside(time, bus, start, end, name)
        k = int(np.argmax(np.abs(v - level)))
        deviation = float(v[k] - level)
        if worst is None or abs(deviation) > abs(worst[0]):
            worst = (deviation, index, float(t[k]))
    return worst


def held_change(time, gates, windows):
    """Largest change of any held gate from the start to the end of its window.

    gates maps a name to its record; windows maps the same name to a list of
    (start, end) pairs over which that gate is held. Returns (change with its
    sign, gate name, window index).
    """
    if not gates:
        raise BusError("no held gate to judge")
    worst = None
    for name, values in gates.items():
        t, v = _check_wave(time, values, name)
        spans = windows.get(name)
        if not spans:
            raise BusError(f"{name}: no hold window")
        for index, (start, end) in enumerate(spans):
            if not t[0] <= start < end <= t[-1]:
                raise BusError(f"{name}: window {start} to {end} lies outside the run")
            change = float(np.interp(end, t, v) - np.interp(start, t, v))
            if worst is None or abs(change) > abs(worst[0]):
                worst = (change, name, index)
    return worst


def threshold_table(level, vth):
    """Threshold against source level from a slow replica sweep, sorted and checked."""
    level = np.asarray(level, dtype=float)
    vth = np.asarray(vth, dtype=float)
    if level.ndim != 1 or level.shape != vth.shape or len(level) < 2:
        raise BusError("the replica sweep must give equal one-dimensional records")
    if not (np.all(np.isfinite(level)) and np.all(np.isfinite(vth))):
        raise BusError("the replica sweep holds a value that is not finite")
    order = np.argsort(level, kind="stable")
    level, vth = level[order], vth[order]
    if level[-1] - level[0] <= 0:
        raise BusError("the replica sweep does not move its source")
    return level, vth


def overdrive(gate, node_a, node_b, table, on):
    """Smallest gate-source voltage above threshold of an nfet switch while on.

    The source is the lower of the two terminals; the threshold comes from the
    replica table at that source level, which must cover it.
    """
    gate, node_a, node_b = (np.asarray(x, dtype=float) for x in (gate, node_a, node_b))
    on = np.asarray(on, dtype=bool)
    if not (gate.shape == node_a.shape == node_b.shape == on.shape):
        raise BusError("gate, terminals and on-mask must have one length")
    if not on.any():
        raise BusError("the switch is never on")
    level, vth = table
    source = np.minimum(node_a, node_b)[on]
    if source.min() < level[0] or source.max() > level[-1]:
        raise BusError(f"source levels {source.min():.3f} to {source.max():.3f} V leave the replica sweep"
                       f" ({level[0]:.3f} to {level[-1]:.3f} V)")
    values = gate[on] - source - np.interp(source, level, vth)
    if not np.all(np.isfinite(values)):
        raise BusError("overdrive is not finite")
    return float(values.min())
