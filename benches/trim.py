#!/usr/bin/env python3
"""Trim search with trim_sar co-simulated, then the regulator with the result over load and line."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

LOADS = (("0p1ma", "12k"), ("5ma", "240"))
LINES = (("1v62", 1.62), ("1v98", 1.98))
SEARCH_START = "1.2u"      # START rises here; DONE follows about 6.3 us later
SEARCH_CLOCKS = 10         # TRIM_CLK pulses; the tester stops the clock after DONE
RESULT_AT = "7.9u"         # RESULT holds the code from DONE on
SEARCH_END = "8u"
UNTRIMMED_CODE = "10000"   # the production code on PCODE before the result is applied
CORE_PATH = "xdut.xloop.xcore"


class TrimError(Exception):
    pass


def input_fingers(netlist_text):
    """Instance names of the INP device in ldo_core: XMIP on the schematic, one X per finger once extracted."""
    names, inside = [], False
    for line in netlist_text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "ldo_core"
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x") and "sg13_hv_pmos" in words and len(words) > 5:
            if words[2].upper() == "INP" and words[1].upper() == "NA":
                names.append(head)
    if not names:
        raise TrimError("no INP device of ldo_core in the netlist")
    return names


def plant_lines(netlist_text, shift):
    if shift is None:
        return ""
    return "".join(f"alter @n.{CORE_PATH}.{name}.nsg13_hv_pmos[delvto] = {shift:g}\n"
                   for name in input_fingers(netlist_text))


def search_deck(header, netlist, vddl, shift=None, netlist_text=""):
    threshold = vddl / 2
    plant = plant_lines(netlist_text, shift)
    bits = "\n".join(f"meas tran result{b} find v(r{b}) at={RESULT_AT}\nset bit{b} = 0\n"
                     f"if result{b} > {threshold}\n  set bit{b} = 1\nend" for b in range(4, -1, -1))
    return f"""brace-rail trim search
.include {header}
.include {netlist}
.include {ROOT}/spice/brace_rail.spice
.include {ROOT}/benches/lib/regulator_bench.spice
.include {ROOT}/benches/lib/controller.spice
.model sar_logic d_cosim simulation="{ROOT}/build/cosim/trim_sar_cosim.so"
.param rload=12k clk_on=1 clk_count={SEARCH_CLOCKS} tstart={SEARCH_START}
.options method=gear reltol=1e-4

xdut VIN 0 VDDL VREF IBIAS VOUT TRIM_CLK TRIM CODE4 CODE3 CODE2 CODE1 CODE0 DOUT brace_rail

.control
* search at 0.1 mA with the production code 10000 on PCODE; the tester stops TRIM_CLK
* after DONE and reads RESULT
{plant}tran 20n {SEARCH_END}
meas tran done_at when v(done)={threshold} rise=1
echo "@m done_us $&done_at"
{bits}
echo "@m code $bit4$bit3$bit2$bit1$bit0"
.endc
.end
"""


def regulation_deck(header, netlist, code, shift=None, netlist_text=""):
    """Operating points in run mode with the controller idle and the code on its pins.

    The co-simulated controller drives its outputs only once a transient runs, so an operating
    point beside it sees CODE at 00000; with the code on PCODE through pins_idle the operating
    point is the regulator's settled state.
    """
    plant = plant_lines(netlist_text, shift)
    parse_code(code)
    untrimmed = "\n".join(f"alterparam pc{4 - k} = {bit}" for k, bit in enumerate(UNTRIMMED_CODE))
    trimmed = "\n".join(f"alterparam pc{4 - k} = {bit}" for k, bit in enumerate(code))
    regulation = []
    for line_tag, volts in LINES:
        for load_tag, ohms in LOADS:
            tag = f"{line_tag}_{load_tag}"
            regulation.append(
                f"alterparam vdd = {volts}\nalterparam rload = {ohms}\nreset\n{plant}op\n"
                f"let e = (v(vout) - 1.2) * 1000\n"
                f"let m = (v(xdut.xloop.inn) - v(xdut.xloop.inp)) * 1000\n"
                f"echo \"@m err_{tag} $&e\"\necho \"@m vos_{tag} $&m\"")
    return f"""brace-rail regulation with the trim result
.include {header}
.include {netlist}
.include {ROOT}/spice/brace_rail.spice
.include {ROOT}/benches/lib/regulator_bench.spice
.include {ROOT}/benches/lib/pins_idle.spice
.param rload=12k
.options method=gear reltol=1e-4

