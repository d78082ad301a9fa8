#!/usr/bin/env python3
"""Datasheet curves from a signoff run's bench data and from the trim model's records."""

import argparse
import math
import re
import sys
from contextlib import contextmanager
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "ff_hot_wcs")
# the trim records run on the model at three corners (make records)
RECORD_CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:purple", "ff_hot": "tab:red",
           "ff_hot_wcs": "tab:orange"}
LOADS = (("5ma", 5e-3, "5 mA", "-"), ("0p1ma", 1e-4, "0.1 mA", "--"))
STYLES = {tag: style for tag, _, _, style in LOADS}

# Every curve is drawn from the current-sink runs, which gave the least phase margin and
# PSRR of the two base loads in the full run. With the resistor load the DC loop gain is
# about 20 dB lower and VOUT rises along another path at start-up.
BASE = "sink"

PSRR_LIMITS = ((1e4, 46.0), (1e5, 26.0), (1e6, 12.0))
STEP_AT = 5e-6
RELEASE_AT = 35e-6
STEP_BASES = (("0p5ma", "from 0.5 mA", "-"), ("0p1ma", "from 0.1 mA", "--"))
PEAK_LIMIT = 1.3
RESIDUAL_LIMIT = 1.5

RECORD_COLUMNS = ("vos_mv", "code", "residual_mv")
CODES = range(32)
SPAN_MV = 20.0
YIELD_DRAWS = 1000

EXTRACTED = re.compile(r"\*\s+(\w+), extracted\b")


class PlotError(Exception):
    pass


@contextmanager
def reading(folder):
    try:
        yield
    except measure.MeasureError as error:
        raise PlotError(f"{folder}: {error}") from None


# netlist of a run

def netlist_view(folders):
    """Names the netlist that every run used, from the cell headers of its cells.spice."""
    views = set()
    for folder in folders:
        path = Path(folder) / "cells.spice"
        if not path.is_file():
            raise PlotError(f"{path}: missing")
        extracted = sorted({match.group(1) for line in path.read_text().splitlines()
                            if (match := EXTRACTED.match(line))})
        views.add(f"extracted {', '.join(extracted)}" if extracted else "schematic")
    if not views:
        raise PlotError("no run to name the netlist of")
    if len(views) > 1:
        raise PlotError(f"the runs mix netlists: {' and '.join(sorted(views))}")
    return views.pop()


# bench curves

def psrr_curves(spec):
    curves = {}
    for corner in CORNERS:
        folder = spec / "psrr" / corner
        with reading(folder):
            measure.check_operating_point(folder / f"op_5ma_{BASE}.dat", 5e-3)
            freq, (vin, vout) = measure.read_columns(folder / f"psrr_5ma_{BASE}.dat", 2, complex_data=True)
        curves[corner] = (freq, 20 * np.log10(np.abs(vin) / np.abs(vout)))
    return curves


def loop_curves(spec):
    curves = {}
    for corner in CORNERS:
        folder = spec / "stability" / corner
        for tag, amps, _, _ in LOADS:
            with reading(folder):
                measure.check_operating_point(folder / f"op_{tag}_{BASE}.dat", amps)
                freq, (v_return, v_forward) = measure.read_columns(
                    folder / f"tianv_{tag}_{BASE}.dat", 2, complex_data=True)
                freq_i, (i_return,) = measure.read_columns(
                    folder / f"tiani_{tag}_{BASE}.dat", 1, complex_data=True)
            if len(freq) != len(freq_i) or not np.allclose(freq, freq_i):
                raise PlotError(f"{folder}: the two Tian runs at {tag} have different sweeps")
            curves[corner, tag] = (freq, measure.tian_loop_gain(v_return, v_forward, i_return))
    return curves


def load_step_curves(spec):
    curves = {}
    for corner in CORNERS:
        folder = spec / "load_step" / corner
        for tag, _, _ in STEP_BASES:
            with reading(folder):
                time, (vout,) = measure.read_columns(folder / f"vout_step_{tag}_{BASE}.dat", 1)
            if not time[0] < STEP_AT < RELEASE_AT < time[-1]:
                raise PlotError(f"{folder}: the step at {STEP_AT * 1e6:g} us and the release at "
                                f"{RELEASE_AT * 1e6:g} us are not inside the run")
            curves[corner, tag] = (time, vout)
    return curves


def noise_curves(spec):
    curves = {}
    for corner in CORNERS:
        folder = spec / "noise" / corner
        for tag, amps, _, _ in LOADS:
            with reading(folder):
                measure.check_operating_point(folder / f"op_{tag}.dat", amps)
                names, data = measure.read_raw(folder / f"noise_{tag}.raw")
            if "frequency" not in names or "onoise_spectrum" not in names:
                raise PlotError(f"{folder}: noise_{tag}.raw has no output noise spectrum")
            curves[corner, tag] = (data[:, names.index("frequency")], data[:, names.index("onoise_spectrum")])
    return curves


