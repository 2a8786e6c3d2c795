#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# flow_figures.py   slack, violations and area of the routed controller
# ---------------------------------------------------------------------------
"""Print the flow bench's figures from OpenSTA's corner files and the router's report."""

import argparse
import math
import re
import sys
from pathlib import Path

SLACKS = ("setup_slack_ns", "hold_slack_ns")
CHECKS = ("max_slew", "max_capacitance", "max_fanout")
AREAS = ("area_um2", "core_area_um2", "cell_area_um2")
NAMES = SLACKS + CHECKS + ("antenna",) + AREAS

# OpenSTA gives a slack of 1e30 where no path is constrained
LARGEST = 1e6


class Unreadable(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise Unreadable(f"can't read {path}: {error.strerror}") from None


def read_corner(path):
    """{name: value} of one corner's figures file, every name present."""
    figures = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            value = float(words[1]) if len(words) == 2 else math.nan
        except ValueError:
            value = math.nan
        if words[0] not in NAMES or not math.isfinite(value) or abs(value) >= LARGEST:
            raise Unreadable(f"{path}:{number}: not a figure: {line.strip()}")
        figures[words[0]] = value
    missing = [name for name in NAMES if name not in figures]
    if missing:
        raise Unreadable(f"{path} lacks {', '.join(missing)}")
    return figures


def count_drc(path):
    """Violations in the detailed router's report, which is empty after a clean route."""
    text = read_text(path)
    count = len(re.findall(r"(?m)^\s*violation type:", text))
    if text.strip() and (count == 0 or count != len(re.findall(r"(?m)^\s*bbox = ", text))):
        raise Unreadable(f"{path} is not a detailed-route report")
    return count


def check_constraints(path):
    """check_setup writes nothing when every endpoint is constrained."""
    text = read_text(path).strip()
    if text:
        raise Unreadable(f"check_setup found problems in the constraints ({path}): {text.splitlines()[0]}")


def figures(corners, drc_report):
    """The bench's figures, worst over corners, as a list of (name, value).

    corners holds (name, prefix) pairs, where report.tcl wrote prefix.figures
    and prefix.check_setup.
    """
    found = {}
    for name, prefix in corners:
        found[name] = read_corner(f"{prefix}.figures")
        check_constraints(f"{prefix}.check_setup")
    drc = count_drc(drc_report)
    first = found[corners[0][0]]
    result = []
    for name in SLACKS:
        result.append((name, min(corner[name] for corner in found.values())))
        result += [(f"{name[:-3]}_{corner}_ns", found[corner][name]) for corner, _ in corners]
    antenna = max(corner["antenna"] for corner in found.values())
    checks = sum(corner[name] for corner in found.values() for name in CHECKS)
    result += [("violations", drc + antenna + checks), ("drc_violations", drc),
               ("antenna_violations", antenna), ("electrical_violations", checks)]
    result += [(name, first[name]) for name in AREAS]
    return result


def corner_argument(text):
    name, _, path = text.partition("=")
    if not name or not path:
        raise argparse.ArgumentTypeError(f"expected NAME=PREFIX, got {text}")
    return name, path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", type=corner_argument, action="append", required=True,
                        help="NAME=PREFIX, the files that flow/report.tcl wrote for a corner")
    parser.add_argument("--drc", type=Path, required=True, help="the detailed router's DRC report")
    arguments = parser.parse_args(argv)
    try:
        result = figures(arguments.corner, arguments.drc)
    except Unreadable as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in result:
        digits = 4 if name.endswith("_ns") else 1 if name.endswith("_um2") else 0
        print(f"{name} = {value:.{digits}f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
