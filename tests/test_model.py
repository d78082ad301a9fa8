import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/model"
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import model_fit  # noqa: E402
import model as model_bench  # noqa: E402

# corners far above the band, so a transfer reduces to the factors a test leaves in
FAR = {"T_F1_HZ": 1e12, "T_F1_Q": 0.5, "T_Z1_HZ": 1.1e12, "T_Z2_HZ": 1.2e12, "T_P2_HZ": 1.3e12, "T_FL_HZ": 1.4e12,
       "T_FL_Q": 0.7, "T_P3_HZ": 1.5e12, "T_Z3_HZ": 1.6e12,
       "HS_Z1_HZ": 1e11, "HS_F1_HZ": 1.1e11, "HS_F1_Q": 0.7, "HS_W2_HZ": 1.2e11, "HS_W2_Q": 0.7,
       "HS_FL_HZ": 1.3e11, "HS_FL_Q": 0.7,
       "ZO_F1_HZ": 1e11, "ZO_F1_Q": 0.7, "ZO_W1_HZ": 1.1e11, "ZO_W1_Q": 0.7, "ZO_P2_HZ": 1.2e11, "ZO_Z2_HZ": 1.3e11,
       "ZO_P3_HZ": 1.4e11, "ZO_Z3_HZ": 1.5e11, "ZO_Z4_HZ": 1.6e11, "ZO_FL_HZ": 1.7e11, "ZO_FL_Q": 0.7}


def test_rc_impedance_is_fitted():
    freq, (z,) = model_fit.read_ac(CASES / "rc_impedance.dat", 1)
    gain, corners, error = model_fit.fit("impedance", freq, z)
    assert error < 0.1
    assert gain == pytest.approx(1e3, rel=0.01)
    fitted = model_fit.response(model_fit.STRUCTURES["impedance"], gain, corners, [1e3, 1e4])
    assert abs(fitted[0]) == pytest.approx(1e3 / math.sqrt(2), rel=0.02)
    assert abs(fitted[1]) == pytest.approx(1e3 / math.sqrt(101), rel=0.02)


def test_resonance_is_fitted():
    freq, (h,) = model_fit.read_ac(CASES / "resonance.dat", 1)
    gain, corners, error = model_fit.fit("supply", freq, h)
    assert error < 0.1
    assert gain == pytest.approx(10.0, rel=0.01)
    assert corners["FL_HZ"] == pytest.approx(37e6, rel=0.01)
    assert corners["FL_Q"] == pytest.approx(2.0, rel=0.02)
    assert corners["F1_HZ"] == pytest.approx(1.5e3, rel=0.01)
    assert corners["W2_HZ"] == pytest.approx(6e6, rel=0.02)
    # the peak of the pair is q above the asymptotes that meet at 37 MHz
    fitted = model_fit.response(model_fit.STRUCTURES["supply"], gain, corners, [37e6])
    assert abs(fitted[0]) == pytest.approx(abs(h[np.argmin(abs(freq - 37e6))]), rel=0.05)


def test_swapped_sign_is_refused():
    freq, (z,) = model_fit.read_ac(CASES / "rc_impedance.dat", 1)
    with pytest.raises(model_fit.FitError, match="sign"):
        model_fit.fit("impedance", freq, -z)


def test_missing_and_garbled_data_fail(tmp_path):
    with pytest.raises(model_fit.FitError, match="missing"):
        model_fit.read_ac(tmp_path / "impedance.dat", 1)
    with pytest.raises(model_fit.FitError):
        model_fit.read_ac(CASES / "garbled.dat", 1)
    with pytest.raises(model_fit.FitError, match="columns"):
        model_fit.read_ac(CASES / "rc_impedance.dat", 2)


# marks of one trim deck at ff_hot (extracted ldo_core), typed in
TRIM_MARKS = {"unit_a": 2.36065e-07, "run_0": -26.5322, "run_15": -0.809607, "run_16": 0.887022,
              "run_31": 26.3949, "balance_0": -25.328, "balance_15": -1.57435, "balance_16": -0.00327738,
              "balance_31": 23.7093, "other_15": -1.5024, "other_16": -0.00224575, "other_temp": 85.0}


def test_trim_parameters_from_marks():
    values, vos = model_bench.trim_parameters(TRIM_MARKS, 105.0)
    assert values["STEP_MV"] == pytest.approx(52.9271 / 31, rel=1e-4)
    assert vos == pytest.approx(0.0387, abs=1e-3)
    assert values["TRIM_STEP_RATIO"] == pytest.approx(1.57107 / values["STEP_MV"], rel=1e-3)
    assert values["HALF_STEPS"] == pytest.approx(0.5 + (0.0387 + 0.0033) / 1.57107, abs=2e-3)
    # the step is smaller at 85 C than at 105 C, so the drift is positive
    assert values["STEP_TC"] == pytest.approx((1.50015 / 1.57107 - 1) / -20, rel=1e-3)


def test_trim_parameters_refuse_a_falling_offset_and_a_missing_mark():
    swapped = dict(TRIM_MARKS)
    for code in (0, 15, 16, 31):
        swapped[f"run_{code}"] = -TRIM_MARKS[f"run_{code}"]
    with pytest.raises(model_bench.ModelError, match="does not rise"):
        model_bench.trim_parameters(swapped, 105.0)
    cut = dict(TRIM_MARKS)
    del cut["balance_16"]
    with pytest.raises(model_bench.CoreTrimError, match="balance_16"):
        model_bench.trim_parameters(cut, 105.0)


