#!/usr/bin/env python3
"""Figures of the regulator benches, read from the files that the decks write with wrdata."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

VOUT_NOMINAL = 1.200
VOUT_WINDOW = 0.030       # operating-point gate of every small-signal and current figure
LOAD_TOLERANCE = 0.02


class MeasureError(Exception):
    pass


# wrdata files

def read_columns(path, vectors, complex_data=False):
    """Reads a wrdata file of `vectors` vectors: scale, value (or scale, re, im) for each."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: missing")
    width = 3 if complex_data else 2
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path.name}:{number}: not a number row") from None
        if len(values) != width * vectors:
            raise MeasureError(f"{path.name}:{number}: {len(values)} columns, expected {width * vectors}")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path.name}: empty")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path.name}: not finite")
    scale = data[:, 0]
    if complex_data:
        columns = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(vectors)]
    else:
        columns = [data[:, 2 * k + 1] for k in range(vectors)]
    return scale, columns


def check_operating_point(path, load_amps):
    """The regulator must sit within 30 mV of 1.200 V with its load current within 2%."""
    _, (vout, iload) = read_columns(path, 2)
    vout, iload = vout[-1], abs(iload[-1])
    if abs(vout - VOUT_NOMINAL) > VOUT_WINDOW:
        raise MeasureError(f"{Path(path).name}: VOUT {vout:.4f} V is not regulated")
    if abs(iload - load_amps) > LOAD_TOLERANCE * load_amps:
        raise MeasureError(f"{Path(path).name}: load {iload * 1e3:.4f} mA, expected {load_amps * 1e3:.4f} mA")
    return vout


def interpolate_log(freq, values, at):
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep")
    return float(np.interp(math.log10(at), np.log10(freq), values))


# base loads
# A bench that runs with both base loads (resistor and current sink) writes each file
# with a suffix _res or _sink, and every figure is printed for each load and, under its
# own name, for the worse of the two.

HIGHER_IS_WORSE = ("fc_", "undershoot_", "overshoot_", "vout_peak_", "vout_end_err_", "iq_", "zout_")
# a gain margin is left out where the phase never reaches -180 degrees
MAY_BE_ABSENT = ("gm_",)


def base_name(name, base):
    head, _, unit = name.rpartition("_")
    return f"{head}_{base}_{unit}"


def worst_of(per_base):
    """Merges {base: {figure: value}} into the worse value of each figure, plus each base's own."""
    bases = list(per_base)
    names = list(dict.fromkeys(name for base in bases for name in per_base[base]))
    figures = {}
    for name in names:
        values = [per_base[base][name] for base in bases if name in per_base[base]]
        if len(values) < len(bases) and not name.startswith(MAY_BE_ABSENT):
            raise MeasureError(f"{name} is missing from one of the {' and '.join(bases)} runs")
        figures[name] = max(values) if name.startswith(HIGHER_IS_WORSE) else min(values)
    for base in bases:
        for name, value in per_base[base].items():
            figures[base_name(name, base)] = value
    return figures


def over_bases(measure_one, bases):
    """Runs measure_one(suffix) once per base load, or once with no suffix."""
    if not bases:
        return measure_one("")
    return worst_of({base: measure_one(f"_{base}") for base in bases})


# loop gain by Tian's method
# Voltage run: source Vt (f side +, r side -) carries the ac signal, giving v(r) and v(f).
# Current run: the ac current goes into node f, and i(Vt) is the part that flows into the r side.

def tian_loop_gain(v_return, v_forward, i_return):
    tv = -v_return / v_forward
    ti = i_return / (1.0 - i_return)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


RISING_PHASE_LIMIT = 10.0


