#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# results_table.py   schematic against extracted figures, per corner
# ---------------------------------------------------------------------------
"""Print a Markdown table of path figures from two sign-off runs.

Each run is a folder that holds spec/values.csv, as `signoff run` and
`signoff sim` leave it.
"""

import argparse
import csv
import sys
from collections import defaultdict
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold"]

# row, heading, reduction over the values a run prints at one corner
COLUMNS = [
    ("access_time", "Access (ns)", max),
    ("read_voltage", "Read voltage, least (V)", min),
    ("cell_peak_voltage", "Peak cell voltage (V)", max),
    ("supply_current", "Supply (uA)", max),
]


def load(folder):
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"results_table.py: no {path}")
    values = defaultdict(list)
    with path.open() as handle:
        for record in csv.DictReader(handle):
            values[(record["row"], record["where"])].append(float(record["value"]))
    return values


def cell(values, row, corner, reduce):
    found = values.get((row, corner))
    return "%.4g" % reduce(found) if found else "-"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("schematic", help="run folder with every block on its schematic")
    parser.add_argument("extracted", help="run folder with the drawn cells extracted")
    args = parser.parse_args(argv)
    schematic, extracted = load(args.schematic), load(args.extracted)

    header = ["Corner"]
    for _, heading, _ in COLUMNS:
        header += [f"{heading} sch.", "extr."]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for corner in CORNERS:
        fields = [corner]
        for row, _, reduce in COLUMNS:
            fields += [cell(schematic, row, corner, reduce), cell(extracted, row, corner, reduce)]
        lines.append("| " + " | ".join(fields) + " |")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
