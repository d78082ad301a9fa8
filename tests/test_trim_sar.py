import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_bench(rtl, folder):
    assert shutil.which("iverilog"), "iverilog is not installed"
    image = folder / "trim_sar_tb"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "tests/sar/trim_sar_tb.sv"),
                    str(rtl)], check=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    summary = re.search(r"^(\d+) passed, (\d+) failed$", run.stdout, re.M)
    assert summary, run.stdout + run.stderr
    return run.returncode, int(summary.group(1)), int(summary.group(2))


def test_controller_bench_in_icarus(tmp_path):
    returncode, passed, failed = run_bench(ROOT / "rtl/trim_sar.sv", tmp_path)
    assert returncode == 0
    assert failed == 0
    assert passed >= 32 * 4


def test_level_sampled_start_is_caught(tmp_path):
    copy = tmp_path / "rtl"
    copy.mkdir()
    shutil.copy(ROOT / "rtl/trim_sar.sv", copy)
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", str(ROOT / "tests/cases/start_level.patch")],
                   check=True)
    _, passed, failed = run_bench(copy / "trim_sar.sv", tmp_path)
    assert failed >= 32
