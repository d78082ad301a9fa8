import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "measure.py"), *args],
                          capture_output=True, text=True)


def figures_of(result):
    assert result.returncode == 0, result.stderr
    out = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        out[name] = float(value)
    return out


def write_real(path, scale, *vectors):
    with open(path, "w") as handle:
        for k, x in enumerate(scale):
            handle.write(" ".join(f"{x:.10e} {v[k]:.10e}" for v in vectors) + "\n")


def write_complex(path, scale, *vectors):
    with open(path, "w") as handle:
        for k, x in enumerate(scale):
            handle.write(" ".join(f"{x:.10e} {v[k].real:.10e} {v[k].imag:.10e}" for v in vectors) + "\n")


def write_op(folder, tag, vout, iload):
    write_real(folder / f"op_{tag}.dat", [0.0], [vout], [iload])


# supply rejection of a plain RC low-pass: 3.01 dB at its pole

def test_psrr_of_rc_lowpass(tmp_path):
    freq = np.logspace(1, 8, 281)
    pole = 1e5
    vin = np.ones_like(freq) + 0j
    vout = vin / (1 + 1j * freq / pole)
    for tag, amps in (("5ma", 5e-3), ("0p1ma", 1e-4)):
        write_op(tmp_path, tag, 1.2003, -amps)
        write_complex(tmp_path / f"psrr_{tag}.dat", freq, vin, vout)
    got = figures_of(run("psrr", "--dir", str(tmp_path), "--load", "5ma=5e-3", "--load", "0p1ma=1e-4"))
    assert got["psrr_100k_db"] == pytest.approx(3.0103, abs=0.05)
    assert got["psrr_10k_db"] == pytest.approx(10 * math.log10(1.01), abs=0.05)
    assert got["psrr_1m_db"] == pytest.approx(10 * math.log10(101), abs=0.05)
    assert got["psrr_100k_0p1ma_db"] == pytest.approx(3.0103, abs=0.05)
    # a low-pass rejects least at the bottom of the band, 10 Hz
    assert got["psrr_floor_db"] == pytest.approx(10 * math.log10(1 + 1e-8), abs=1e-3)


def resonant_supply_gain(freq, resonance, q):
    s = 1j * freq / resonance
    return 1 / (1 + s / q + s * s)


def resonant_peak_db(q):
    return 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q)))


def test_psrr_floor_of_a_resonance(tmp_path):
    # supply gain of a second-order section with Q = 2 at 10 MHz peaks at 6.30 dB, just below 10 MHz
    freq = np.logspace(1, 8, 1401)
    vin = np.ones_like(freq) + 0j
    write_op(tmp_path, "5ma", 1.2, -5e-3)
    write_complex(tmp_path / "psrr_5ma.dat", freq, vin, resonant_supply_gain(freq, 1e7, 2.0))
    got = figures_of(run("psrr", "--dir", str(tmp_path), "--load", "5ma=5e-3"))
    assert got["psrr_floor_db"] == pytest.approx(-resonant_peak_db(2.0), abs=0.05)


def test_psrr_sweep_short_of_10_hz_fails(tmp_path):
    freq = np.logspace(2, 8, 121)
    vin = np.ones_like(freq) + 0j
    write_op(tmp_path, "5ma", 1.2, -5e-3)
    write_complex(tmp_path / "psrr_5ma.dat", freq, vin, vin / (1 + 1j * freq / 1e5))
    result = run("psrr", "--dir", str(tmp_path), "--load", "5ma=5e-3")
    assert result.returncode != 0
    assert result.stdout == ""


def test_psrr_refuses_a_parked_regulator():
    result = run("psrr", "--dir", str(CASES / "parked"), "--load", "5ma=5e-3")
    assert result.returncode != 0
    assert "psrr" not in result.stdout


def test_iq_refuses_a_parked_regulator():
    result = run("iq", "--dir", str(CASES / "parked"), "--load", "0p1ma=1e-4")
    assert result.returncode != 0
    assert "iq_ua" not in result.stdout


def test_iq_known_currents(tmp_path):
    time = np.linspace(0, 20e-6, 41)
    vout = np.full_like(time, 1.2)
    write_real(tmp_path / "iq_0p1ma.dat", time, vout, -np.full_like(time, 185e-6), np.full_like(time, 100e-6))
    write_real(tmp_path / "iq_5ma.dat", time, vout, -np.full_like(time, 5.153e-3), np.full_like(time, 5e-3))
    got = figures_of(run("iq", "--dir", str(tmp_path), "--load", "0p1ma=1e-4", "--load", "5ma=5e-3"))
    assert got["iq_ua"] == pytest.approx(85.0, rel=1e-3)
    assert got["iq_5ma_ua"] == pytest.approx(153.0, rel=1e-3)


def test_iq_without_the_5ma_run_fails(tmp_path):
    time = np.linspace(0, 20e-6, 41)
    vout = np.full_like(time, 1.2)
    write_real(tmp_path / "iq_0p1ma.dat", time, vout, -np.full_like(time, 185e-6), np.full_like(time, 100e-6))
    result = run("iq", "--dir", str(tmp_path), "--load", "0p1ma=1e-4", "--load", "5ma=5e-3")
    assert result.returncode != 0
    assert result.stdout == ""


def test_operating_point_gate_checks_the_load(tmp_path):
    write_op(tmp_path, "5ma", 1.2, -2.5e-3)
    with pytest.raises(measure.MeasureError):
        measure.check_operating_point(tmp_path / "op_5ma.dat", 5e-3)


