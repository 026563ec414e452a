#!/usr/bin/env python3
"""Crossing runs"""

import argparse
import datetime
import json
import os
import re
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
BASE_CONFIG = "signoff/lescad.toml"
CONFIG = "build/crossings/lescad.toml"
RESULTS = "build/crossings/results.json"
DOC = "doc/crossings.md"

# Passives stay typical unless a crossing names them.
CROSSINGS = [
    dict(name="ss_hot_1v62", process="ss", vdd=1.62, temp=125,
         about="least switch overdrive with the most leakage"),
    dict(name="ff_hot_1v62", process="ff", vdd=1.62, temp=125,
         about="lowest bus levels with the least supply"),
    dict(name="ff_cold_1v98", process="ff", vdd=1.98, temp=-40,
         about="fastest edges, so the least time between driver classes"),
    dict(name="sf_cold_1v62", process="sf", vdd=1.62, temp=-40,
         about="N and P windows on each bus pulled apart"),
    dict(name="fs_cold_1v62", process="fs", vdd=1.62, temp=-40,
         about="N and P windows on each bus pulled apart the other way"),
    dict(name="ss_cold_rc_low", process="ss", vdd=1.62, temp=-40, res="low", cap="low",
         about="ss_cold with the passives of ff_hot"),
    dict(name="ff_hot_rc_high", process="ff", vdd=1.98, temp=125, res="high", cap="high",
         about="ff_hot with the passives of ss_cold"),
]

# The longest runs go first, so that the two workers finish together.
RUNS = [
    dict(bench="convert", options=["--at", "code_in=300"]),
    dict(bench="convert", options=["--at", "code_in=1000"]),
    dict(bench="noise", options=[]),
    dict(bench="copy", options=[]),
    dict(bench="offset", options=["--samples", "0"]),
    dict(bench="stability", options=[]),
    dict(bench="units", options=["--samples", "0"]),
    dict(bench="bank_loop", options=[]),
]

# Figures that go into the table, each of which the bench must print
SHOWN = {
    "copy": ["error_n1_pct", "error_n2_pct", "error_p1_pct", "error_p2_pct", "error_10u_pct", "droop_na",
             "s3_gap_ns", "class3_gap_ns", "release_gap_ns"],
    "stability": ["pm_copier_n_deg", "pm_copier_p_deg", "pm_input_deg"],
    "units": [f"error_u{unit}_pct" for unit in range(6)] + ["gain_pct"],
    "bank_loop": ["pm_bank_deg", "ugf_bank_khz"],
    "offset": ["offset_na", "offset_b_na"],
    "noise": ["input_referred_na", "comparator_na"],
    "convert": ["code", "error_lsb", "bus_excursion_mv", "min_overdrive_mv", "iin_dev_c1_mv", "iin_dev_c2_mv",
                "power_uw"],
}

# Runs without mismatch leave the 3-sigma rows out, and the noise bench has no row. Their
# nominal figures are held to the row's limit or the noise budget, and the copy bench's
# edge gaps to the 0.5 ns between driver classes; the table says which.
REFERENCE = {
    "copy": [(["s3_gap_ns", "class3_gap_ns"], 0.5, None, "edge-class rule"),
             (["release_gap_ns"], 2.0, None, "reset-release rule")],
    "units": [([f"error_u{unit}_pct" for unit in range(6)], -0.1, 0.1, "unit_mismatch limit, nominal units")],
    "offset": [(["offset_na", "offset_b_na"], -29.0, 29.0, "comparator_offset limit, nominal comparator")],
    "noise": [(["input_referred_na"], None, 7.5, "input-referred noise budget")],
}

ROW_LINE = re.compile(r"^row (\S+), ([^:]+): (.*)$")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
OVERDRIVE_LINE = re.compile(r"^# smallest gate-switch overdrive on (.+)$")

print_lock = threading.Lock()


def say(text):
    with print_lock:
        print(text, flush=True)


def git(*args):
    result = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"crossings: git {' '.join(args)} failed: {result.stderr.strip()}")
    return result.stdout.strip()


DESIGN_PATHS = ["spice", "benches", "rtl", "signoff", "lescad"]


def design_commit():
    """HEAD, the last commit that changed the design, and whether the worktree differs from HEAD there."""
    head = git("rev-parse", "--short=12", "HEAD")
    last = git("log", "-1", "--format=%h", "--", *DESIGN_PATHS)
    changed = git("status", "--porcelain", "--", *DESIGN_PATHS)
    return head, bool(changed), last


