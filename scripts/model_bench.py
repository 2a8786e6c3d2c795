#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_bench.py   block decks, parameter file and the read-path model
# ---------------------------------------------------------------------------
"""Simulate the model's block decks at one corner, write its parameters and run it.

Only the model's figures go to standard output, since the sign-off command
judges every 'name = value' line there. Deck and model logs stay in
$SIGNOFF_DIR/model.
"""

import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import gen_array  # noqa: E402

DECKS = ROOT / "bench" / "model"
LIMITS = ROOT / "signoff" / "lovtwin.limits.toml"
BITCELL = ROOT / "spice" / "bitcell.spice"
SOURCES = ["model/lovtwin_model_tb.sv", "model/lovtwin_model.sv", "rtl/clock_gate.sv", "rtl/read_ctrl.sv"]

# Size of the small decision input, the specification's decision row
SMALL_INPUT_V = 5e-3

# ngspice lines that make a run worthless
NGSPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|"
                           r"Timestep too small|no such vector|Undefined parameter|"
                           r"Unable to open|is not a valid .* line|^\s*\.?meas\w*\s.*failed!")
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")
SPICE_SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
                "n": 1e-9, "p": 1e-12, "f": 1e-15}


class BenchError(Exception):
    pass


# ----- Reading ---------------------------------------------------------------
def read_values(text, names, source):
    """The last 'name = number' of each name in a log. Missing or not finite fails."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match[1] in names:
            found[match[1]] = match[2]
    values = {}
    for name in names:
        if name not in found:
            raise BenchError(f"{source} printed no {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise BenchError(f"{source} printed {name} = {found[name]}, which is no number") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"{source} printed {name} = {found[name]}")
    return values


def spice_number(text):
    """A SPICE number with its scale suffix, such as 10k or 1meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(t|g|meg|k|m|u|n|p|f)?[a-z]*",
                         text.strip().lower())
    if not match:
        raise BenchError(f"{text!r} is no SPICE number")
    return float(match[1]) * SPICE_SCALES.get(match[2] or "", 1.0)


def cell_resistances(text):
    """r_low and r_high of the cell model in the bit cell netlist."""
    match = re.search(r"(?im)^\.model\s+\S+\s+rram\b(.*)$", text)
    if not match:
        raise BenchError("the bit cell netlist holds no .model of the rram cell")
    values = dict(re.findall(r"(r_low|r_high)\s*=\s*(\S+)", match[1].lower()))
    if set(values) != {"r_low", "r_high"}:
        raise BenchError("the rram cell model gives no r_low or no r_high")
    return spice_number(values["r_low"]), spice_number(values["r_high"])


def offset_limit_a(text):
    """The specification's limit on the 3-sigma offset, from the offset row."""
    rows = [row for row in tomllib.loads(text).get("spec", []) if row.get("name") == "offset"]
    if len(rows) != 1 or rows[0].get("unit") != "uA" or "max" not in rows[0]:
        raise BenchError("the limits file holds no single offset row with a max in uA")
    return float(rows[0]["max"]) * 1e-6