# loop gain: the known case of 53 kOhm into 0.5 pF at FB

def tian_probe(freq, forward, z_forward, z_return):
    """The loop through a probe between impedances z_forward and z_return, as Tian's two runs see it."""
    true_loop = forward * z_forward / (z_forward + z_return)
    voltage_loop = forward + z_return / z_forward
    current_loop = (1 + forward) * z_forward / z_return
    v_forward = 1 / (1 + voltage_loop)
    v_return = -voltage_loop * v_forward
    i_return = current_loop / (1 + current_loop)
    return true_loop, voltage_loop, v_return, v_forward, i_return


def loop_case(freq, sign=1.0):
    s = 2j * np.pi * freq
    forward = sign * 1000 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 5e6)))
    return tian_probe(freq, forward, 1 / (s * 0.5e-12), 53e3)


def exact_margin(freq, loop):
    dense = np.logspace(np.log10(freq[0]), np.log10(freq[-1]), 200001)
    loop_dense = loop_case(dense)[0]
    k = np.nonzero(np.abs(loop_dense) < 1)[0][0]
    return 180 + np.degrees(np.unwrap(np.angle(loop_dense)))[k]


def test_tian_reads_the_true_margin_with_the_fb_pole(tmp_path):
    freq = np.logspace(2, 9, 141)
    true_loop, voltage_loop, v_return, v_forward, i_return = loop_case(freq)
    write_op(tmp_path, "5ma", 1.1995, -5e-3)
    write_complex(tmp_path / "tianv_5ma.dat", freq, v_return, v_forward)
    write_complex(tmp_path / "tiani_5ma.dat", freq, i_return)
    got = figures_of(run("loopgain", "--dir", str(tmp_path), "--load", "5ma=5e-3"))
    expected = exact_margin(freq, true_loop)
    assert got["pm_5ma_deg"] == pytest.approx(expected, abs=0.5)
    assert got["loop_gain_5ma_db"] == pytest.approx(20 * math.log10(1000), abs=0.1)
    # voltage injection alone sees z_return/z_forward rise past 0 dB again, at its second crossing
    assert measure.loop_figures(freq, voltage_loop)["pm_deg"] < expected - 5


def test_tian_refuses_a_swapped_sign(tmp_path):
    freq = np.logspace(2, 9, 141)
    _, _, v_return, v_forward, i_return = loop_case(freq, sign=-1.0)
    write_op(tmp_path, "5ma", 1.2, -5e-3)
    write_complex(tmp_path / "tianv_5ma.dat", freq, v_return, v_forward)
    write_complex(tmp_path / "tiani_5ma.dat", freq, i_return)
    result = run("loopgain", "--dir", str(tmp_path), "--load", "5ma=5e-3")
    assert result.returncode != 0


def test_two_pole_margin_against_hand_value():
    freq = np.logspace(0, 9, 901)
    s = 2j * np.pi * freq
    # 60 dB, poles at 1 kHz and at the 1 MHz crossover: 45 degrees
    loop = 1000 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1.0e6)))
    got = measure.loop_figures(freq, loop)
    assert got["pm_deg"] == pytest.approx(51.8, abs=0.5)
    assert got["fc_hz"] == pytest.approx(7.86e5, rel=0.02)


def test_right_half_plane_pole_is_refused():
    # 187.4 degrees read at its crossover, though a closed-loop pole sits at +2.3e8 rad/s
    freq = np.logspace(1, 9, 161)
    s = 2j * np.pi * freq
    loop = 3e4 / ((1 - s / (2 * np.pi * 10e3)) * (1 + s / (2 * np.pi * 5e6)))
    with pytest.raises(measure.MeasureError, match="rises"):
        measure.loop_figures(freq, loop)


def test_margin_above_180_degrees_is_refused():
    freq = np.logspace(1, 9, 161)
    loop = 100 * np.exp(1j * np.radians(5.0)) / (1 + (freq / 1e4) ** 2)
    with pytest.raises(measure.MeasureError, match="above 180"):
        measure.loop_figures(freq, loop)


def three_crossing_loop(freq):
    """60 dB with a 1 kHz pole and a resonant bump at 3 MHz that lifts the gain above 0 dB again."""
    s = 2j * np.pi * freq
    wn = 2 * np.pi * 3e6
    bump = (s ** 2 + 2 * 0.5 * wn * s + wn ** 2) / (s ** 2 + 2 * 0.05 * wn * s + wn ** 2)
    return 1e3 / (1 + s / (2 * np.pi * 1e3)) * bump


def test_every_crossing_counts():
    dense = np.logspace(1, 9, 400001)
    loop = three_crossing_loop(dense)
    gain_db = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    crossings = np.nonzero(np.diff(np.sign(gain_db)) != 0)[0]
    assert len(crossings) == 3
    exact = min(180 + phase[k] for k in crossings)
    first = 180 + phase[crossings[0]]
    assert first - exact > 30

    freq = np.logspace(1, 9, 641)
    got = measure.loop_figures(freq, three_crossing_loop(freq))
    assert got["crossings"] == 3
    assert got["pm_deg"] == pytest.approx(exact, abs=1.0)
    assert got["fc_hz"] == pytest.approx(dense[crossings[-1]], rel=0.02)


# transients

def write_event(folder, event, peak_value):
    time = np.linspace(0, 40e-6, 401)
    tau = 2e-6
    vout = 1.2 * (1 - np.exp(-time / tau)) + (peak_value - 1.2) * np.exp(-((time - 20e-6) / 2e-6) ** 2)
    write_real(folder / f"vout_{event}.dat", time, vout)


