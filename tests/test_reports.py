# ---------------------------------------------------------------------------
# test_reports.py   run-cost sums and crossing-report parsing
# ---------------------------------------------------------------------------
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import crossings  # noqa: E402
import run_cost  # noqa: E402


def write_log(folder, relative, seconds):
    log = folder / relative / "run.log"
    log.parent.mkdir(parents=True)
    text = "Circuit: * run\n"
    if seconds is not None:
        text += f"Total elapsed time (seconds) = {seconds} \nTotal analysis time (seconds) = 1\n"
    log.write_text(text)


# Run cost: a known sum, faults apart from the clean runs
def test_run_cost_known_sum(tmp_path, capsys):
    write_log(tmp_path, "spec/path/tt", 120.0)
    write_log(tmp_path, "spec/path/ss_cold", 240.0)
    write_log(tmp_path, "spec/loop/tt_cell_state_0", 30.0)
    write_log(tmp_path, "faults/clamp_comp_on_source/run/spec/loop/tt_cell_state_0", 60.0)
    runs, missing = run_cost.collect(tmp_path)
    assert missing == []
    assert sorted(runs[("spec", "path")]) == [120.0, 240.0]
    assert runs[("spec", "loop")] == [30.0]
    assert runs[("fault clamp_comp_on_source", "loop")] == [60.0]
    assert run_cost.main([str(tmp_path)]) == 0
    last = capsys.readouterr().out.strip().splitlines()[-1]
    assert last.split()[-1] == "7.5"


def test_run_cost_missing_time_fails(tmp_path):
    write_log(tmp_path, "spec/path/tt", 120.0)
    write_log(tmp_path, "spec/path/ss_cold", None)
    assert run_cost.main([str(tmp_path)]) == 1


def test_run_cost_missing_folder_fails(tmp_path):
    assert run_cost.main([str(tmp_path / "absent")]) == 1


# Run cost in reference path runs: 7.5 minutes against a 2.5-minute reference
def test_run_cost_reference_count(tmp_path, capsys):
    write_log(tmp_path, "run/spec/path/tt", 120.0)
    write_log(tmp_path, "run/spec/loop/tt_cell_state_0", 330.0)
    write_log(tmp_path, "reference", 150.0)
    assert run_cost.main([str(tmp_path / "run"), "--reference", str(tmp_path / "reference/run.log")]) == 0
    lines = capsys.readouterr().out.strip().splitlines()
    assert lines[-1].split()[-1] == "3.00"
    assert lines[-1].split()[-2] == "7.5"


def test_run_cost_reference_without_time_fails(tmp_path):
    write_log(tmp_path, "run/spec/path/tt", 120.0)
    write_log(tmp_path, "reference", None)
    assert run_cost.main([str(tmp_path / "run"), "--reference", str(tmp_path / "reference/run.log")]) == 1
    assert run_cost.main([str(tmp_path / "run"), "--reference", str(tmp_path / "absent.log")]) == 1


# Crossings: the sign-off command's summary and row lines
def test_crossings_parse_known_lines():
    text = "\n".join([
        "loop ss_hot cell_state=1: pm_deg=61.2..70.4, settle_ns=3.1",
        "loop ss_hot cell_state=0: pm_deg=66.0..72.5, settle_ns=0",
        "decision ff_hot_lv: decision_ns=0.25..0.33",
        "decision tt: decision_ns=0.3",
        "row clamp_phase_margin, met on the schematic: 61.2 deg (at least 55) at ss_hot cell_state=1",
        "Not a sign-off.",
    ])
    results, rows = crossings.parse(text, "ss_hot")
    assert [(bench, case) for bench, case, _ in results] == [("loop", "cell_state=1"), ("loop", "cell_state=0")]
    assert results[0][2]["pm_deg"] == "61.2..70.4"
    assert rows == [("clamp_phase_margin", "met on the schematic",
                     "61.2 deg (at least 55) at ss_hot cell_state=1")]


def test_crossings_parse_garbled_gives_nothing():
    results, rows = crossings.parse("loop ss_hot pm_deg 61\nrow clamp_phase_margin\n", "ss_hot")
    assert results == [] and rows == []
