import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/sar_flow"
DRC_REPORT = "reports/ihp-sg13g2/trim_sar/base/5_route_drc.rpt"


def read_run(run):
    result = subprocess.run([sys.executable, str(ROOT / "flow/sar_flow.py"), "--reports", str(run)],
                            capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def test_known_run_gives_its_figures():
    returncode, figures = read_run(CASES / "known")
    assert returncode == 0
    assert figures == {
        "drc_violations": 2,
        "antenna_violations": 1,
        "setup_slack_slow_ns": 98.4002,
        "hold_slack_slow_ns": 0.3723,
        "setup_slack_fast_ns": 99.3213,
        "hold_slack_fast_ns": -0.0125,
    }


@pytest.mark.parametrize("case, replaces", [
    ("drc_cut.rpt", DRC_REPORT),
    ("slow_garbled.log", "final_slow.log"),
    ("fast_unconstrained.log", "final_fast.log"),
    ("fast_cut.log", "final_fast.log"),
    (None, DRC_REPORT),
    (None, "final_slow.log"),
])
def test_broken_or_missing_report_fails(tmp_path, case, replaces):
    run = tmp_path / "run"
    shutil.copytree(CASES / "known", run)
    if case:
        shutil.copy(CASES / case, run / replaces)
    else:
        (run / replaces).unlink()
    returncode, figures = read_run(run)
    assert returncode != 0
    assert figures == {}
