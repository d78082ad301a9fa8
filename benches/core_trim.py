#!/usr/bin/env python3
"""Trim search on the balance of N1 and NA in DC operating points, then the offset in run mode at the found code."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LEAVES = ("ldo_bias", "ldo_inmux", "ldo_pass", "ldo_divider")
LOADS = (("5ma", "240"), ("0p1ma", "12k"))


class CoreTrimError(Exception):
    pass


def code_bits(variable):
    """ngspice lines that split the vector VARIABLE into the five DAC sources' levels."""
    return f"""let b4 = {variable} ge 16
let b3 = ({variable} - 16 * b4) ge 8
let b2 = ({variable} - 16 * b4 - 8 * b3) ge 4
let b1 = ({variable} - 16 * b4 - 8 * b3 - 4 * b2) ge 2
let b0 = {variable} - 16 * b4 - 8 * b3 - 4 * b2 - 2 * b1
""" + "\n".join(f"let u{b} = b{b} * $vl\nalter vc{b} dc = $&u{b}" for b in range(4, -1, -1))


def search_and_read(tag):
    """Five decisions MSB first in trim mode, keeping a bit while N1 is above NA, then run mode."""
    loads = "\n".join(f"alter rload {ohms}\nop\nlet m = (v(fb) - 0.4) * 1e3\necho \"@m vos_{tag}_{load} $&m\""
                      for load, ohms in LOADS)
    return f"""alter vtrimh dc = $vh
alter vtrimhb dc = 0
alter rload 12k
set code = 0
foreach weight 16 8 4 2 1
  let trial = $code + $weight
{code_bits("trial")}
  op
  let next = $code + $weight * (v(n1) gt v(na))
  set code = "$&next"
end
echo "@m code_{tag} $code"
let found = $code
{code_bits("found")}
alter vtrimh dc = 0
alter vtrimhb dc = $vh
{loads}
"""


def fixture(header, netlist, includes="", rload="12k"):
    """ldo_core with its bias, input mux, pass device and divider, the mode and code sources, in trim mode."""
    return f""".include {header}
.include {netlist}
{includes}
* Cc floats in trim mode; rshunt gives its plates a DC path for the operating points
.options method=gear reltol=1e-4 rshunt=1e12

Vsup vsup 0 {{vdd}}
Rsup vsup vin 1
Vddl vddl 0 {{vddl}}
Vref vrefs 0 0.4
Ibias ibias 0 10u
Rbias ibias 0 10Meg

* mode lines, trim mode first
Vtrimh trimh 0 {{vdd}}
Vtrimhb trimh_b 0 0

* INP from VREF through 10 kOhm; INN from VREF in trim mode and FB in run mode through ldo_inmux
Vos inps vrefs 0
Rinp inps inp 10k
Rref vrefs vref 10k
Xmux vref fb inp_mux inn trimh trimh_b vin 0 ldo_inmux

* trial code at the controller's pins
Vc4 c4s 0 0
Vc3 c3s 0 0
Vc2 c2s 0 0
Vc1 c1s 0 0
Vc0 c0s 0 0
Rc4 c4s code4 1k
Rc3 c3s code3 1k
Rc2 c2s code2 1k
Rc1 c1s code1 1k
Rc0 c0s code0 1k

Xbias vin 0 ibias isns pb nb nt ldo_bias
Xcore vin 0 vddl inp inn gate n1 na pb nb nt code4 code3 code2 code1 code0 0 trimh trimh_b sx ldo_core
Xpass vin gate vout isns trimh_b sx ldo_pass
Xdiv vout fb 0 ldo_divider
Rload vout 0 {rload}
"""