# ----- Latch fit -------------------------------------------------------------
def fit_decision(small_v, swing_v, small_rise_s, small_fall_s, large_rise_s, large_fall_s):
    """Fit t = t0 + tau ln(V1 / |v - Vos|) for each edge of Q, with V1 the swing.

    Rise times are for +v and fall times for -v. At the swing each edge takes
    its own t0 (Q rises and falls through different gates of the SR latch),
    and the extra time at the small input gives tau and, by its difference
    between the signs, the offset. Returns t0 rise, t0 fall, tau and offset.
    """
    times = (small_rise_s, small_fall_s, large_rise_s, large_fall_s)
    if not all(math.isfinite(value) and value > 0 for value in times):
        raise BenchError(f"decision times must be positive: {times}")
    if not 0 < small_v < swing_v:
        raise BenchError(f"the small input {small_v} V must lie below the swing {swing_v} V")
    rise_extra = small_rise_s - large_rise_s
    fall_extra = small_fall_s - large_fall_s
    if not (rise_extra > 0 and fall_extra > 0):
        raise BenchError("the small input decided no slower than the large one, so there is no regeneration to fit")

    # Fixed point on tau and the offset, which lies well below the small input
    # A fit whose offset reaches the small input has no tau: the small input
    # of one sign then barely decides, and the two edges say nothing more.
    offset = 0.0
    for _ in range(50):
        if not abs(offset) < 0.999 * small_v:
            raise BenchError(f"the latch's offset fit reaches the small input of {small_v:g} V "
                             f"(small-input edges {small_rise_s:g} s and {small_fall_s:g} s), so it gives no regeneration time")
        tau = (rise_extra + fall_extra) / math.log(swing_v ** 2 / (small_v ** 2 - offset ** 2))
        offset = small_v * math.tanh((rise_extra - fall_extra) / (2 * tau))
    return large_rise_s, large_fall_s, tau, offset


# ----- Decks -----------------------------------------------------------------
def write_deck(name, folder, header, netlist, params=None):
    """The deck with the corner's files and the project's path, and .param lines that override its defaults."""
    text = (DECKS / f"{name}.sp").read_text()
    text = text.replace("$SIGNOFF_HEADER", f'"{header}"').replace("$SIGNOFF_NETLIST", f'"{netlist}"')
    text = text.replace("$PROJECT", str(ROOT))
    if params:
        lines = "".join(f".param {key}={value:.9g}\n" for key, value in params.items())
        if "\n.control" not in text:
            raise BenchError(f"deck {name} has no .control section")
        text = text.replace("\n.control", "\n" + lines + ".control", 1)
    path = folder / f"{name}.sp"
    path.write_text(text)
    return path