def load_rows():
    """Every [[spec]] row of the configuration and the limits it includes."""
    rows = {}
    with open(os.path.join(ROOT, BASE_CONFIG), "rb") as handle:
        config = tomllib.load(handle)
    sources = [config]
    include = config.get("include")
    for path in ([include] if isinstance(include, str) else include or []):
        with open(os.path.join(ROOT, path), "rb") as handle:
            sources.append(tomllib.load(handle))
    for source in sources:
        for row in source.get("spec", []):
            rows[row["name"]] = row
    if not rows:
        raise SystemExit(f"crossings: no rows found in {BASE_CONFIG}")
    return rows


def load_pending():
    pending = {}
    with open(os.path.join(ROOT, "signoff/pending")) as handle:
        for line in handle:
            fields = line.split(None, 1)
            if fields and fields[0].startswith("lescad:spec:"):
                pending[fields[0].split(":", 2)[2]] = fields[1].strip() if len(fields) > 1 else ""
    return pending


def toml_value(value):
    return f'"{value}"' if isinstance(value, str) else repr(value)


def write_config():
    """The project's configuration with the crossings added as corners."""
    with open(os.path.join(ROOT, BASE_CONFIG)) as handle:
        text = handle.read()
    lines = [text.rstrip("\n"), "", "# Crossings, run outside CI by tools/crossings.py"]
    for crossing in CROSSINGS:
        lines.append("[[corner]]")
        for key, value in crossing.items():
            if key == "about":
                continue
            lines.append(f"{key} = {toml_value(value)}")
        lines.append(f"params = {{vddd = {crossing['vdd']}}}")
        lines.append("")
    path = os.path.join(ROOT, CONFIG)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    result = subprocess.run(["signoff", "validate", CONFIG], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"crossings: signoff refuses {CONFIG}:\n{result.stdout}{result.stderr}")


def run_key(run, crossing):
    at = "".join(f"_{option.replace('=', '')}" for option in run["options"] if "=" in option)
    return f"{run['bench']}{at}@{crossing}"


def read_figures(folder):
    """Figures printed by the bench, last value of each name, from every log of the run."""
    figures, notes = {}, {}
    for directory, _, files in sorted(os.walk(folder)):
        for name in files:
            if name not in ("run.log", "command.log"):
                continue
            with open(os.path.join(directory, name), errors="replace") as handle:
                for line in handle:
                    match = FIGURE_LINE.match(line)
                    if match:
                        figures[match.group(1)] = float(match.group(2))
                    match = OVERDRIVE_LINE.match(line.strip())
                    if match:
                        notes["overdrive_switch"] = match.group(1)
    return figures, notes


def judge_rows(stdout, rows, pending):
    """Rows as signoff judged them, sorted into counted ones and those that do not apply here."""
    judged = []
    for line in stdout.splitlines():
        match = ROW_LINE.match(line.strip())
        if not match:
            continue
        name, verdict, detail = match.groups()
        row = rows.get(name, {})
        if verdict.startswith("met"):
            state = "met"
        elif verdict.startswith("not measured") and name in pending:
            state = "pending"
        elif verdict.startswith("not measured"):
            state = "not measured"
        else:
            state = "missed"
        if row.get("corners") and state != "not measured":
            state = "typical only"
        elif row.get("stretch") and state == "missed":
            state = "stretch missed"
        judged.append(dict(row=name, state=state, verdict=verdict, detail=detail))
    return judged


def judge_reference(bench, figures):
    checks = []
    for names, low, high, about in REFERENCE.get(bench, []):
        present = [name for name in names if name in figures]
        if not present:
            continue
        outside = [name for name in present
                   if (low is not None and figures[name] < low) or (high is not None and figures[name] > high)]
        checks.append(dict(figures=present, low=low, high=high, about=about, outside=outside))
    return checks


def simulate(run, crossing, out_root, commit):
    key = run_key(run, crossing)
    folder = os.path.join(out_root, key.replace("@", "_at_"))
    command = ["signoff", "sim", CONFIG, run["bench"], "--corner", crossing, "-j", "1", *run["options"],
               "--out", folder]
    started = datetime.datetime.now(datetime.timezone.utc)
    say(f"crossings: start {key}")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    minutes = (datetime.datetime.now(datetime.timezone.utc) - started).total_seconds() / 60
    with open(folder + ".out", "w") as handle:
        handle.write(result.stdout + result.stderr)
    figures, notes = read_figures(folder)
    return dict(
        key=key, bench=run["bench"], crossing=crossing, options=run["options"],
        command=" ".join(command[:command.index("-j")] + run["options"]),
        date=started.strftime("%Y-%m-%d"), minutes=round(minutes, 2), commit=commit[0], dirty=commit[1],
        design=commit[2], returncode=result.returncode, output=result.stdout + result.stderr, figures=figures, notes=notes,
    )


