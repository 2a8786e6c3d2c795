# ---------------------------------------------------------------------------
# test_supply_parts.py   split supplies of the path bench copy
# ---------------------------------------------------------------------------
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import supply_parts  # noqa: E402

TOP = """.include bitcell.spice
.subckt lovtwin VDD VSS CLK VREF DOUT0 far_word=15
Xctrl VDD VSS CLK RA0 read_ctrl
Xdsae sae_d sae_w VDD VSS sg13g2_buf_8
Xbias VDD VSS VREF VBP VBN bias
Xdec VDD VSS RA0 RA0 RA0 RA0 WLEN
+ WL0 row_decoder
Xmux0 VDD VSS BL0 BL1 BL2 BL3 sel0_0 sel1_0 XT0 ST0 XC0 SC0 col_mux
Xwire_sae sae_d sae_0 VSS wire_sae
Xch0 VDD VSS vref_0 vbp_0 vbn_0 XT0 ST0 XC0 SC0 eq_n_0 sae_0 ole_0 DOUT0
+ sense_channel
.ends lovtwin
"""

CHANNEL = """.subckt sense_channel VDD VSS VREF VBP VBN XT ST XC SC EQ_N SAE OLE DOUT
Xclamp_t  VDD VSS VREF VBP VBN XT ST INT clamp
Xclamp_c  VDD VSS VREF VBP VBN XC SC INC clamp
Xpre      VDD VSS INT INC EQ_N OUTP OUTN preamp
Xlatch    VDD VSS OUTP OUTN SAE Q QB sense_latch
Xhold     QH Q OLE VDD VSS sg13g2_dlhq_1
Xdrive    DOUT QH VDD VSS sg13g2_buf_2
.ends sense_channel
"""


def instance(text, name):
    return next(line.split() for line in text.splitlines() if line.split()[:1] == [name])


# Every VDD pin on its part's net, the channel on its four supplies
def test_top_level_known_answer(tmp_path):
    text = supply_parts.top_level(TOP, CHANNEL, tmp_path)
    assert instance(text, "Xctrl")[1] == "vdd_controller"
    assert instance(text, "Xdsae")[3] == "vdd_drivers"
    assert instance(text, "Xdec")[1] == "vdd_decoder"
    assert instance(text, "Xmux0")[1] == "vdd_multiplexers"
    channel = instance(text, "Xch0")
    assert channel[-5:] == ["vdd_clamps", "vdd_preamplifiers", "vdd_latches", "vdd_outputs",
                            "sense_channel_parts"]
    assert instance(text, "Xclamp_c")[1] == "vdd_clamps"
    assert instance(text, "Xhold")[4] == "vdd_outputs"
    assert instance(text, "Xdrive")[3] == "vdd_outputs"
    assert instance(text, "Xwire_sae")[-1] == "wire_sae"
    assert f".include {tmp_path.resolve() / 'bitcell.spice'}" in text
    header = next(line for line in text.splitlines() if line.startswith(".subckt lovtwin_parts"))
    assert header.split()[-1] == "far_word=15"


def test_instance_without_part_fails(tmp_path):
    top = TOP.replace("Xbias VDD", "Xbandgap VDD")
    with pytest.raises(supply_parts.PartsError, match="Xbandgap"):
        supply_parts.top_level(top, CHANNEL, tmp_path)


def test_part_without_instance_fails(tmp_path):
    channel = CHANNEL.replace("Xlatch    VDD VSS OUTP OUTN SAE Q QB sense_latch\n", "")
    with pytest.raises(supply_parts.PartsError, match="latches"):
        supply_parts.top_level(TOP, channel, tmp_path)


# The bench copy: its include, its top instance and a measure for each part
def test_bench_known_answer():
    deck = ("* path\n.include ../spice/lovtwin.spice\n"
            "Xbclk clk   clk_s vddb 0 sg13g2_buf_4\n"
            "Xtop vdd 0 clk d0 valid ready lovtwin\n+ far_word={far_word}\n"
            ".control\nsave v(vdd) i(vdd)\n"
            "  meas tran idd_avg avg i(vdd) from=$&idd_from to=$&idd_to\n.endc\n")
    text = supply_parts.bench(deck, "parts.spice")
    assert ".include parts.spice" in text
    assert "vdd_outputs lovtwin_parts" in text
    assert text.count("meas tran part_avg") == len(supply_parts.PARTS) + 1
    assert "Vp_controller vdd_controller 0 {vdd}" in text
    assert "Xbclk clk   clk_s vdd_clock 0 sg13g2_buf_4" in text


@pytest.mark.parametrize("broken", ["Xtop vdd 0 clk d0 valid ready lovtwin\n",
                                    "Xbclk clk   clk_s vddb 0 sg13g2_buf_4\n",
                                    ".include ../spice/lovtwin.spice\n",
                                    "  meas tran idd_avg avg i(vdd) from=$&idd_from to=$&idd_to\n"])
def test_bench_missing_piece_fails(broken):
    deck = ("* path\n.include ../spice/lovtwin.spice\n"
            "Xbclk clk   clk_s vddb 0 sg13g2_buf_4\n"
            "Xtop vdd 0 clk d0 valid ready lovtwin\n"
            ".control\nsave v(vdd) i(vdd)\n"
            "  meas tran idd_avg avg i(vdd) from=$&idd_from to=$&idd_to\n.endc\n")
    with pytest.raises(supply_parts.PartsError):
        supply_parts.bench(deck.replace(broken, ""), "parts.spice")
