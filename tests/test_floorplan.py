# ---------------------------------------------------------------------------
# test_floorplan.py   floorplan wires, taps, ladders and inputs
# ---------------------------------------------------------------------------
import copy
import math
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import floorplan  # noqa: E402

SHEET = 0.088


def parse(lines):
    """Ports, resistors and node capacitances of one emitted subcircuit."""
    ports, resistors, caps = None, [], {}
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            ports = words[2:]
        elif words[0].startswith("R"):
            resistors.append((words[1], words[2], float(words[3])))
        elif words[0].startswith("XC"):
            assert words[2] == "VSS" and words[3] == "cparasitic"
            value = re.fullmatch(r"c=([\d.e+-]+)f", words[4]).group(1)
            caps[words[1]] = caps.get(words[1], 0.0) + float(value) * 1e-15
    return ports, resistors, caps


def path_resistance(resistors, start, end):
    links = {}
    for first, second, value in resistors:
        links.setdefault(first, []).append((second, value))
        links.setdefault(second, []).append((first, value))
    reached, pending = {start: 0.0}, [start]
    while pending:
        node = pending.pop()
        for other, value in links.get(node, []):
            if other not in reached:
                reached[other] = reached[node] + value
                pending.append(other)
    return reached[end]


@pytest.fixture(scope="module")
def inputs():
    return floorplan.read_inputs()


@pytest.fixture(scope="module")
def plan(inputs):
    return floorplan.plan(inputs)


# Known answer: 10 um down, 100 um across and 30 um up on Metal3
def test_known_wire():
    wire = floorplan.point_to_point("wire_test", "TEST", "a", "b",
                                    [(0, 0), (0, -10), (100, -10), (100, 20)], "Metal3")
    assert wire.length == pytest.approx(140.0)
    assert wire.resistance == pytest.approx(SHEET * 140.0 / 0.2)     # 61.6 Ohm
    assert wire.capacitance == pytest.approx(28e-15)
    ports, resistors, caps = parse(floorplan.wire_subckt(wire))
    assert ports == ["A", "B", "VSS"]
    assert path_resistance(resistors, "A", "B") == pytest.approx(61.6, rel=1e-3)
    assert sum(caps.values()) == pytest.approx(28e-15, rel=1e-3)


# Fan-out: driver between its loads, a tap at each, in both orders
@pytest.mark.parametrize("reverse", [False, True])
def test_fan_out_taps(reverse):
    loads = [(0, 5), (30, 5), (80, 5), (100, 5)]
    expected = [55.0, 25.0, 35.0, 55.0]
    if reverse:
        loads, expected = loads[::-1], expected[::-1]
    wire = floorplan.tapped("wire_test", "TEST", "a", "b", (50, 0), loads, 0.0, "Metal3")
    ports, resistors, caps = parse(floorplan.wire_subckt(wire))
    assert ports == ["A", "B0", "B1", "B2", "B3", "VSS"]
    for index, length in enumerate(expected):
        assert path_resistance(resistors, "A", f"B{index}") == pytest.approx(
            SHEET * length / 0.2, rel=1e-3)
    assert sum(caps.values()) == pytest.approx(0.2e-15 * 120.0, rel=1e-3)
    assert wire.resistance == pytest.approx(SHEET * 55.0 / 0.2)


# Fan-out through a feed: 50 um across and 10 um down to the trunk
def test_fan_out_through_feed():
    wire = floorplan.tapped("wire_test", "TEST", "a", "b", (0, 10), [(20, 2), (90, 3)], 0.0,
                            "Metal4", feed=[(50, 10)])
    ports, resistors, caps = parse(floorplan.wire_subckt(wire))
    assert path_resistance(resistors, "A", "B0") == pytest.approx(SHEET * 92.0 / 0.2, rel=1e-3)
    assert path_resistance(resistors, "A", "B1") == pytest.approx(SHEET * 103.0 / 0.2, rel=1e-3)
    assert sum(caps.values()) == pytest.approx(0.2e-15 * 135.0, rel=1e-3)


def test_coinciding_pins_fail():
    wire = floorplan.tapped("wire_test", "TEST", "a", "b", (50, 0), [(50, 0), (80, 0)], 0.0, "Metal3")
    with pytest.raises(ValueError, match="coincide"):
        floorplan.wire_subckt(wire)


# Ladder against the distributed line
def test_ladder_converges_to_line():
    assert floorplan.ladder_error(1000.0, 1e-12, 400) < 1e-4


# One pi section misses the line's series term by omega R C / 6
def test_ladder_one_section_known_error():
    capacitance = 0.06 / (2 * math.pi * 1e9 * 1000.0)
    assert floorplan.ladder_error(1000.0, capacitance, 1) == pytest.approx(0.01, rel=0.02)


def test_ladder_sections_at_one_gigahertz():
    capacitance = 1 / (2 * math.pi * 1e9 * 1000.0)     # omega R C = 1
    count = floorplan.sections(1000.0, capacitance)
    assert count == 5
    assert floorplan.ladder_error(1000.0, capacitance, count) <= 0.01
    assert floorplan.ladder_error(1000.0, capacitance, count - 1) > 0.01
    assert floorplan.sections(50.0, 20e-15) == 1


