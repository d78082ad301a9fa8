#!/usr/bin/env python3
"""Model parameters from block simulations at one corner, the model run, and its PSRR against the transistors."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import model_fit  # noqa: E402
from core_trim import CoreTrimError, fixture, need, parse_marks  # noqa: E402

LOAD_A = 5e-3
FIT_FROM, FIT_TO = 10.0, 100e6
FIT_POINTS = 10              # per decade, so the pairs near 40 MHz have points on their flanks
PSRR_POINTS = (1e4, 1e5, 1e6)
TRIM_CODES = (0, 15, 16, 31)
UNIT_PER_NT = 1 / 8          # a DAC unit is 1 um of the 8 um NT diode, both at 4 um length


def nt_diode_probe(netlist):
    """The NT diode's current as an ngspice expression, summed over its fingers, since an
    extracted ldo_bias carries each finger as a device of its own."""
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt ldo_bias .*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise SystemExit("model: no ldo_bias in the netlist")
    names = [line.split()[0].lower() for line in match.group(0).splitlines()
             if re.match(r"x\S+ nt nt vss vss sg13_hv_nmos ", line, re.I)]
    if not names:
        raise SystemExit("model: no NT diode in ldo_bias")
    return " + ".join(f"@n.xbias.{name}.nsg13_hv_nmos[ids]" for name in names)


class ModelError(Exception):
    pass


def loop_deck(header, netlist):
    """The regulator at 5 mA into its current sink, first with the loop opened at FBI, then closed."""
    return f"""brace-rail loop opened at FBI for the model, then closed for the transistor PSRR
.include {header}
.include {netlist}
.include {ROOT}/spice/brace_rail.spice
.include {ROOT}/benches/lib/regulator_bench.spice
.include {ROOT}/benches/lib/pins_idle.spice
.options method=gear reltol=1e-4 rshunt=1e12
.param vt_ac=0 iz_ac=0 lbreak=1G cbreak=1 rclose=1T

xdut VIN 0 VDDL VREF IBIAS VOUT TRIM_CLK TRIM CODE4 CODE3 CODE2 CODE1 CODE0 DOUT FBD FBI GATE GATE brace_rail_loop

* FBI keeps the DC of FBD through Lbreak and takes the test signal through Cbreak
Lbreak FBD FBI {{lbreak}}
Cbreak FBI FBT {{cbreak}}
Vtest FBT 0 dc 0 ac {{vt_ac}}
Rclose FBD FBI {{rclose}}
Izout 0 VOUT dc 0 ac {{iz_ac}}

.control
set noaskquit
alterparam rload=1G
alterparam isink={LOAD_A}
reset
op
echo "@m vout $&v(vout)"
echo "@m iload $&i(vmeas)"

* loop gain, FBI driven
alterparam vt_ac=1
reset
ac dec {FIT_POINTS} {FIT_FROM} {FIT_TO}
wrdata loop.dat v(fbd) v(fbi)

* supply gain with the loop open
alterparam vt_ac=0
alterparam vin_ac=1
reset
ac dec {FIT_POINTS} {FIT_FROM} {FIT_TO}
wrdata supply.dat v(vout) v(vin)

* output impedance with the loop open
alterparam vin_ac=0
alterparam iz_ac=1
reset
ac dec {FIT_POINTS} {FIT_FROM} {FIT_TO}
wrdata impedance.dat v(vout)

* the loop closed: transistor PSRR
alterparam iz_ac=0
alterparam vin_ac=1
alterparam lbreak=1n
alterparam cbreak=1e-18
alterparam rclose=1m
reset
op
echo "@m vout_closed $&v(vout)"
ac dec 1 {PSRR_POINTS[0]:g} {PSRR_POINTS[-1]:g}
wrdata closed.dat v(vout) v(vin)
.endc
.end
"""


def trim_deck(header, netlist, temp):
    """ldo_core with its leaves in DC: run-mode offset and trim-mode balance at four codes."""
    other = temp + 20 if temp < 60 else temp - 20
    codes = []
    for code in TRIM_CODES:
        bits = "\n".join(f"alter vc{b} dc = {'$vl' if code >> b & 1 else 0}" for b in range(5))
        codes.append(f"""{bits}
