#!/usr/bin/env python3
"""Compile and run one controller bench in Icarus and print its figures."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# bench: sources, top module, figures in the order printed, and the figure that counts FAIL lines
BENCHES = {
    "sar_bench": (["benches/sar/sar_bench.sv", "rtl/trim_sar.sv", "rtl/brace_rail_model.sv"],
                  "sar_bench", ("failures", "checks"), "failures"),
    "sar_reset": (["benches/sar/sar_reset.sv", "rtl/trim_sar.sv"],
                  "sar_reset", ("unknown_outputs", "outputs_checked"), "unknown_outputs"),
}

FIGURE = re.compile(r"^(\w+)\s*=\s*(.*)$")


class BenchError(Exception):
    pass


def read_figures(text, names, failure_name):
    """Figures from a bench's output; FAIL lines must come first, one per counted failure."""
    values = {}
    fail_lines = 0
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("FAIL"):
            if values:
                raise BenchError(f"FAIL line after the figures: {line}")
            fail_lines += 1
            continue
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name not in names:
            raise BenchError(f"unexpected figure line: {line}")
        if name in values:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} is not a count: {value!r}")
        values[name] = int(value)

    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError("no figure line for " + ", ".join(missing))
    if values[failure_name] != fail_lines:
        raise BenchError(f"{failure_name} is {values[failure_name]} but the bench printed {fail_lines} FAIL lines")
    return values


def run_folder(bench):
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "sar" / bench
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run_bench(bench, folder):
    sources, top, names, failure_name = BENCHES[bench]
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not installed")

    image = folder / f"{bench}.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image)]
                                 + [str(ROOT / source) for source in sources],
                                 capture_output=True, text=True)
    (folder / f"{bench}.compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compile_run.stdout}{compile_run.stderr}")

    # the bench limits itself by a count of clock cycles
    simulation = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / f"{bench}.log").write_text(simulation.stdout + simulation.stderr)
    if simulation.returncode != 0:
        raise BenchError(f"vvp exited with {simulation.returncode}:\n{simulation.stdout}{simulation.stderr}")

    values = read_figures(simulation.stdout, names, failure_name)
    fail_lines = [line.strip() for line in simulation.stdout.splitlines() if line.strip().startswith("FAIL")]
    return values, fail_lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)

    try:
        values, fail_lines = run_bench(args.bench, run_folder(args.bench))
    except BenchError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1

    for line in fail_lines:
        print(line)
    for name in BENCHES[args.bench][2]:
        print(f"{name} = {values[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