xdut VIN 0 VDDL VREF IBIAS VOUT TRIM_CLK TRIM CODE4 CODE3 CODE2 CODE1 CODE0 DOUT brace_rail

.control
* untrimmed: the production code at the search's supply and 0.1 mA
{untrimmed}
reset
{plant}op
let m = (v(xdut.xloop.inn) - v(xdut.xloop.inp)) * 1000
echo "@m vos_untrim $&m"

* the search result on PCODE, over line and load
{trimmed}
{chr(10).join(regulation)}
.endc
.end
"""


def parse_code(word):
    if len(word) != 5 or set(word) - {"0", "1"}:
        raise TrimError(f"garbled code {word!r}")
    return int(word, 2)


def parse_marks(text):
    marks = {}
    for line in text.splitlines():
        if line.startswith("@m "):
            words = line.split()
            if len(words) != 3:
                raise TrimError(f"garbled mark: {line!r}")
            try:
                value = parse_code(words[2]) if words[1] == "code" else float(words[2])
            except ValueError:
                raise TrimError(f"garbled mark: {line!r}") from None
            marks[words[1]] = value
    return marks


def worst_magnitude(values):
    if not values:
        raise TrimError("no value to take the worst of")
    return max(abs(v) for v in values)


def figures(marks):
    """The trim bench's figures from the marks of one run."""
    errors = [f"err_{line}_{load}" for line, _ in LINES for load, _ in LOADS]
    offsets = {load: [f"vos_{line}_{load}" for line, _ in LINES] for load, _ in LOADS}
    needed = ["done_us", "code", "vos_untrim"] + errors + sum(offsets.values(), [])
    missing = [name for name in needed if name not in marks]
    if missing:
        raise TrimError("the run printed no " + ", ".join(missing))
    result = {
        "vout_err_mv": worst_magnitude([marks[name] for name in errors]),
        "vos_trim_mv": worst_magnitude([marks[name] for names in offsets.values() for name in names]),
        "vos_untrim_mv": marks["vos_untrim"],
        "trim_code": marks["code"],
        "search_done_us": marks["done_us"] * 1e6,
    }
    for load, names in offsets.items():
        result[f"vos_trim_{load}_mv"] = worst_magnitude([marks[name] for name in names])
    return result


def check_shift(result, shift):
    """A planted shift must show in the untrimmed offset, or it never reached the input pair."""
    if shift is not None and abs(result["vos_untrim_mv"]) < 0.5 * abs(shift) * 1e3:
        raise TrimError(f"an input shift of {shift * 1e3:g} mV left an untrimmed offset of "
                        f"{result['vos_untrim_mv']:g} mV")


def check_done(marks):
    """The search must have printed a code, and DONE must have risen before RESULT was read."""
    if "code" not in marks or "done_us" not in marks:
        raise TrimError("the search printed no code or no DONE")
    if not 0 < marks["done_us"] < float(RESULT_AT.rstrip("u")) * 1e-6:
        raise TrimError(f"DONE at {marks['done_us'] * 1e6:g} us is not before the result is read "
                        f"at {RESULT_AT}s")


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          timeout=3600)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise TrimError(f"ngspice exited with {done.returncode} on {deck.name}")
    check_log(done.stdout + done.stderr, deck.name)
    return done.stdout


def check_log(text, name):
    """An analysis that ngspice aborts leaves the vectors of the one before it, which a mark
    after it would print again, so any abort or error fails the run."""
    for line in text.splitlines():
        if "aborted" in line or line.lstrip().lower().startswith("error"):
            raise TrimError(f"{name}: {line.strip()}")


def run(folder, header, netlist, vddl, shift=None):
    """Marks of the search, then of the regulation with the code that the search found."""
    netlist_text = Path(netlist).read_text() if shift is not None else ""
    marks = parse_marks(run_deck(folder, "trim", search_deck(header, netlist, vddl, shift, netlist_text)))
    check_done(marks)
    code = format(marks["code"], "05b")
    marks.update(parse_marks(run_deck(folder, "regulation",
                                      regulation_deck(header, netlist, code, shift, netlist_text))))
    return marks


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--input-shift", type=float, metavar="VOLTS",
                        help="shift the threshold of every finger of the INP device MIP by VOLTS")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vddl = float(os.environ["SIGNOFF_VDDL"])
    except KeyError as missing:
        print(f"trim: {missing} is not set; run me through signoff", file=sys.stderr)
        return 2
    try:
        result = figures(run(folder, header, netlist, vddl, args.input_shift))
        check_shift(result, args.input_shift)
    except (TrimError, OSError, subprocess.TimeoutExpired) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
