import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
SCRIPT = ROOT / "flow" / "metrics.py"


def reports(folder, slow="timing_slow.rpt", fast="timing_fast.rpt", drc="route_drc.rpt"):
    for case, name in ((slow, "timing_slow.rpt"), (fast, "timing_fast.rpt"), (drc, "5_route_drc.rpt")):
        if case is not None:
            shutil.copy(CASES / case, folder / name)
    return folder


def run(folder):
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return result.returncode, figures, result.stdout


def set_slacks(path, setup, hold):
    text = path.read_text()
    text = re.sub(r"(?m)^worst slack max .*$", f"worst slack max {setup}", text)
    text = re.sub(r"(?m)^worst slack min .*$", f"worst slack min {hold}", text)
    path.write_text(text)


def fails(folder):
    code, figures, stdout = run(folder)
    assert code != 0
    assert stdout == ""


def test_known_answer(tmp_path):
    code, figures, _ = run(reports(tmp_path))
    assert code == 0
    assert figures == {"setup_slack_ns": "4.4122", "hold_slack_ns": "0.1165", "violations": "2"}


def test_picoseconds_are_converted(tmp_path):
    code, figures, _ = run(reports(tmp_path, fast="timing_fast_ps.rpt"))
    assert code == 0
    assert float(figures["hold_slack_ns"]) == pytest.approx(0.1165)
    assert float(figures["setup_slack_ns"]) == pytest.approx(4.4122)


def test_negative_slack_and_unrouted_nets(tmp_path):
    code, figures, _ = run(reports(tmp_path, slow="timing_slow_missed.rpt"))
    assert code == 0
    assert float(figures["hold_slack_ns"]) == pytest.approx(-0.0213)
    assert int(figures["violations"]) == 2 + 2


def test_clean_route(tmp_path):
    code, figures, _ = run(reports(tmp_path, drc="route_drc_clean.rpt"))
    assert code == 0
    assert figures["violations"] == "0"


@pytest.mark.parametrize("worse", ["slow", "fast"])
def test_worst_corner_in_both_orders(tmp_path, worse):
    folder = reports(tmp_path)
    better = "fast" if worse == "slow" else "slow"
    set_slacks(folder / f"timing_{worse}.rpt", 3.25, 0.07)
    set_slacks(folder / f"timing_{better}.rpt", 5.5, 0.9)
    code, figures, _ = run(folder)
    assert code == 0
    assert float(figures["setup_slack_ns"]) == pytest.approx(3.25)
    assert float(figures["hold_slack_ns"]) == pytest.approx(0.07)


@pytest.mark.parametrize("missing", ["slow", "fast", "drc"])
def test_missing_report_fails(tmp_path, missing):
    fails(reports(tmp_path, **{missing: None}))


def test_report_of_the_wrong_corner_fails(tmp_path):
    fails(reports(tmp_path, fast="timing_slow.rpt"))


def test_unclean_check_setup_fails(tmp_path):
    fails(reports(tmp_path, slow="timing_slow_unconstrained.rpt"))


@pytest.mark.parametrize("report, old, new", [
    ("timing_slow.rpt", "worst slack max 4.4122", "worst slack max 4.4l22"),
    ("timing_slow.rpt", "worst slack min 0.3819", "worst slack min INF"),
    ("timing_slow.rpt", "worst slack min 0.3819", ""),
    ("timing_slow.rpt", "worst slack min 0.3819", "worst slack min 0.3819\nworst slack min 0.2"),
    ("timing_slow.rpt", " time 1ns", " time 1s"),
    ("timing_slow.rpt", "corner slow", ""),
    ("timing_slow.rpt", "check_setup begin", ""),
    ("timing_slow.rpt", "unrouted nets 0", "unrouted nets -1"),
    ("5_route_drc.rpt", "violation type: Short", "violation Short"),
    ("5_route_drc.rpt", "bbox = (37.4200, 47.3600)", "bbox = (37.42OO, 47.3600)"),
    ("5_route_drc.rpt", "\tbbox = (36.5000, 30.7000) - (36.6400, 30.8850) on Layer met2\n", ""),
])
def test_garbled_report_fails(tmp_path, report, old, new):
    folder = reports(tmp_path)
    path = folder / report
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    fails(folder)


def test_no_folder_fails(tmp_path):
    fails(tmp_path / "absent")
