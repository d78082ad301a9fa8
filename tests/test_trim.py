import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import trim  # noqa: E402


def marks(**overrides):
    values = {"done_us": 7.5e-6, "code": 17, "vos_untrim": -3.2,
              "vos_1v62_0p1ma": 0.4, "vos_1v98_0p1ma": 0.3, "vos_1v62_5ma": -0.6, "vos_1v98_5ma": -0.5,
              "err_1v62_0p1ma": 1.0, "err_1v62_5ma": -2.0, "err_1v98_0p1ma": 0.5, "err_1v98_5ma": 1.5}
    values.update(overrides)
    return values


def test_figures_take_the_worst_magnitude():
    got = trim.figures(marks())
    assert got["vout_err_mv"] == pytest.approx(2.0)
    assert got["vos_trim_mv"] == pytest.approx(0.6)
    assert got["vos_untrim_mv"] == pytest.approx(-3.2)
    assert got["search_done_us"] == pytest.approx(7.5)


@pytest.mark.parametrize("first, second", [(3.0, -7.0), (-7.0, 3.0)])
def test_worst_in_either_order(first, second):
    got = trim.figures(marks(err_1v62_0p1ma=first, err_1v98_5ma=second))
    assert got["vout_err_mv"] == pytest.approx(7.0)
    assert trim.worst_magnitude([first, second]) == pytest.approx(7.0)


def test_missing_mark_fails():
    values = marks()
    del values["err_1v98_5ma"]
    with pytest.raises(trim.TrimError):
        trim.figures(values)


def test_garbled_mark_fails():
    with pytest.raises(trim.TrimError):
        trim.parse_marks("@m code 1O\n")
    with pytest.raises(trim.TrimError):
        trim.parse_marks("@m code\n")


def test_marks_read_from_ngspice_output():
    text = "Note: something\n@m code 10101\n@m err_1v62_5ma -0.25\nvos = 3\n"
    assert trim.parse_marks(text) == {"code": 21, "err_1v62_5ma": -0.25}


def test_garbled_code_fails():
    for word in ("1010", "10201", "1.2"):
        with pytest.raises(trim.TrimError):
            trim.parse_marks(f"@m code {word}\n")


def test_search_reads_the_result_bits():
    text = trim.search_deck("h.lib", "n.spice", 1.2)
    assert "if result4 > 0.6" in text
    assert f"find v(r0) at={trim.RESULT_AT}" in text
    assert "@m code $bit4$bit3$bit2$bit1$bit0" in text
    assert "controller.spice" in text


def test_regulation_takes_the_untrimmed_offset_before_the_result():
    text = trim.regulation_deck("h.lib", "n.spice", "01011")
    assert "pins_idle.spice" in text and "controller.spice" not in text
    untrimmed = text.index("@m vos_untrim")
    assert text.index("alterparam pc4 = 1\nalterparam pc3 = 0") < untrimmed
    result = text.index("alterparam pc4 = 0\nalterparam pc3 = 1\nalterparam pc2 = 0\n"
                        "alterparam pc1 = 1\nalterparam pc0 = 1")
    assert untrimmed < result < text.index("@m vos_1v62_0p1ma")
    assert text.count("\nop\n") == 1 + len(trim.LINES) * len(trim.LOADS)


@pytest.mark.parametrize("code", ["0101", "01021", ""])
def test_regulation_refuses_a_garbled_code(code):
    with pytest.raises(trim.TrimError):
        trim.regulation_deck("h.lib", "n.spice", code)


def test_without_signoff_environment_it_refuses(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert trim.main([]) == 2


PAIR = Path(__file__).resolve().parent / "cases" / "input_pair"


def test_shift_is_set_again_after_every_reset():
    netlist = (PAIR / "schematic.spice").read_text()
    plant = "alter @n.xdut.xloop.xcore.xmip.nsg13_hv_pmos[delvto] = -0.0088\n"
    search = trim.search_deck("h.lib", "n.spice", 1.2, shift=-8.8e-3, netlist_text=netlist)
    assert search.count(plant) == 1
    text = trim.regulation_deck("h.lib", "n.spice", "10000", shift=-8.8e-3, netlist_text=netlist)
    assert text.count(plant) == 1 + len(trim.LINES) * len(trim.LOADS)
    for chunk in text.split("reset\n")[1:]:
        assert chunk.startswith(plant)
    assert "alter @" not in trim.search_deck("h.lib", "n.spice", 1.2)
    assert "alter @" not in trim.regulation_deck("h.lib", "n.spice", "10000")


def test_shift_reaches_every_extracted_finger_of_mip_only():
    names = trim.input_fingers((PAIR / "extracted.spice").read_text())
    assert names == ["x22", "x25"]


def test_shift_takes_mip_of_ldo_core_alone():
    assert trim.input_fingers((PAIR / "schematic.spice").read_text()) == ["xmip"]


@pytest.mark.parametrize("text", ["", ".subckt ldo_core A B\nXMIN N1 INN TAIL TAIL sg13_hv_pmos w=1u\n.ends\n",
                                  "garbled \x00 text"])
def test_a_netlist_without_mip_fails(text):
    with pytest.raises(trim.TrimError):
        trim.input_fingers(text)


@pytest.mark.parametrize("untrimmed", [-9.1, 9.1, -4.5])
def test_a_shift_that_shows_passes(untrimmed):
    trim.check_shift({"vos_untrim_mv": untrimmed}, -8.8e-3)


@pytest.mark.parametrize("untrimmed", [0.3, -4.3, 4.3])
def test_a_shift_that_never_reached_the_pair_fails(untrimmed):
    with pytest.raises(trim.TrimError):
        trim.check_shift({"vos_untrim_mv": untrimmed}, -8.8e-3)


def test_done_before_the_result_is_read_passes():
    trim.check_done({"code": 15, "done_us": 7.5e-6})


@pytest.mark.parametrize("marks", [{"code": 15, "done_us": 7.95e-6}, {"code": 15, "done_us": -1.0},
                                   {"code": 15}, {"done_us": 7.5e-6}])
def test_done_late_or_missing_fails(marks):
    with pytest.raises(trim.TrimError):
        trim.check_done(marks)


def test_a_clean_log_passes():
    trim.check_log("Note: Starting dynamic gmin stepping\n@m err_1v62_5ma 1.4\nWARNING: vmax\n", "r.sp")


@pytest.mark.parametrize("line", ["op simulation(s) aborted", "Error: no such vector v(vout)",
                                  "  error on line 12"])
def test_an_aborted_analysis_fails(line):
    with pytest.raises(trim.TrimError):
        trim.check_log(f"@m err_1v62_5ma 1.4\n{line}\n", "r.sp")