def judge(record, rows, pending):
    """Rows, nominal limits and problems of one run, and its outcome."""
    judged = judge_rows(record["output"], rows, pending)
    figures = record["figures"]
    problems = [f"no figure {name} was printed" for name in SHOWN[record["bench"]] if name not in figures]
    problems += [f"row {item['row']} not measured: {item['detail']}" for item in judged
                 if item["state"] == "not measured"]
    explained = any(item["state"] in ("pending", "missed", "stretch missed") for item in judged)
    if record["returncode"] != 0 and not explained:
        lines = [line for line in record["output"].strip().splitlines() if not line.startswith("Not a sign-off")]
        reason = re.sub(r"; see /\S+$", "", lines[-1]) if lines else "no output"
        problems.insert(0, f"signoff sim exited with {record['returncode']}: {reason}")
    record.update(rows=judged, reference=judge_reference(record["bench"], figures), problems=problems)
    missed = [item for item in judged if item["state"] == "missed"]
    missed += [item for item in record["reference"] if item["outside"]]
    record["outcome"] = "failed to run" if problems else "missed" if missed else "met"
    return record


def broken(run, crossing, commit, error):
    """Record of a run whose results could not be read."""
    return dict(key=run_key(run, crossing), bench=run["bench"], crossing=crossing, options=run["options"],
                command=" ".join(["signoff", "sim", CONFIG, run["bench"], "--corner", crossing, *run["options"]]),
                date=datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d"), minutes=0,
                commit=commit[0], dirty=commit[1], design=commit[2], returncode=-1,
                output=f"results could not be read: {error}", figures={}, notes={})


def number(value):
    return f"{value:.4g}"


def figures_cell(record):
    figures = record["figures"]
    parts = []
    for name in SHOWN[record["bench"]]:
        if name in figures:
            text = f"{name} {number(figures[name])}"
            if name == "min_overdrive_mv" and "overdrive_switch" in record["notes"]:
                text += f" ({record['notes']['overdrive_switch']})"
            parts.append(text)
    return ", ".join(parts)


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    return f"at most {number(high)}" if high is not None else f"at least {number(low)}"


def met_cell(record):
    if record["problems"]:
        return "**failed to run**: " + record["problems"][0]
    parts = []
    for item in record["rows"]:
        if item["state"] == "missed":
            parts.append(f"**missed** {item['row']}: {item['detail']}")
        elif item["state"] == "met":
            parts.append(f"met {item['row']}")
        elif item["state"] == "pending":
            parts.append(f"{item['row']} not measured (pending)")
        elif item["state"] == "stretch missed":
            parts.append(f"stretch {item['row']} missed")
    for item in record["reference"]:
        limit = limit_text(item["low"], item["high"])
        if item["outside"]:
            parts.append(f"**outside** {limit}: {', '.join(item['outside'])} ({item['about']})")
        else:
            parts.append(f"within {limit} ({item['about']})")
    return "; ".join(parts) if parts else "no row applies"


def table(records):
    crossings = [crossing["name"] for crossing in CROSSINGS]
    runs = [run_key(run, "") for run in RUNS]
    benches = list(SHOWN)
    records = sorted(records, key=lambda item: (benches.index(item["bench"]), runs.index(item["key"].split("@")[0] + "@"),
                                                crossings.index(item["crossing"])))
    lines = ["| Bench | Crossing | Figures | Met | Run |", "|---|---|---|---|---|"]
    for record in records:
        bench = record["bench"] + "".join(f" {option}" for option in record["options"] if "=" in option)
        run = f"`{record['command']}`, commit {record['commit'][:7]}{' with uncommitted changes' if record['dirty'] else ''}, {record['date']}"
        lines.append(f"| {bench} | {record['crossing']} | {figures_cell(record)} | {met_cell(record)} | {run} |")
    return "\n".join(lines)


def crossing_table():
    lines = ["| Crossing | Process | vdda and vddd (V) | Temperature (C) | Resistors and capacitors | Stresses |",
             "|---|---|---|---|---|---|"]
    for crossing in CROSSINGS:
        passives = crossing.get("res", "typical")
        lines.append(f"| {crossing['name']} | {crossing['process']} | {crossing['vdd']} | {crossing['temp']} | "
                     f"{passives} | {crossing['about']} |")
    return "\n".join(lines)