def loop_figures(freq, loop):
    """DC gain, phase margin, crossover and gain margin of a negative-feedback loop gain T.

    Every 0 dB crossing counts: the margin is the least over all of them, and the crossover
    is the last one, where the loop finally runs out of gain.
    """
    gain_db = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 45:
        raise MeasureError(f"loop gain phase {phase[0]:.0f} deg at {freq[0]:g} Hz: not negative feedback")
    if gain_db[0] <= 0:
        raise MeasureError("loop gain below 0 dB at the lowest frequency")
    sign_change = np.nonzero(np.diff(np.sign(gain_db)) != 0)[0]
    if sign_change.size == 0:
        raise MeasureError("loop gain never crosses 0 dB in the sweep")

    # a phase that rises above 0 before the loop loses its gain is a right-half-plane pole
    rising = np.nonzero(phase[:sign_change[-1] + 1] > RISING_PHASE_LIMIT)[0]
    if rising.size:
        k = rising[0]
        raise MeasureError(f"loop gain phase rises to {phase[k]:+.0f} deg at {freq[k]:g} Hz "
                           "before the crossover: not a stable negative-feedback loop")

    margins = []
    for k in sign_change:
        share = gain_db[k] / (gain_db[k] - gain_db[k + 1])
        log_at = math.log10(freq[k]) + share * (math.log10(freq[k + 1]) - math.log10(freq[k]))
        margins.append((180.0 + phase[k] + share * (phase[k + 1] - phase[k]), 10 ** log_at))
    margin = min(value for value, _ in margins)
    if margin > 180.0:
        raise MeasureError(f"phase margin {margin:.1f} deg is above 180 deg: not a negative-feedback loop")
    crossover = margins[-1][1]

    gain_margin = math.inf
    lag = np.nonzero(phase <= -180.0)[0]
    if lag.size:
        j = lag[0]
        part = (phase[j - 1] + 180.0) / (phase[j - 1] - phase[j])
        gain_margin = -(gain_db[j - 1] + part * (gain_db[j] - gain_db[j - 1]))
    return {"dc_db": float(gain_db[0]), "pm_deg": float(margin), "fc_hz": float(crossover),
            "gm_db": float(gain_margin), "crossings": len(margins)}


def tian_run(folder, tag, amps, suffix):
    """The loop gain of one load from the operating point and the two Tian runs."""
    check_operating_point(folder / f"op_{tag}{suffix}.dat", amps)
    freq, (v_return, v_forward) = read_columns(folder / f"tianv_{tag}{suffix}.dat", 2, complex_data=True)
    freq_i, (i_return,) = read_columns(folder / f"tiani_{tag}{suffix}.dat", 1, complex_data=True)
    if len(freq) != len(freq_i) or not np.allclose(freq, freq_i):
        raise MeasureError(f"{tag}{suffix}: the two runs have different sweeps")
    return freq, tian_loop_gain(v_return, v_forward, i_return)


def loopgain(folder, loads, bases=()):
    def measure_one(suffix):
        figures = {}
        for tag, amps in loads:
            result = loop_figures(*tian_run(folder, tag, amps, suffix))
            figures[f"loop_gain_{tag}_db"] = result["dc_db"]
            figures[f"pm_{tag}_deg"] = result["pm_deg"]
            figures[f"fc_{tag}_mhz"] = result["fc_hz"] / 1e6
            if math.isfinite(result["gm_db"]):
                figures[f"gm_{tag}_db"] = result["gm_db"]
        return figures

    return over_bases(measure_one, bases)


# loop gain broken at the pass device's gate
# With the gate held and a current-sink load, SX, Cm, VOUT, FB, the OTA and MS2 form a positive
# loop, so the return ratio at the gate starts near -180 degrees with one slow right-half-plane
# pole, and its phase rises by 90 degrees before it falls towards the crossover. The margin is
# 180 degrees plus the phase unwrapped from that start, read at every 0 dB crossing. A rise of
# more than that one pole's 90 degrees is refused, as loop_figures refuses any rise.