@pytest.mark.parametrize("ramp_peak, exit_peak", [(1.24, 1.21), (1.21, 1.24)])
def test_peak_takes_the_higher_event_in_either_order(tmp_path, ramp_peak, exit_peak):
    write_event(tmp_path, "ramp", ramp_peak)
    write_event(tmp_path, "exit", exit_peak)
    got = figures_of(run("peak", "--dir", str(tmp_path), "--event", "ramp", "--event", "exit"))
    assert got["vout_peak_v"] == pytest.approx(1.24, abs=2e-3)
    assert got["vout_end_err_mv"] == pytest.approx(0.0, abs=0.1)


def test_undershoot_of_a_known_dip(tmp_path):
    time = np.linspace(0, 20e-6, 2001)
    dip = np.where(time > 10e-6, 0.06 * (time - 10e-6) / 1e-6 * np.exp(-(time - 10e-6) / 1e-6) * math.e, 0.0)
    vout = 1.2 - dip
    write_real(tmp_path / "vout_step.dat", time, vout)
    got = figures_of(run("undershoot", "--dir", str(tmp_path), "--step-at", "10e-6"))
    assert got["undershoot_mv"] == pytest.approx(60.0, abs=0.5)
    # a step placed after the dip sees no undershoot, so the edge matters
    late = figures_of(run("undershoot", "--dir", str(tmp_path), "--step-at", "19e-6"))
    assert late["undershoot_mv"] < 10


@pytest.mark.parametrize("what", ["psrr", "loopgain"])
def test_garbled_input_fails(what):
    result = run(what, "--dir", str(CASES / "garbled"), "--load", "5ma=5e-3")
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("what", ["psrr", "loopgain", "iq", "undershoot"])
def test_missing_input_fails(tmp_path, what):
    result = run(what, "--dir", str(tmp_path), "--load", "5ma=5e-3")
    assert result.returncode != 0
    assert result.stdout == ""


def test_peak_without_events_fails(tmp_path):
    assert run("peak", "--dir", str(tmp_path)).returncode != 0


def test_ripple_of_a_known_sine(tmp_path):
    time = np.linspace(0, 5e-6, 2001)
    vout = 1.2 + 0.004 * np.sin(2 * np.pi * 1e6 * time)
    write_real(tmp_path / "vout_ripple.dat", time, vout, np.full_like(time, 5e-3))
    got = figures_of(run("ripple", "--dir", str(tmp_path), "--load", "5ma=5e-3"))
    assert got["vout_ripple_mv"] == pytest.approx(8.0, abs=0.05)


def test_ripple_refuses_a_parked_regulator(tmp_path):
    time = np.linspace(0, 5e-6, 11)
    write_real(tmp_path / "vout_ripple.dat", time, np.full_like(time, 2e-3), np.full_like(time, 1e-8))
    assert run("ripple", "--dir", str(tmp_path), "--load", "5ma=5e-3").returncode != 0


# both base loads: the worse of the resistor and current-sink runs

BASES = ("--base", "res", "--base", "sink")


def write_loop(folder, tag, second_pole):
    # 60 dB with poles at 1 kHz and second_pole, seen through 1 ohm into 1 fF at the probe
    freq = np.logspace(1, 9, 161)
    s = 2j * np.pi * freq
    forward = 1000 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * second_pole)))
    true_loop, _, v_return, v_forward, i_return = tian_probe(freq, forward, 1 / (s * 1e-15), 1.0)
    write_complex(folder / f"tianv_{tag}.dat", freq, v_return, v_forward)
    write_complex(folder / f"tiani_{tag}.dat", freq, i_return)
    return measure.loop_figures(freq, true_loop)["pm_deg"]


@pytest.mark.parametrize("res_pole, sink_pole", [(3e6, 0.7e6), (0.7e6, 3e6)])
def test_loopgain_prints_the_worse_base_in_either_order(tmp_path, res_pole, sink_pole):
    write_op(tmp_path, "5ma_res", 1.2, -5e-3)
    write_op(tmp_path, "5ma_sink", 1.2, -5e-3)
    margin_res = write_loop(tmp_path, "5ma_res", res_pole)
    margin_sink = write_loop(tmp_path, "5ma_sink", sink_pole)
    got = figures_of(run("loopgain", "--dir", str(tmp_path), "--load", "5ma=5e-3", *BASES))
    assert abs(margin_res - margin_sink) > 15
    assert got["pm_5ma_deg"] == pytest.approx(min(margin_res, margin_sink), abs=0.5)
    assert got["pm_5ma_res_deg"] == pytest.approx(margin_res, abs=0.5)
    assert got["pm_5ma_sink_deg"] == pytest.approx(margin_sink, abs=0.5)
    # the lower margin comes with the lower second pole and so the lower crossover
    assert got["fc_5ma_mhz"] == pytest.approx(max(got["fc_5ma_res_mhz"], got["fc_5ma_sink_mhz"]))


def test_loopgain_without_the_sink_run_fails(tmp_path):
    write_op(tmp_path, "5ma_res", 1.2, -5e-3)
    write_loop(tmp_path, "5ma_res", 3e6)
    write_op(tmp_path, "5ma_sink", 1.2, -5e-3)
    result = run("loopgain", "--dir", str(tmp_path), "--load", "5ma=5e-3", *BASES)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("res_q, sink_q", [(1.2, 3.0), (3.0, 1.2)])
