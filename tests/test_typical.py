import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "typical"
sys.path.insert(0, str(ROOT / "tools"))
import typical  # noqa: E402


def keys():
    return typical.pending_keys(CASES / "pending", "brace_rail")


def test_listed_miss_passes():
    listed, unlisted, other, ran = typical.judge((CASES / "psrr.log").read_text(), 1, keys())
    assert ran and len(listed) == 1 and not unlisted and not other


def test_unlisted_miss_fails():
    listed, unlisted, other, ran = typical.judge((CASES / "psrr.log").read_text(), 1, [])
    assert len(unlisted) == 1 and not listed


def test_miss_without_figure_fails():
    listed, unlisted, other, ran = typical.judge((CASES / "no_figure.log").read_text(), 1, keys())
    assert not ran and not listed


def test_silent_or_crashed_bench_fails():
    assert not typical.judge("", 0, keys())[3]
    text = "row psrr_10k, met on the schematic: 56.3 dB (at least 46) at tt\n"
    assert typical.judge(text, 0, keys())[3]
    assert not typical.judge(text, 1, keys())[3]


def test_pending_of_another_configuration_does_not_count():
    assert typical.pending_keys(CASES / "pending", "ldo_core") == []