alter vtrimh dc = 0
alter vtrimhb dc = $vh
op
let m = (0.4 - v(fb)) * 1e3
echo "@m run_{code} $&m"
alter vtrimh dc = $vh
alter vtrimhb dc = 0
dc vos -30m 30m 0.1m
let diff = v(n1) - v(na)
meas dc balance when diff=0
let m = balance * 1e3
echo "@m balance_{code} $&m"
""")
    drift = []
    for code in (15, 16):
        bits = "\n".join(f"alter vc{b} dc = {'$vl' if code >> b & 1 else 0}" for b in range(5))
        drift.append(f"""{bits}
dc vos -30m 30m 0.1m
let diff = v(n1) - v(na)
meas dc balance when diff=0
let m = balance * 1e3
echo "@m other_{code} $&m"
""")
    return f"""ldo_core offset and DAC step for the model
{fixture(header, netlist, rload="240")}
.control
set noaskquit
op
let level = v(vddl)
set vl = "$&level"
let level = v(vsup)
set vh = "$&level"
alter vtrimh dc = 0
alter vtrimhb dc = $vh
op
let unit = ({nt_diode_probe(netlist)}) * {UNIT_PER_NT}
echo "@m unit_a $&unit"
{chr(10).join(codes)}
option temp = {other}
{chr(10).join(drift)}
echo "@m other_temp {other}"
.endc
.end
"""


def trim_parameters(marks, temp):
    """Step, its drift, the trim-mode shift and the offset, in the model's terms.

    The model's residual at code c is vos + step (c - 15.5) in run mode (VREF - FB), and
    vos + ratio step (c - 15.5 - half) in trim mode. A planted offset p on INP adds
    sign * p, and the trim-mode balance is the p that makes that residual zero."""
    run = dict(zip(TRIM_CODES, need(marks, [f"run_{c}" for c in TRIM_CODES])))
    balance = dict(zip(TRIM_CODES, need(marks, [f"balance_{c}" for c in TRIM_CODES])))
    other_15, other_16, other_temp, unit = need(marks, ["other_15", "other_16", "other_temp", "unit_a"])
    step = (run[31] - run[0]) / 31
    if step <= 0:
        raise ModelError(f"the run-mode offset does not rise with the code (step {step:.3g} mV)")
    vos = (run[15] + run[16]) / 2
    trim_step = abs(balance[16] - balance[15])
    if trim_step < 0.1 * step:
        raise ModelError(f"the trim-mode balance hardly moves with the code ({trim_step:.3g} mV)")
    sign = -1.0 if balance[16] > balance[15] else 1.0
    half = 0.5 + (vos + sign * balance[16]) / trim_step
    other_step = abs(other_16 - other_15)
    drift = (other_step / trim_step - 1.0) / (other_temp - temp)
    return {
        "STEP_MV": step,
        "STEP_TC": drift,
        "TEMP_REF_C": temp,
        "TRIM_STEP_RATIO": trim_step / step,
        "HALF_STEPS": half,
        "UNIT_A": unit,
    }, vos


def loop_parameters(folder):
    freq, (fbd, fbi) = model_fit.read_ac(folder / "loop.dat", 2)
    _, (vout, vin) = model_fit.read_ac(folder / "supply.dat", 2)
    _, (zout,) = model_fit.read_ac(folder / "impedance.dat", 1)
    responses = {"loop": -fbd / fbi, "supply": vout / vin, "impedance": zout}
    values, errors = {}, {}
    for kind, h in responses.items():
        gain, corners, error = model_fit.fit(kind, freq, h)
        values.update(model_fit.parameters(kind, gain, corners))
        errors[kind] = error
    return values, errors


def transistor_psrr(folder):
    freq, (vout, vin) = model_fit.read_ac(folder / "closed.dat", 2)
    psrr = {}
    for point in PSRR_POINTS:
        k = int(np.argmin(np.abs(freq - point)))
        if abs(freq[k] / point - 1) > 1e-3:
            raise ModelError(f"the closed-loop run has no point at {point:g} Hz")
        psrr[point] = float(20 * np.log10(np.abs(vin[k] / vout[k])))
    return psrr


def check_operating_point(marks):
    vout, iload, vout_closed = need(marks, ["vout", "iload", "vout_closed"])
    for name, value in (("open", vout), ("closed", vout_closed)):
        if abs(value - 1.2) > 30e-3:
            raise ModelError(f"VOUT is {value:.4f} V with the loop {name}, not within 30 mV of 1.200 V")
    if abs(iload / LOAD_A - 1) > 0.02:
        raise ModelError(f"the load draws {iload * 1e3:.3f} mA, not 5 mA within 2%")


def run_model(folder, values, vos_mv):
    """Compile the model bench with the fitted parameters and read what it prints."""
    image = folder / "model_bench.vvp"
    defines = [f"-Pmodel_bench.{name}={value:.9g}" for name, value in values.items()]
    defines.append(f"-Pmodel_bench.VOS_MV={vos_mv:.9g}")
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *defines,
                            str(ROOT / "benches/model/model_bench.sv"), str(ROOT / "rtl/brace_rail_model.sv")],
                           capture_output=True, text=True, timeout=120)
    if build.returncode != 0:
        raise ModelError("iverilog: " + build.stderr.strip())
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    (folder / "model_bench.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ModelError(f"the model bench exited with {done.returncode}")
    figures = {}
    for line in done.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=1200)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ModelError(f"ngspice exited with {done.returncode} on {name}.sp")
    return done.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        temp = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        print(f"model: {missing} is not set; run me through signoff", file=sys.stderr)
        return 2
    try:
        marks = parse_marks(ngspice(folder, "loop", loop_deck(header, netlist)))
        check_operating_point(marks)
        values, errors = loop_parameters(folder)
        trim_marks = parse_marks(ngspice(folder, "trim", trim_deck(header, netlist, temp)))
        trim_values, vos = trim_parameters(trim_marks, temp)
        values.update(trim_values)
        (folder / "parameters.txt").write_text("".join(f"{k} {v:.9g}\n" for k, v in values.items()))
        model = run_model(folder, values, vos)
        transistors = transistor_psrr(folder)
    except (ModelError, CoreTrimError, model_fit.FitError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    needed = ["psrr_10k_db", "psrr_100k_db", "psrr_1m_db", "loop_gain_db", "psrr_pole_hz", "undershoot_mv"]
    missing = [name for name in needed if name not in model]
    if missing:
        print("model: the model bench printed no " + ", ".join(missing), file=sys.stderr)
        return 1
    result = {
        "psrr_100k_err_db": abs(model["psrr_100k_db"] - transistors[1e5]),
        "psrr_100k_db": model["psrr_100k_db"],
        "transistor_psrr_100k_db": transistors[1e5],
        "psrr_10k_db": model["psrr_10k_db"],
        "transistor_psrr_10k_db": transistors[1e4],
        "psrr_1m_db": model["psrr_1m_db"],
        "transistor_psrr_1m_db": transistors[1e6],
        "psrr_pole_hz": model["psrr_pole_hz"],
        "loop_gain_db": model["loop_gain_db"],
        "undershoot_mv": model["undershoot_mv"],
        "step_mv": values["STEP_MV"],
        "step_tc_ppm": values["STEP_TC"] * 1e6,
        "trim_step_ratio": values["TRIM_STEP_RATIO"],
        "half_steps": values["HALF_STEPS"],
        "unit_na": values["UNIT_A"] * 1e9,
        "vos_mv": vos,
        "fit_loop_db": errors["loop"],
        "fit_supply_db": errors["supply"],
        "fit_impedance_db": errors["impedance"],
    }
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