def test_psrr_prints_the_worse_base_in_either_order(tmp_path, res_q, sink_q):
    freq = np.logspace(1, 8, 1401)
    vin = np.ones_like(freq) + 0j
    for base, q in (("res", res_q), ("sink", sink_q)):
        write_op(tmp_path, f"5ma_{base}", 1.2, -5e-3)
        write_complex(tmp_path / f"psrr_5ma_{base}.dat", freq, vin, resonant_supply_gain(freq, 1e6, q))
    got = figures_of(run("psrr", "--dir", str(tmp_path), "--load", "5ma=5e-3", *BASES))
    assert got["psrr_1m_db"] == pytest.approx(-20 * math.log10(3.0), abs=0.05)
    assert got["psrr_floor_db"] == pytest.approx(-resonant_peak_db(3.0), abs=0.05)
    assert got["psrr_1m_res_db"] == pytest.approx(-20 * math.log10(res_q), abs=0.05)
    assert got["psrr_1m_sink_db"] == pytest.approx(-20 * math.log10(sink_q), abs=0.05)


def test_psrr_with_a_garbled_sink_run_fails(tmp_path):
    freq = np.logspace(1, 8, 141)
    vin = np.ones_like(freq) + 0j
    write_op(tmp_path, "5ma_res", 1.2, -5e-3)
    write_complex(tmp_path / "psrr_5ma_res.dat", freq, vin, vin / (1 + 1j * freq / 1e5))
    write_op(tmp_path, "5ma_sink", 1.2, -5e-3)
    (tmp_path / "psrr_5ma_sink.dat").write_text((CASES / "garbled" / "psrr_5ma.dat").read_text())
    result = run("psrr", "--dir", str(tmp_path), "--load", "5ma=5e-3", *BASES)
    assert result.returncode != 0
    assert result.stdout == ""


def write_dip(folder, name, depth):
    time = np.linspace(0, 40e-6, 4001)
    dip = np.where(time > 20e-6, depth * (time - 20e-6) / 1e-6 * np.exp(-(time - 20e-6) / 1e-6) * math.e, 0.0)
    write_real(folder / name, time, 1.2 - dip)


@pytest.mark.parametrize("res_depth, sink_depth", [(0.06, 0.09), (0.09, 0.06)])
def test_undershoot_prints_the_worse_base_in_either_order(tmp_path, res_depth, sink_depth):
    write_dip(tmp_path, "vout_step_res.dat", res_depth)
    write_dip(tmp_path, "vout_step_sink.dat", sink_depth)
    got = figures_of(run("undershoot", "--dir", str(tmp_path), "--step-at", "20e-6", *BASES))
    assert got["undershoot_mv"] == pytest.approx(90.0, abs=0.5)
    assert got["undershoot_res_mv"] == pytest.approx(res_depth * 1e3, abs=0.5)
    assert got["undershoot_sink_mv"] == pytest.approx(sink_depth * 1e3, abs=0.5)


def test_undershoot_without_the_sink_run_fails(tmp_path):
    write_dip(tmp_path, "vout_step_res.dat", 0.06)
    result = run("undershoot", "--dir", str(tmp_path), "--step-at", "20e-6", *BASES)
    assert result.returncode != 0
    assert result.stdout == ""


STARTUP_LOADS = ("--load", "0p1ma=1e-4", "--load", "5ma=5e-3")


def write_start(folder, run_name, peak_value, amps, end_value=1.2):
    time = np.linspace(0, 40e-6, 401)
    vout = end_value * (1 - np.exp(-time / 2e-6)) + (peak_value - 1.2) * np.exp(-((time - 20e-6) / 2e-6) ** 2)
    write_real(folder / f"vout_{run_name}.dat", time, vout, np.full_like(time, amps))


def write_all_starts(folder, peaks, amps_5ma=5e-3):
    for event in ("ramp", "exit"):
        for tag, amps in (("0p1ma", 1e-4), ("5ma", amps_5ma)):
            for base in ("res", "sink"):
                write_start(folder, f"{event}_{tag}_{base}", peaks.get((event, tag, base), 1.21), amps)


@pytest.mark.parametrize("worst", [("exit", "5ma", "sink"), ("ramp", "0p1ma", "res")])
def test_peak_prints_the_worst_run_over_events_loads_and_bases(tmp_path, worst):
    write_all_starts(tmp_path, {worst: 1.27})
    got = figures_of(run("peak", "--dir", str(tmp_path), "--event", "ramp", "--event", "exit",
                         *STARTUP_LOADS, *BASES))
    assert got["vout_peak_v"] == pytest.approx(1.27, abs=2e-3)
    other = "sink" if worst[2] == "res" else "res"
    assert got[f"vout_peak_{worst[2]}_v"] == pytest.approx(1.27, abs=2e-3)
    assert got[f"vout_peak_{other}_v"] == pytest.approx(1.21, abs=2e-3)


def test_peak_end_error_of_a_run_that_settles_low(tmp_path):
    write_all_starts(tmp_path, {})
    write_start(tmp_path, "exit_5ma_sink", 1.2, 5e-3, end_value=1.185)
    got = figures_of(run("peak", "--dir", str(tmp_path), "--event", "ramp", "--event", "exit",
                         *STARTUP_LOADS, *BASES))
    assert got["vout_end_err_mv"] == pytest.approx(15.0, abs=0.2)
    assert got["vout_end_err_res_mv"] == pytest.approx(0.0, abs=0.2)


