# ---------------------------------------------------------------------------
# test_netlist2spice.py   controller netlist conversion
# ---------------------------------------------------------------------------
import copy
import json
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


def lines(design=DESIGN, order=ORDER):
    return converter.convert(design, "small", LIBRARY, order).splitlines()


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