def gate_loop_figures(freq, loop):
    gain_db = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if phase[0] > 135:
        phase = phase - 360
    if not (abs(phase[0]) <= 45 or abs(phase[0] + 180) <= 45):
        raise MeasureError(f"loop gain phase {phase[0]:.0f} deg at {freq[0]:g} Hz: neither 0 nor -180 degrees")
    if gain_db[0] <= 0:
        raise MeasureError("loop gain below 0 dB at the lowest frequency")
    crossings = np.nonzero(np.diff(np.sign(gain_db)) != 0)[0]
    if crossings.size == 0:
        raise MeasureError("loop gain never crosses 0 dB in the sweep")
    ceiling = RISING_PHASE_LIMIT + (0.0 if abs(phase[0]) <= 45 else -90.0)
    rising = np.nonzero(phase[:crossings[-1] + 1] > ceiling)[0]
    if rising.size:
        k = rising[0]
        raise MeasureError(f"loop gain phase rises to {phase[k]:+.0f} deg at {freq[k]:g} Hz "
                           "before the crossover: more than one slow right-half-plane pole")
    margins = []
    for k in crossings:
        share = gain_db[k] / (gain_db[k] - gain_db[k + 1])
        log_crossing = math.log10(freq[k]) + share * (math.log10(freq[k + 1]) - math.log10(freq[k]))
        margin = 180.0 + phase[k] + share * (phase[k + 1] - phase[k])
        if margin > 180.0:
            raise MeasureError(f"phase margin {margin:.0f} deg at {10 ** log_crossing:.3g} Hz: above 180 degrees")
        margins.append((margin, 10 ** log_crossing))
    margin, crossing = min(margins)
    return {"pm_deg": float(margin), "fc_hz": float(crossing), "crossings": len(margins)}


def gateloop(folder, loads, bases=()):
    def measure_one(suffix):
        figures = {}
        for tag, amps in loads:
            result = gate_loop_figures(*tian_run(folder, tag, amps, suffix))
            figures[f"pm_{tag}_deg"] = result["pm_deg"]
            figures[f"fc_{tag}_mhz"] = result["fc_hz"] / 1e6
        return figures

    return over_bases(measure_one, bases)


# supply rejection, 20 log |v(VIN) / v(VOUT)|

PSRR_POINTS = (("10k", 1e4), ("100k", 1e5), ("1m", 1e6))


PSRR_FLOOR_BAND = (10.0, 100e6)


def psrr(folder, loads, bases=()):
    def measure_one(suffix):
        figures = {}
        for tag, amps in loads:
            check_operating_point(folder / f"op_{tag}{suffix}.dat", amps)
            freq, (vin, vout) = read_columns(folder / f"psrr_{tag}{suffix}.dat", 2, complex_data=True)
            low, high = PSRR_FLOOR_BAND
            if freq[0] > low * 1.001 or freq[-1] < high * 0.999:
                raise MeasureError(f"psrr_{tag}{suffix}.dat: the sweep does not cover {low:g} Hz to {high:g} Hz")
            rejection = 20 * np.log10(np.abs(vin) / np.abs(vout))
            name_tag = "" if tag == "5ma" else f"_{tag}"
            for name, at in PSRR_POINTS:
                figures[f"psrr_{name}{name_tag}_db"] = interpolate_log(freq, rejection, at)
            band = (freq >= low * 0.999) & (freq <= high * 1.001)
            figures[f"psrr_floor{name_tag}_db"] = float(rejection[band].min())
        return figures

    return over_bases(measure_one, bases)


# closed-loop output impedance against the output capacitor alone
# Both are driven by 1 A of ac current, so v(VOUT) and v(CREF) are the two impedances.

ZOUT_BAND = (1e6, 300e6)


