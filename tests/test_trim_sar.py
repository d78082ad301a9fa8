import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_controller_bench_in_icarus(tmp_path):
    assert shutil.which("iverilog"), "iverilog is not installed"
    image = tmp_path / "trim_sar_tb"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "tests/sar/trim_sar_tb.sv"),
                    str(ROOT / "rtl/trim_sar.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    summary = re.search(r"^(\d+) passed, (\d+) failed$", run.stdout, re.M)
    assert summary, run.stdout
    passed, failed = int(summary.group(1)), int(summary.group(2))
    assert failed == 0, run.stdout
    assert passed >= 32 * 4
