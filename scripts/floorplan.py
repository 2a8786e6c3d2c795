#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# floorplan.py   macro floorplan and its top-level wires
# ---------------------------------------------------------------------------
"""Place the macro's blocks and write the wire netlist between them."""

import argparse
import cmath
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gen_array

ROOT = Path(__file__).resolve().parents[1]

# ----- Inputs --------------------------------------------------------------

# Controller die, from the flow's final DEF (CORE_UTILIZATION 30, aspect
# ratio 1)
CONTROLLER_DEF = "build/flow/results/ihp-sg13g2/read_ctrl/base/6_final.def"

DRAWN_CELLS = ("clamp", "preamp", "sense_latch", "sense_channel")
LEAF_NETLISTS = {"clamp": "spice/clamp.spice", "preamp": "spice/preamp.spice",
                 "sense_latch": "spice/sense_latch.spice"}
BIAS_NETLIST = "spice/bias.spice"
MUX_NETLIST = "build/netlist/col_mux.spice"
DECODER_NETLIST = "build/netlist/row_decoder.spice"
CELL_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"

SELECT_CELLS = ["sg13g2_dlygate4sd3_1", "sg13g2_or2_1", "sg13g2_buf_4"]
CHANNEL_DRIVER_CELLS = {"EQ_N": ["sg13g2_buf_4"], "SAE": ["sg13g2_dlygate4sd2_1", "sg13g2_buf_8"],
                        "OLE": ["sg13g2_dlygate4sd2_1", "sg13g2_buf_2"]}
DRIVER_CELLS = [cell for line in CHANNEL_DRIVER_CELLS.values() for cell in line]

# ----- Wire estimate -------------------------------------------------------

# Sheet resistance in Ohm a square, typical corner of the kit's Magic
# extraction rules. Their high corner is 17% to 23% higher.
SHEET_OHM = {
    "Metal1":    0.110,
    "Metal2":    0.088,
    "Metal3":    0.088,
    "Metal4":    0.088,
    "Metal5":    0.088,
    "TopMetal1": 0.018,
    "TopMetal2": 0.011,
}
GDS_LAYERS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5",
              126: "TopMetal1", 134: "TopMetal2"}
PIN_DATATYPE = 25

CAP_PER_UM = gen_array.CAP_PER_UM
WIRE_WIDTH_UM = 0.2
BUS_WIDTH_UM = 0.3

# Ladder sections: every segment's two-port within 1% of the distributed
# line at 1 GHz
FREQUENCY_HZ = 1e9
TOLERANCE = 0.01

# ----- Area budget ---------------------------------------------------------

DIFFUSION_UM = 0.34
MIM_MARGIN_UM = 1.0
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# ----- Spacing -------------------------------------------------------------

# Eight X and S wires and three control wires pass over each half of the
# row, at the 0.42 um pitch of Metal3. The channel-line drivers sit in
# the same channel, under the controller's corner.
ROUTING_CHANNEL_UM = 5.0
# Three control lines drop between channels 1 and 2 at the 0.48 um pitch
# of Metal2, so the bias buses are bridged there
LANE_UM = 2.0
# The control lines run under the channels on Metal3, Metal4 and Metal5,
# as the channel's pins are, so they share one track
STRIP_UM = 2.0
BLOCK_GAP_UM = 2.0
PIN_INSET_UM = 0.1        # pin labels inside the channel edge


# ----- Netlist reading -----------------------------------------------------

@dataclass
class DeviceArea:
    mos: float = 0.0
    resistor: float = 0.0
    mim: list = field(default_factory=list)
    cells: float = 0.0

    def add(self, other):
        self.mos += other.mos
        self.resistor += other.resistor
        self.mim += other.mim
        self.cells += other.cells


def fail(message):
    raise ValueError(message)


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def number(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[fpnumk]?)", text.lower())
    if not match:
        return None
    return float(match.group(1)) * SI[match.group(2)]


def value(text, scope, where):
    if text.startswith("{") and text.endswith("}"):
        name = text[1:-1].strip()
        if name not in scope:
            fail(f"{where}: no value for {text}")
        return scope[name]
    result = number(text)
    if result is None:
        fail(f"{where}: cannot read '{text}'")
    return result


