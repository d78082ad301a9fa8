import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import rulecheck  # noqa: E402

ACTIV, PSD, NWELL, METAL1, METAL2, TOPMETAL2 = (1, 0), (14, 0), (31, 0), (8, 0), (10, 0), (134, 0)


def write(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for spec, (x1, y1, x2, y2) in shapes:
        top.shapes(layout.layer(*spec)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.1, y - 0.1, x + 1.1, y + 1.1))]


def nplus(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1))]


def run(path, capsys):
    code = rulecheck.main([path])
    out = capsys.readouterr().out
    counts = dict(line.split(" = ") for line in out.splitlines())
    return code, {name: int(value) for name, value in counts.items()}


# latch-up tie distance
@pytest.mark.parametrize("gap, misses", [(19.0, 0), (21.0, 1)])
def test_tie_distance_along_x(tmp_path, capsys, gap, misses):
    path = write(tmp_path / "lu.gds", tie(0, 0) + nplus(gap, 0))
    code, counts = run(path, capsys)
    assert counts["lu_b"] == misses
    assert code == (1 if misses else 0)


@pytest.mark.parametrize("gap, misses", [(19.0, 0), (21.0, 1)])
def test_tie_distance_on_a_diagonal(tmp_path, capsys, gap, misses):
    step = gap / 2 ** 0.5
    path = write(tmp_path / "lu.gds", tie(0, 0) + nplus(step, step))
    code, counts = run(path, capsys)
    assert counts["lu_b"] == misses


def test_far_part_of_a_long_area_fails(tmp_path, capsys):
    path = write(tmp_path / "lu.gds", tie(0, 0) + [(ACTIV, (5, 0, 40, 1))])
    code, counts = run(path, capsys)
    assert counts["lu_b"] == 1 and code == 1


def test_nplus_inside_nwell_needs_no_tie(tmp_path, capsys):
    shapes = tie(0, 0) + nplus(50, 0) + [(NWELL, (49, -1, 52, 2))]
    code, counts = run(write(tmp_path / "lu.gds", shapes), capsys)
    assert counts["lu_b"] == 0 and code == 0


def test_pplus_inside_nwell_is_no_tie(tmp_path, capsys):
    shapes = tie(0, 0) + [(NWELL, (-1, -1, 2, 2))] + nplus(10, 0)
    code, counts = run(write(tmp_path / "lu.gds", shapes), capsys)
    assert counts["lu_b"] == 1


# wide-metal spacing
def lines(spec, width, space, run, length=None):
    length = length or run
    return [(spec, (0, 0, length, width)), (spec, (length - run, width + space, 2 * length - run, width + space + 0.2))]


@pytest.mark.parametrize("space, misses", [(0.21, 1), (0.23, 0)])
def test_metal1_wide_space(tmp_path, capsys, space, misses):
    code, counts = run(write(tmp_path / "m1.gds", lines(METAL1, 0.5, space, 2.0)), capsys)
    assert counts["m1_e"] == misses
    assert code == (1 if misses else 0)


def test_metal1_narrow_lines_keep_the_plain_space(tmp_path, capsys):
    code, counts = run(write(tmp_path / "m1.gds", lines(METAL1, 0.3, 0.19, 5.0)), capsys)
    assert counts["m1_e"] == 0 and code == 0


def test_metal1_short_run_keeps_the_plain_space(tmp_path, capsys):
    code, counts = run(write(tmp_path / "m1.gds", lines(METAL1, 0.5, 0.19, 0.9, length=3.0)), capsys)
    assert counts["m1_e"] == 0


@pytest.mark.parametrize("space, misses", [(0.23, 1), (0.25, 0)])
def test_metal2_wide_space(tmp_path, capsys, space, misses):
    code, counts = run(write(tmp_path / "m2.gds", lines(METAL2, 0.4, space, 2.0)), capsys)
    assert counts["m2_e"] == misses
    assert counts["m1_e"] == 0


@pytest.mark.parametrize("width, run_length, misses", [(11.0, 11.0, 1), (9.0, 11.0, 0), (11.0, 9.0, 0)])
def test_metal2_very_wide_space(tmp_path, capsys, width, run_length, misses):
    path = write(tmp_path / "m2.gds", lines(METAL2, width, 0.5, run_length))
    code, counts = run(path, capsys)
    assert counts["m2_f"] == misses
    assert counts["m2_e"] == 0


@pytest.mark.parametrize("space, misses", [(4.5, 1), (5.5, 0)])
def test_topmetal2_space(tmp_path, capsys, space, misses):
    path = write(tmp_path / "tm2.gds", lines(TOPMETAL2, 6.0, space, 60.0))
    code, counts = run(path, capsys)
    assert counts["tm2_br"] == misses


def test_one_wide_line_alone_is_clean(tmp_path, capsys):
    code, counts = run(write(tmp_path / "m2.gds", [(METAL2, (0, 0, 30, 30))] + tie(40, 0)), capsys)
    assert code == 0 and not any(counts.values())


# unreadable input
def test_missing_file_fails(tmp_path, capsys):
    assert rulecheck.main([str(tmp_path / "none.gds")]) == 2


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream file at all")
    assert rulecheck.main([str(path)]) == 2


def test_layout_without_diffusion_or_metal_fails(tmp_path, capsys):
    path = write(tmp_path / "empty.gds", [((63, 0), (0, 0, 1, 1))])
    assert rulecheck.main([path]) == 2
