import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RUNNER = ROOT / "benches" / "sar" / "run.py"

spec = importlib.util.spec_from_file_location("sar_run", RUNNER)
sar_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sar_run)


def copy_project(tmp_path):
    copy = tmp_path / "project"
    for part in ("rtl", "benches/sar"):
        shutil.copytree(ROOT / part, copy / part)
    return copy


def apply_patch(copy, patch):
    subprocess.run(["patch", "-s", "-p1", "-d", str(copy), "-i", str(patch)], check=True)


def run(copy, bench, tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    return subprocess.run([sys.executable, str(copy / "benches" / "sar" / "run.py"), bench],
                          cwd=copy, env=env, capture_output=True, text=True)


def figures(result, bench):
    assert result.returncode == 0, result.stdout + result.stderr
    _, _, names, failure_name = sar_run.BENCHES[bench]
    return sar_run.read_figures(result.stdout, names, failure_name)


def fail_lines(result, text):
    return [line for line in result.stdout.splitlines() if line.startswith("FAIL") and text in line]


# the controller as it is

def test_sar_bench_passes(tmp_path):
    got = figures(run(ROOT, "sar_bench", tmp_path), "sar_bench")
    assert got["failures"] == 0
    assert got["checks"] >= 32 * 3


def test_sar_reset_passes(tmp_path):
    got = figures(run(ROOT, "sar_reset", tmp_path), "sar_reset")
    assert got["unknown_outputs"] == 0
    assert got["outputs_checked"] == 12


# planted bugs

def test_falling_edge_controller_is_caught(tmp_path):
    copy = copy_project(tmp_path)
    apply_patch(copy, ROOT / "tests" / "faults" / "sar_falling_edge.patch")
    result = run(copy, "sar_bench", tmp_path)
    assert figures(result, "sar_bench")["failures"] > 0
    assert fail_lines(result, "FAIL RESULT 0") or fail_lines(result, "FAIL RESULT 1")


def test_level_sampled_start_is_caught(tmp_path):
    copy = copy_project(tmp_path)
    apply_patch(copy, CASES / "start_level.patch")
    result = run(copy, "sar_bench", tmp_path)
    assert figures(result, "sar_bench")["failures"] > 0
    assert len(fail_lines(result, "START held high past DONE")) >= 32


def test_unreset_result_is_caught(tmp_path):
    copy = copy_project(tmp_path)
    apply_patch(copy, CASES / "sar" / "result_not_reset.patch")
    result = run(copy, "sar_reset", tmp_path)
    assert figures(result, "sar_reset")["unknown_outputs"] == 5
    assert len(fail_lines(result, "FAIL RESULT[")) == 5


# the runner's reading of a bench

def read_case(name, bench="sar_bench"):
    _, _, names, failure_name = sar_run.BENCHES[bench]
    return sar_run.read_figures((CASES / "sar" / name).read_text(), names, failure_name)


def test_figures_of_a_passing_run():
    assert read_case("passing.log") == {"failures": 0, "checks": 1030}


def test_failures_counted_with_their_lines():
    assert read_case("failing.log") == {"failures": 2, "checks": 1030}


@pytest.mark.parametrize("name", ["garbled.log", "missing.log", "fail_count.log", "twice.log"])
def test_bad_bench_output_fails(name):
    with pytest.raises(sar_run.BenchError):
        read_case(name)


@pytest.mark.parametrize("name", ["garbled_bench.sv", "silent_bench.sv", "broken_bench.sv"])
def test_runner_fails_on_a_bad_bench(tmp_path, name):
    copy = copy_project(tmp_path)
    shutil.copy(CASES / "sar" / name, copy / "benches" / "sar" / "sar_bench.sv")
    result = run(copy, "sar_bench", tmp_path)
    assert result.returncode != 0
    assert "failures = " not in result.stdout


def test_runner_fails_without_the_model(tmp_path):
    copy = copy_project(tmp_path)
    (copy / "rtl" / "brace_rail_model.sv").unlink()
    assert run(copy, "sar_bench", tmp_path).returncode != 0
