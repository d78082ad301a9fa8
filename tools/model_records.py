#!/usr/bin/env python3
"""Trim records on the model: the residual over the offset span at three corners, and the yield over random offsets."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ff_hot")
TRIM_PARAMETERS = ("STEP_MV", "STEP_TC", "TEMP_REF_C", "TRIM_STEP_RATIO", "HALF_STEPS")
LIMIT_MV = 1.5


class RecordError(Exception):
    pass


def read_parameters(path):
    values = {}
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 2:
            raise RecordError(f"garbled parameter line in {path.name}: {line!r}")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise RecordError(f"garbled parameter line in {path.name}: {line!r}") from None
    missing = [name for name in TRIM_PARAMETERS if name not in values]
    if missing:
        raise RecordError(f"{path.name} has no " + ", ".join(missing))
    return values


def read_figure(path, name):
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    found = re.findall(rf"^{name} = (\S+)$", path.read_text(), re.M)
    if len(found) != 1:
        raise RecordError(f"{path.name} prints {name} {len(found)} times")
    return float(found[0])


def sample_sigma(folder, figure="vos_untrim_mv"):
    """Standard deviation of a figure over the mismatch samples of a signoff sim, from each sample's log."""
    logs = sorted(folder.glob("tt_sample_*/command.log"))
    samples = [read_figure(log, figure) for log in logs]
    if len(samples) < 10:
        raise RecordError(f"{folder} holds {len(samples)} samples of {figure}, fewer than 10")
    mean = sum(samples) / len(samples)
    return math.sqrt(sum((x - mean) ** 2 for x in samples) / (len(samples) - 1)), len(samples)


def run_records(folder, values, vos_mv, name, draws=0, sigma_mv=1.0):
    image = folder / f"{name}.vvp"
    defines = [f"-Ptrim_records.{key}={values[key]:.9g}" for key in TRIM_PARAMETERS]
    defines += [f"-Ptrim_records.VOS_SYS_MV={vos_mv:.9g}", f"-Ptrim_records.DRAWS={draws}",
                f"-Ptrim_records.SIGMA_MV={sigma_mv:.9g}"]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *defines, str(ROOT / "benches/model/trim_records.sv"),
                    str(ROOT / "rtl/trim_sar.sv"), str(ROOT / "rtl/brace_rail_model.sv")], check=True)
    csv_path = folder / f"{name}.csv"
    done = subprocess.run(["vvp", "-n", str(image), f"+csv={csv_path}"], capture_output=True, text=True,
                          timeout=600)
    if done.returncode != 0 or "FAIL" in done.stdout:
        raise RecordError(f"{name}: {done.stdout}{done.stderr}")
    figures = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    for key in ("searches", "worst_residual_mv", "within_1p5mv"):
        if key not in figures:
            raise RecordError(f"{name}: the bench printed no {key}")
    return {key: float(value) for key, value in figures.items()}


def model_run(folder, corner):
    out = folder / f"model_{corner}"
    subprocess.run(["signoff", "sim", "signoff/brace_rail.toml", "model", "--corner", corner, "--out", str(out)],
                   cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    run = out / "spec" / "model" / corner
    return read_parameters(run / "parameters.txt"), read_figure(run / "command.log", "vos_mv")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/records", type=Path)
    parser.add_argument("--draws", type=int, default=1000)
    args = parser.parse_args(argv)
    folder = (ROOT / args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    try:
        for corner in CORNERS:
            values, vos = model_run(folder, corner)
            span = run_records(folder, values, vos, f"trim_span_{corner}")
            lines.append(f"span {corner}: step {values['STEP_MV']:.3f} mV, offset {vos:.3f} mV, "
                         f"worst residual {span['worst_residual_mv']:.3f} mV, "
                         f"{span['within_1p5mv']:.0f} of {span['searches']:.0f} within {LIMIT_MV} mV")
            if corner == "tt":
                tt_values, tt_vos = values, vos
        mismatch = folder / "mismatch"
        subprocess.run(["signoff", "sim", "signoff/ldo_core.toml", "core_trim", "--corner", "tt", "--schematic",
                        "--samples", "30", "-j", "4", "--out", str(mismatch)], cwd=ROOT, check=True,
                       stdout=subprocess.DEVNULL)
        sigma, count = sample_sigma(mismatch / "spec" / "core_trim")
        drawn = run_records(folder, tt_values, tt_vos, "trim_yield_tt", draws=args.draws, sigma_mv=sigma)
        lines.append(f"yield tt: untrimmed sigma {sigma:.3f} mV from {count} schematic mismatch samples, "
                     f"{drawn['within_1p5mv']:.0f} of {drawn['searches']:.0f} draws within {LIMIT_MV} mV, "
                     f"worst {drawn['worst_residual_mv']:.3f} mV")
    except (RecordError, subprocess.CalledProcessError, subprocess.TimeoutExpired, OSError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    (folder / "summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