def test_peak_refuses_a_run_whose_load_is_off(tmp_path):
    write_all_starts(tmp_path, {}, amps_5ma=2.5e-3)
    result = run("peak", "--dir", str(tmp_path), "--event", "ramp", "--event", "exit", *STARTUP_LOADS, *BASES)
    assert result.returncode != 0
    assert result.stdout == ""


def test_peak_without_one_run_fails(tmp_path):
    write_all_starts(tmp_path, {})
    (tmp_path / "vout_exit_0p1ma_sink.dat").unlink()
    result = run("peak", "--dir", str(tmp_path), "--event", "ramp", "--event", "exit", *STARTUP_LOADS, *BASES)
    assert result.returncode != 0
    assert result.stdout == ""


def test_a_base_named_twice_fails(tmp_path):
    write_dip(tmp_path, "vout_step_res.dat", 0.06)
    result = run("undershoot", "--dir", str(tmp_path), "--step-at", "20e-6", "--base", "res", "--base", "res")
    assert result.returncode != 0


# output noise from a binary raw file

def write_raw(path, names, columns, plot="Noise Spectral Density Curves"):
    header = ["Title: test", "Date: none", f"Plotname: {plot}", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    data = np.column_stack(columns).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())


def rc_noise(freq, resistance, capacitance, temp=300.0):
    corner = 1 / (2 * math.pi * resistance * capacitance)
    white = 4 * measure.BOLTZMANN * temp * resistance
    return np.sqrt(white / (1 + (freq / corner) ** 2)), white, corner


def write_noise_case(folder, tag, amps, density, divider_share):
    freq = np.logspace(1, 7, 601)
    total, white, corner = rc_noise(freq, 10e3, 1e-9)
    total = total * density
    names = ["frequency", "onoise_spectrum", "onoise_n.xdut.xloop.xdiv.xr1.nr1",
             "onoise_n.xdut.xloop.xdiv.xr1.nr1_body thermal noise", "onoise_n.xdut.xloop.xcore.xmip.n"]
    share = total * divider_share
    rest = total * math.sqrt(1 - divider_share ** 2)
    write_raw(folder / f"noise_{tag}.raw", names, [freq, total, share, share, rest])
    write_op(folder, tag, 1.2, -amps)
    return white, corner


def test_noise_of_rc(tmp_path):
    # 10 kOhm into 1 nF: 12.9 nV/rtHz flat, corner at 15.9 kHz, kT/C above it
    white, corner = write_noise_case(tmp_path, "5ma", 5e-3, 1.0, 0.5)
    write_noise_case(tmp_path, "0p1ma", 1e-4, 2.0, 0.5)
    got = figures_of(run("noise", "--dir", str(tmp_path), "--load", "5ma=5e-3", "--load", "0p1ma=1e-4"))
    assert got["noise_1k_nv"] == pytest.approx(1e9 * math.sqrt(white / (1 + (1e3 / corner) ** 2)), rel=0.01)
    assert got["noise_100k_nv"] == pytest.approx(1e9 * math.sqrt(white / (1 + (1e5 / corner) ** 2)), rel=0.01)
    band = math.sqrt(white * corner * (math.atan(1e5 / corner) - math.atan(10 / corner)))
    assert got["noise_rms_100k_uv"] == pytest.approx(band * 1e6, rel=0.01)
    wide = math.sqrt(white * corner * (math.atan(1e6 / corner) - math.atan(10 / corner)))
    assert got["noise_rms_1m_uv"] == pytest.approx(wide * 1e6, rel=0.01)
    # the parts of a device are not counted again
    assert got["noise_divider_100k_nv"] == pytest.approx(0.5 * got["noise_100k_nv"], rel=0.01)
    assert got["noise_100k_0p1ma_nv"] == pytest.approx(2 * got["noise_100k_nv"], rel=0.01)
    assert got["noise_rms_1m_0p1ma_uv"] == pytest.approx(2 * got["noise_rms_1m_uv"], rel=0.01)


def test_noise_missing_garbled_and_dead(tmp_path):
    write_noise_case(tmp_path, "5ma", 5e-3, 1.0, 0.5)
    assert run("noise", "--dir", str(tmp_path), "--load", "5ma=5e-3", "--load", "0p1ma=1e-4").returncode != 0
    raw = tmp_path / "noise_5ma.raw"
    blob = raw.read_bytes()
    raw.write_bytes(blob[:-12])
    assert run("noise", "--dir", str(tmp_path), "--load", "5ma=5e-3").returncode != 0
    raw.write_bytes(blob.replace(b"Flags: real", b"Flags: cplx"))
    assert run("noise", "--dir", str(tmp_path), "--load", "5ma=5e-3").returncode != 0
    write_noise_case(tmp_path, "5ma", 5e-3, 1.0, 0.5)
    write_op(tmp_path, "5ma", 0.9, -5e-3)
    assert run("noise", "--dir", str(tmp_path), "--load", "5ma=5e-3").returncode != 0


def test_noise_negative_density_fails(tmp_path):
    freq = np.logspace(1, 7, 601)
    total, _, _ = rc_noise(freq, 10e3, 1e-9)
    total[100] = -total[100]
    write_raw(tmp_path / "noise_5ma.raw", ["frequency", "onoise_spectrum", "onoise_n.xdut.xloop.xdiv.xr1.nr1"],
              [freq, total, total])
    write_op(tmp_path, "5ma", 1.2, -5e-3)
    assert run("noise", "--dir", str(tmp_path), "--load", "5ma=5e-3").returncode != 0


