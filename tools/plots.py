#!/usr/bin/env python3
"""Datasheet curves from the data that a `signoff run` leaves in build/signoff/brace_rail/spec."""

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
LOADS = (("5ma", "5 mA"), ("0p1ma", "0.1 mA"))


def figure(title, xlabel, ylabel):
    fig, axis = plt.subplots(figsize=(5.6, 3.4), dpi=100)
    axis.set_title(title, fontsize=10)
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(True, which="both", alpha=0.3)
    return fig, axis


def psrr_plot(spec, out):
    fig, axis = figure("Supply rejection, schematic", "frequency (Hz)", "PSRR (dB)")
    for corner in CORNERS:
        for tag, label in LOADS:
            path = spec / "psrr" / corner / f"psrr_{tag}.dat"
            if not path.is_file():
                continue
            freq, (vin, vout) = measure.read_columns(path, 2, complex_data=True)
            axis.semilogx(freq, 20 * np.log10(np.abs(vin) / np.abs(vout)), label=f"{corner}, {label}",
                          linestyle="-" if tag == "5ma" else "--")
    for at, floor in ((1e4, 46), (1e5, 26), (1e6, 12)):
        axis.plot(at, floor, "kv")
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "psrr.png")


def loop_plot(spec, out):
    fig, axis = figure("Loop gain at FB (Tian), schematic", "frequency (Hz)", "gain (dB)")
    phase_axis = axis.twinx()
    phase_axis.set_ylabel("phase (deg)")
    for corner in CORNERS:
        for tag, label in LOADS:
            folder = spec / "stability" / corner
            if not (folder / f"tianv_{tag}.dat").is_file():
                continue
            freq, (v_return, v_forward) = measure.read_columns(folder / f"tianv_{tag}.dat", 2, complex_data=True)
            _, (i_return,) = measure.read_columns(folder / f"tiani_{tag}.dat", 1, complex_data=True)
            loop = measure.tian_loop_gain(v_return, v_forward, i_return)
            line, = axis.semilogx(freq, 20 * np.log10(np.abs(loop)), label=f"{corner}, {label}")
            phase_axis.semilogx(freq, np.degrees(np.unwrap(np.angle(loop))), color=line.get_color(),
                                linestyle=":")
    axis.set_ylim(-40, 110)
    phase_axis.set_ylim(-270, 0)
    axis.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(out / "loop_gain.png")


def startup_plot(spec, out):
    fig, axis = figure("Start-up, schematic", "time (us)", "VOUT (V)")
    for corner in CORNERS:
        for event in ("ramp", "exit"):
            path = spec / "startup" / corner / f"vout_{event}.dat"
            if not path.is_file():
                continue
            time, (vout,) = measure.read_columns(path, 1)
            axis.plot(time * 1e6, vout, label=f"{corner}, {event}")
    axis.axhline(1.30, color="k", linewidth=0.8)
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "startup.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default="build/signoff/brace_rail/spec")
    parser.add_argument("--out", default="doc/img")
    args = parser.parse_args()
    spec, out = Path(args.spec), Path(args.out)
    if not spec.is_dir():
        print(f"plots: {spec} is missing; run signoff first", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    psrr_plot(spec, out)
    loop_plot(spec, out)
    startup_plot(spec, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
