# ---------------------------------------------------------------------------
# test_netlist2spice.py   controller netlist conversion
# ---------------------------------------------------------------------------
import copy
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import netlist2spice as converter  # noqa: E402

CASES = ROOT / "tests" / "cases"
DESIGN = json.loads((CASES / "ctrl_small.json").read_text())
LIBRARY = converter.kit_ports((CASES / "cells_small.spice").read_text())
ORDER = ["VDD", "VSS", "CLK", "A", "Q"]
LEAVE_OUT = ["sg13g2_fill_*", "sg13g2_decap_*"]
LIBERTY = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
           / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")


def lines(design=DESIGN, order=ORDER, leave_out=()):
    return converter.convert(design, "small", LIBRARY, order, leave_out).splitlines()


# Known answer
def test_known_netlist():
    assert lines()[1:] == [
        ".subckt small VDD VSS CLK A Q0 Q1",
        "Xu0 Q0 CLK n6 n7 VDD VSS sg13g2_dfrbpq_1",
        "Xu1 Q1 CLK Q0 n7 VDD VSS sg13g2_dfrbpq_1",
        "Xu2 n6 A VDD VSS sg13g2_inv_1",
        "Xu3 n7 VDD VSS sg13g2_tiehi",
        ".ends small",
    ]


def test_pins_follow_kit_order():
    # The JSON lists D before Q; the subcircuit must take the kit's Q CLK D order
    design = copy.deepcopy(DESIGN)
    cell = design["modules"]["small"]["cells"]["$ff0"]
    cell["connections"] = dict(reversed(list(cell["connections"].items())))
    assert lines(design) == lines()


def test_swapped_pins_change_netlist():
    design = copy.deepcopy(DESIGN)
    cell = design["modules"]["small"]["cells"]["$ff1"]["connections"]
    cell["D"], cell["Q"] = cell["Q"], cell["D"]
    assert "Xu1 Q0 CLK Q1 n7 VDD VSS sg13g2_dfrbpq_1" in lines(design)


def test_port_order_is_the_given_one():
    assert lines(order=["VSS", "VDD", "Q", "A", "CLK"])[1] == ".subckt small VSS VDD Q0 Q1 A CLK"


# Faults that must stop the conversion
@pytest.mark.parametrize("change, message", [
    (lambda d: d["modules"]["small"]["ports"]["Q"].update(bits=[4, 4]), "share one net"),
    (lambda d: d["modules"]["small"]["cells"]["$inv"].update(type="sg13g2_nokit_1"), "not in the cell library"),
    (lambda d: d["modules"]["small"]["cells"]["$inv"]["connections"].update(A=["0"]), "constant"),
    (lambda d: d["modules"]["small"]["cells"]["$inv"]["connections"].pop("A"), "not connected"),
    (lambda d: d["modules"]["small"]["cells"]["$inv"]["connections"].update(Z=[2]), "no pin Z"),
])
def test_bad_netlist_fails(change, message):
    design = copy.deepcopy(DESIGN)
    change(design)
    with pytest.raises(converter.NetlistError, match=message):
        lines(design)


def test_port_left_out_fails():
    with pytest.raises(converter.NetlistError, match="leaves out A"):
        lines(order=["VDD", "VSS", "CLK", "Q"])


def test_unknown_port_fails():
    with pytest.raises(converter.NetlistError, match="no port B"):
        lines(order=ORDER + ["B"])


# Fillers and open outputs
def with_filler(design=DESIGN):
    design = copy.deepcopy(design)
    design["modules"]["small"]["cells"]["$fill"] = {"type": "sg13g2_fill_1", "connections": {}}
    return design


def test_filler_left_out():
    assert lines(with_filler(), leave_out=LEAVE_OUT) == lines()


def test_filler_kept_without_pattern():
    # The filler sorts third and moves the cells after it up by one
    assert lines(with_filler())[4] == "Xu2 VDD VSS sg13g2_fill_1"
    assert lines(with_filler())[5] == "Xu3 n6 A VDD VSS sg13g2_inv_1"


def with_black_box(design, kind, ports):
    design["modules"][kind] = {"attributes": {"blackbox": "1"},
                               "ports": {pin: {"direction": way, "bits": [100 + index]}
                                         for index, (pin, way) in enumerate(ports.items())}}
    return design


def test_open_output_gets_own_node():
    design = with_black_box(copy.deepcopy(DESIGN), "sg13g2_inv_1", {"A": "input", "Y": "output"})
    design["modules"]["small"]["cells"]["$inv"]["connections"].pop("Y")
    assert "Xu2 u2_Y_open A VDD VSS sg13g2_inv_1" in lines(design)