# load steps both ways: up at 20 us, released at 50 us

STEP_LOADS = ("--load", "0p5ma=5e-4", "--load", "0p1ma=1e-4")
STEP_TIMES = ("--step-at", "20e-6", "--release-at", "50e-6")


def write_step(folder, name, dip, bump, held=1.195):
    """A dip of `dip` V after 20 us, VOUT moving to `held` from 35 to 40 us, a bump of `bump` V after 50 us."""
    time = np.linspace(0, 80e-6, 8001)
    after_step = np.clip(time - 20e-6, 0, None) / 1e-6
    after_release = np.clip(time - 50e-6, 0, None) / 1e-6
    vout = 1.2 - dip * after_step * np.exp(1 - after_step)
    vout = vout - (1.2 - held) * np.clip((time - 35e-6) / 5e-6, 0, 1)
    vout = vout + bump * after_release * np.exp(1 - after_release)
    write_real(folder / name, time, vout)


def test_release_of_a_known_bump(tmp_path):
    for tag in ("0p5ma", "0p1ma"):
        write_step(tmp_path, f"vout_step_{tag}.dat", 0.07, 0.09)
    got = figures_of(run("undershoot", "--dir", str(tmp_path), *STEP_TIMES, *STEP_LOADS))
    assert got["overshoot_mv"] == pytest.approx(90.0, abs=0.5)
    assert got["vout_peak_v"] == pytest.approx(1.285, abs=0.0005)
    assert got["undershoot_mv"] == pytest.approx(70.0, abs=0.5)
    assert got["overshoot_0p1ma_mv"] == pytest.approx(90.0, abs=0.5)
    # a release placed inside the dip finds VOUT off its level and refuses
    early = run("undershoot", "--dir", str(tmp_path), "--step-at", "20e-6", "--release-at", "21e-6", *STEP_LOADS)
    assert early.returncode != 0
    # a release placed after the bump reads it as a rebound of the step, from 1.200 V
    late = run("undershoot", "--dir", str(tmp_path), "--step-at", "20e-6", "--release-at", "60e-6", *STEP_LOADS)
    assert figures_of(late)["overshoot_mv"] == pytest.approx(85.0, abs=0.5)


@pytest.mark.parametrize("worst", [("0p5ma", "res"), ("0p1ma", "sink")])
def test_release_prints_the_worse_base_in_either_order(tmp_path, worst):
    for tag in ("0p5ma", "0p1ma"):
        for base in ("res", "sink"):
            bump = 0.12 if (tag, base) == worst else 0.05
            write_step(tmp_path, f"vout_step_{tag}_{base}.dat", 0.06, bump)
    got = figures_of(run("undershoot", "--dir", str(tmp_path), *STEP_TIMES, *STEP_LOADS, *BASES))
    tag, base = worst
    other = "sink" if base == "res" else "res"
    name_tag = "" if tag == "0p5ma" else "_0p1ma"
    assert got[f"overshoot{name_tag}_mv"] == pytest.approx(120.0, abs=0.5)
    assert got[f"overshoot{name_tag}_{base}_mv"] == pytest.approx(120.0, abs=0.5)
    assert got[f"overshoot{name_tag}_{other}_mv"] == pytest.approx(50.0, abs=0.5)
    assert got[f"vout_peak{name_tag}_v"] == pytest.approx(1.315, abs=0.0005)


def test_release_without_the_light_load_run_fails(tmp_path):
    for base in ("res", "sink"):
        write_step(tmp_path, f"vout_step_0p5ma_{base}.dat", 0.06, 0.05)
    result = run("undershoot", "--dir", str(tmp_path), *STEP_TIMES, *STEP_LOADS, *BASES)
    assert result.returncode != 0
    assert result.stdout == ""


def test_release_of_a_garbled_file_fails(tmp_path):
    for tag in ("0p5ma", "0p1ma"):
        write_step(tmp_path, f"vout_step_{tag}.dat", 0.06, 0.05)
    with open(tmp_path / "vout_step_0p1ma.dat", "a") as handle:
        handle.write("5.0e-05 nan-ish\n")
    result = run("undershoot", "--dir", str(tmp_path), *STEP_TIMES, *STEP_LOADS)
    assert result.returncode != 0
    assert result.stdout == ""


def test_release_before_the_step_fails(tmp_path):
    for tag in ("0p5ma", "0p1ma"):
        write_step(tmp_path, f"vout_step_{tag}.dat", 0.06, 0.05)
    result = run("undershoot", "--dir", str(tmp_path), "--step-at", "50e-6", "--release-at", "20e-6", *STEP_LOADS)
    assert result.returncode != 0


def write_step_ringing(folder, name, step_rebound, release_dip):
    """The known step of write_step (60 mV dip, 90 mV bump), with a rebound of `step_rebound` V
    10 us after the step and a dip of `release_dip` V 10 us after the release."""
    write_step(folder, name, 0.06, 0.09)
    time, (vout,) = measure.read_columns(folder / name, 1)
    vout = vout + step_rebound * np.exp(-((time - 30e-6) / 0.5e-6) ** 2)
    vout = vout - release_dip * np.exp(-((time - 60e-6) / 0.5e-6) ** 2)
    write_real(folder / name, time, vout)