def run(command, log, cwd):
    """Run a tool with its output in a log. Returns the output and the CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    text = pathlib.Path(log).read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"{command[0]} stopped with exit code {done.returncode}; see {log}")
    return text, cpu


def simulate(name, names, folder, header, netlist, params=None):
    deck = write_deck(name, folder, header, netlist, params)
    log = folder / f"{name}.log"
    text, cpu = run(["ngspice", "-b", deck.name], log, folder)
    if errors := [line for line in text.splitlines() if NGSPICE_ERROR.search(line)]:
        raise BenchError(f"deck {name}: {errors[0].strip()}; see {log}")
    return read_values(text, names, f"deck {name}"), cpu


# ----- Parameter file --------------------------------------------------------
def parameters(channel, control, latch, wire_ohm, allowance_a):
    if channel["offset_edge_a"] <= 0:
        raise BenchError("the channel's flip point lies at the edge of its bisection, so it may lie outside")
    for name in ("r_access_ohm", "r_off_ohm", "clamp_tau_s", "preamp_gain_ohm", "preamp_swing_v",
                 "dout_rise_delay_s", "dout_fall_delay_s"):
        if not channel[name] > 0:
            raise BenchError(f"deck channel gave {name} = {channel[name]:g}, which must be positive")
    for name in ("wordline_delay_s", "sae_delay_s", "ole_delay_s"):
        if not control[name] > 0:
            raise BenchError(f"deck control gave {name} = {control[name]:g}, which must be positive")
    t0_rise, t0_fall, tau, offset = fit_decision(SMALL_INPUT_V, channel["preamp_swing_v"], latch["decision_small_rise_s"],
                                   latch["decision_small_fall_s"], latch["decision_large_rise_s"],
                                   latch["decision_large_fall_s"])
    return {
        "vclamp_v":           channel["vclamp_v"],
        "clamp_tau_s":        channel["clamp_tau_s"],
        "r_access_ohm":       channel["r_access_ohm"],
        "r_off_ohm":          channel["r_off_ohm"],
        "r_wire_ohm":         wire_ohm,
        "preamp_gain_ohm":    channel["preamp_gain_ohm"],
        "preamp_swing_v":     channel["preamp_swing_v"],
        "channel_offset_a":   channel["channel_offset_a"],
        "latch_offset_v":     offset,
        "latch_rise_s":       t0_rise,
        "latch_fall_s":       t0_fall,
        "latch_tau_s":        tau,
        "wordline_delay_s":   control["wordline_delay_s"],
        "sae_delay_s":        control["sae_delay_s"],
        "ole_delay_s":        control["ole_delay_s"],
        "dout_rise_s":        channel["dout_rise_delay_s"],
        "dout_fall_s":        channel["dout_fall_delay_s"],
        "offset_allowance_a": allowance_a,
    }


def write_parameters(path, values, corner):
    lines = [f"# Written by scripts/model_bench.py from the block decks at corner {corner}."]
    lines += [f"{name:<20s} {value:.9g}" for name, value in values.items()]
    path.write_text("\n".join(lines) + "\n")


# ----- Model -----------------------------------------------------------------
WHERE = re.compile(r"^worst margin at .*$", re.M)


def run_model(folder, parameter_file, r_low, r_high):
    binary = folder / "model.vvp"
    _, compile_cpu = run(["iverilog", "-g2012", "-o", str(binary), *SOURCES], folder / "model_compile.log", ROOT)
    text, run_cpu = run(["vvp", "-n", str(binary), f"+params={parameter_file}", f"+r_low={r_low:g}",
                         f"+r_high={r_high:g}"], folder / "model.log", ROOT)
    if re.search(r"(?m)^(FATAL|ERROR)", text):
        raise BenchError(f"the model stopped; see {folder / 'model.log'}")
    figures = read_values(text, ("words_ok", "access_ns", "margin_ua"), "the model")
    where = WHERE.search(text)
    if not where:
        raise BenchError("the model printed no place for its worst margin")
    return figures, where[0], compile_cpu + run_cpu


# ----- Main ------------------------------------------------------------------
def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"model_bench: {missing.args[0]} is not set; signoff runs this script", file=sys.stderr)
        return 1
    folder = folder / "model"
    folder.mkdir(parents=True, exist_ok=True)

    try:
        r_low, r_high = cell_resistances(BITCELL.read_text())
        allowance_a = offset_limit_a(LIMITS.read_text())
        cpu = {}
        channel, cpu["channel"] = simulate("channel", (
            "preamp_gain_ohm", "latch_common_v", "channel_offset_a", "offset_edge_a", "preamp_swing_v",
            "latch_high_v", "latch_low_v", "dout_rise_delay_s", "dout_fall_delay_s", "clamp_tau_s",
            "vclamp_v", "r_access_ohm", "r_off_ohm"), folder, header, netlist)
        latch, cpu["latch"] = simulate("latch", (
            "decision_small_rise_s", "decision_small_fall_s", "decision_large_rise_s",
            "decision_large_fall_s"), folder, header, netlist,
            {"small": SMALL_INPUT_V, "common": channel["latch_common_v"],
             "high": channel["latch_high_v"], "low": channel["latch_low_v"]})
        control, cpu["control"] = simulate("control", (
            "wordline_delay_s", "sae_delay_s", "ole_delay_s"), folder, header, netlist)

        values = parameters(channel, control, latch, gen_array.R_SEGMENT, allowance_a)
        parameter_file = folder.parent / "model.params"
        write_parameters(parameter_file, values, corner)
        figures, where, cpu["model"] = run_model(folder, parameter_file, r_low, r_high)
    except BenchError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    print(f"words_ok = {figures['words_ok']:g}")
    print(f"access_ns = {figures['access_ns']:.4f}")
    print(f"margin_ua = {figures['margin_ua']:.4f}")
    print(where)
    print("CPU seconds: " + ", ".join(f"{name} {seconds:.1f}" for name, seconds in cpu.items())
          + f", in all {sum(cpu.values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