def zout(folder, loads, bases=()):
    def measure_one(suffix):
        figures = {}
        for tag, amps in loads:
            check_operating_point(folder / f"op_{tag}{suffix}.dat", amps)
            name = f"zout_{tag}{suffix}.dat"
            freq, (regulator, capacitor) = read_columns(folder / name, 2, complex_data=True)
            low, high = ZOUT_BAND
            if freq[0] > low * 1.001 or freq[-1] < high * 0.999:
                raise MeasureError(f"{name}: the sweep does not cover {low:g} Hz to {high:g} Hz")
            if np.any(np.abs(capacitor) == 0):
                raise MeasureError(f"{name}: the capacitor's impedance is zero")
            ratio = 20 * np.log10(np.abs(regulator) / np.abs(capacitor))
            band = (freq >= low * 0.999) & (freq <= high * 1.001)
            figures[f"zout_{tag}_db"] = float(ratio[band].max())
        figures["zout_db"] = max(figures.values())
        return figures

    return over_bases(measure_one, bases)


# quiescent current: supply current less load current, averaged over the run's window

def iq(folder, loads):
    figures = {}
    for tag, amps in loads:
        time, (vout, isupply, iload) = read_columns(folder / f"iq_{tag}.dat", 3)
        if time[-1] <= time[0]:
            raise MeasureError(f"iq_{tag}.dat: no time span")
        if np.max(np.abs(vout - VOUT_NOMINAL)) > VOUT_WINDOW:
            raise MeasureError(f"iq_{tag}.dat: VOUT leaves 1.200 V +/- 30 mV")
        load = np.trapezoid(np.abs(iload), time) / (time[-1] - time[0])
        if abs(load - amps) > LOAD_TOLERANCE * amps:
            raise MeasureError(f"iq_{tag}.dat: load {load * 1e3:.4f} mA, expected {amps * 1e3:.4f} mA")
        supply = np.trapezoid(np.abs(isupply), time) / (time[-1] - time[0])
        figures["iq_ua" if tag == "0p1ma" else f"iq_{tag}_ua"] = (supply - load) * 1e6
    return figures


# transients

def peak(folder, events, loads=(), bases=()):
    """Highest VOUT over the start-up events, and the worst error at the end of an event.

    With loads, each event runs at each load current (vout_EVENT_TAG.dat), and the load
    current at the end of the run must be within 2% of its nominal value.
    """
    if not events:
        raise MeasureError("no start-up event named")

    def measure_one(suffix):
        peaks = []
        end_errors = []
        runs = [(f"{event}_{tag}", amps) for event in events for tag, amps in loads] or \
               [(event, None) for event in events]
        for run, amps in runs:
            path = folder / f"vout_{run}{suffix}.dat"
            if amps is None:
                time, (vout,) = read_columns(path, 1)
            else:
                time, (vout, iload) = read_columns(path, 2)
                end_load = abs(float(iload[-1]))
                if abs(end_load - amps) > LOAD_TOLERANCE * amps:
                    raise MeasureError(f"{path.name}: load {end_load * 1e3:.4f} mA at the end, "
                                       f"expected {amps * 1e3:.4f} mA")
            peaks.append(float(vout.max()))
            end_errors.append(abs(float(vout[-1]) - VOUT_NOMINAL) * 1e3)
        return {"vout_peak_v": max(peaks), "vout_end_err_mv": max(end_errors)}

    return over_bases(measure_one, bases)


