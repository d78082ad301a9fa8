#!/usr/bin/env python3
"""Runs every bench of the regulator's configuration at the typical corner and prints its figures.

A missed row that signoff/pending lists is printed and passed over. The run fails when a bench
cannot run, prints no figure, or misses a row that signoff/pending does not list.
"""

import argparse
import fnmatch
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROW = re.compile(r"^row (\S+), (met|missed|measured)\b[^:]*: (\S+)")


def pending_keys(path, config):
    keys = []
    for line in Path(path).read_text().splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        parts = key.split(":")
        if len(parts) >= 3 and parts[1] == "spec" and fnmatch.fnmatch(config, parts[0]):
            keys.append(parts[2])
    return keys


def is_pending(row, keys):
    return any(fnmatch.fnmatch(row, key) for key in keys)


def judge(output, returncode, keys):
    """Missed rows that are listed, missed rows that are not, and whether the bench ran."""
    listed, unlisted, other = [], [], []
    rows = 0
    for line in output.splitlines():
        if line.startswith("row "):
            match = ROW.match(line)
            if not match:
                other.append(line)
                continue
            rows += 1
            name, verdict, value = match.groups()
            if verdict == "missed":
                try:
                    float(value)
                except ValueError:
                    other.append(line)
                    continue
                (listed if is_pending(name, keys) else unlisted).append(line)
    ran = rows > 0 and not other and (returncode == 0 or listed or unlisted)
    return listed, unlisted, other, ran


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/brace_rail.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("bench", nargs="*", help="benches to run, default every bench of the configuration")
    args = parser.parse_args(argv)

    with open(args.config, "rb") as handle:
        config = tomllib.load(handle)
    name = Path(args.config).stem
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    chosen = args.bench or list(benches)
    unknown = [bench for bench in chosen if bench not in benches]
    if unknown:
        print(f"typical: no bench {', '.join(unknown)} in {args.config}", file=sys.stderr)
        return 2
    keys = pending_keys(args.pending, name)

    failed, listed_all = [], []
    for bench in chosen:
        command = [args.signoff, "sim", args.config, bench]
        if "no_corners" not in benches[bench]:
            command += ["--corner", args.corner]
        print(f"== {' '.join(command)}", flush=True)
        result = subprocess.run(command, capture_output=True, text=True)
        sys.stdout.write(result.stdout)
        sys.stderr.write(result.stderr)
        listed, unlisted, other, ran = judge(result.stdout, result.returncode, keys)
        listed_all += listed
        if not ran:
            failed.append(f"{bench}: did not run to its figures (exit {result.returncode})")
        failed += [f"{bench}: {line}" for line in unlisted + other]

    print("\n== typical corner summary")
    for line in listed_all:
        print(f"listed in signoff/pending: {line}")
    for line in failed:
        print(f"FAILED {line}")
    print(f"{len(chosen)} benches, {len(listed_all)} missed rows listed, {len(failed)} failures")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
