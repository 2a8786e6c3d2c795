# ---------------------------------------------------------------------------
# test_gen_array.py   array generator, cell states and arguments
# ---------------------------------------------------------------------------
import math
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import gen_array  # noqa: E402

CELL_LINE = re.compile(r"^(Xr\d+c\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+VSS\s+bitcell\s+state=\{(.*)\}\s+\$")

# Known answer for far_word 10 (1010) and background 5 (0101)
FAR_WORD = 10
BACKGROUND = 5
KNOWN = {
    "Xr15c14": ("bl14_15", 1),   # word 31 bit 3 T
    "Xr15c15": ("bl15_15", 0),   # word 31 bit 3 C
    "Xr15c2":  ("bl2_15", 0),    # word 31 bit 0 T
    "Xr15c3":  ("bl3_15", 1),    # word 31 bit 0 C
    "Xr15c12": ("bl12_15", 0),   # word 30 bit 3 T
    "Xr0c0":   ("bl0_0", 1),     # word 0 bit 0 T
    "Xr0c1":   ("bl1_0", 0),     # word 0 bit 0 C
    "Xr7c6":   ("bl6_7", 0),     # word 15 bit 1 T
    "Xr7c7":   ("bl7_7", 1),     # word 15 bit 1 C
}


def cell_states(text, far_word, background):
    """Evaluate every cell's state expression as ngspice would."""
    states = {}
    for line in text.splitlines():
        match = CELL_LINE.match(line)
        if match:
            name, bit_line, _, _, expression = match.groups()
            value = eval(expression, {"__builtins__": {}},
                         {"floor": math.floor, "far_word": far_word, "background": background})
            states[name] = (bit_line, value)
    return states


def wrong_cells(text):
    states = cell_states(text, FAR_WORD, BACKGROUND)
    return sorted(name for name, answer in KNOWN.items() if states.get(name) != answer)


def test_known_cells():
    assert wrong_cells(gen_array.netlist()) == []


def test_every_cell_matches_reference():
    for far_word, background in [(15, 0), (0, 15), (FAR_WORD, BACKGROUND), (BACKGROUND, FAR_WORD)]:
        states = cell_states(gen_array.netlist(), far_word, background)
        assert len(states) == 256
        for row in range(16):
            for column in range(16):
                expected = gen_array.cell_state(row, column, far_word, background)
                assert states[f"Xr{row}c{column}"] == (f"bl{column}_{row}", expected)


def test_swapped_polarity_is_caught(monkeypatch):
    role = gen_array.cell_role

    def swapped(row, column):
        word, bit, is_true = role(row, column)
        return word, bit, not is_true

    monkeypatch.setattr(gen_array, "cell_role", swapped)
    assert wrong_cells(gen_array.netlist()) == sorted(KNOWN)


def test_ports_and_committed_copy():
    text = gen_array.netlist()
    header = re.search(r"^\.subckt array (.*?)far_word=15 background=0", text,
                       re.MULTILINE | re.DOTALL).group(1)
    ports = header.replace("+", " ").split()
    assert ports == [f"BL{i}" for i in range(16)] + [f"WL{i}" for i in range(16)] + ["VSS"]
    assert (ROOT / "spice" / "array.spice").read_text() == text


def test_columns_in_pairs():
    assert gen_array.cell_columns(31, 3) == (14, 15)
    assert gen_array.cell_columns(0, 0) == (0, 1)
    assert gen_array.cell_role(15, 14) == (31, 3, True)


@pytest.mark.parametrize("argv", [["--columns", "6"], ["--rows", "0"], ["--r-segment", "-2"],
                                  ["--rows", "many"]])
def test_bad_argument_fails(argv, capsys):
    with pytest.raises(SystemExit) as stop:
        gen_array.main(argv)
    assert stop.value.code == 2
    assert capsys.readouterr().out == ""


# Channel slice for the channel-level read bench
def test_channel_cells_match_array():
    for channel in range(4):
        text = gen_array.channel_netlist(channel)
        for far_word, background in [(15, 0), (0, 15), (FAR_WORD, BACKGROUND), (BACKGROUND, FAR_WORD)]:
            whole = cell_states(gen_array.netlist(), far_word, background)
            part = cell_states(text, far_word, background)
            assert len(part) == 64
            assert part == {name: whole[name] for name in part}
            assert {int(name.split("c")[1]) for name in part} == set(range(4 * channel, 4 * channel + 4))


def test_channel_word_lines_full_length():
    text = gen_array.channel_netlist(0)
    for row in range(16):
        segments = re.findall(rf"^Rwl{row}_(\d+)\s", text, re.MULTILINE)
        assert sorted(int(s) for s in segments) == list(range(16))
    loads = re.findall(r"^XMg(\d+)\s+VSS\s+wl(\d+)_(\d+)\s+VSS\s+VSS\s+sg13_lv_nmos w=18u l=0.13u ng=12 ",
                       text, re.MULTILINE)
    assert [(int(a), int(b), int(c)) for a, b, c in loads] == [(row, row, 15) for row in range(16)]
    far_load = re.search(r"^XMg0\s+VSS\s+(\S+)", gen_array.channel_netlist(3), re.MULTILINE)
    assert far_load.group(1) == "wl0_11"


def test_channel_ports_and_committed_copy():
    text = gen_array.channel_netlist(0)
    header = re.search(r"^\.subckt array_channel0 (.*?)far_word=15 background=0", text,
                       re.MULTILINE | re.DOTALL).group(1)
    ports = header.replace("+", " ").split()
    assert ports == [f"BL{i}" for i in range(4)] + [f"WL{i}" for i in range(16)] + ["VSS"]
    assert (ROOT / "spice" / "array_channel0.spice").read_text() == text


WIDE_CELL = """.subckt bitcell BL WL SL VSS state=1
Ncell BL MID rram_cell state={state}
XMacc MID WL SL VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=1.5p as=0.51p pd=5u ps=3.68u
.ends bitcell
"""


def test_access_device_known_answer():
    sizes = gen_array.access_device(WIDE_CELL)
    assert sizes == pytest.approx({"w": 1.5, "l": 0.13, "ad": 1.5, "as": 0.51, "pd": 5.0, "ps": 3.68})


def test_access_load_follows_bitcell():
    wide = gen_array.channel_netlist(0, bitcell=WIDE_CELL)
    assert re.search(r"^XMg15\s+VSS\s+wl15_15\s+VSS\s+VSS\s+sg13_lv_nmos w=18u l=0.13u ng=12 "
                     r"ad=18p as=6.12p pd=60u ps=44.16u$", wide, re.MULTILINE)
    committed = gen_array.access_device((ROOT / "spice" / "bitcell.spice").read_text())
    line = re.search(r"^XMg0 .*$", gen_array.channel_netlist(0), re.MULTILINE).group(0)
    assert f"w={12 * committed['w']:.6g}u " in line


@pytest.mark.parametrize("text", [WIDE_CELL.replace("XMacc", "XMother"),
                                  WIDE_CELL.replace(" pd=5u", ""),
                                  WIDE_CELL.replace("w=1.5u", "w=1.5")])
def test_access_device_garbled_fails(text):
    with pytest.raises(ValueError):
        gen_array.access_device(text)


@pytest.mark.parametrize("argv", [["--channel", "4"], ["--channel", "-1"], ["--channel", "x"]])
def test_bad_channel_fails(argv, capsys):
    with pytest.raises(SystemExit) as stop:
        gen_array.main(argv)
    assert stop.value.code == 2
    assert capsys.readouterr().out == ""