def undershoot(folder, step_at, release_at=None, loads=(), bases=()):
    """VOUT dip and rise after the load step at step_at and, with release_at, after the release.

    Each window is read both ways, so the undershoot is the deeper of the dip after the step
    and the dip that follows the release, and the overshoot the higher of the two rises. With loads, each base load current runs in its own file (vout_step_TAG.dat); the 0.5 mA
    figures keep the plain names and the others carry their tag.
    """
    if release_at is not None and release_at <= step_at:
        raise MeasureError("the release must come after the step")

    def one_run(name, tag):
        time, (vout,) = read_columns(folder / name, 1)
        before = time < step_at
        if not before.any() or before.all():
            raise MeasureError(f"{name}: the step at {step_at:g} s is not inside the run")
        settled = float(vout[before][-1])
        if abs(settled - VOUT_NOMINAL) > VOUT_WINDOW:
            raise MeasureError(f"{name}: VOUT {settled:.4f} V before the step is not regulated")
        if release_at is None:
            return {"undershoot_mv": (settled - float(vout[~before].min())) * 1e3,
                    "overshoot_mv": (float(vout[~before].max()) - settled) * 1e3}
        loaded = ~before & (time < release_at)
        released = time >= release_at
        if not released.any() or time[-1] - release_at < 0.25 * (release_at - step_at):
            raise MeasureError(f"{name}: the run ends too soon after the release at {release_at:g} s")
        held = float(vout[loaded][-1])
        if abs(held - VOUT_NOMINAL) > VOUT_WINDOW:
            raise MeasureError(f"{name}: VOUT {held:.4f} V before the release is not regulated")
        name_tag = "" if tag in ("", "0p5ma") else f"_{tag}"

        # each window both ways: a rebound after the step and a dip after the release count too
        dip = max(settled - float(vout[loaded].min()), held - float(vout[released].min()))
        rise = max(float(vout[loaded].max()) - settled, float(vout[released].max()) - held)
        return {f"undershoot{name_tag}_mv": dip * 1e3,
                f"overshoot{name_tag}_mv": rise * 1e3,
                f"vout_peak{name_tag}_v": float(vout[~before].max())}

    def measure_one(suffix):
        if not loads:
            return one_run(f"vout_step{suffix}.dat", "")
        figures = {}
        for tag, _ in loads:
            figures.update(one_run(f"vout_step_{tag}{suffix}.dat", tag))
        return figures

    return over_bases(measure_one, bases)


def ripple(folder, load_amps):
    """Peak-to-peak VOUT in run mode with TRIM_CLK still running."""
    time, (vout, iload) = read_columns(folder / "vout_ripple.dat", 2)
    if np.max(np.abs(vout - VOUT_NOMINAL)) > VOUT_WINDOW:
        raise MeasureError("vout_ripple.dat: VOUT leaves 1.200 V +/- 30 mV")
    if np.max(np.abs(np.abs(iload) - load_amps)) > LOAD_TOLERANCE * load_amps:
        raise MeasureError("vout_ripple.dat: the load current is off its nominal value")
    return {"vout_ripple_mv": float(vout.max() - vout.min()) * 1e3}


# output noise from a .noise run that keeps every device's share (ngspice binary raw file)

NOISE_POINTS = (("1k", 1e3), ("100k", 1e5), ("1m", 1e6))
NOISE_BANDS = (("100k", 100e3), ("1m", 1e6))
NOISE_LOW = 10.0
BOLTZMANN = 1.380649e-23


