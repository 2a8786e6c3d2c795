#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# datasheet_plots.py   datasheet curves from named runs
# ---------------------------------------------------------------------------
"""Draw the datasheet's curves as small PNG files.

    corners SCHEMATIC_RUN EXTRACTED_RUN OUT.png   access time and read voltage
    offset  MISMATCH_RUN OUT.png                  offset histogram
    drift   MODEL_LOG OUT.png                     read margin against drift time
"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from results_table import CORNERS, load  # noqa: E402

FIGURE_SIZE = (6.0, 3.2)
DPI = 110


def fail(message):
    raise SystemExit(f"datasheet_plots.py: {message}")


def per_corner(values, row, reduce):
    found = []
    for corner in CORNERS:
        if (row, corner) not in values:
            fail(f"no {row} at {corner}")
        found.append(reduce(values[(row, corner)]))
    return found


# Access time and read voltage over the corners
def plot_corners(schematic_run, extracted_run, out):
    schematic, extracted = load(schematic_run), load(extracted_run)
    figure, (left, right) = plt.subplots(1, 2, figsize=FIGURE_SIZE, dpi=DPI)
    positions = range(len(CORNERS))

    for values, label, marker in ((schematic, "schematic", "o"), (extracted, "extracted", "s")):
        left.plot(positions, per_corner(values, "access_time", max), marker, label=label)
        right.plot(positions, per_corner(values, "read_voltage", min), marker, label=label)

    left.axhline(6.0, color="red", linewidth=0.8)
    left.axhline(3.0, color="gray", linewidth=0.8, linestyle="--")
    left.set_ylabel("access time (ns)")
    left.set_ylim(0, 6.5)
    right.axhline(0.15, color="red", linewidth=0.8)
    right.axhline(0.25, color="red", linewidth=0.8)
    right.set_ylabel("read voltage at SAE (V)")
    right.set_ylim(0.14, 0.26)
    for axis in (left, right):
        axis.set_xticks(list(positions), CORNERS, rotation=30, fontsize=8)
        axis.grid(True, linewidth=0.3)
    left.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(out)


# Offset histogram of a long mismatch run
def plot_offset(mismatch_run, out):
    pattern = re.compile(r"^offset_ua\s*=\s*(\S+)", re.M)
    samples = []
    logs = sorted(Path(mismatch_run).glob("spec/offset/*/run.log"))
    if not logs:
        fail(f"no offset runs under {mismatch_run}")
    for log in logs:
        found = pattern.findall(log.read_text(errors="replace"))
        if len(found) != 1:
            fail(f"{log}: expected one offset_ua, found {len(found)}")
        samples.append(float(found[0]))

    count = len(samples)
    mean = sum(samples) / count
    sigma = (sum((sample - mean) ** 2 for sample in samples) / (count - 1)) ** 0.5
    figure, axis = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    axis.hist(samples, bins=24, color="tab:blue")
    for limit in (-4.0, 4.0):
        axis.axvline(limit, color="red", linewidth=0.8)
    axis.set_xlabel("input-referred offset (uA)")
    axis.set_ylabel("samples")
    axis.set_title(f"{count} samples, mean {mean:.2f} uA, sigma {sigma:.2f} uA", fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"offset: {count} samples, mean {mean:.3f} uA, sigma {sigma:.3f} uA, "
          f"3 sigma about the mean {mean - 3 * sigma:.3f} to {mean + 3 * sigma:.3f} uA, "
          f"range {min(samples):.3f} to {max(samples):.3f} uA")


# Read margin against drift time, from the model's printed curve
def plot_drift(model_log, out):
    pattern = re.compile(r"^drift_margin\s+t_s\s*=\s*(\S+)\s+margin_ua\s*=\s*(\S+)", re.M)
    points = [(float(time), float(margin)) for time, margin in pattern.findall(Path(model_log).read_text())]
    if len(points) < 2:
        fail(f"{model_log}: fewer than two drift_margin lines")
    figure, axis = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    axis.semilogx([time for time, _ in points], [margin for _, margin in points], "o-")
    axis.axhline(0.0, color="red", linewidth=0.8)
    axis.set_xlabel("time after programming (s)")
    axis.set_ylabel("worst read margin (uA)")
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="command", required=True)
    corners = commands.add_parser("corners")
    corners.add_argument("schematic")
    corners.add_argument("extracted")
    corners.add_argument("out")
    offset = commands.add_parser("offset")
    offset.add_argument("run")
    offset.add_argument("out")
    drift = commands.add_parser("drift")
    drift.add_argument("log")
    drift.add_argument("out")
    args = parser.parse_args(argv)

    if args.command == "corners":
        plot_corners(args.schematic, args.extracted, args.out)
    elif args.command == "offset":
        plot_offset(args.run, args.out)
    else:
        plot_drift(args.log, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