@pytest.mark.parametrize("step_rebound, release_dip", [(0.11, 0.03), (0.03, 0.11)])
def test_each_window_is_read_both_ways(tmp_path, step_rebound, release_dip):
    for tag in ("0p5ma", "0p1ma"):
        write_step_ringing(tmp_path, f"vout_step_{tag}.dat", step_rebound, release_dip)
    got = figures_of(run("undershoot", "--dir", str(tmp_path), *STEP_TIMES, *STEP_LOADS))
    # the rebound is measured from the level before the step, the dip from the level before the release
    if step_rebound > release_dip:
        assert got["overshoot_mv"] == pytest.approx(110.0, abs=1.0)
        assert got["undershoot_mv"] == pytest.approx(60.0, abs=1.0)
    else:
        assert got["overshoot_mv"] == pytest.approx(90.0, abs=1.0)
        # 1.195 V held before the release, so a 110 mV dip below it
        assert got["undershoot_mv"] == pytest.approx(110.0, abs=1.0)


# output impedance against the output capacitor alone

ZOUT_FREQ = np.logspace(5, 9, 641)


def capacitor(freq, farads=175e-12):
    return 1 / (2j * np.pi * freq * farads)


def write_zout(folder, tag, regulator, amps):
    write_op(folder, tag, 1.2, -amps)
    write_complex(folder / f"zout_{tag}.dat", ZOUT_FREQ, regulator, capacitor(ZOUT_FREQ))


def with_series_resistance(corner):
    # the capacitor with a series resistor whose zero sits at corner: |Z/Zc| = |1 + jf/corner|
    return capacitor(ZOUT_FREQ) * (1 + 1j * ZOUT_FREQ / corner)


def with_resonance(resonance, q):
    # Zc times a high-pass pair, as a local loop of quality q leaves it: peaks just above resonance
    s = 1j * ZOUT_FREQ / resonance
    return capacitor(ZOUT_FREQ) * s * s / (1 + s / q + s * s)


def test_zout_of_a_capacitor_with_series_resistance(tmp_path):
    # a zero at 100 MHz gives 10 dB at 300 MHz, the top of the band, and a zero at 1 GHz 0.4 dB
    write_zout(tmp_path, "5ma", with_series_resistance(100e6), 5e-3)
    write_zout(tmp_path, "0p1ma", with_series_resistance(1e9), 1e-4)
    got = figures_of(run("zout", "--dir", str(tmp_path), "--load", "5ma=5e-3", "--load", "0p1ma=1e-4"))
    assert got["zout_5ma_db"] == pytest.approx(10.0, abs=0.05)
    assert got["zout_0p1ma_db"] == pytest.approx(10 * math.log10(1.09), abs=0.03)
    assert got["zout_db"] == got["zout_5ma_db"]


def test_zout_of_a_resonance(tmp_path):
    # a pair of q = 2 at 40 MHz peaks 6.30 dB above the capacitor; at 1.5 GHz it is out of the band
    write_zout(tmp_path, "5ma", with_resonance(40e6, 2.0), 5e-3)
    got = figures_of(run("zout", "--dir", str(tmp_path), "--load", "5ma=5e-3"))
    assert got["zout_5ma_db"] == pytest.approx(resonant_peak_db(2.0), abs=0.03)
    write_zout(tmp_path, "5ma", with_resonance(1.5e9, 2.0), 5e-3)
    got = figures_of(run("zout", "--dir", str(tmp_path), "--load", "5ma=5e-3"))
    assert got["zout_5ma_db"] < 0


@pytest.mark.parametrize("res_q, sink_q", [(1.0, 2.5), (2.5, 1.0)])
def test_zout_prints_the_worse_base_in_either_order(tmp_path, res_q, sink_q):
    write_zout(tmp_path, "5ma_res", with_resonance(40e6, res_q), 5e-3)
    write_zout(tmp_path, "5ma_sink", with_resonance(40e6, sink_q), 5e-3)
    got = figures_of(run("zout", "--dir", str(tmp_path), "--load", "5ma=5e-3", *BASES))
    assert got["zout_5ma_db"] == pytest.approx(resonant_peak_db(2.5), abs=0.03)
    assert got["zout_5ma_res_db"] == pytest.approx(resonant_peak_db(res_q), abs=0.03)
    assert got["zout_5ma_sink_db"] == pytest.approx(resonant_peak_db(sink_q), abs=0.03)


def test_zout_without_the_sink_run_fails(tmp_path):
    write_zout(tmp_path, "5ma_res", with_resonance(40e6, 2.0), 5e-3)
    write_op(tmp_path, "5ma_sink", 1.2, -5e-3)
    result = run("zout", "--dir", str(tmp_path), "--load", "5ma=5e-3", *BASES)
    assert result.returncode != 0
    assert result.stdout == ""


def test_zout_of_a_garbled_file_fails(tmp_path):
    write_zout(tmp_path, "5ma", with_resonance(40e6, 2.0), 5e-3)
    path = tmp_path / "zout_5ma.dat"
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run("zout", "--dir", str(tmp_path), "--load", "5ma=5e-3")
    assert result.returncode != 0
    assert result.stdout == ""


def test_zout_sweep_short_of_300_mhz_fails(tmp_path):
    write_op(tmp_path, "5ma", 1.2, -5e-3)
    freq = ZOUT_FREQ[ZOUT_FREQ < 2e8]
    write_complex(tmp_path / "zout_5ma.dat", freq, capacitor(freq), capacitor(freq))
    assert run("zout", "--dir", str(tmp_path), "--load", "5ma=5e-3").returncode != 0