def test_garbled_mark_fails():
    with pytest.raises(model_bench.CoreTrimError, match="garbled"):
        model_bench.parse_marks("@m run_16 0.887\n@m run_31\n")


# a pair with q far below 0.5 has two real roots near f0 q and f0 / q, so the low pair of Zo
# gives the 1 us output pole with its second root far above the band
RC_POLE = {"ZO_F1_HZ": 1 / (2 * math.pi * 1e-6) / 1e-3, "ZO_F1_Q": 1e-3}


def pair(f, f0, q):
    x = f / f0
    return 1 - x * x + 1j * x / q


def run_model_bench(tmp_path, values):
    assert shutil.which("iverilog"), "iverilog is not installed"
    image = tmp_path / "model_bench.vvp"
    defines = [f"-Pmodel_bench.{name}={value!r}" for name, value in values.items()]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *defines, str(ROOT / "benches/model/model_bench.sv"),
                    str(ROOT / "rtl/brace_rail_model.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", done.stdout, re.M)}


def test_model_psrr_and_rc_load_step(tmp_path):
    # loop: 60 dB with the low pair split into 1 kHz and 1 GHz; supply path flat at +6 dB; output: 10 ohm and a 1 us pole
    values = dict(FAR, T0_DB=60.0, T_F1_HZ=1e6, T_F1_Q=1e-3, H0_DB=6.0, ZO_R0=10.0, **RC_POLE)
    figures = run_model_bench(tmp_path, values)
    loop = 1e3 / pair(1e5, 1e6, 1e-3)
    assert figures["psrr_100k_db"] == pytest.approx(20 * math.log10(abs(1 + loop)) - 6.0, abs=0.05)
    assert figures["loop_gain_db"] == pytest.approx(60.0, abs=0.01)
    # with the loop on, the RC's drop for 4.5 mA is divided by about 1 + T within the span
    assert figures["undershoot_mv"] < 10.0


def test_model_rc_load_step_without_loop(tmp_path):
    values = dict(FAR, T0_DB=-200.0, H0_DB=0.0, ZO_R0=10.0, **RC_POLE)
    figures = run_model_bench(tmp_path, values)
    # ramp of 4.5 mA from 1 to 2 us into 10 ohm || 100 nF, lowest at the end of the 6 us span
    expected = 45.0 * (1 - (math.exp(-4) - math.exp(-5)))
    assert figures["undershoot_mv"] == pytest.approx(expected, rel=0.005)
    assert figures["psrr_100k_db"] == pytest.approx(0.0, abs=0.01)


def test_model_psrr_of_pairs(tmp_path):
    # no loop, so the PSRR is 1/|Hs|: a zero pair at 10 kHz and a resonance at 1 MHz
    values = dict(FAR, T0_DB=-200.0, H0_DB=0.0, HS_W2_HZ=1e4, HS_W2_Q=0.25, HS_FL_HZ=1e6, HS_FL_Q=4.0, ZO_R0=10.0)
    figures = run_model_bench(tmp_path, values)
    for name, f in (("psrr_10k_db", 1e4), ("psrr_100k_db", 1e5), ("psrr_1m_db", 1e6)):
        supply = pair(f, 1e4, 0.25) / pair(f, 1e6, 4.0)
        assert figures[name] == pytest.approx(-20 * math.log10(abs(supply)), abs=0.02)
    # at its own frequency a pair is j/q: the zero pair lifts Hs 4 times
    assert figures["psrr_10k_db"] == pytest.approx(-12.04, abs=0.05)


def ringing_drop(r0, f0, q, delta_a=4.5e-3, rise_s=1e-6, span_s=6e-6, dt=1e-10):
    """Largest drop of R0 I(t) through 1/(1 + s/(q w0) + s^2/w0^2), by RK4 on the second-order equation."""
    w0 = 2 * math.pi * f0

    def load(t):
        return 0.0 if t < 1e-6 else min(t - 1e-6, rise_s) / rise_s * delta_a

    def slope(t, x, v):
        return v, w0 * w0 * (r0 * load(t) - x) - w0 / q * v

    x = v = t = lowest = 0.0
    while t < span_s:
        k1 = slope(t, x, v)
        k2 = slope(t + dt / 2, x + dt / 2 * k1[0], v + dt / 2 * k1[1])
        k3 = slope(t + dt / 2, x + dt / 2 * k2[0], v + dt / 2 * k2[1])
        k4 = slope(t + dt, x + dt * k3[0], v + dt * k3[1])
        x += dt / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
        v += dt / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
        t += dt
        lowest = min(lowest, -x)
    return -lowest


def test_model_ringing_load_step_without_loop(tmp_path):
    # Zo = 10 ohm over a pair at 0.5 MHz with q 2: the drop rings past the 45 mV of the resistor
    values = dict(FAR, T0_DB=-200.0, H0_DB=0.0, ZO_R0=10.0, ZO_FL_HZ=5e5, ZO_FL_Q=2.0)
    figures = run_model_bench(tmp_path, values)
    expected = ringing_drop(10.0, 5e5, 2.0)
    assert expected > 50.0e-3
    assert figures["undershoot_mv"] == pytest.approx(expected * 1e3, rel=0.005)
