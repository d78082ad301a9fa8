#!/usr/bin/env python3
"""trim_sar through OpenROAD-flow-scripts, then the routing, antenna and slack figures of the final design."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LIBERTY = {
    "slow": FLOW_HOME / "platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": FLOW_HOME / "platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib",
}
RESULTS = Path("results/ihp-sg13g2/trim_sar/base")
DRC_REPORT = Path("reports/ihp-sg13g2/trim_sar/base/5_route_drc.rpt")

# Each corner is timed in a session of its own, with only that corner's Liberty
# and the committed SDC, which carries the derates.
CHECKS_TCL = """\
read_liberty {liberty}
read_db {results}/6_final.odb
read_sdc {sdc}
read_spef {results}/6_final.spef
set_propagated_clock [all_clocks]
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""
ANTENNA_TCL = "check_antennas -report_file {run}/antennas.rpt\n"


class FlowError(Exception):
    pass


def read_report(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def one_match(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: {len(found)} matches where one was expected")
    return found[0]


def drc_violations(path):
    count = 0
    for line in read_report(path).splitlines():
        line = line.strip()
        if line.startswith("violation type: "):
            count += 1
        elif line and not line.startswith(("srcs: ", "bbox = ")):
            raise FlowError(f"{path}: unexpected line '{line}'")
    return count


def antenna_violations(path):
    return int(one_match(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", read_report(path),
                         "antenna check"))


def worst_slacks(path, corner):
    text = read_report(path)
    figures = {}
    for check, kind in (("setup", "max"), ("hold", "min")):
        value = one_match(rf"^worst slack {kind} (\S+)$", text, f"{check} slack at {corner}")
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"{check} slack at {corner} reads '{value}'") from None
        if not math.isfinite(slack):
            raise FlowError(f"{check} slack at {corner} is {value}, so no path was timed")
        figures[f"{check}_slack_{corner}_ns"] = slack
    return figures


def read_figures(run):
    figures = {"drc_violations": drc_violations(run / DRC_REPORT),
               "antenna_violations": antenna_violations(run / "final_slow.log")}
    for corner in LIBERTY:
        figures.update(worst_slacks(run / f"final_{corner}.log", corner))
    return figures


# A make that calls this script passes its job server on through MAKEFLAGS, and the flow's own
# make then runs steps in parallel that it cannot, so those variables are dropped.
FLOW_ENV = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}


def run_logged(command, log, run):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=run, stdout=out, stderr=subprocess.STDOUT, env=FLOW_ENV)
    if result.returncode != 0:
        tail = "\n".join(log.read_text().splitlines()[-20:])
        raise FlowError(f"{command[0]} stopped with code {result.returncode}, see {log}:\n{tail}")


def run_flow(run):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(run / folder, ignore_errors=True)

    run_logged(["make", "-f", f"{FLOW_HOME}/Makefile", f"FLOW_HOME={FLOW_HOME}",
                f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"WORK_HOME={run}", "NUM_CORES=2", "finish"],
               run / "flow.log", run)

    for corner, liberty in LIBERTY.items():
        script = run / f"final_{corner}.tcl"
        text = CHECKS_TCL.format(liberty=liberty, results=run / RESULTS, sdc=ROOT / "flow/constraint.sdc")
        if corner == "slow":
            text += ANTENNA_TCL.format(run=run)
        script.write_text(text)
        run_logged(["openroad", "-threads", "1", "-no_init", "-no_splash", "-exit", str(script)],
                   run / f"final_{corner}.log", run)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reports", type=Path, metavar="RUN",
                        help="read the figures of a finished run folder instead of running the flow")
    args = parser.parse_args()

    try:
        if args.reports:
            run = args.reports.resolve()
        else:
            run = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/sar_flow").resolve()
            run.mkdir(parents=True, exist_ok=True)
            run_flow(run)
        figures = read_figures(run)
    except (FlowError, OSError) as error:
        print(f"sar_flow: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
