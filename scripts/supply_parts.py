#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# supply_parts.py   path bench with a supply for each part
# ---------------------------------------------------------------------------
"""Write a copy of the path bench whose macro has one supply for each part.

The copy of the top level gives every block instance its own VDD net, and
the sense channel is split into its clamps, preamplifier, latch and output
stage, so the channel runs on its schematic with its leaves extracted. The
bench prints the average current of each part over the same window as the
path bench's idd_ua. A configuration for the sign-off command is written
beside it; `make supply` runs it at tt.
"""

import argparse
import re
import sys
from pathlib import Path

# Top-level instances by part; every X line with a VDD pin must match one
TOP_PARTS = [
    ("controller", r"Xctrl$"),
    ("drivers", r"X[osdl](sel[01]|eq|sae|ole)$"),
    ("bias", r"Xbias$"),
    ("decoder", r"Xdec$"),
    ("multiplexers", r"Xmux[0-3]$"),
]
CHANNEL_PARTS = [
    ("clamps", r"Xclamp_[tc]$"),
    ("preamplifiers", r"Xpre$"),
    ("latches", r"Xlatch$"),
    ("outputs", r"X(hold|drive)$"),
]
PARTS = [name for name, _ in TOP_PARTS] + [name for name, _ in CHANNEL_PARTS]


class PartsError(Exception):
    pass


def logical_lines(text):
    """SPICE lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def part_of(name, table):
    for part, pattern in table:
        if re.match(pattern, name, re.IGNORECASE):
            return part
    return None


def split_supply(text, subckt, table, extra, rename):
    """Rewrite one subcircuit so that each instance's VDD is its part's net."""
    out, inside, seen = [], False, set()
    for line in logical_lines(text):
        words = line.split()
        if words[:2] == [".subckt", subckt]:
            inside = True
            ports = [w for w in words[2:] if "=" not in w]
            params = [w for w in words[2:] if "=" in w]
            out.append(" ".join([".subckt", rename] + ports + extra(table) + params))
            continue
        if inside and words[:1] == [".ends"]:
            inside = False
            out.append(f".ends {rename}")
            continue
        if inside and words and words[-1] == "sense_channel":
            # the channel's VDD pin is left on VDD, and its parts take their own
            line = " ".join(words[:-1] + supplies(CHANNEL_PARTS) + ["sense_channel_parts"])
        elif inside and words and words[0].upper().startswith("X") and "VDD" in words:
            part = part_of(words[0], table)
            if part is None:
                raise PartsError(f"{subckt}: instance {words[0]} has a VDD pin and no part")
            seen.add(part)
            line = " ".join(f"vdd_{part}" if w == "VDD" else w for w in words)
        out.append(line)
    if missing := [part for part, _ in table if part not in seen]:
        raise PartsError(f"{subckt}: no instance of {' '.join(missing)}")
    return "\n".join(out) + "\n"


def supplies(table):
    return [f"vdd_{part}" for part, _ in table]


def top_level(lovtwin, channel, spice_dir):
    text = re.sub(r"(?m)^\.include\s+(\S+)",
                  lambda m: f".include {(spice_dir / m[1]).resolve()}", lovtwin)
    text = split_supply(text, "lovtwin", TOP_PARTS,
                        lambda table: supplies(TOP_PARTS) + supplies(CHANNEL_PARTS), "lovtwin_parts")
    channel_text = split_supply(channel, "sense_channel", CHANNEL_PARTS, supplies, "sense_channel_parts")
    return text + "\n" + channel_text


def bench(path_deck, parts_file):
    text, count = re.subn(r"(?m)^\.include\s+\S*lovtwin\.spice", f".include {parts_file}", path_deck)
    if count != 1:
        raise PartsError("the path bench does not include lovtwin.spice once")
    nets = " ".join(f"vdd_{part}" for part in PARTS)
    text, count = re.subn(r"(?m)^(Xtop .*) lovtwin$", rf"\1 {nets} lovtwin_parts", text)
    if count != 1:
        raise PartsError("the path bench has no Xtop line ending in lovtwin")
    # the bench's clock driver on its own supply, since it charges the
    # controller's clock input
    text, count = re.subn(r"(?m)^(Xbclk\s+clk\s+clk_s\s+)vddb(\s)", r"\1vdd_clock\2", text)
    if count != 1:
        raise PartsError("the path bench has no clock driver Xbclk on vddb")
    sources = "\n".join(f"Vp_{part} vdd_{part} 0 {{vdd}}" for part in PARTS + ["clock"])
    text = text.replace("\n.control\n", f"\n* One supply for each part\n{sources}\n\n.control\n", 1)
    saves = " ".join(f"i(Vp_{part})" for part in PARTS + ["clock"])
    text, count = re.subn(r"(?m)^(save .*i\(vdd\))$", rf"\1 {saves}", text)
    if count != 1:
        raise PartsError("the path bench saves no i(vdd)")
    measures = "".join(
        f"  meas tran part_avg avg i(Vp_{part}) from=$&idd_from to=$&idd_to\n"
        f"  let part_ua = -part_avg * 1e6\n"
        f"  echo \"{part}_ua = $&part_ua\"\n" for part in PARTS + ["clock"])
    anchor = re.search(r"(?m)^  meas tran idd_avg avg i\(vdd\).*\n", text)
    if anchor is None:
        raise PartsError("the path bench has no idd_avg measure")
    return text[:anchor.end()] + measures + text[anchor.end():]


def configuration(config, deck):
    text, count = re.subn(r'(?m)^layout\s*=\s*"build/layout/sense_channel\.gds"\n', "", config)
    if count != 1:
        raise PartsError("the configuration lists no sense_channel layout")
    return text + f'\n[[bench]]\nname     = "parts"\ndeck     = "{deck}"\nmay_fail = ["sae_at", "clk_at", "dout_at", "vcell"]\nminutes  = 30\n'


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default="build/supply", help="folder to write, under the project")
    args = parser.parse_args(argv)
    root = Path(__file__).resolve().parents[1]
    out = Path(args.out)
    try:
        lovtwin = (root / "spice/lovtwin.spice").read_text()
        channel = (root / "spice/sense_channel.spice").read_text()
        path_deck = (root / "bench/path.sp").read_text()
        config = (root / "signoff/lovtwin.toml").read_text()
        (root / out).mkdir(parents=True, exist_ok=True)
        parts_file = (root / out / "lovtwin_parts.spice")
        parts_file.write_text(top_level(lovtwin, channel, root / "spice"))
        (root / out / "path_parts.sp").write_text(bench(path_deck, parts_file))
        (root / out / "supply.toml").write_text(configuration(config, f"{out}/path_parts.sp"))
    except (OSError, PartsError) as error:
        sys.exit(f"supply_parts.py: {error}")


if __name__ == "__main__":
    main()
