#!/usr/bin/env python3
#============================================================================
# sequencer.py  sequencer bench and reset test in Icarus
#============================================================================
"""Runs in $SIGNOFF_DIR, or build/sequencer when it is not set, and prints
bench_failures and reset_unknowns.

    python3 benches/sequencer.py
"""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

RUNS = {
    "sequencer_bench": ("model/orcgain_model.sv", "rtl/orcgain_sequencer.sv", "benches/sequencer_bench.sv"),
    "sequencer_reset": ("benches/sequencer_reset.sv", "rtl/orcgain_sequencer.sv"),
}
FINISH = re.compile(r"\$finish called at \d+")


class BenchError(Exception):
    pass


#----------------------------------------------------------------------------
# Output
#----------------------------------------------------------------------------
def count(text, name):
    """The N of the one line 'NAME = N' in a run's output, N a whole count."""
    values = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith(name):
            continue
        match = re.fullmatch(rf"{name} = (\d+)", line.rstrip())
        if not match:
            raise BenchError(f"line {number}: unread figure line: {line.strip()}")
        values.append(int(match[1]))
    if not values:
        raise BenchError(f"no {name} line")
    if len(values) > 1:
        raise BenchError(f"{name} is given {len(values)} times")
    return values[0]


def finished(text):
    if not FINISH.search(text):
        raise BenchError("the run ended without $finish")


def bench_figures(text):
    """bench_failures, equal to the count of the failures that the bench printed."""
    finished(text)
    failures = count(text, "bench_failures")
    printed = sum(line.startswith("FAIL at ") for line in text.splitlines())
    if printed != failures:
        raise BenchError(f"bench_failures is {failures}, but {printed} failures are printed")
    return {"bench_failures": failures}


def reset_figures(text):
    """reset_unknowns, equal to the sum of the unknown bits that the test printed."""
    finished(text)
    unknowns = count(text, "reset_unknowns")
    printed = 0
    for line in text.splitlines():
        if line.startswith("unknown at "):
            match = re.match(r"unknown at .*?: (\d+) output bits ", line)
            if not match:
                raise BenchError(f"unread line: {line.strip()}")
            printed += int(match[1])
    if printed != unknowns:
        raise BenchError(f"reset_unknowns is {unknowns}, but {printed} unknown bits are printed")
    return {"reset_unknowns": unknowns}


#----------------------------------------------------------------------------
# Runs
#----------------------------------------------------------------------------
def run(command, folder, log):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, log), "w") as stream:
        stream.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode} (see {log})")
    return result.stdout


def simulate(name, sources, folder):
    """vvp's output for the named top compiled from the sources."""
    paths = [os.path.join(ROOT, source) for source in sources]
    run(["iverilog", "-g2012", "-Wall", "-s", name, "-o", f"{name}.vvp", *paths], folder, f"{name}_iverilog.log")
    return run(["vvp", "-n", f"{name}.vvp"], folder, f"{name}.log")


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "sequencer")
    os.makedirs(folder, exist_ok=True)
    figures = bench_figures(simulate("sequencer_bench", RUNS["sequencer_bench"], folder))
    figures.update(reset_figures(simulate("sequencer_reset", RUNS["sequencer_reset"], folder)))
    for name in ("bench_failures", "reset_unknowns"):
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"sequencer.py: {error}", file=sys.stderr)
        sys.exit(1)