def results_section(records, title):
    commits = sorted({(record["commit"], record["dirty"], record["design"]) for record in records})
    described = ", ".join(f"{commit} (design last changed in {design}{', with uncommitted changes' if dirty else ''})"
                          for commit, dirty, design in commits)
    dates = sorted({record["date"] for record in records})
    span = dates[0] if len(dates) == 1 else f"{dates[0]} to {dates[-1]}"
    failed = sum(record["outcome"] == "failed to run" for record in records)
    missed = sum(record["outcome"] == "missed" for record in records)
    return "\n".join([
        f"## {title}",
        "",
        f"These runs were made by `make crossings` on {'commits' if len(commits) > 1 else 'commit'} {described}, on {span}, with the quad as "
        f"extracted from its layout and the schematic of every other block. {len(records)} runs were made, {missed} missed a row or a nominal limit and "
        f"{failed} failed to run.",
        "",
        crossing_table(),
        "",
        table(records),
        "",
    ])


def write_doc(records, title):
    path = os.path.join(ROOT, DOC)
    text = open(path).read() if os.path.exists(path) else "# Crossing runs\n"
    section = results_section(records, title)
    match = re.search(rf"^## {re.escape(title)}\n.*?(?=^## |\Z)", text, re.S | re.M)
    if match:
        text = text[:match.start()] + section + "\n" + text[match.end():]
    else:
        text = text.rstrip("\n") + "\n\n" + section
    with open(path, "w") as handle:
        handle.write(text.rstrip("\n") + "\n")


def main():
    parser = argparse.ArgumentParser(description="Run each block's shortest bench at every crossing")
    parser.add_argument("--out", default="build/crossings/runs", help="folder for the runs")
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2, 3, 4])
    parser.add_argument("--crossing", action="append", help="only this crossing (repeatable)")
    parser.add_argument("--bench", action="append", help="only this bench (repeatable)")
    parser.add_argument("--doc-only", action="store_true", help="rewrite the document from the saved results")
    parser.add_argument("--section", default="Results",
                        help="heading of the section that the results replace, so that earlier sets stay")
    args = parser.parse_args()

    os.chdir(ROOT)
    results_path = os.path.join(ROOT, RESULTS)
    saved = {}
    if os.path.exists(results_path):
        with open(results_path) as handle:
            saved = {record["key"]: record for record in json.load(handle)}

    rows, pending = load_rows(), load_pending()
    if not args.doc_only:
        names = [crossing["name"] for crossing in CROSSINGS]
        for name in args.crossing or []:
            if name not in names:
                raise SystemExit(f"crossings: unknown crossing {name}")
        benches = {run["bench"] for run in RUNS}
        for name in args.bench or []:
            if name not in benches:
                raise SystemExit(f"crossings: unknown bench {name}")

        # write and validate the scratch configuration
        write_config()
        commit = design_commit()
        out_root = os.path.abspath(args.out)
        os.makedirs(out_root, exist_ok=True)
        jobs = [(run, name) for run in RUNS for name in names
                if (not args.crossing or name in args.crossing) and (not args.bench or run["bench"] in args.bench)]
        say(f"crossings: {len(jobs)} runs on {commit[0]}{' (uncommitted changes)' if commit[1] else ''}, "
            f"{args.jobs} at a time, in {out_root}")

        # run, saving each result as it arrives
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = {pool.submit(simulate, run, name, out_root, commit): (run, name) for run, name in jobs}
            for future in as_completed(futures):
                run, name = futures[future]
                try:
                    record = future.result()
                except (OSError, ValueError, KeyError) as error:
                    record = broken(run, name, commit, error)
                judge(record, rows, pending)
                say(f"crossings: done {record['key']} in {record['minutes']:.1f} min: {record['outcome']}")
                saved[record["key"]] = record
                with open(results_path, "w") as handle:
                    json.dump(list(saved.values()), handle, indent=1)

    if not saved:
        raise SystemExit("crossings: no results to write")
    records = [judge(record, rows, pending) for record in saved.values()]
    write_doc(records, args.section)
    failed = [record["key"] for record in records if record["outcome"] == "failed to run"]
    missed = [record["key"] for record in records if record["outcome"] == "missed"]
    say(f"crossings: {len(records)} results in {DOC}; missed: {', '.join(missed) or 'none'}; "
        f"failed to run: {', '.join(failed) or 'none'}")
    sys.exit(1 if failed or missed else 0)


if __name__ == "__main__":
    main()
