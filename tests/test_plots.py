import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "plots"
sys.path.insert(0, str(ROOT / "tools"))
import plots  # noqa: E402


def write_rows(path, scale, *vectors):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as handle:
        for k, x in enumerate(scale):
            words = []
            for vector in vectors:
                value = complex(vector[k])
                words += [f"{x:.10e}", f"{value.real:.10e}"]
                if np.iscomplexobj(vector):
                    words.append(f"{value.imag:.10e}")
            handle.write(" ".join(words) + "\n")


def fake_spec(spec):
    """Every file that the four bench plots read, for one RC low-pass as the supply path."""
    freq = np.logspace(1, 8, 71)
    time = np.linspace(0, 60e-6, 61)
    ones = np.ones_like(freq) + 0j
    for corner in plots.CORNERS:
        for bench in ("psrr", "stability", "load_step", "startup"):
            folder = spec / bench / corner
            folder.mkdir(parents=True)
            shutil.copy(CASES / "extracted" / "cells.spice", folder)
        for tag, amps, _, _ in plots.LOADS:
            for bench in ("psrr", "stability"):
                write_rows(spec / bench / corner / f"op_{tag}_sink.dat", [0.0], [1.2], [-amps])
            supply = ones / (1 + 1j * freq / 1e5)
            write_rows(spec / "psrr" / corner / f"psrr_{tag}_sink.dat", freq, ones, supply)
            write_rows(spec / "stability" / corner / f"tianv_{tag}_sink.dat", freq, -ones, ones)
            write_rows(spec / "stability" / corner / f"tiani_{tag}_sink.dat", freq, 0.5 * ones)
            for event in ("ramp", "exit"):
                write_rows(spec / "startup" / corner / f"vout_{event}_{tag}_sink.dat", time,
                           np.full_like(time, 1.2), np.full_like(time, amps))
        for tag, _, _ in plots.STEP_BASES:
            write_rows(spec / "load_step" / corner / f"vout_step_{tag}_sink.dat", time, np.full_like(time, 1.2))
        noise = spec / "noise" / corner
        noise.mkdir(parents=True)
        shutil.copy(CASES / "extracted" / "cells.spice", noise)
        for tag, amps, _, _ in plots.LOADS:
            write_rows(noise / f"op_{tag}.dat", [0.0], [1.2], [-amps])
            write_noise_raw(noise / f"noise_{tag}.raw", freq, 100e-9 / np.sqrt(1 + (freq / 1e5) ** 2))


def write_noise_raw(path, freq, density):
    names = ["frequency", "onoise_spectrum"]
    header = ["Title: test", "Date: none", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(freq)}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    data = np.column_stack([freq, density]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())


def fake_records(folder, corners=plots.RECORD_CORNERS):
    folder.mkdir(exist_ok=True)
    for corner in corners:
        shutil.copy(CASES / "trim_span_tt.csv", folder / f"trim_span_{corner}.csv")


# model records

def test_record_known_values():
    record = plots.read_record(CASES / "trim_span_tt.csv")
    assert record.vos_mv.tolist() == [-20.0, -0.6, 0.0, 0.65, 20.0]
    assert record.code.tolist() == [0, 15, 16, 17, 31]
    assert record.residual_mv.tolist() == [0.0, 0.65, 0.0, -0.6, 1.25]


@pytest.mark.parametrize("name", ["garbled.csv", "cut.csv", "swapped.csv", "code_32.csv", "header_only.csv"])
def test_bad_record_fails(name):
    with pytest.raises(plots.PlotError):
        plots.read_record(CASES / name)


def test_missing_record_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_record(tmp_path / "trim_span_tt.csv")


def test_span_short_of_40_mv_fails(tmp_path):
    fake_records(tmp_path)
    assert set(plots.span_records(tmp_path)) == set(plots.RECORD_CORNERS)
    lines = (CASES / "trim_span_tt.csv").read_text().splitlines()
    (tmp_path / "trim_span_ff_hot.csv").write_text("\n".join(lines[:4]) + "\n")
    with pytest.raises(plots.PlotError, match="span"):
        plots.span_records(tmp_path)


