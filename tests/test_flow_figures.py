# ---------------------------------------------------------------------------
# test_flow_figures.py   figures of the flow bench from its reports
# ---------------------------------------------------------------------------
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import flow_figures  # noqa: E402


def corner_files(folder):
    for corner in ("slow", "fast"):
        for suffix in ("figures", "check_setup"):
            shutil.copy(CASES / f"flow_{corner}.{suffix}", folder / f"{corner}.{suffix}")
    shutil.copy(CASES / "flow_drc.rpt", folder / "drc.rpt")
    return folder


def run(folder, capsys, order=("slow", "fast")):
    argv = [word for corner in order for word in ("--corner", f"{corner}={folder / corner}")]
    code = flow_figures.main(argv + ["--drc", str(folder / "drc.rpt")])
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        printed[name] = float(value)
    return code, printed


# Known answers: setup worst at slow, hold worst at fast
def test_known_figures(tmp_path, capsys):
    code, printed = run(corner_files(tmp_path), capsys)
    assert code == 0
    assert printed["setup_slack_ns"] == pytest.approx(0.034)
    assert printed["hold_slack_ns"] == pytest.approx(0.12)
    assert printed["setup_slack_fast_ns"] == pytest.approx(0.52)
    assert printed["drc_violations"] == 2
    assert printed["antenna_violations"] == 1
    assert printed["electrical_violations"] == 3
    assert printed["violations"] == 6
    assert printed["area_um2"] == pytest.approx(9232.3)
    assert printed["cell_area_um2"] == pytest.approx(1324.5)


def test_corner_order_does_not_matter(tmp_path, capsys):
    folder = corner_files(tmp_path)
    _, forward = run(folder, capsys)
    _, backward = run(folder, capsys, order=("fast", "slow"))
    for name in ("setup_slack_ns", "hold_slack_ns", "violations"):
        assert forward[name] == backward[name]


# A negative slack is the worst, whichever corner holds it
@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_negative_slack_wins(tmp_path, capsys, corner):
    folder = corner_files(tmp_path)
    path = folder / f"{corner}.figures"
    path.write_text(path.read_text().replace("hold_slack_ns    0.", "hold_slack_ns    -0."))
    _, printed = run(folder, capsys)
    assert printed["hold_slack_ns"] == pytest.approx({"slow": -0.39, "fast": -0.12}[corner])


def test_clean_route_has_empty_report(tmp_path, capsys):
    folder = corner_files(tmp_path)
    (folder / "drc.rpt").write_text("")
    _, printed = run(folder, capsys)
    assert printed["drc_violations"] == 0
    assert printed["violations"] == 4


# Missing or garbled input fails and prints no figure
@pytest.mark.parametrize("damage", [
    lambda folder: (folder / "fast.figures").unlink(),
    lambda folder: (folder / "slow.check_setup").unlink(),
    lambda folder: (folder / "drc.rpt").unlink(),
    lambda folder: (folder / "slow.figures").write_text("setup_slack_ns 0.1\n"),
    lambda folder: (folder / "fast.figures").write_text(
        (folder / "fast.figures").read_text().replace("0.52", "0.52ns")),
    lambda folder: (folder / "slow.figures").write_text(
        (folder / "slow.figures").read_text().replace("0.034", "1e+30")),
    lambda folder: (folder / "fast.check_setup").write_text("Warning: There are 2 unconstrained endpoints.\n"),
    lambda folder: (folder / "drc.rpt").write_text("Number of violations = 0\n"),
], ids=["no corner", "no check", "no drc", "lacks figures", "garbled", "unconstrained", "check_setup", "not drc"])
def test_bad_input_fails(tmp_path, capsys, damage):
    folder = corner_files(tmp_path)
    damage(folder)
    code, printed = run(folder, capsys)
    assert code == 1
    assert printed == {}
