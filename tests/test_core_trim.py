import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import core_trim  # noqa: E402

CASES = ROOT / "tests" / "cases" / "core_trim"


def read(name):
    return core_trim.parse_marks((CASES / name).read_text())


def test_trim_figures_take_the_worse_load():
    got = core_trim.trim_figures(read("trim.log"))
    assert got["vos_trim_mv"] == pytest.approx(0.772707)
    assert got["vos_untrim_mv"] == pytest.approx(-1.90352)
    assert got["trim_code"] == 14


@pytest.mark.parametrize("first, second", [(0.2, -0.7), (-0.7, 0.2)])
def test_worst_in_either_order(first, second):
    marks = {"vos_trim_5ma": first, "vos_trim_0p1ma": second, "code_trim": 15, "vos_untrim": 1.0}
    assert core_trim.trim_figures(marks)["vos_trim_mv"] == pytest.approx(0.7)


def test_sweep_of_a_rounding_dac():
    # residual of an ideal rounding search: planted offset minus the nearest level, steps of 1.5 mV
    step = 1.5
    marks = {"step": step}
    for k in range(11):
        planted = (k / 10 - 0.5) * step
        code = 16 if planted >= 0 else 15
        marks[f"code_p{k}"] = code
        for load in ("5ma", "0p1ma"):
            marks[f"vos_p{k}_{load}"] = planted - (code - 16 + 0.5) * step
    got = core_trim.sweep_figures(marks, 11)
    assert got["worst_residual_mv"] == pytest.approx(0.75)
    assert got["worst_residual_steps"] == pytest.approx(0.5)
    assert got["codes_used"] == 2


def test_sweep_of_a_truncating_dac_reads_a_whole_step():
    got = core_trim.sweep_figures(read("sweep_truncating.log"), 3)
    assert got["worst_residual_steps"] == pytest.approx(1.0)


def test_sweep_that_crosses_no_decision_fails():
    marks = {"step": 1.5, **{f"code_p{k}": 16 for k in range(3)},
             **{f"vos_p{k}_{load}": 0.1 for k in range(3) for load in ("5ma", "0p1ma")}}
    with pytest.raises(core_trim.CoreTrimError):
        core_trim.sweep_figures(marks, 3)


@pytest.mark.parametrize("step", [0.0, -1.3])
def test_no_step_fails(step):
    marks = {"step": step, "code_p0": 15, "code_p1": 16,
             **{f"vos_p{k}_{load}": 0.1 for k in range(2) for load in ("5ma", "0p1ma")}}
    with pytest.raises(core_trim.CoreTrimError):
        core_trim.sweep_figures(marks, 2)


def test_missing_mark_fails():
    marks = read("trim.log")
    del marks["vos_trim_0p1ma"]
    with pytest.raises(core_trim.CoreTrimError):
        core_trim.trim_figures(marks)


def test_garbled_mark_fails():
    with pytest.raises(core_trim.CoreTrimError):
        core_trim.parse_marks((CASES / "garbled.log").read_text())


def test_deck_searches_msb_first_then_reads_run_mode():
    text = core_trim.deck_text("h.lib", "n.spice", core_trim.LEAVES, None)
    assert "foreach weight 16 8 4 2 1" in text
    assert text.index("v(n1) gt v(na)") < text.index("@m vos_trim_5ma")
    assert text.index("alter vtrimh dc = 0", text.index("@m code_trim")) < text.index("@m vos_trim_5ma")
    for cell in core_trim.LEAVES:
        assert f"build/netlist/{cell}.spice" in text


def test_deck_without_leaves_includes_only_the_signoff_netlist():
    text = core_trim.deck_text("h.lib", "n.spice", (), [-0.5, 0.5])
    assert "build/netlist" not in text
    assert "@m step" in text and "code_p1" in text


def test_without_signoff_environment_it_refuses(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert core_trim.main([]) == 2