def test_yield_record_with_too_few_draws_fails(tmp_path):
    shutil.copy(CASES / "trim_span_tt.csv", tmp_path / "trim_yield_tt.csv")
    with pytest.raises(plots.PlotError, match="5 draws"):
        plots.yield_record(tmp_path)


# netlist named in the titles

def test_netlist_view():
    assert plots.netlist_view([CASES / "extracted"] * 3) == "extracted ldo_core"
    assert plots.netlist_view([CASES / "schematic"]) == "schematic"


def test_mixed_or_missing_netlists_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="mix"):
        plots.netlist_view([CASES / "extracted", CASES / "schematic"])
    with pytest.raises(plots.PlotError, match="missing"):
        plots.netlist_view([tmp_path])


# bench data

def test_psrr_curve_of_rc_lowpass(tmp_path):
    fake_spec(tmp_path)
    freq, rejection = plots.psrr_curves(tmp_path)["ss_cold"]
    assert np.interp(5.0, np.log10(freq), rejection) == pytest.approx(3.0103, abs=0.01)


def test_noise_curve(tmp_path):
    fake_spec(tmp_path)
    freq, density = plots.noise_curves(tmp_path)["ss_hot", "5ma"]
    assert np.interp(5.0, np.log10(freq), density) == pytest.approx(100e-9 / np.sqrt(2), rel=0.01)
    (tmp_path / "noise" / "ff_hot_wcs" / "noise_0p1ma.raw").unlink()
    with pytest.raises(plots.PlotError, match="missing"):
        plots.noise_curves(tmp_path)


def test_exit_runs_from_either_bench(tmp_path):
    fake_spec(tmp_path)
    assert plots.exit_folder(tmp_path, "tt") == tmp_path / "startup" / "tt"
    own = tmp_path / "startup_exit" / "tt"
    own.mkdir(parents=True)
    for tag, _, _, _ in plots.LOADS:
        (own / f"vout_exit_{tag}_sink.dat").write_text("")
    assert plots.exit_folder(tmp_path, "tt") == own
    for path in (tmp_path / "startup" / "ff_hot").glob("vout_exit_*"):
        path.unlink()
    with pytest.raises(plots.PlotError, match="--no-exit"):
        plots.exit_folder(tmp_path, "ff_hot")


def test_missing_load_step_run_fails(tmp_path, capsys):
    fake_spec(tmp_path / "spec")
    fake_records(tmp_path / "records")
    (tmp_path / "spec" / "load_step" / "tt" / "vout_step_0p5ma_sink.dat").unlink()
    assert plots.main(["--spec", str(tmp_path / "spec"), "--records", str(tmp_path / "records"),
                       "--out", str(tmp_path / "img")]) == 1
    assert "vout_step_0p5ma_sink.dat: missing" in capsys.readouterr().err
    assert not (tmp_path / "img").exists()


def test_missing_records_fail_without_the_option(tmp_path, capsys):
    fake_spec(tmp_path / "spec")
    assert plots.main(["--spec", str(tmp_path / "spec"), "--records", str(tmp_path / "records"),
                       "--out", str(tmp_path / "img")]) == 1
    assert "--no-records" in capsys.readouterr().err
    fake_records(tmp_path / "records", corners=("tt", "ss_cold"))
    assert plots.main(["--spec", str(tmp_path / "spec"), "--records", str(tmp_path / "records"),
                       "--out", str(tmp_path / "img")]) == 1
    assert "trim_span_ff_hot.csv: missing" in capsys.readouterr().err
    assert not (tmp_path / "img").exists()


def test_readers_load_without_matplotlib():
    script = "import sys; sys.path.insert(0, 'tools'); import plots; assert 'matplotlib' not in sys.modules"
    result = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
