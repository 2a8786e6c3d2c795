# ---------------------------------------------------------------------------
# test_model.py   margin sweep, model inputs and the model bench's fit
# ---------------------------------------------------------------------------
import math
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402

PARAMS = CASES / "model.params"
WHERE = re.compile(r"worst margin at word (\d+) bit (\d+) read as (\d), background ([01]{4}), "
                   r"drift time (\S+) s")


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    """The model and its bench, compiled in Icarus."""
    binary = tmp_path_factory.mktemp("model") / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *model_bench.SOURCES], cwd=ROOT, check=True)
    return binary


def run_model(binary, *plusargs):
    done = subprocess.run(["vvp", "-n", str(binary), *plusargs], cwd=ROOT, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def sweep(binary, cells, params=PARAMS):
    code, text = run_model(binary, "+sweep_only", f"+params={params}", f"+cells={cells}")
    assert code == 0, text
    margin = float(re.search(r"(?m)^margin_ua = (\S+)$", text)[1])
    word, bit, data, background, time_s = WHERE.search(text).groups()
    return margin, int(word), int(bit), int(data), background, float(time_s)


# ----- Margin sweep ----------------------------------------------------------
# Hand values from tests/cases/model.params
VCLAMP = 0.2
R_ACCESS = 1000.0
R_WIRE = 2.0
SETTLED = 1 - math.exp(-3.0)
OFFSET_UA = 0.5
ALLOWANCE_UA = 4.0


def pair_margin_ua(row, low_ohm, high_ohm):
    """Margin of a pair read as 1, the side that the positive offset hurts, at 1 s."""
    wire = 2 * (row + 1) * R_WIRE
    difference = VCLAMP / (low_ohm + R_ACCESS + wire) - VCLAMP / (high_ohm + R_ACCESS + wire)
    return SETTLED * difference * 1e6 - OFFSET_UA - ALLOWANCE_UA


def test_known_pair_margin(model):
    # Word 9 bit 2 at 30 kOhm and 300 kOhm in row 4 is the weakest pair
    margin, word, bit, data, _, time_s = sweep(model, CASES / "model_weak_pair.cells")
    assert margin == pytest.approx(pair_margin_ua(4, 30e3, 300e3), abs=1e-3)
    assert margin == pytest.approx(0.9951, abs=1e-3)
    assert (word, bit, data, time_s) == (9, 2, 1, 1.0)


def test_unequal_worst_pairs_in_both_orders(model):
    # The 35 kOhm pair is the weaker one, after or before the 30 kOhm one
    margin_a, word_a, bit_a, data_a, _, _ = sweep(model, CASES / "model_two_weak_a.cells")
    margin_b, word_b, bit_b, data_b, _, _ = sweep(model, CASES / "model_two_weak_b.cells")
    assert (word_a, bit_a, data_a) == (20, 3, 1)
    assert margin_a == pytest.approx(pair_margin_ua(10, 35e3, 300e3), abs=1e-3)
    assert (word_b, bit_b, data_b) == (3, 1, 1)
    assert margin_b == pytest.approx(pair_margin_ua(1, 35e3, 300e3), abs=1e-3)


def test_leakage_background_and_drift(model, tmp_path):
    # With access devices of 1 MOhm off, the fifteen other pairs on the weak
    # pair's lines leak. Read as 1, the worst background puts their high
    # cells on T, and drift lowers that leakage until ten years.
    params = tmp_path / "leaky.params"
    params.write_text(PARAMS.read_text().replace("r_off_ohm           1e15", "r_off_ohm           1e6"))
    margin, word, bit, data, background, time_s = sweep(model, CASES / "model_weak_pair.cells", params)

    ten_years = 3.15576e8
    drift = ten_years ** 0.1
    wire = 2 * 5 * R_WIRE
    selected = VCLAMP / (30e3 + R_ACCESS + wire) - VCLAMP / (300e3 * drift + R_ACCESS + wire)
    leakage = 15 * (VCLAMP / (1e6 * drift + 1e6) - VCLAMP / (10e3 + 1e6))
    expected = (SETTLED * selected + leakage) * 1e6 - OFFSET_UA - ALLOWANCE_UA
    assert margin == pytest.approx(expected, abs=1e-3)
    assert (word, bit, data, background) == (9, 2, 1, "0000")
    assert time_s == pytest.approx(ten_years, rel=1e-2)


def test_missing_resistance_fails(model):
    code, text = run_model(model, "+sweep_only", f"+params={PARAMS}",
                           f"+cells={CASES / 'model_missing_cell.cells'}")
    assert code != 0
    assert "row 6, column 15 is missing" in text
    assert "margin_ua" not in text


def test_garbled_resistance_fails(model):
    code, text = run_model(model, "+sweep_only", f"+params={PARAMS}",
                           f"+cells={CASES / 'model_garbled_cell.cells'}")
    assert code != 0
    assert "row 3, column 5 is no resistance: '1meg'" in text


def test_cells_never_set_fail(model):
    code, text = run_model(model, "+sweep_only", f"+params={PARAMS}")
    assert code != 0
    assert "row 0, column 0 was never set" in text


def test_missing_parameter_fails(model, tmp_path):
    params = tmp_path / "short.params"
    params.write_text(re.sub(r"(?m)^latch_tau_s.*\n", "", PARAMS.read_text()))
    code, text = run_model(model, "+sweep_only", f"+params={params}",
                           f"+cells={CASES / 'model_weak_pair.cells'}")
    assert code != 0
    assert "parameter latch_tau_s is missing" in text


def test_garbled_parameter_fails(model, tmp_path):
    params = tmp_path / "garbled.params"
    params.write_text(PARAMS.read_text().replace("r_access_ohm        1000", "r_access_ohm        1k"))
    code, text = run_model(model, "+sweep_only", f"+params={params}",
                           f"+cells={CASES / 'model_weak_pair.cells'}")
    assert code != 0
    assert "parameter r_access_ohm is garbled" in text


# ----- Reads -----------------------------------------------------------------
def test_reads_and_access_time(model):
    # E1 falling at 3 ns, SAE 0.5 ns, a full-swing decision (0.3 ns falling,
    # the slower Q edge) and DOUT 0.25 ns falling; rising is 3.5 + 0.2 + 0.3
    code, text = run_model(model, f"+params={PARAMS}", "+r_low=1e4", "+r_high=1e6")
    assert code == 0, text
    assert re.search(r"(?m)^words_ok = 64$", text)
    assert float(re.search(r"(?m)^access_ns = (\S+)$", text)[1]) == pytest.approx(4.05, abs=1e-3)


def test_reads_fail_under_a_large_offset(model, tmp_path):
    # An offset beyond every cell current reads every word as 0, so DOUT never
    # moves and the bench has no access time to give
    params = tmp_path / "offset.params"
    params.write_text(PARAMS.read_text().replace("channel_offset_a    0.5e-6", "channel_offset_a    50e-6"))
    code, text = run_model(model, f"+params={params}", "+r_low=1e4", "+r_high=1e6")
    assert code != 0
    assert re.search(r"(?m)^words_ok = 32$", text)
    assert "no DOUT edge to time" in text


# ----- Model bench -----------------------------------------------------------
def decision_times(t_rise, t_fall, tau, offset, small, swing):
    """Decision times of the latch law, for +small, -small, +swing and -swing."""
    return (t_rise + tau * math.log(swing / (small - offset)),
            t_fall + tau * math.log(swing / (small + offset)),
            t_rise, t_fall)


@pytest.mark.parametrize("offset", [1.5e-3, -1.5e-3, 0.0])
def test_fit_decision_known_answer(offset):
    times = decision_times(220e-12, 300e-12, 28e-12, offset, 5e-3, 0.35)
    t_rise, t_fall, tau, fitted = model_bench.fit_decision(5e-3, 0.35, *times)
    assert t_rise == pytest.approx(220e-12)
    assert t_fall == pytest.approx(300e-12)
    assert tau == pytest.approx(28e-12, rel=1e-6)
    assert fitted == pytest.approx(offset, abs=1e-9)


def test_fit_decision_unequal_edges_both_orders():
    # A slow rising or a slow falling edge is not taken for an offset
    rise_slow = model_bench.fit_decision(5e-3, 0.35, *decision_times(300e-12, 220e-12, 28e-12, 0.0, 5e-3, 0.35))
    fall_slow = model_bench.fit_decision(5e-3, 0.35, *decision_times(220e-12, 300e-12, 28e-12, 0.0, 5e-3, 0.35))
    assert rise_slow[0] == pytest.approx(300e-12) and rise_slow[1] == pytest.approx(220e-12)
    assert fall_slow[0] == pytest.approx(220e-12) and fall_slow[1] == pytest.approx(300e-12)
    assert rise_slow[3] == pytest.approx(0.0, abs=1e-9) and fall_slow[3] == pytest.approx(0.0, abs=1e-9)


def test_fit_decision_without_regeneration_fails():
    with pytest.raises(model_bench.BenchError, match="no regeneration"):
        model_bench.fit_decision(5e-3, 0.35, 200e-12, 300e-12, 220e-12, 300e-12)
    with pytest.raises(model_bench.BenchError, match="positive"):
        model_bench.fit_decision(5e-3, 0.35, float("nan"), 300e-12, 220e-12, 300e-12)


@pytest.mark.parametrize("rise_extra, fall_extra", [(10e-12, 2e-9), (2e-9, 10e-12)])
def test_fit_decision_offset_at_the_small_input_fails(rise_extra, fall_extra):
    # One sign of the small input decides at once and the other barely, as
    # in a latch with an offset near 5 mV: the fit has no tau to give
    with pytest.raises(model_bench.BenchError, match="reaches the small input"):
        model_bench.fit_decision(5e-3, 0.35, 220e-12 + rise_extra, 300e-12 + fall_extra, 220e-12, 300e-12)


def test_read_values_last_one_and_failures():
    text = "gain = 1\nnoise line\ngain = 2.5e3\noffset_a = -1E-07\n"
    assert model_bench.read_values(text, ("gain", "offset_a"), "deck") == {"gain": 2.5e3, "offset_a": -1e-7}
    with pytest.raises(model_bench.BenchError, match="printed no swing"):
        model_bench.read_values(text, ("swing",), "deck")
    with pytest.raises(model_bench.BenchError, match="no number"):
        model_bench.read_values("gain = \n", ("gain",), "deck")
    with pytest.raises(model_bench.BenchError, match="gain = nan"):
        model_bench.read_values("gain = nan\n", ("gain",), "deck")


def test_cell_resistances_and_numbers():
    assert model_bench.cell_resistances(".model rram_cell rram r_low=10k r_high=1meg\n") == (1e4, 1e6)
    assert model_bench.cell_resistances((ROOT / "spice" / "bitcell.spice").read_text()) == (1e4, 1e6)
    assert model_bench.spice_number("2.5u") == pytest.approx(2.5e-6)
    with pytest.raises(model_bench.BenchError):
        model_bench.cell_resistances(".model rram_cell rram r_low=10k\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.spice_number("ten")


def test_offset_limit():
    assert model_bench.offset_limit_a((ROOT / "signoff" / "lovtwin.limits.toml").read_text()) == pytest.approx(4e-6)
    with pytest.raises(model_bench.BenchError):
        model_bench.offset_limit_a('[[spec]]\nname = "offset"\nunit = "mV"\nmax = 4\n')


def test_ngspice_errors_and_notes():
    errors = ["Error: measure  sae_at  when(WHEN) : out of interval",
              " meas tran sae_at when v(sae_d)=0.54 rise=1 td=4n failed!",
              "doAnalyses: TRAN:  Timestep too small; time = 4e-08",
              "tran simulation(s) aborted"]
    notes = ["Note: Starting dynamic gmin stepping", "Warning: redefinition of .subckt sg13g2_buf_1, ignored",
             "sae_at              =  3.030144e-09"]
    assert all(model_bench.NGSPICE_ERROR.search(line) for line in errors)
    assert not any(model_bench.NGSPICE_ERROR.search(line) for line in notes)