def exit_folder(spec, corner):
    """The exit runs have their own bench, startup_exit, and were part of startup before."""
    for bench in ("startup_exit", "startup"):
        folder = spec / bench / corner
        if all((folder / f"vout_exit_{tag}_{BASE}.dat").is_file() for tag, _, _, _ in LOADS):
            return folder
    raise PlotError(f"no exit runs for {corner} in {spec / 'startup_exit'} or {spec / 'startup'} "
                    "(--no-exit draws the ramp alone)")


def startup_curves(spec, with_exit=True):
    curves = {}
    events = ("ramp", "exit") if with_exit else ("ramp",)
    for corner in CORNERS:
        for event in events:
            folder = exit_folder(spec, corner) if event == "exit" else spec / "startup" / corner
            for tag, _, _, _ in LOADS:
                with reading(folder):
                    time, (vout, _) = measure.read_columns(folder / f"vout_{event}_{tag}_{BASE}.dat", 2)
                curves[corner, event, tag] = (folder, time, vout)
    return curves


# model records

class Record(NamedTuple):
    vos_mv: np.ndarray
    code: np.ndarray
    residual_mv: np.ndarray


def read_record(path):
    """Reads a model record, one trim search a row: planted offset, found code and residual."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines or tuple(word.strip() for word in lines[0].split(",")) != RECORD_COLUMNS:
        raise PlotError(f"{path.name}: the header is not {','.join(RECORD_COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split(",")
        if len(words) != len(RECORD_COLUMNS):
            raise PlotError(f"{path.name}:{number}: {len(words)} fields, expected {len(RECORD_COLUMNS)}")
        try:
            vos, code, residual = float(words[0]), int(words[1]), float(words[2])
        except ValueError:
            raise PlotError(f"{path.name}:{number}: not a number row") from None
        if not (math.isfinite(vos) and math.isfinite(residual)):
            raise PlotError(f"{path.name}:{number}: not finite")
        if code not in CODES:
            raise PlotError(f"{path.name}:{number}: code {code} is outside 0 to {CODES[-1]}")
        rows.append((vos, code, residual))
    if not rows:
        raise PlotError(f"{path.name}: no rows")
    data = np.array(rows)
    return Record(data[:, 0], data[:, 1].astype(int), data[:, 2])


def span_records(folder):
    records = {}
    for corner in RECORD_CORNERS:
        record = read_record(Path(folder) / f"trim_span_{corner}.csv")
        if np.ptp(record.vos_mv) < 2 * SPAN_MV - 0.5:
            raise PlotError(f"trim_span_{corner}.csv: the planted offsets span "
                            f"{np.ptp(record.vos_mv):.2f} mV, expected {2 * SPAN_MV:g} mV")
        records[corner] = record
    return records


def yield_record(folder):
    record = read_record(Path(folder) / "trim_yield_tt.csv")
    if len(record.vos_mv) != YIELD_DRAWS:
        raise PlotError(f"trim_yield_tt.csv: {len(record.vos_mv)} draws, expected {YIELD_DRAWS}")
    return record


# drawing

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def figure(title, rows=1, columns=1, **options):
    plt = pyplot()
    fig, axes = plt.subplots(rows, columns, figsize=(5.6, 3.4), dpi=100, squeeze=False, **options)
    fig.suptitle(title, fontsize=9)
    for axis in axes.flat:
        axis.grid(True, which="both", alpha=0.3)
        axis.tick_params(labelsize=8)
    return fig, axes


def save(fig, path):
    fig.savefig(path, metadata={"Software": None})
    pyplot().close(fig)


def corner_handles():
    from matplotlib.lines import Line2D
    return [Line2D([], [], color=COLOURS[corner], label=corner) for corner in CORNERS]


def load_handles():
    from matplotlib.lines import Line2D
    return [Line2D([], [], color="grey", linestyle=style, label=label) for _, _, label, style in LOADS]


def draw_psrr(curves, subtitle, path):
    fig, axes = figure(f"PSRR at 5 mA, current-sink load\n{subtitle}")
    axis = axes[0, 0]
    for corner, (freq, rejection) in curves.items():
        axis.semilogx(freq, rejection, color=COLOURS[corner], label=corner)
    freqs, floors = zip(*PSRR_LIMITS)
    axis.plot(freqs, floors, "k^", markersize=6, label="limit, at least")
    for at, floor in PSRR_LIMITS:
        axis.annotate(f"{floor:g} dB", (at, floor), xytext=(-6, -12), textcoords="offset points",
                      fontsize=7, ha="right")
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("PSRR (dB)", fontsize=8)
    axis.legend(fontsize=7, loc="upper right")
    fig.tight_layout()
    save(fig, path)


def draw_loop_gain(curves, subtitle, path):
    fig, axes = figure(f"Loop gain at FB by Tian's method, current-sink load\n{subtitle}", 2, 1, sharex=True)
    gain_axis, phase_axis = axes[:, 0]
    for (corner, tag), (freq, loop) in curves.items():
        style = STYLES[tag]
        gain_axis.semilogx(freq, 20 * np.log10(np.abs(loop)), color=COLOURS[corner], linestyle=style)
        phase_axis.semilogx(freq, np.degrees(np.unwrap(np.angle(loop))), color=COLOURS[corner],
                            linestyle=style)
    gain_axis.axhline(0, color="grey", linewidth=0.8)
    phase_axis.axhline(-180, color="grey", linewidth=0.8)
    gain_axis.set_ylim(-40, 130)
    gain_axis.set_yticks(range(-40, 131, 40))
    phase_axis.set_ylim(-360, 0)
    phase_axis.set_yticks(range(-360, 1, 90))
    gain_axis.set_ylabel("gain (dB)", fontsize=8)
    phase_axis.set_ylabel("phase (deg)", fontsize=8)
    phase_axis.set_xlabel("frequency (Hz)", fontsize=8)
    gain_axis.legend(handles=corner_handles() + load_handles(), fontsize=7, ncol=2, loc="upper right")
    fig.tight_layout()
    save(fig, path)


def draw_load_step(curves, subtitle, path):
    fig, axes = figure(f"VOUT for a load step to 5 mA and back, 1 us edges\n{subtitle}", 1, 2, sharey=True)
    styles = {tag: style for tag, _, style in STEP_BASES}
    for axis, at, heading in ((axes[0, 0], STEP_AT, "step up"), (axes[0, 1], RELEASE_AT, "release")):
        for (corner, tag), (time, vout) in curves.items():
            axis.plot(time * 1e6, vout, color=COLOURS[corner], linestyle=styles[tag])
        axis.axvline(at * 1e6, color="grey", linewidth=0.8, linestyle=":")
        axis.set_xlim(at * 1e6 - 2, at * 1e6 + 10)
        axis.set_title(heading, fontsize=8)
        axis.set_xlabel("time (us)", fontsize=8)
    from matplotlib.lines import Line2D
    bases = [Line2D([], [], color="grey", linestyle=style, label=label) for _, label, style in STEP_BASES]
    axes[0, 0].set_ylabel("VOUT (V)", fontsize=8)
    axes[0, 1].legend(handles=corner_handles() + bases, fontsize=7, loc="lower right")
    fig.tight_layout()
    save(fig, path)


def draw_startup(curves, subtitle, path):
    events = sorted({event for _, event, _ in curves}, key=("ramp", "exit").index)
    fig, axes = figure(f"VOUT at start-up, current-sink load\n{subtitle}", 1, len(events), sharey=True)
    headings = {"ramp": "VIN ramp of 10 us", "exit": "exit from trim"}
    for axis, event in zip(axes[0], events):
        for (corner, this_event, tag), (_, time, vout) in curves.items():
            if this_event == event:
                axis.plot(time * 1e6, vout, color=COLOURS[corner], linestyle=STYLES[tag])
        axis.axhline(PEAK_LIMIT, color="grey", linewidth=0.8, linestyle=":")
        axis.set_title(headings[event], fontsize=8)
        axis.set_xlabel("time (us)", fontsize=8)
    axes[0, 0].annotate(f"peak limit {PEAK_LIMIT:g} V", (0, PEAK_LIMIT), xytext=(2, 2),
                        textcoords="offset points", xycoords=("axes fraction", "data"), fontsize=7)
    axes[0, 0].set_ylabel("VOUT (V)", fontsize=8)
    axes[0, 0].set_ylim(-0.05, 1.4)
    axes[0, -1].legend(handles=corner_handles() + load_handles(), fontsize=7, loc="lower right")
    fig.tight_layout()
    save(fig, path)


def draw_noise(curves, subtitle, path):
    fig, axes = figure(f"Output noise density, current-sink load\n{subtitle}")
    axis = axes[0, 0]
    for (corner, tag), (freq, density) in curves.items():
        axis.loglog(freq, density * 1e9, color=COLOURS[corner], linestyle=STYLES[tag])
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("noise (nV/rtHz)", fontsize=8)
    axis.legend(handles=corner_handles() + load_handles(), fontsize=7, ncol=2, loc="upper right")
    fig.tight_layout()
    save(fig, path)


def draw_trim_residual(records, subtitle, path):
    fig, axes = figure(f"Input offset after trim over the planted offset\n{subtitle}")
    axis = axes[0, 0]
    for corner, record in records.items():
        order = np.argsort(record.vos_mv)
        axis.plot(record.vos_mv[order], record.residual_mv[order], color=COLOURS[corner], linewidth=1,
                  label=corner)
    for limit in (-RESIDUAL_LIMIT, RESIDUAL_LIMIT):
        axis.axhline(limit, color="grey", linewidth=0.8, linestyle=":")
    axis.annotate(f"limit +/-{RESIDUAL_LIMIT:g} mV", (0, RESIDUAL_LIMIT), xytext=(2, 3),
                  textcoords="offset points", xycoords=("axes fraction", "data"), fontsize=7)
    axis.set_ylim(-2 * RESIDUAL_LIMIT, 2 * RESIDUAL_LIMIT)
    axis.set_xlabel("planted input offset (mV)", fontsize=8)
    axis.set_ylabel("offset after trim (mV)", fontsize=8)
    axis.legend(fontsize=7, loc="lower right", ncol=3)
    fig.tight_layout()
    save(fig, path)


def draw_trim_histogram(record, subtitle, path):
    fig, axes = figure(f"Input offset of {len(record.vos_mv)} random draws at tt, before and after trim\n"
                       f"{subtitle}")
    axis = axes[0, 0]
    largest = max(np.abs(record.vos_mv).max(), np.abs(record.residual_mv).max())
    reach = max(2 * RESIDUAL_LIMIT, math.ceil(largest))
    bins = np.arange(-reach, reach + 1e-9, 0.1)
    axis.hist(record.vos_mv, bins=bins, color="lightgrey", edgecolor="grey", histtype="stepfilled",
              linewidth=0.6, label="untrimmed")
    axis.hist(record.residual_mv, bins=bins, color="tab:blue", alpha=0.55, label="trimmed")
    for limit in (-RESIDUAL_LIMIT, RESIDUAL_LIMIT):
        axis.axvline(limit, color="tab:red", linewidth=1, linestyle="--")
    axis.plot([], [], color="tab:red", linewidth=1, linestyle="--", label=f"limit +/-{RESIDUAL_LIMIT:g} mV")
    axis.set_xlabel("input offset (mV)", fontsize=8)
    axis.set_ylabel("draws per 0.1 mV", fontsize=8)
    axis.legend(fontsize=7, loc="upper right")
    fig.tight_layout()
    save(fig, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default="build/signoff/brace_rail/spec")
    parser.add_argument("--records", default="build/records")
    parser.add_argument("--out", default="doc/img")
    parser.add_argument("--run", default="full signoff run",
                        help="what the spec folder comes from, for the titles")
    parser.add_argument("--no-records", action="store_true", help="leave out the two trim record plots")
    parser.add_argument("--no-exit", action="store_true",
                        help="draw the start-up ramp without the exit from trim")
    args = parser.parse_args(argv)
    spec, records, out = Path(args.spec), Path(args.records), Path(args.out)

    # every input is read before the first plot is drawn
    try:
        if not spec.is_dir():
            raise PlotError(f"{spec} is missing; run signoff first")
        psrr = psrr_curves(spec)
        loop = loop_curves(spec)
        step = load_step_curves(spec)
        startup = startup_curves(spec, with_exit=not args.no_exit)
        noise = noise_curves(spec)
        views = {
            "psrr": netlist_view(spec / "psrr" / corner for corner in CORNERS),
            "loop": netlist_view(spec / "stability" / corner for corner in CORNERS),
            "step": netlist_view(spec / "load_step" / corner for corner in CORNERS),
            "startup": netlist_view({folder for folder, _, _ in startup.values()}),
            "noise": netlist_view(spec / "noise" / corner for corner in CORNERS),
        }
        if not args.no_records:
            if not records.is_dir():
                raise PlotError(f"{records} is missing; run make records first, or pass --no-records")
            span = span_records(records)
            draws = yield_record(records)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    try:
        pyplot()
    except ImportError:
        print("plots: matplotlib is missing; make plots installs it", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    draw_psrr(psrr, f"{views['psrr']}, {args.run}", out / "psrr.png")
    draw_loop_gain(loop, f"{views['loop']}, {args.run}", out / "loop_gain.png")
    draw_load_step(step, f"{views['step']}, {args.run}", out / "load_step.png")
    draw_startup(startup, f"{views['startup']}, {args.run}", out / "startup.png")
    draw_noise(noise, f"{views['noise']}, {args.run}", out / "noise.png")
    written = ["psrr", "loop_gain", "load_step", "startup", "noise"]
    if not args.no_records:
        model = "trim_sar against the regulator model"
        draw_trim_residual(span, model, out / "trim_residual.png")
        draw_trim_histogram(draws, model, out / "trim_histogram.png")
        written += ["trim_residual", "trim_histogram"]
    print(f"plots: {', '.join(name + '.png' for name in written)} in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