def test_zout_refuses_a_parked_regulator(tmp_path):
    write_zout(tmp_path, "5ma", capacitor(ZOUT_FREQ), 5e-3)
    write_op(tmp_path, "5ma", 0.002, -1e-8)
    assert run("zout", "--dir", str(tmp_path), "--load", "5ma=5e-3").returncode != 0


# loop gain broken at the gate, where the circuit with the gate held has a slow right-half-plane pole

def gate_loop(freq, far_poles=1):
    s = 2j * np.pi * freq
    forward = -1e5 / (1 - s / (2 * np.pi * 300)) / (1 + s / (2 * np.pi * 40e6)) ** far_poles
    # the probe sits between the pass device's gate (2.7 pF) and a driver of 100 ohm
    return tian_probe(freq, forward, 1 / (s * 2.7e-12), 100.0)


def margin_by_hand(far_poles):
    dense = np.logspace(1, 9, 400001)
    loop = gate_loop(dense, far_poles)[0]
    k = np.nonzero(np.abs(loop) < 1)[0][0]
    return 180 + np.degrees(np.unwrap(np.angle(loop)))[k], dense[k]


def write_gate_loop(folder, tag, far_poles):
    freq = np.logspace(1, 9, 161)
    _, _, v_return, v_forward, i_return = gate_loop(freq, far_poles)
    write_op(folder, tag, 1.2, -5e-3)
    write_complex(folder / f"tianv_{tag}.dat", freq, v_return, v_forward)
    write_complex(folder / f"tiani_{tag}.dat", freq, i_return)


def test_gate_loop_with_a_slow_right_half_plane_pole(tmp_path):
    write_gate_loop(tmp_path, "5ma", 1)
    got = figures_of(run("gateloop", "--dir", str(tmp_path), "--load", "5ma=5e-3"))
    margin, crossing = margin_by_hand(1)
    # the RHP pole lifts the phase from -180 to -90, and the 40 MHz pole takes 30-odd degrees back
    assert 50 < margin < 70
    assert got["pm_5ma_deg"] == pytest.approx(margin, abs=0.5)
    assert got["fc_5ma_mhz"] == pytest.approx(crossing / 1e6, rel=0.02)
    # the FB reading refuses such a loop
    assert run("loopgain", "--dir", str(tmp_path), "--load", "5ma=5e-3").returncode != 0


def test_gate_loop_past_minus_180_reads_a_negative_margin(tmp_path):
    write_gate_loop(tmp_path, "5ma", 4)
    got = figures_of(run("gateloop", "--dir", str(tmp_path), "--load", "5ma=5e-3"))
    margin, _ = margin_by_hand(4)
    assert margin < 0
    assert got["pm_5ma_deg"] == pytest.approx(margin, abs=0.5)


def test_gate_loop_of_an_ordinary_loop_agrees_with_fb_reading(tmp_path):
    freq = np.logspace(2, 9, 141)
    true_loop, _, v_return, v_forward, i_return = loop_case(freq)
    write_op(tmp_path, "5ma", 1.2, -5e-3)
    write_complex(tmp_path / "tianv_5ma.dat", freq, v_return, v_forward)
    write_complex(tmp_path / "tiani_5ma.dat", freq, i_return)
    got = figures_of(run("gateloop", "--dir", str(tmp_path), "--load", "5ma=5e-3"))
    assert got["pm_5ma_deg"] == pytest.approx(exact_margin(freq, true_loop), abs=0.5)


@pytest.mark.parametrize("res_poles, sink_poles", [(1, 2), (2, 1)])
def test_gate_loop_prints_the_worse_base_in_either_order(tmp_path, res_poles, sink_poles):
    write_gate_loop(tmp_path, "5ma_res", res_poles)
    write_gate_loop(tmp_path, "5ma_sink", sink_poles)
    got = figures_of(run("gateloop", "--dir", str(tmp_path), "--load", "5ma=5e-3", *BASES))
    assert got["pm_5ma_deg"] == pytest.approx(margin_by_hand(2)[0], abs=0.5)
    assert got["pm_5ma_res_deg"] == pytest.approx(margin_by_hand(res_poles)[0], abs=0.5)


def test_gate_loop_missing_or_garbled_fails(tmp_path):
    assert run("gateloop", "--dir", str(tmp_path), "--load", "5ma=5e-3").returncode != 0
    write_gate_loop(tmp_path, "5ma", 1)
    path = tmp_path / "tiani_5ma.dat"
    path.write_text(path.read_text().replace("e+0", "e+O", 1))
    result = run("gateloop", "--dir", str(tmp_path), "--load", "5ma=5e-3")
    assert result.returncode != 0
    assert result.stdout == ""


def test_gate_loop_refuses_a_rise_beyond_one_pole(tmp_path):
    freq = np.logspace(1, 9, 161)
    s = 2j * np.pi * freq
    # two slow right-half-plane poles lift the phase from -180 to 0
    forward = -1e5 / (1 - s / (2 * np.pi * 300)) ** 2 * (1 + s / (2 * np.pi * 1e5))
    _, _, v_return, v_forward, i_return = tian_probe(freq, forward, 1 / (s * 2.7e-12), 100.0)
    write_op(tmp_path, "5ma", 1.2, -5e-3)
    write_complex(tmp_path / "tianv_5ma.dat", freq, v_return, v_forward)
    write_complex(tmp_path / "tiani_5ma.dat", freq, i_return)
    result = run("gateloop", "--dir", str(tmp_path), "--load", "5ma=5e-3")
    assert result.returncode != 0
    assert "rises" in result.stderr