def read_raw(path):
    """Names and columns of a real-valued ngspice binary raw file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: missing")
    blob = path.read_bytes()
    mark = blob.find(b"Binary:\n")
    if mark < 0:
        raise MeasureError(f"{path.name}: no binary section")
    header = blob[:mark].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.strip().split("\t")
            if len(parts) < 3:
                raise MeasureError(f"{path.name}: unreadable variable line '{line.strip()}'")
            names.append(parts[1])
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        else:
            fields[key] = value.strip()
    if fields.get("Flags") != "real":
        raise MeasureError(f"{path.name}: not a real-valued plot")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path.name}: no variable or point count") from None
    if len(names) != count:
        raise MeasureError(f"{path.name}: {len(names)} variables listed, {count} announced")
    body = blob[mark + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise MeasureError(f"{path.name}: {len(body)} bytes of data, expected {8 * count * points}")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return names, data


def band_rms(freq, density, high):
    """rms of a voltage density from NOISE_LOW to high, integrated over log frequency."""
    if freq[0] > NOISE_LOW * 1.001 or freq[-1] < high * 0.999:
        raise MeasureError(f"the sweep does not cover {NOISE_LOW:g} Hz to {high:g} Hz")
    band = (freq >= NOISE_LOW * 0.999) & (freq <= high * 1.001)
    return math.sqrt(np.trapezoid(density[band] ** 2 * freq[band], np.log(freq[band])))


def noise(folder, loads, share="xdiv."):
    figures = {}
    for tag, amps in loads:
        check_operating_point(folder / f"op_{tag}.dat", amps)
        names, data = read_raw(folder / f"noise_{tag}.raw")
        try:
            freq = data[:, names.index("frequency")]
            total = data[:, names.index("onoise_spectrum")]
        except ValueError:
            raise MeasureError(f"noise_{tag}.raw: no frequency or onoise_spectrum") from None
        if not np.all(np.isfinite(total)) or np.any(total <= 0):
            raise MeasureError(f"noise_{tag}.raw: the output noise is not a positive number everywhere")
        # a device's total is the name that its parts extend (onoise_DEV, onoise_DEV_thermal)
        matching = [name for name in names if name.startswith("onoise_") and share in name]
        totals = {name for name in matching
                  if not any(name != other and name.startswith(other + "_") for other in matching)}
        parts = [k for k, name in enumerate(names) if name in totals]
        if not parts:
            raise MeasureError(f"noise_{tag}.raw: no device matches '{share}'")
        part = np.sqrt(np.sum(data[:, parts] ** 2, axis=1))
        name_tag = "" if tag == "5ma" else f"_{tag}"
        for name, at in NOISE_POINTS:
            figures[f"noise_{name}{name_tag}_nv"] = interpolate_log(freq, total, at) * 1e9
        for name, high in NOISE_BANDS:
            figures[f"noise_rms_{name}{name_tag}_uv"] = band_rms(freq, total, high) * 1e6
        figures[f"noise_divider_100k{name_tag}_nv"] = interpolate_log(freq, part, 1e5) * 1e9
    return figures


def parse_loads(words):
    loads = []
    for word in words:
        tag, _, amps = word.partition("=")
        if not amps:
            raise MeasureError(f"load '{word}' is not TAG=AMPS")
        loads.append((tag, float(amps)))
    return loads


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["loopgain", "gateloop", "psrr", "zout", "iq", "peak", "undershoot", "ripple", "noise"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--load", action="append", default=[], help="TAG=AMPS, e.g. 5ma=5e-3")
    parser.add_argument("--event", action="append", default=[])
    parser.add_argument("--base", action="append", default=[], choices=["res", "sink"],
                        help="base load of a run; with two, the worse figure is printed")
    parser.add_argument("--step-at", type=float, default=0.0)
    parser.add_argument("--release-at", type=float, default=None,
                        help="time of the load release; the overshoot is then taken after it")
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    try:
        if len(set(args.base)) != len(args.base):
            raise MeasureError("a base load is named twice")
        if args.what == "loopgain":
            figures = loopgain(folder, parse_loads(args.load), args.base)
        elif args.what == "gateloop":
            figures = gateloop(folder, parse_loads(args.load), args.base)
        elif args.what == "psrr":
            figures = psrr(folder, parse_loads(args.load), args.base)
        elif args.what == "zout":
            figures = zout(folder, parse_loads(args.load), args.base)
        elif args.what == "iq":
            figures = iq(folder, parse_loads(args.load))
        elif args.what == "peak":
            figures = peak(folder, args.event, parse_loads(args.load), args.base)
        elif args.what == "noise":
            figures = noise(folder, parse_loads(args.load))
        elif args.what == "ripple":
            loads = parse_loads(args.load)
            if len(loads) != 1:
                raise MeasureError("ripple takes one load")
            figures = ripple(folder, loads[0][1])
        else:
            figures = undershoot(folder, args.step_at, args.release_at, parse_loads(args.load), args.base)
        if not figures:
            raise MeasureError("nothing to measure")
    except MeasureError as error:
        print(f"measure {args.what}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