def read_subckts(path):
    subckts = {}
    current = None
    for line in logical_lines(read_text(path)):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                fail(f"{path}: .subckt with no name")
            defaults = {}
            for word in words[2:]:
                if "=" in word:
                    key, text = word.split("=", 1)
                    defaults[key.lower()] = value(text, {}, f"{path} {words[1]}")
            current = subckts[words[1]] = {"defaults": defaults, "body": []}
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] == "x":
            current["body"].append(words)
    if not subckts:
        fail(f"{path}: no subcircuit")
    return subckts


def device_area(path, top, cell_sizes, subckts=None, params=None, depth=0):
    """Device area of one subcircuit, through its own subcircuits."""
    if subckts is None:
        subckts = read_subckts(path)
    if top not in subckts:
        fail(f"{path}: no subcircuit {top}")
    if depth > 8:
        fail(f"{path}: {top} nests too deep")
    scope = dict(subckts[top]["defaults"])
    scope.update(params or {})
    area = DeviceArea()
    for words in subckts[top]["body"]:
        settings = {}
        for word in words[1:]:
            if "=" in word:
                key, text = word.split("=", 1)
                settings[key.lower()] = text
        plain = [word for word in words[1:] if "=" not in word]
        if not plain:
            fail(f"{path}: {words[0]} has no model")
        model = plain[-1]
        where = f"{path} {top} {words[0]}"

        if model in subckts:
            inner = {key: value(text, scope, where) for key, text in settings.items()}
            area.add(device_area(path, model, cell_sizes, subckts, inner, depth + 1))
        elif model in MOS_MODELS:
            width, length = (value(settings.get(key, ""), scope, where) * 1e6 for key in ("w", "l"))
            fingers = int(value(settings.get("ng", "1"), scope, where))
            if width <= 0 or length <= 0 or fingers < 1:
                fail(f"{where}: w, l and ng must be positive")
            area.mos += width / fingers * (fingers * length + (fingers + 1) * DIFFUSION_UM)
        elif model == "rppd":
            area.resistor += (value(settings.get("w", ""), scope, where)
                              * value(settings.get("l", ""), scope, where) * 1e12)
        elif model == "cap_cmim":
            area.mim.append((value(settings.get("w", ""), scope, where) * 1e6,
                             value(settings.get("l", ""), scope, where) * 1e6))
        elif model == "cparasitic":
            continue
        elif model in cell_sizes:
            width, height = cell_sizes[model]
            area.cells += width * height
        else:
            fail(f"{where}: unknown device {model}")
    return area


def read_cell_sizes(path):
    sizes = {}
    macro = None
    for line in read_text(path).splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "MACRO":
            macro = words[1]
        elif macro and len(words) >= 4 and words[0] == "SIZE" and words[2] == "BY":
            sizes[macro] = (float(words[1]), float(words[3].rstrip(";")))
            macro = None
    if not sizes:
        fail(f"{path}: no cell sizes")
    return sizes


# ----- Layout reading ------------------------------------------------------

def read_gds(path):
    """Bounding box and pin labels of a drawn cell's top cell."""
    import klayout.db as db

    if not Path(path).is_file():
        fail(f"no layout {path}; run make layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{path}: {len(tops)} top cells")
    top = tops[0]
    box = top.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        fail(f"{path}: empty cell")
    pins = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != PIN_DATATYPE or info.layer not in GDS_LAYERS:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                text = shape.dtext
                pins[text.string] = (text.x - box.left, text.y - box.bottom, GDS_LAYERS[info.layer])
    return box.width(), box.height(), pins


# ----- Floorplan -----------------------------------------------------------

@dataclass
class Block:
    name: str
    x: float
    y: float
    width: float
    height: float
    source: str
    basis: str
    pins: dict = field(default_factory=dict)

    def pin(self, name, x, y, layer="Metal3"):
        self.pins[name] = (self.x + x, self.y + y, layer)

    def at(self, name):
        if name not in self.pins:
            fail(f"{self.name} has no pin {name}")
        return self.pins[name][:2]


@dataclass
class Segment:
    start: str
    end: str
    points: list
    layer: str
    width: float = WIRE_WIDTH_UM
    capacitive: bool = True

    @property
    def length(self):
        return sum(abs(x1 - x0) + abs(y1 - y0)
                   for (x0, y0), (x1, y1) in zip(self.points, self.points[1:]))

    @property
    def resistance(self):
        return SHEET_OHM[self.layer] * self.length / self.width

    @property
    def capacitance(self):
        return CAP_PER_UM * self.length if self.capacitive else 0.0