def deck_text(header, netlist, leaves, offsets):
    includes = "\n".join(f".include {ROOT}/build/netlist/{cell}.spice" for cell in leaves)
    sweep = offsets is not None
    points = []
    if sweep:
        for k, fraction in enumerate(offsets):
            points.append(f"let planted = $bal16 + {fraction} * $step\nalter vos dc = $&planted\n"
                          + search_and_read(f"p{k}"))
    else:
        points.append(search_and_read("trim"))
    balance = ""
    if sweep:
        balance = "alter vtrimh dc = $vh\nalter vtrimhb dc = 0\n" + "\n".join(
            f"let c = {code}\n{code_bits('c')}\ndc vos -25m 25m 0.05m\nlet diff = v(n1) - v(na)\n"
            f"meas dc balance_{code} when diff=0\nset bal{code} = \"$&balance_{code}\"" for code in (15, 16)) + """
let step = $bal16 - $bal15
set step = "$&step"
let m = $step * 1e3
echo "@m step $&m"
"""
    return f"""ldo_core trim search on the N1-NA balance, offset in run mode at the found code
{fixture(header, netlist, includes)}
.control
set noaskquit
op
let level = v(vddl)
set vl = "$&level"
let level = v(vsup)
set vh = "$&level"

* untrimmed offset at code 10000
alter vtrimh dc = 0
alter vtrimhb dc = $vh
alter vc4 dc = $vl
op
let m = (v(fb) - 0.4) * 1e3
echo "@m vos_untrim $&m"
alter vc4 dc = 0
{balance}
{chr(10).join(points)}
.endc
.end
"""


def parse_marks(text):
    marks = {}
    for line in text.splitlines():
        if not line.startswith("@m "):
            continue
        words = line.split()
        if len(words) != 3:
            raise CoreTrimError(f"garbled mark: {line!r}")
        try:
            marks[words[1]] = float(words[2])
        except ValueError:
            raise CoreTrimError(f"garbled mark: {line!r}") from None
    return marks


def worst_magnitude(values):
    if not values:
        raise CoreTrimError("no value to take the worst of")
    return max(abs(v) for v in values)


def need(marks, names):
    missing = [name for name in names if name not in marks]
    if missing:
        raise CoreTrimError("the run printed no " + ", ".join(missing))
    return [marks[name] for name in names]


def trim_figures(marks):
    offsets = need(marks, [f"vos_trim_{load}" for load, _ in LOADS])
    code, untrimmed = need(marks, ["code_trim", "vos_untrim"])
    return {"vos_trim_mv": worst_magnitude(offsets), "vos_untrim_mv": untrimmed, "trim_code": code}


def sweep_figures(marks, count):
    """Worst residual over the planted offsets of one step, also in steps."""
    (step,) = need(marks, ["step"])
    if step <= 0:
        raise CoreTrimError(f"a DAC step of {step} mV is no step")
    residuals = need(marks, [f"vos_p{k}_{load}" for k in range(count) for load, _ in LOADS])
    codes = need(marks, [f"code_p{k}" for k in range(count)])
    if len(set(codes)) < 2:
        raise CoreTrimError("every planted offset found the same code, so the sweep crossed no decision")
    worst = worst_magnitude(residuals)
    return {"step_mv": step, "worst_residual_mv": worst, "worst_residual_steps": worst / step,
            "codes_used": len(set(codes))}


def run(folder, text):
    deck = folder / "core_trim.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    (folder / "core_trim.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise CoreTrimError(f"ngspice exited with {done.returncode}")
    return done.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--leaves", action="store_true",
                        help="include the schematic netlists of ldo_bias, ldo_inmux, ldo_pass and ldo_divider")
    parser.add_argument("--sweep", type=int, metavar="POINTS",
                        help="plant POINTS offsets over one DAC step, centred on the decision between codes 15 and 16, "
                             "and report the worst residual")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"core_trim: {missing} is not set; run me through signoff", file=sys.stderr)
        return 2
    offsets = None
    if args.sweep is not None:
        if args.sweep < 2:
            print("core_trim: a sweep needs at least two points", file=sys.stderr)
            return 2
        offsets = [k / (args.sweep - 1) - 0.5 for k in range(args.sweep)]
    leaves = LEAVES if args.leaves else ()
    try:
        for cell in leaves:
            if not (ROOT / "build" / "netlist" / f"{cell}.spice").is_file():
                raise CoreTrimError(f"build/netlist/{cell}.spice is missing; run make build")
        marks = parse_marks(run(folder, deck_text(header, netlist, leaves, offsets)))
        result = trim_figures(marks) if offsets is None else sweep_figures(marks, len(offsets))
    except (CoreTrimError, subprocess.TimeoutExpired) as error:
        print(f"core_trim: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