def test_open_input_fails_with_black_box():
    design = with_black_box(copy.deepcopy(DESIGN), "sg13g2_inv_1", {"A": "input", "Y": "output"})
    design["modules"]["small"]["cells"]["$inv"]["connections"].pop("A")
    with pytest.raises(converter.NetlistError, match="pin A of sg13g2_inv_1 is not connected"):
        lines(design)


# Routed netlist through Yosys, as the Makefile builds it
def final_json(tmp_path, netlist):
    json_path = tmp_path / "final.json"
    environment = dict(os.environ, LIBERTY=str(LIBERTY), NETLIST=str(netlist), TOP="small",
                       JSON=str(json_path), TMPDIR=str(tmp_path))
    done = subprocess.run(["yosys", "-q", "-c", str(ROOT / "scripts" / "final_netlist.tcl")],
                          env=environment, capture_output=True, text=True)
    return done, json_path


def internal_nets_renamed(text):
    """Internal nets in order of first use, since Yosys numbers them itself."""
    names = {}
    return [re.sub(r"\bn\d+\b", lambda match: names.setdefault(match[0], f"i{len(names) + 1}"), line)
            for line in text.splitlines()]


def test_final_netlist_known(tmp_path):
    done, json_path = final_json(tmp_path, CASES / "ctrl_final_small.v")
    assert done.returncode == 0, done.stderr
    design = json.loads(json_path.read_text())
    text = converter.convert(design, "small", LIBRARY, ORDER, LEAVE_OUT)
    assert internal_nets_renamed(text)[1:] == [
        ".subckt small VDD VSS CLK A Q0 Q1",
        "Xu0 Q0 i1 i2 i3 VDD VSS sg13g2_dfrbpq_1",
        "Xu1 Q1 i1 Q0 i3 VDD VSS sg13g2_dfrbpq_1",
        "Xu2 i2 A VDD VSS sg13g2_inv_1",
        "Xu3 i3 VDD VSS sg13g2_tiehi",
        "Xu4 i1 CLK VDD VSS sg13g2_buf_4",
        "Xu5 u5_X_open i1 VDD VSS sg13g2_buf_4",
        ".ends small",
    ]


def test_final_netlist_missing_fails(tmp_path):
    done, json_path = final_json(tmp_path, tmp_path / "none.v")
    assert done.returncode != 0 and not json_path.exists()


def test_final_netlist_garbled_fails(tmp_path):
    broken = tmp_path / "broken.v"
    broken.write_text((CASES / "ctrl_final_small.v").read_text()[:700])
    done, json_path = final_json(tmp_path, broken)
    assert done.returncode != 0 and not json_path.exists()


def test_final_netlist_unknown_cell_fails(tmp_path):
    wrong = tmp_path / "wrong.v"
    wrong.write_text((CASES / "ctrl_final_small.v").read_text().replace("sg13g2_inv_1", "sg13g2_nokit_1"))
    done, json_path = final_json(tmp_path, wrong)
    assert done.returncode != 0 and not json_path.exists()


def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "netlist2spice.py"), *arguments],
                          capture_output=True, text=True)


def test_missing_file_fails(tmp_path):
    done = run(str(tmp_path / "none.json"), "--top", "small", "--cells", str(CASES / "cells_small.spice"), "--ports", "A")
    assert done.returncode != 0 and "No such file" in done.stderr and not done.stdout


def test_garbled_file_fails(tmp_path):
    broken = tmp_path / "broken.json"
    broken.write_text((CASES / "ctrl_small.json").read_text()[:200])
    done = run(str(broken), "--top", "small", "--cells", str(CASES / "cells_small.spice"), "--ports", " ".join(ORDER))
    assert done.returncode != 0 and not done.stdout


def test_empty_library_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    done = run(str(CASES / "ctrl_small.json"), "--top", "small", "--cells", str(empty), "--ports", " ".join(ORDER))
    assert done.returncode != 0 and "no .subckt" in done.stderr


def test_leave_out_option(tmp_path):
    filled = tmp_path / "filled.json"
    filled.write_text(json.dumps(with_filler()))
    common = ["--top", "small", "--cells", str(CASES / "cells_small.spice"), "--ports", " ".join(ORDER)]
    kept = run(str(filled), *common)
    left = run(str(filled), *common, "--leave-out", " ".join(LEAVE_OUT))
    assert kept.returncode == 0 and "sg13g2_fill_1" in kept.stdout
    assert left.returncode == 0 and left.stdout.splitlines()[1:] == lines()[1:]