@dataclass
class Wire:
    name: str
    net: str
    source: str
    sink: str
    layer: str
    ports: list
    segments: list

    @property
    def length(self):
        return sum(segment.length for segment in self.segments if segment.capacitive)

    @property
    def bus_length(self):
        return sum(segment.length for segment in self.segments if not segment.capacitive)

    @property
    def described_length(self):
        if self.bus_length:
            return f"{self.length:.1f} + {self.bus_length:.1f} bus"
        return f"{self.length:.1f}"

    @property
    def capacitance(self):
        return sum(segment.capacitance for segment in self.segments)

    def resistance_to(self, port):
        """Resistance from the first port to another, along the tree."""
        links = {}
        for segment in self.segments:
            links.setdefault(segment.start, []).append((segment.end, segment.resistance))
            links.setdefault(segment.end, []).append((segment.start, segment.resistance))
        reached = {self.ports[0]: 0.0}
        pending = [self.ports[0]]
        while pending:
            node = pending.pop()
            for other, resistance in links.get(node, []):
                if other not in reached:
                    reached[other] = reached[node] + resistance
                    pending.append(other)
        if port not in reached:
            fail(f"{self.name}: {port} is not connected")
        return reached[port]

    @property
    def resistance(self):
        return max(self.resistance_to(port) for port in self.ports[1:])


def point_to_point(name, net, source, sink, points, layer):
    return Wire(name, net, source, sink, layer, ["A", "B"], [Segment("A", "B", points, layer)])


def tapped(name, net, source, sink, driver, loads, track, layer, feed=()):
    """One driver and its loads on a horizontal trunk, a stub to each pin.

    The driver reaches the trunk through the feed points, if any, and
    otherwise straight down or up.
    """
    path = [driver] + list(feed)
    entry = path[-1][0]
    path.append((entry, track))
    positions = sorted({entry} | {load[0] for load in loads})
    trunk = {x: f"t{index}" for index, x in enumerate(positions)}
    segments = [Segment("A", trunk[entry], path, layer)]
    for left, right in zip(positions, positions[1:]):
        segments.append(Segment(trunk[left], trunk[right], [(left, track), (right, track)], layer))
    ports = ["A"] + [f"B{index}" for index in range(len(loads))]
    for port, (x, y) in zip(ports[1:], loads):
        segments.append(Segment(port, trunk[x], [(x, y), (x, track)], layer))
    return Wire(name, net, source, sink, layer, ports, segments)


@dataclass
class Floorplan:
    blocks: dict
    wires: list
    overhead: float
    channel_size: tuple
    notes: dict = field(default_factory=dict)

    @property
    def outline(self):
        left = min(block.x for block in self.blocks.values())
        bottom = min(block.y for block in self.blocks.values())
        right = max(block.x + block.width for block in self.blocks.values())
        top = max(block.y + block.height for block in self.blocks.values())
        return left, bottom, right, top


