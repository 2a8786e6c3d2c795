#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# xschem_subckt.py   turns an xschem netlist into a plain subcircuit
# ---------------------------------------------------------------------------
"""Make the top level of an xschem netlist a .subckt, in place."""

import re
import sys

MOSFET = re.compile(r"^X\S+\s.*\bsg13_(lv|hv)_(nmos|pmos)\b", re.IGNORECASE)
JUNCTION = ("ad", "as", "pd", "ps")


def convert(name, text):
    lines, top, missing = [], False, []
    for line in text.splitlines():
        header = re.match(rf"^\*\*\.subckt\s+{re.escape(name)}(\s.*)?$", line, re.IGNORECASE)
        if header:
            top = True
            lines.append(f".subckt {name}{header[1] or ''}")
            continue
        if top and line.strip().lower() == "**.ends":
            top = False
            lines.append(f".ends {name}")
            continue
        # Drop xschem's own comments, which hold absolute paths
        if line.startswith("*") or line.strip().lower() == ".end":
            continue
        if MOSFET.match(line):
            given = {word.split("=")[0].lower() for word in line.split() if "=" in word}
            if not given.issuperset(JUNCTION):
                missing.append(line.split()[0])
        lines.append(line)

    if not any(line.startswith(f".subckt {name}") for line in lines):
        raise ValueError(f"no top-level subcircuit {name} in the netlist")
    if top:
        raise ValueError(f"subcircuit {name} has no end")
    if missing:
        raise ValueError("MOSFETs without junction geometry: " + " ".join(missing))

    banner = ["* " + "-" * 75, f"* {name}.spice   netlisted from xschem/{name}.sch", "* " + "-" * 75]
    body = "\n".join(lines).strip("\n")
    return "\n".join(banner) + "\n" + re.sub(r"\n{3,}", "\n\n", body) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: xschem_subckt.py NAME NETLIST", file=sys.stderr)
        return 2
    name, path = argv[1], argv[2]
    with open(path) as handle:
        text = handle.read()
    try:
        result = convert(name, text)
    except ValueError as error:
        print(f"xschem_subckt.py: {path}: {error}", file=sys.stderr)
        return 1
    with open(path, "w") as handle:
        handle.write(result)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
