#!/usr/bin/env python3
"""Poles and zeros of the model's transfers, fitted to a few .ac points of the open loop."""

import sys
from pathlib import Path

import numpy as np


class FitError(Exception):
    pass


# Each transfer is a gain times first-order factors (1 + s/w) for left-half-plane roots,
# (1 - s/w) for right-half-plane zeros, and pairs 1 + s/(q w0) + s^2/w0^2 of poles or zeros.
# A pair with q below 0.5 is two real roots. The names are the model's parameters without
# their transfer's prefix. F1 is the low pole pair (N1 and the pass stage) and FL the local
# loop through Cm and MC in every transfer.
STRUCTURES = {
    "loop": {
        "gain": "T0_DB",
        "factors": [("F1_HZ", "pole_pair"), ("Z1_HZ", "zero"), ("Z2_HZ", "zero"), ("P2_HZ", "pole"),
                    ("FL_HZ", "pole_pair"), ("P3_HZ", "pole"), ("Z3_HZ", "rhp_zero")],
        "start": {"F1_HZ": 1.5e3, "F1_Q": 0.5, "Z1_HZ": 2.5e5, "Z2_HZ": 3e6, "P2_HZ": 5e6, "FL_HZ": 3.5e7,
                  "FL_Q": 2.0, "P3_HZ": 1.7e7, "Z3_HZ": 6.5e7},
        "prefix": "T_",
    },
    "supply": {
        "gain": "H0_DB",
        "factors": [("Z1_HZ", "zero"), ("F1_HZ", "pole_pair"), ("W2_HZ", "zero_pair"), ("FL_HZ", "pole_pair")],
        "start": {"Z1_HZ": 200, "F1_HZ": 1.5e3, "F1_Q": 0.5, "W2_HZ": 6e6, "W2_Q": 0.5, "FL_HZ": 3.7e7,
                  "FL_Q": 1.5},
        "prefix": "HS_",
    },
    "impedance": {
        "gain": "ZO_R0",
        "factors": [("F1_HZ", "pole_pair"), ("W1_HZ", "zero_pair"), ("P2_HZ", "pole"), ("Z2_HZ", "zero"),
                    ("P3_HZ", "pole"), ("Z3_HZ", "zero"), ("Z4_HZ", "zero"), ("FL_HZ", "pole_pair")],
        "start": {"F1_HZ": 1.5e3, "F1_Q": 0.5, "W1_HZ": 1.1e4, "W1_Q": 1.5, "P2_HZ": 3e4, "Z2_HZ": 9e4,
                  "P3_HZ": 8e5, "Z3_HZ": 1.5e6, "Z4_HZ": 1.6e7, "FL_HZ": 3.6e7, "FL_Q": 1.8},
        "prefix": "ZO_",
    },
}


def response(structure, gain, corners, freq):
    """The transfer at the frequencies freq (Hz) for a linear gain and the corner values."""
    s = 1j * np.asarray(freq, dtype=float)
    h = np.full(s.shape, gain, dtype=complex)
    for name, kind in structure["factors"]:
        w = corners[name]
        if kind == "pole":
            h /= 1 + s / w
        elif kind == "zero":
            h *= 1 + s / w
        elif kind == "rhp_zero":
            h *= 1 - s / w
        elif kind == "pole_pair":
            h /= 1 + s / (corners[quality(name)] * w) + (s / w) ** 2
        else:
            h *= 1 + s / (corners[quality(name)] * w) + (s / w) ** 2
    return h


def quality(name):
    """The Q that goes with the pair whose frequency is name, F3_HZ -> F3_Q."""
    return name[:-3] + "_Q"


def _names(structure):
    names = []
    for name, kind in structure["factors"]:
        names.append(name)
        if kind.endswith("pair"):
            names.append(quality(name))
    return names


def fit(kind, freq, h, iterations=300):
    """Least squares on log|H| and phase, in the logarithms of gain and corners."""
    structure = STRUCTURES[kind]
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    if freq.ndim != 1 or len(freq) < 12 or len(freq) != len(h):
        raise FitError(f"{kind}: too few points to fit ({len(freq)})")
    if not np.all(np.isfinite(h)) or np.any(h == 0) or not np.all(np.diff(freq) > 0):
        raise FitError(f"{kind}: the response has gaps or frequencies out of order")
    if h[0].real <= 0:
        raise FitError(f"{kind}: the low-frequency gain is not positive ({h[0].real:.3g}); a sign is swapped")
    names = _names(structure)

    def unpack(x):
        return 10 ** x[0], dict(zip(names, 10 ** x[1:]))

    def residual(x):
        gain, corners = unpack(x)
        r = np.log(response(structure, gain, corners, freq) / h)
        return np.concatenate([r.real, r.imag])

    # A trial step can throw a corner far out and overflow. Such a step costs nan, is refused
    # like any step that does not lower the cost, so the warnings are kept out of the log.
    best = None
    with np.errstate(all="ignore"):
        for scale in (1.0, 0.5, 2.0):
            x = np.log10([abs(h[0])] + [structure["start"][n] * (1.0 if n.endswith("_Q") else scale) for n in names])
            damping = 1e-2
            cost = np.sum(residual(x) ** 2)
            for _ in range(iterations):
                r = residual(x)
                jac = np.empty((len(r), len(x)))
                for j in range(len(x)):
                    dx = np.zeros_like(x)
                    dx[j] = 1e-6
                    jac[:, j] = (residual(x + dx) - r) / 1e-6
                if not np.all(np.isfinite(jac)):
                    break
                normal = jac.T @ jac
                step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -jac.T @ r)
                trial = np.sum(residual(x + step) ** 2)
                if trial < cost:
                    x, cost = x + step, trial
                    damping *= 0.3
                else:
                    damping *= 10
                if damping > 1e8:
                    break
            if np.isfinite(cost) and (best is None or cost < best[1]):
                best = (x, cost)
    if best is None:
        raise FitError(f"{kind}: the fit did not converge from any start")
    gain, corners = unpack(best[0])
    error_db = 20 * np.log10(np.abs(response(structure, gain, corners, freq) / h))
    return gain, corners, float(np.max(np.abs(error_db)))


def parameters(kind, gain, corners):
    """The model's parameter names and values for one fitted transfer."""
    structure = STRUCTURES[kind]
    gain_name = structure["gain"]
    values = {gain_name: 20 * np.log10(gain) if gain_name.endswith("_DB") else gain}
    for name, value in corners.items():
        values[structure["prefix"] + name] = value
    return values


def read_ac(path, columns):
    """wrdata output: frequency, then re and im of each vector, as complex columns."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path.name} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise FitError(f"{path.name} is garbled: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 3 * columns:
        raise FitError(f"{path.name} has {data.shape[1]} columns where {3 * columns} were written")
    freq = data[:, 0]
    return freq, [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(columns)]


if __name__ == "__main__":
    sys.exit("model_fit is used by benches/model.py")
