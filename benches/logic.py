#!/usr/bin/env python3
"""Sequencer logic bench and reset test in Icarus"""

import os
import re
import resource
import shutil
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))

SEQUENCER = "rtl/lescad_seq.sv"
MODEL = "model/lescad_adc_model.sv"
PARAMS = "tests/cases/model_ideal.params"

# at least the random conversions and the 40 reset cases must have been judged
LEAST_CONVERSIONS = 2040
LEAST_CHECKS = 400
SHOWN = 20


class LogicError(RuntimeError):
    pass


class Run:
    """One testbench: its top module, its summary line and the lines that it counts."""

    def __init__(self, name, source, top, summary, counted):
        self.name = name
        self.source = source
        self.top = top
        self.summary = summary
        self.counted = counted

    @property
    def prefix(self):
        return self.summary.split(":", 1)[0] + ":"


LOGIC = Run("logic bench", "benches/logic_tb.sv", "lescad_logic_tb",
            r"LOGIC BENCH: (\d+) conversions, (\d+) failures", "FAIL ")
RESET = Run("reset test", "benches/reset_tb.sv", "lescad_reset_tb",
            r"RESET TEST: (\d+) checks, (\d+) unknown bits", "UNKNOWN ")


def read_summary(run, text):
    """(judged, counted, counted lines) from a testbench's output.

    The summary line must appear exactly once and in full, and the count in it
    must equal the lines that the testbench printed for each item.
    """
    lines = [line.rstrip() for line in text.splitlines()]
    for line in lines:
        if re.match(r"(FATAL|ERROR)\b", line):
            raise LogicError(f"the {run.name} stopped with: {line}")
    summaries = [line for line in lines if run.prefix in line]
    if not summaries:
        raise LogicError(f"the {run.name} ended without its summary line")
    if len(summaries) > 1:
        raise LogicError(f"the {run.name} printed {len(summaries)} summary lines")
    match = re.fullmatch(run.summary, summaries[0].strip())
    if not match:
        raise LogicError(f"the {run.name} printed a garbled summary line: {summaries[0]!r}")
    judged, count = int(match[1]), int(match[2])
    items = [line for line in lines if line.startswith(run.counted)]
    if count != len(items):
        raise LogicError(f"the {run.name} counts {count} in its summary but printed {len(items)} "
                         f"'{run.counted.strip()}' lines")
    return judged, count, items


def build(run, workdir):
    """Compile a testbench with the sequencer and the model, and return the compiled file."""
    output = os.path.join(workdir, f"{run.top}.vvp")
    sources = [os.path.join(ROOT, path) for path in (run.source, SEQUENCER, MODEL)]
    command = ["iverilog", "-g2012", "-s", run.top, "-o", output, *sources]
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    with open(os.path.join(workdir, f"{run.top}.build.log"), "w") as handle:
        handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or not os.path.isfile(output):
        first = (result.stdout + result.stderr).strip().splitlines()[:5]
        raise LogicError(f"the {run.name} does not compile: " + " | ".join(first))
    return output


def simulate(run, compiled, workdir):
    """Run a compiled testbench with the ideal model parameters and return its output."""
    command = ["vvp", "-n", compiled, f"+params={os.path.join(ROOT, PARAMS)}"]
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    text = result.stdout + result.stderr
    with open(os.path.join(workdir, f"{run.top}.log"), "w") as handle:
        handle.write(text)
    if result.returncode != 0:
        raise LogicError(f"the {run.name} exited with {result.returncode}: "
                         + " | ".join(text.strip().splitlines()[-3:]))
    return text


def check_files():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not on the path")
    for path in (SEQUENCER, MODEL, PARAMS, LOGIC.source, RESET.source):
        if not os.path.isfile(os.path.join(ROOT, path)):
            raise LogicError(f"{path} is missing")


def main():
    workdir = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(workdir, exist_ok=True)
    check_files()

    results = {}
    for run in (LOGIC, RESET):
        print(f"logic: building and running the {run.name}", flush=True)
        text = simulate(run, build(run, workdir), workdir)
        results[run.name] = read_summary(run, text)
        judged, count, items = results[run.name]
        for line in items[:SHOWN]:
            print(f"# {line}")
        if len(items) > SHOWN:
            print(f"# ... and {len(items) - SHOWN} more in {run.top}.log")

    conversions, failures, _ = results[LOGIC.name]
    checks, unknowns, _ = results[RESET.name]
    if conversions < LEAST_CONVERSIONS:
        raise LogicError(f"the logic bench judged {conversions} conversions, fewer than {LEAST_CONVERSIONS}")
    if checks < LEAST_CHECKS:
        raise LogicError(f"the reset test made {checks} checks, fewer than {LEAST_CHECKS}")
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# {conversions} conversions judged, {checks} half-cycle checks of every output after reset, "
          f"{seconds.ru_utime + seconds.ru_stime:.1f} s of processor time in Icarus")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        sys.exit(f"logic.py: {error}")
