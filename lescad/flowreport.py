"""Figures of the sequencer's OpenROAD flow run"""

import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree


class ReportError(RuntimeError):
    pass


PLATFORM = "sky130hd"
DESIGN = "lescad_seq"
VARIANT = "base"

# OpenSTA returns a huge slack when no path reaches an endpoint
NO_PATH_NS = 1e6


def _read(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


def _number(text, path, what):
    try:
        value = float(text)
    except ValueError as error:
        raise ReportError(f"{path}: {what} is not a number: {text!r}") from error
    if not math.isfinite(value):
        raise ReportError(f"{path}: {what} is not finite: {text!r}")
    return value


def _count(text, path, what):
    if not re.fullmatch(r"\d+", text):
        raise ReportError(f"{path}: {what} is not a count: {text!r}")
    return int(text)


def route_violations(path):
    """Violations left by the detailed router, one 'violation type:' record each."""
    text = _read(path)
    count = len(re.findall(r"^\s*violation type:", text, re.M))
    if count == 0 and text.strip():
        raise ReportError(f"{path} holds text but no violation record")
    return count


def antenna_violations(path):
    """Nets that break the antenna rule in the router's last check, from its log."""
    text = _read(path)
    found = re.findall(r"Found\s+(\S+)\s+net violations", text)
    if not found:
        raise ReportError(f"{path} has no antenna check")
    return _count(found[-1], path, "the antenna net count")


def klayout_violations(path):
    """Markers in the KLayout DRC report database."""
    try:
        root = ElementTree.parse(path).getroot()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error
    except ElementTree.ParseError as error:
        raise ReportError(f"{path} is not a report database: {error}") from error
    if root.tag != "report-database":
        raise ReportError(f"{path} is not a report database (root {root.tag})")
    items = root.find("items")
    if items is None:
        raise ReportError(f"{path} has no items section")
    return len(items.findall("item"))


SUMMARY_KEYS = ("corner", "liberty", "setup_slack_ns", "hold_slack_ns", "max_slew_violations",
                "max_cap_violations")


def corner_timing(path):
    """Setup and hold slack and electrical violations from flow/sta.tcl's summary."""
    text = _read(path)
    fields = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) == 2 and parts[0] in SUMMARY_KEYS:
            if parts[0] in fields:
                raise ReportError(f"{path} gives {parts[0]} twice")
            fields[parts[0]] = parts[1]
    for key in SUMMARY_KEYS:
        if key not in fields:
            raise ReportError(f"{path} has no {key} line")
    if re.search(r"unconstrained endpoint", text, re.I):
        raise ReportError(f"{path}: some endpoints are unconstrained")

    timing = {"corner": fields["corner"], "liberty": fields["liberty"]}
    for key in ("setup_slack_ns", "hold_slack_ns"):
        value = _number(fields[key], path, key)
        if abs(value) >= NO_PATH_NS:
            raise ReportError(f"{path}: {key} of {value:g} means no path was timed")
        timing[key] = value
    for key in ("max_slew_violations", "max_cap_violations"):
        timing[key] = _count(fields[key], path, key)
    timing["slack_ns"] = min(timing["setup_slack_ns"], timing["hold_slack_ns"])
    return timing


def total_power_w(path):
    """Total power from OpenSTA's report_power (internal, switching, leakage, total, share)."""
    text = _read(path)
    rows = re.findall(r"^Total\s+(.*)$", text, re.M)
    if len(rows) != 1:
        raise ReportError(f"{path} has {len(rows)} Total rows in its power report, expected one")
    columns = rows[0].split()
    if len(columns) < 4:
        raise ReportError(f"{path}: the Total row has {len(columns)} columns: {rows[0]!r}")
    return _number(columns[3], path, "the total power")


def design_area(path):
    """Standard-cell area and utilisation from the flow's final report."""
    text = _read(path)
    found = re.findall(r"^Design area (\S+) um?\^2 (\S+)% utilization", text, re.M)
    if not found:
        raise ReportError(f"{path} has no design area line")
    area, utilisation = found[-1]
    return _number(area, path, "the design area"), _number(utilisation, path, "the utilisation")


def die_area(path):
    """Die width and height in um from the final DEF."""
    text = _read(path)
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    box = re.search(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", text, re.M)
    if not units or not box:
        raise ReportError(f"{path} has no UNITS or DIEAREA line")
    scale = int(units.group(1))
    x0, y0, x1, y1 = (int(value) for value in box.groups())
    if x1 <= x0 or y1 <= y0:
        raise ReportError(f"{path}: empty die area")
    return (x1 - x0) / scale, (y1 - y0) / scale


def flow_paths(work):
    tail = os.path.join(PLATFORM, DESIGN, VARIANT)
    reports = os.path.join(work, "reports", tail)
    return {
        "route": os.path.join(reports, "5_route_drc.rpt"),
        "antenna": os.path.join(work, "logs", tail, "5_2_route.log"),
        "klayout": os.path.join(reports, "6_drc.lyrdb"),
        "final_log": os.path.join(work, "logs", tail, "6_report.log"),
        "def": os.path.join(work, "results", tail, "6_final.def"),
        "slow": os.path.join(work, "sta", "slow.rpt"),
        "fast": os.path.join(work, "sta", "fast.rpt"),
        "typical": os.path.join(work, "sta", "typical.rpt"),
    }


def summarise(work):
    """Every figure of a finished run, or ReportError."""
    paths = flow_paths(work)
    figures = {
        "route": route_violations(paths["route"]),
        "antenna": antenna_violations(paths["antenna"]),
        "klayout": klayout_violations(paths["klayout"]),
        "slow": corner_timing(paths["slow"]),
        "fast": corner_timing(paths["fast"]),
        "power_w": total_power_w(paths["typical"]),
        "area": design_area(paths["final_log"]),
        "die": die_area(paths["def"]),
    }
    figures["violations"] = figures["route"] + figures["antenna"] + figures["klayout"]
    return figures


def print_figures(figures):
    for name in ("slow", "fast"):
        timing = figures[name]
        print(f"{name} corner ({timing['liberty']}): setup {timing['setup_slack_ns']:.3f} ns, "
              f"hold {timing['hold_slack_ns']:.3f} ns, electrical violations "
              f"{timing['max_slew_violations']} slew, {timing['max_cap_violations']} cap")
    area, utilisation = figures["area"]
    width, height = figures["die"]
    print(f"routing {figures['route']}, antenna {figures['antenna']}, KLayout DRC {figures['klayout']}")
    print(f"cell area {area:.1f} um2 at {utilisation:.1f} % of the core, die {width:.2f} by {height:.2f} um")
    print(f"power at tt_025C_1v80 {figures['power_w'] * 1e6:.2f} uW")
    print(f"violations = {figures['violations']}")
    print(f"slack_slow_ns = {figures['slow']['slack_ns']:.4f}")
    print(f"slack_fast_ns = {figures['fast']['slack_ns']:.4f}")


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m lescad.flowreport BUILD_FLOW_FOLDER", file=sys.stderr)
        return 2
    try:
        figures = summarise(argv[1])
    except ReportError as error:
        print(f"flowreport: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