def read_die(path):
    """Width and height in um of the DIEAREA of a DEF file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        fail(f"no controller DEF: {error}")
    units = re.search(r"(?m)^UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text)
    area = re.search(r"(?m)^DIEAREA\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*;", text)
    if not units or not area:
        fail(f"{path} has no UNITS or DIEAREA line")
    x0, y0, x1, y1 = (int(value) for value in area.groups())
    scale = int(units[1])
    return (x1 - x0) / scale, (y1 - y0) / scale


def read_inputs(root=ROOT, layout_dir=None, pdk_root=None):
    root = Path(root)
    layout_dir = Path(layout_dir) if layout_dir else root / "build" / "layout"
    pdk_root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    inputs = {"drawn": {}, "area": {}}
    inputs["cells"] = read_cell_sizes(pdk_root / CELL_LEF)
    inputs["controller_die"] = read_die(root / CONTROLLER_DEF)
    for cell in DRAWN_CELLS:
        inputs["drawn"][cell] = read_gds(layout_dir / f"{cell}.gds")
    for cell, path in LEAF_NETLISTS.items():
        inputs["area"][cell] = device_area(root / path, cell, inputs["cells"])
    inputs["area"]["bias"] = device_area(root / BIAS_NETLIST, "bias", inputs["cells"])
    inputs["area"]["col_mux"] = device_area(root / MUX_NETLIST, "col_mux", inputs["cells"])
    inputs["area"]["row_decoder"] = device_area(root / DECODER_NETLIST, "row_decoder", inputs["cells"])
    return inputs


def channel_pins(pins):
    needed = ("XT", "ST", "XC", "SC", "EQ_N", "SAE", "OLE", "DOUT", "VREF", "VBP", "VBN")
    missing = [name for name in needed if name not in pins]
    if missing:
        fail(f"sense_channel layout has no pin label {', '.join(missing)}")
    return {name: pins[name] for name in needed}


def plan(inputs):
    drawn, area, cells = inputs["drawn"], inputs["area"], inputs["cells"]
    for name in SELECT_CELLS + DRIVER_CELLS:
        if name not in cells:
            fail(f"the kit's cell library has no {name}")
    row_height = cells[SELECT_CELLS[0]][1]
    controller_width, controller_height = inputs["controller_die"]
    if controller_width <= 0 or controller_height <= 0:
        fail("controller die must be positive")

    # Overhead of the drawn leaves over their devices
    device_total = sum(area[cell].mos + area[cell].resistor
                       + sum(w * l for w, l in area[cell].mim) for cell in LEAF_NETLISTS)
    drawn_total = sum(drawn[cell][0] * drawn[cell][1] for cell in LEAF_NETLISTS)
    overhead = drawn_total / device_total

    def budget(cell):
        part = area[cell]
        mim = sum((w + 2 * MIM_MARGIN_UM) * (l + 2 * MIM_MARGIN_UM) for w, l in part.mim)
        return overhead * (part.mos + part.resistor) + mim + part.cells

    channel_width, channel_height, pins = drawn["sense_channel"]
    pins = channel_pins(pins)
    array_width = gen_array.COLUMNS * gen_array.COLUMN_PITCH_UM
    array_height = gen_array.ROWS * gen_array.ROW_PITCH_UM
    mux_width = 4 * gen_array.COLUMN_PITCH_UM
    mux_height = budget("col_mux") / mux_width
    decoder_width = budget("row_decoder") / array_height
    select_row = sum(cells[name][0] for name in SELECT_CELLS)
    select_height = 2 * row_height
    if select_height > mux_height:
        fail(f"select drivers ({select_height:.2f} um) are taller than the multiplexer row")
    driver_width = sum(cells[name][0] for name in DRIVER_CELLS)
    bias_side = math.sqrt(budget("bias"))

    blocks = {}

    def add(name, x, y, width, height, source, basis):
        blocks[name] = Block(name, x, y, width, height, source, basis)
        return blocks[name]

    # Control-line strip, channel row, routing channel, multiplexers, array
    strip_y = 0.0
    track = strip_y + STRIP_UM / 2
    channel_y = strip_y + STRIP_UM
    channel_top = channel_y + channel_height
    route_y = channel_top + ROUTING_CHANNEL_UM / 2
    mux_y = channel_top + ROUTING_CHANNEL_UM
    array_y = mux_y + mux_height
    lane_x = 2 * channel_width
    centre = lane_x + LANE_UM / 2
    array_x = centre - array_width / 2

    # Sense channels
    channel_x = [index * channel_width + (LANE_UM if index >= 2 else 0) for index in range(4)]
    for index, x in enumerate(channel_x):
        block = add(f"channel{index}", x, channel_y, channel_width, channel_height, "drawn",
                    "sense_channel layout")
        for name, (px, py, layer) in pins.items():
            block.pin(name, px, py, layer)

    # Multiplexers at the array's column pitch
    for index in range(4):
        block = add(f"mux{index}", array_x + index * mux_width, mux_y, mux_width, mux_height,
                    "budgeted", f"devices x {overhead:.2f}")
        for name, column in (("XT", 0.5), ("ST", 1.5), ("SC", 2.5), ("XC", 3.5)):
            block.pin(name, column * gen_array.COLUMN_PITCH_UM, 0.0)
        block.pin("SEL0", mux_width / 2, 0.75 * mux_height)
        block.pin("SEL1", mux_width / 2, 0.25 * mux_height)

    # Array and decoder, the select drivers under the decoder
    add("array", array_x, array_y, array_width, array_height, "budgeted",
        f"{gen_array.COLUMNS} x {gen_array.COLUMN_PITCH_UM:g} um columns, "
        f"{gen_array.ROWS} x {gen_array.ROW_PITCH_UM:g} um rows")
    decoder = add("row_decoder", array_x - decoder_width, array_y, decoder_width, array_height,
                  "budgeted", f"devices x {overhead:.2f}, at the row pitch")
    address = [f"RA{bit}" for bit in range(4)] + ["WLEN"]
    for index, name in enumerate(address):
        decoder.pin(name, 0.0, (index + 1) * array_height / (len(address) + 1))
    if decoder.x + select_row > array_x:
        fail("the select drivers are wider than the decoder")
    select = add("select drivers", decoder.x, mux_y, select_row, select_height,
                 "budgeted", "kit cells " + ", ".join(SELECT_CELLS) + ", one row for each select")
    for index, name in enumerate(("SEL0", "SEL1")):
        y = (1.5 - index) * row_height
        select.pin(f"{name}_in", 0.0, y)
        select.pin(f"{name}_out", select_row, y)

    # Controller beside the decoder
    east = decoder.x - BLOCK_GAP_UM
    controller = add("read_ctrl", east - controller_width, mux_y, controller_width,
                     controller_height, "drawn", "die of the flow run, CORE_UTILIZATION 30")
    for name in address:
        controller.pin(name, controller_width, decoder.pins[name][1] - mux_y)
    for name in ("SEL0", "SEL1"):
        controller.pin(name, controller_width, select.pins[f"{name}_in"][1] - mux_y)

    # Channel-line drivers under the controller's corner, so that the
    # controller's own weak outputs see only a short stub and the buffers
    # drive the long lines
    x = east - driver_width
    y = channel_top + (ROUTING_CHANNEL_UM - row_height) / 2
    drivers = add("channel drivers", x, y, driver_width, row_height, "budgeted",
                  "kit cells " + ", ".join(DRIVER_CELLS) + " in one row")
    offset = 0.0
    for name, line in CHANNEL_DRIVER_CELLS.items():
        width = sum(cells[cell][0] for cell in line)
        middle = offset + width / 2
        drivers.pin(f"{name}_in", middle, row_height)
        drivers.pin(f"{name}_out", middle, row_height / 2)
        controller.pin(name, x + middle - controller.x, 0.0)
        offset += width

    # Bias beside the channels, its lines onto the channels' own buses
    row_end = channel_x[3] + channel_width
    bias = add("bias", row_end + BLOCK_GAP_UM, channel_y, bias_side, bias_side, "budgeted",
               f"devices x {overhead:.2f}, MIM plates with {MIM_MARGIN_UM:g} um margins")
    for name in ("VREF", "VBP", "VBN"):
        bias.pin(name, 0.0, pins[name][1], pins[name][2])

    # ----- Wires ------------------------------------------------------------
    wires = []
    channels = [blocks[f"channel{index}"] for index in range(4)]
    muxes = [blocks[f"mux{index}"] for index in range(4)]

    # X and S, multiplexer to channel
    for index in range(4):
        for name in ("XT", "ST", "XC", "SC"):
            start = muxes[index].at(name)
            end = channels[index].at(name)
            points = [start, (start[0], route_y), (end[0], route_y), end]
            wires.append(point_to_point(f"wire_{name.lower()}{index}", f"{name}{index}",
                                        f"mux{index}", f"channel{index}", points,
                                        channels[index].pins[name][2]))

    # Selects along the multiplexer row
    for name in ("SEL0", "SEL1"):
        driver = select.at(f"{name}_out")
        loads = [mux.at(name) for mux in muxes]
        wires.append(tapped(f"wire_{name.lower()}", name, "select drivers", "mux0 to mux3",
                            driver, loads, driver[1], "Metal3"))

    # Channel lines down the lane and along the strip
    for index, name in enumerate(CHANNEL_DRIVER_CELLS):
        driver = drivers.at(f"{name}_out")
        loads = [channel.at(name) for channel in channels]
        down = centre + 0.48 * (index - 1)
        wires.append(tapped(f"wire_{name.lower()}", name, "channel drivers", "channel0 to channel3",
                            driver, loads, track, channels[0].pins[name][2],
                            feed=[(down, driver[1])]))

    # Bias lines: across the gap to channel 3, then along each channel's own
    # bus, whose capacitance is in the channel's extraction, and over the lane
    for name in ("VREF", "VBP", "VBN"):
        layer = pins[name][2]
        start = bias.at(name)
        y = start[1]
        pin_x = [channel.at(name)[0] for channel in channels]
        stops = [("e3", row_end, True), ("B3", pin_x[3], False), ("B2", pin_x[2], False),
                 ("e1", channel_x[1] + channel_width, True), ("B1", pin_x[1], False),
                 ("B0", pin_x[0], False)]
        segments = []
        previous, previous_x = "A", start[0]
        for node, x, top_level in stops:
            segments.append(Segment(previous, node, [(previous_x, y), (x, y)], layer,
                                    WIRE_WIDTH_UM if top_level else BUS_WIDTH_UM, top_level))
            previous, previous_x = node, x
        wires.append(Wire(f"wire_{name.lower()}", name, "bias", "channel3 to channel0", layer,
                          ["A", "B0", "B1", "B2", "B3"], segments))

    # Row address and enable
    for name in address:
        start, end = controller.at(name), decoder.at(name)
        wires.append(point_to_point(f"wire_{name.lower()}", name, "read_ctrl", "row_decoder",
                                    [start, end], "Metal3"))

    # Controller to the control-line drivers
    for name in ("SEL0", "SEL1"):
        start, end = controller.at(name), select.at(f"{name}_in")
        wires.append(point_to_point(f"wire_ctrl_{name.lower()}", f"{name} in", "read_ctrl",
                                    "select drivers", [start, end], "Metal3"))
    for name in CHANNEL_DRIVER_CELLS:
        start, end = controller.at(name), drivers.at(f"{name}_in")
        wires.append(point_to_point(f"wire_ctrl_{name.lower()}", f"{name} in", "read_ctrl",
                                    "channel drivers", [start, end], "Metal2"))

    # Data out to the macro's south edge
    for index, channel in enumerate(channels):
        start = channel.at("DOUT")
        wires.append(point_to_point(f"wire_dout{index}", f"DOUT{index}", f"channel{index}",
                                    "macro edge", [start, (start[0], strip_y)],
                                    channel.pins["DOUT"][2]))

    floorplan = Floorplan(blocks, wires, overhead, (channel_width, channel_height))
    floorplan.notes = alternatives(floorplan, pins, muxes)
    return floorplan


def alternatives(floorplan, pins, muxes):
    """Longest X or S wire if the channels were folded or stacked."""
    channel_width, channel_height = floorplan.channel_size
    centre = (muxes[0].x + muxes[3].x + muxes[3].width) / 2
    drop = ROUTING_CHANNEL_UM + PIN_INSET_UM

    def longest(centres, scale, lower):
        worst = 0.0
        for index, channel_centre in enumerate(centres):
            for name in ("XT", "ST", "XC", "SC"):
                pin_x = channel_centre + (pins[name][0] - channel_width / 2) * scale
                mux_x = muxes[index].at(name)[0]
                if index in lower:
                    length = (abs(mux_x - centre) + abs(centre - pin_x) + 2 * drop
                              + channel_height)
                else:
                    length = abs(mux_x - pin_x) + drop
                worst = max(worst, length)
        return worst

    # Folded to half the width in the same row order
    folded = [centre + (index - 1.5) * channel_width / 2 for index in range(4)]
    # Two rows of two, channels 1 and 2 on top, the lower row's wires down
    # a lane between them
    step = channel_width / 2 + LANE_UM / 2
    stacked = [centre - step, centre - step, centre + step, centre + step]
    xs_wires = [wire.length for wire in floorplan.wires if wire.net[:2] in ("XT", "ST", "XC", "SC")]
    return {
        "row": max(xs_wires),
        "folded": longest(folded, 0.5, ()),
        "stacked": longest(stacked, 1.0, (0, 3)),
    }


# ----- Ladder --------------------------------------------------------------

def line_abcd(resistance, capacitance, omega):
    theta = cmath.sqrt(1j * omega * resistance * capacitance)
    if abs(theta) == 0:
        return (1, resistance, 0, 1)
    shape = cmath.sinh(theta) / theta
    return (cmath.cosh(theta), resistance * shape, 1j * omega * capacitance * shape, cmath.cosh(theta))


def ladder_abcd(resistance, capacitance, count, omega):
    impedance = resistance / count
    admittance = 1j * omega * capacitance / count
    section = (1 + impedance * admittance / 2, impedance,
               admittance * (1 + impedance * admittance / 4), 1 + impedance * admittance / 2)
    total = (1, 0, 0, 1)
    for _ in range(count):
        a, b, c, d = total
        e, f, g, h = section
        total = (a * e + b * g, a * f + b * h, c * e + d * g, c * f + d * h)
    return total


def ladder_error(resistance, capacitance, count, frequency=FREQUENCY_HZ):
    omega = 2 * math.pi * frequency
    exact = line_abcd(resistance, capacitance, omega)
    lumped = ladder_abcd(resistance, capacitance, count, omega)
    return max(abs(got - want) / abs(want) for got, want in zip(lumped, exact) if abs(want) > 0)


def sections(resistance, capacitance, frequency=FREQUENCY_HZ, tolerance=TOLERANCE):
    if resistance < 0 or capacitance < 0:
        fail("wire resistance and capacitance must not be negative")
    if capacitance == 0:
        return 1
    for count in range(1, 201):
        if ladder_error(resistance, capacitance, count, frequency) <= tolerance:
            return count
    fail(f"no ladder of 200 sections meets {tolerance:.0%} at {frequency:g} Hz")


# ----- Netlist -------------------------------------------------------------

def format_ohm(value):
    return f"{value:.4g}"


def format_cap(value):
    return f"{value * 1e15:.4g}f"


def wire_subckt(wire):
    """One wire as pi ladders, one cparasitic at each node."""
    alias = {}

    def find(node):
        while node in alias:
            node = alias[node]
        return node

    for segment in wire.segments:
        if segment.length <= 1e-9:
            first, second = find(segment.start), find(segment.end)
            if first == second:
                continue
            if first in wire.ports and second in wire.ports:
                fail(f"{wire.name}: pins {first} and {second} coincide")
            if first in wire.ports:
                alias[second] = first
            else:
                alias[first] = second

    resistors = []
    node_caps = {}
    inner = 0
    for segment in wire.segments:
        if segment.length <= 1e-9:
            continue
        count = sections(segment.resistance, segment.capacitance)
        nodes = [find(segment.start)]
        for _ in range(count - 1):
            inner += 1
            nodes.append(f"n{inner}")
        nodes.append(find(segment.end))
        for first, second in zip(nodes, nodes[1:]):
            resistors.append((first, second, segment.resistance / count))
            share = segment.capacitance / count / 2
            for node in (first, second):
                node_caps[node] = node_caps.get(node, 0.0) + share

    for port in wire.ports:
        if find(port) != port:
            fail(f"{wire.name}: pin {port} has no wire of its own")
    ports = " ".join(wire.ports)
    bus = f" and {wire.bus_length:.1f} um of channel bus" if wire.bus_length else ""
    lines = [f"* {wire.net}, {wire.source} to {wire.sink}, {wire.length:.1f} um {wire.layer}{bus},",
             f"* {wire.resistance:.1f} Ohm to the farthest pin, {wire.capacitance * 1e15:.1f} fF",
             f".subckt {wire.name} {ports} VSS"]
    for index, (first, second, value) in enumerate(resistors, 1):
        lines.append(f"{'R' + str(index):<5s} {first:<4s} {second:<4s} {format_ohm(value)}")
    loaded = sorted((node, value) for node, value in node_caps.items() if value > 0)
    for index, (node, value) in enumerate(loaded, 1):
        lines.append(f"{'XC' + str(index):<5s} {node:<4s} VSS  cparasitic c={format_cap(value)}")
    lines.append(f".ends {wire.name}")
    return lines


def netlist(floorplan):
    sheet = ", ".join(f"{layer} {SHEET_OHM[layer] * 1000:g}" for layer in ("Metal2", "Metal3", "Metal4", "Metal5"))
    lines = [
        "* ---------------------------------------------------------------------------",
        "* wires.spice   top-level wires from the macro floorplan",
        "* ---------------------------------------------------------------------------",
        "* Generated by scripts/floorplan.py (make spice/wires.spice), do not edit.",
        "* Typical sheet resistance of the kit's Magic extraction rules (mOhm a square:",
        f"* {sheet}), {WIRE_WIDTH_UM:g} um wide, {CAP_PER_UM * 1e15:g} fF/um.",
        f"* Pi ladders within {TOLERANCE:.0%} of the line at {FREQUENCY_HZ / 1e9:g} GHz.",
        "",
    ]
    for wire in floorplan.wires:
        lines += wire_subckt(wire) + [""]
    return "\n".join(lines)


# ----- Tables --------------------------------------------------------------

def tables(floorplan):
    left, bottom, right, top = floorplan.outline
    lines = ["| Block | Size (um) | Area (um2) | Source | Basis |", "|---|---|---|---|---|"]
    shown = set()
    for block in floorplan.blocks.values():
        name = re.sub(r"\d+$", "", block.name)
        if name in shown:
            continue
        shown.add(name)
        count = sum(1 for other in floorplan.blocks.values() if re.sub(r"\d+$", "", other.name) == name)
        name = {"channel": "sense_channel", "mux": "col_mux"}.get(name, name)
        label = f"{name} (x{count})" if count > 1 else name
        lines.append(f"| {label} | {block.width:.1f} x {block.height:.1f} | "
                     f"{block.width * block.height:.0f} | {block.source} | {block.basis} |")
    lines.append(f"| macro outline | {right - left:.1f} x {top - bottom:.1f} | "
                 f"{(right - left) * (top - bottom):.0f} | | bounding box of the blocks |")

    lines += ["", "| Net | Subcircuit | From | To | Length (um) | Layer | R (Ohm) | C (fF) |",
              "|---|---|---|---|---|---|---|---|"]
    for wire in floorplan.wires:
        lines.append(f"| {wire.net} | {wire.name} | {wire.source} | {wire.sink} | {wire.described_length} | "
                     f"{wire.layer} | {wire.resistance:.1f} | {wire.capacitance * 1e15:.1f} |")

    notes = floorplan.notes
    lines += ["", f"Longest X or S wire: {notes['row']:.1f} um in the row, "
              f"{notes['folded']:.1f} um with folded channels, {notes['stacked']:.1f} um stacked two by two."]
    lines.append(f"Overhead of the drawn leaves over their device area: {floorplan.overhead:.2f}")
    return "\n".join(lines)


# ----- Picture -------------------------------------------------------------

def draw(floorplan, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    left, bottom, right, top = floorplan.outline
    figure, axes = plt.subplots(figsize=(7.0, 3.3), dpi=130)
    colours = {"drawn": "#9ecae1", "budgeted": "#e0e0e0"}
    for block in floorplan.blocks.values():
        axes.add_patch(Rectangle((block.x, block.y), block.width, block.height,
                                 facecolor=colours[block.source], edgecolor="#333333", linewidth=0.6))
    for wire in floorplan.wires:
        colour = "#d62728" if wire.net[:2] in ("XT", "ST", "XC", "SC") else "#2ca02c"
        for segment in wire.segments:
            xs, ys = zip(*segment.points)
            axes.plot(xs, ys, color=colour, linewidth=0.5,
                      linestyle="-" if segment.capacitive else ":")

    # Labels, small blocks by a leader from the empty space above the row
    notes = {"mux3": "col_mux x4", "select drivers": "select drivers",
             "channel drivers": "channel drivers"}
    note_x = floorplan.blocks["array"].x + floorplan.blocks["array"].width + 25
    note_y = floorplan.blocks["array"].y + floorplan.blocks["array"].height
    for block in floorplan.blocks.values():
        centre = (block.x + block.width / 2, block.y + block.height / 2)
        if block.name in notes:
            axes.annotate(notes[block.name], centre, (note_x, note_y), fontsize=6, va="center",
                          arrowprops={"arrowstyle": "-", "linewidth": 0.4, "color": "#555555"})
            note_y -= 9
        elif not block.name.startswith("mux"):
            axes.text(*centre, block.name.replace("_", " "), ha="center", va="center", fontsize=6)

    # Scale
    bar = 50.0
    axes.plot([right - bar - 5, right - 5], [top - 8, top - 8], color="black", linewidth=1.5)
    axes.text(right - bar / 2 - 5, top - 6, f"{bar:g} um", ha="center", va="bottom", fontsize=7)

    axes.set_xlim(left - 5, right + 5)
    axes.set_ylim(bottom - 6, top + 5)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)", fontsize=7)
    axes.set_ylabel("y (um)", fontsize=7)
    axes.tick_params(labelsize=6)
    figure.tight_layout()
    figure.savefig(path, dpi=130)
    plt.close(figure)


# ----- Main ----------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--layout", help="folder of the drawn cells' GDS (build/layout)")
    parser.add_argument("--tables", action="store_true", help="print the Markdown tables")
    parser.add_argument("--plot", help="draw the floorplan to this PNG")
    args = parser.parse_args(argv)
    try:
        floorplan = plan(read_inputs(layout_dir=args.layout))
    except ValueError as error:
        print(f"floorplan.py: {error}", file=sys.stderr)
        return 1
    if args.plot:
        draw(floorplan, args.plot)
    if args.tables:
        print(tables(floorplan))
    elif not args.plot:
        sys.stdout.write(netlist(floorplan))
    return 0


if __name__ == "__main__":
    sys.exit(main())