# The macro's own wires
def test_every_net_has_a_wire(plan):
    nets = {wire.net for wire in plan.wires}
    for index in range(4):
        for name in ("XT", "ST", "XC", "SC", "DOUT"):
            assert f"{name}{index}" in nets
        assert f"RA{index}" in nets
    for name in ("SEL0", "SEL1", "EQ_N", "SAE", "OLE", "VREF", "VBP", "VBN", "WLEN",
                 "SEL0 in", "SEL1 in", "EQ_N in", "SAE in", "OLE in"):
        assert name in nets
    assert len(plan.wires) == 38


def test_channel_lines_tap_every_channel(plan):
    wire = next(wire for wire in plan.wires if wire.net == "SAE")
    feed = next(segment for segment in wire.segments if segment.start == "A")
    entry = feed.points[-1]
    assert feed.points[0] == plan.blocks["channel drivers"].at("SAE_out")
    ports, resistors, _ = parse(floorplan.wire_subckt(wire))
    assert ports == ["A", "B0", "B1", "B2", "B3", "VSS"]
    for index in range(4):
        pin = plan.blocks[f"channel{index}"].at("SAE")
        length = feed.length + abs(pin[0] - entry[0]) + abs(pin[1] - entry[1])
        assert path_resistance(resistors, "A", f"B{index}") == pytest.approx(
            SHEET * length / 0.2, rel=1e-3)


def test_committed_copies(plan):
    text = floorplan.netlist(plan)
    assert (ROOT / "spice" / "wires.spice").read_text() == text
    top = (ROOT / "spice" / "lovtwin.spice").read_text()
    for match in re.finditer(r"^\.subckt (wire_\w+) (.*) VSS$", text, re.MULTILINE):
        name, ports = match.group(1), match.group(2).split()
        uses = re.findall(rf"^X\S+((?:[ \t]+\S+)+)[ \t]+{name}[ \t]*$", top, re.MULTILINE)
        assert len(uses) == 1, name
        assert len(uses[0].split()) == len(ports) + 1, name


# Missing and garbled inputs
def test_missing_layout_fails(tmp_path, capsys):
    assert floorplan.main(["--layout", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no layout" in captured.err


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "sense_channel.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(ValueError):
        floorplan.read_gds(path)


def test_missing_pin_label_fails(inputs):
    broken = copy.deepcopy(inputs)
    del broken["drawn"]["sense_channel"][2]["XT"]
    with pytest.raises(ValueError, match="XT"):
        floorplan.plan(broken)


def test_missing_cell_fails(inputs):
    broken = copy.deepcopy(inputs)
    del broken["cells"]["sg13g2_buf_8"]
    with pytest.raises(ValueError, match="sg13g2_buf_8"):
        floorplan.plan(broken)


@pytest.mark.parametrize("line", [
    "XM1 d g s b sg13_lv_nmos w=abc l=0.13u ng=1",
    "XM1 d g s b sg13_lv_nmos w={wx} l=0.13u ng=1",
    "XM1 d g s b sg13_lv_nmos w=1u l=0.13u ng=0",
    "XM1 d g s b nokit_nmos w=1u l=0.13u ng=1",
])
def test_garbled_netlist_fails(tmp_path, line):
    path = tmp_path / "block.spice"
    path.write_text(f".subckt block d g s b\n{line}\n.ends block\n")
    with pytest.raises(ValueError):
        floorplan.device_area(path, "block", {})


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        floorplan.device_area(tmp_path / "none.spice", "block", {})


# Known device area: two fingers of 2 x 0.13 um, a 6 x 6 um MIM
def test_known_device_area(tmp_path):
    path = tmp_path / "block.spice"
    path.write_text(".subckt inner a b wp=2u\n"
                    "XM1 a b a a sg13_lv_pmos w={wp} l=0.13u ng=2\n"
                    ".ends inner\n"
                    ".subckt block a b\n"
                    "X1 a b inner wp=4u\n"
                    "XC1 a b cap_cmim w=6u l=6u\n"
                    ".ends block\n")
    area = floorplan.device_area(path, "block", {})
    assert area.mos == pytest.approx(2.0 * (2 * 0.13 + 3 * 0.34))
    assert area.mim == [(pytest.approx(6.0), pytest.approx(6.0))]


# Controller die from the flow's DEF: 99.88 um at 1000 units a micron
def test_known_die(tmp_path):
    path = tmp_path / "final.def"
    path.write_text("VERSION 5.8 ;\nUNITS DISTANCE MICRONS 1000 ;\nDIEAREA ( 0 0 ) ( 99880 51200 ) ;\n")
    assert floorplan.read_die(path) == (pytest.approx(99.88), pytest.approx(51.2))


@pytest.mark.parametrize("text", ["UNITS DISTANCE MICRONS 1000 ;\n", "DIEAREA ( 0 0 ) ( 99880 99880 ) ;\n"])
def test_die_without_units_or_area_fails(tmp_path, text):
    path = tmp_path / "final.def"
    path.write_text(text)
    with pytest.raises(ValueError):
        floorplan.read_die(path)


def test_missing_die_fails(tmp_path):
    with pytest.raises(ValueError, match="controller DEF"):
        floorplan.read_die(tmp_path / "none.def")
