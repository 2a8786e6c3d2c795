#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run_cost.py   runs and minutes of each bench of a sign-off run
# ---------------------------------------------------------------------------
"""Sum the time that each ngspice run of a sign-off run reports in its log."""

import argparse
import collections
import re
import sys
from pathlib import Path

ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.]+)", re.MULTILINE)


def collect(folder):
    """Return {(part, bench): [seconds, ...]} for every run log under folder."""
    runs = collections.defaultdict(list)
    missing = []
    for log in sorted(folder.glob("**/spec/*/*/run.log")):
        bench = log.parent.parent.name
        relative = log.relative_to(folder).parts
        part = "fault " + relative[1] if relative[0] == "faults" else "spec"
        match = ELAPSED.findall(log.read_text(errors="replace"))
        if not match:
            missing.append(str(log))
            continue
        runs[(part, bench)].append(float(match[-1]))
    return runs, missing


def reference_minutes(path):
    """Minutes of the reference path run, from its ngspice log."""
    match = ELAPSED.findall(Path(path).read_text(errors="replace"))
    if not match or float(match[-1]) <= 0:
        raise ValueError(f"no elapsed time in {path}")
    return float(match[-1]) / 60


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="build/signoff/NAME of a finished run")
    parser.add_argument("--reference", help="run.log of the reference path run, to count in its runs")
    args = parser.parse_args(argv)

    unit = None
    if args.reference:
        try:
            unit = reference_minutes(args.reference)
        except (OSError, ValueError) as error:
            print(f"run_cost.py: {error}", file=sys.stderr)
            return 1

    def count(minutes):
        return f" {minutes / unit:>9.2f}" if unit else ""

    status = 0
    total = 0.0
    heading = f" {'Reference':>9}" if unit else ""
    print(f"{'Configuration':<15} {'Part':<32} {'Bench':<10} {'Runs':>5} {'Minutes':>8} {'Per run':>8}{heading}")
    for name in args.folders:
        folder = Path(name)
        if not folder.is_dir():
            print(f"run_cost.py: no folder {folder}", file=sys.stderr)
            return 1
        runs, missing = collect(folder)
        if missing:
            print(f"run_cost.py: no elapsed time in {len(missing)} logs, first {missing[0]}", file=sys.stderr)
            status = 1
        for (part, bench), seconds in sorted(runs.items()):
            minutes = sum(seconds) / 60
            total += minutes
            print(f"{folder.name:<15} {part:<32} {bench:<10} {len(seconds):>5} {minutes:>8.1f}"
                  f" {minutes / len(seconds):>8.2f}{count(minutes)}")
    print(f"{'all':<15} {'':<32} {'':<10} {'':>5} {total:>8.1f} {'':>8}{count(total)}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
