# ---------------------------------------------------------------------------
# test_channel_read_cells.py   channel read bench against the routed controller
# ---------------------------------------------------------------------------
import json
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "bench" / "channel_read.sp"
NETLIST = ROOT / "build" / "read_ctrl.json"

# Port of the controller, then the bench's port buffer and register
LINES = [
    ("WLEN", "Xowlen", "Xrwlen"),
    ("EQ_N", "Xoeq", "Xreq"),
    ("SAE", "Xosae", "Xrsae"),
    ("OLE", "Xoole", "Xrsae"),
    ("RA[0]", "Xora0", "Xrra0"),
    ("RA[1]", "Xora1", "Xrra1"),
    ("RA[2]", "Xora2", "Xrra2"),
    ("RA[3]", "Xora3", "Xrra3"),
    ("SEL0", "Xosel0", "Xrsel0"),
    ("SEL1", "Xosel1", "Xrsel1"),
]


def deck_cells():
    cells = {}
    for line in DECK.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            cells[words[0]] = words[-1]
    return cells


def routed_cells():
    """Port buffer and register type behind each controller output."""
    if not NETLIST.is_file():
        pytest.fail(f"no {NETLIST}; run make all")
    module = json.loads(NETLIST.read_text())["modules"]["read_ctrl"]
    drivers = {}
    for cell in module["cells"].values():
        for pin, direction in cell["port_directions"].items():
            if direction == "output":
                for bit in cell["connections"][pin]:
                    drivers[bit] = cell
    found = {}
    for name, port in module["ports"].items():
        if port["direction"] != "output":
            continue
        for index, bit in enumerate(port["bits"]):
            label = f"{name}[{index}]" if len(port["bits"]) > 1 else name
            buffer = drivers[bit]
            register = drivers[buffer["connections"]["A"][0]]
            found[label] = (buffer["type"], register["type"])
    return found


@pytest.mark.parametrize("port, buffer, register", LINES)
def test_bench_copies_the_routed_cells(port, buffer, register):
    cells = deck_cells()
    routed = routed_cells()
    assert (cells[buffer], cells[register]) == routed[port], (
        f"{port}: bench has {cells[buffer]} and {cells[register]}, "
        f"the flow's netlist {routed[port][0]} and {routed[port][1]}")
