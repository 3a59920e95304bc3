"""Sequencer flow figures"""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
FIXTURES = ROOT / "tests" / "fixtures" / "flow"
SCRIPT = ROOT / "scripts" / "flow_figures.py"
FLOW = ROOT / "scripts" / "flow_sequencer.sh"
FOLDER = Path("sky130hd") / "sequencer" / "base"

# where the flow writes each report, and the case that stands in for it
PLACES = {
    "route": Path("logs") / FOLDER / "5_2_route.json",
    "final": Path("logs") / FOLDER / "6_report.json",
    "slack": Path("reports") / FOLDER / "6_corner_slack.rpt",
    "drc": Path("reports") / FOLDER / "6_drc.lyrdb",
}
BASE = {"route": "route.json", "final": "final.json", "slack": "corner_slack.rpt", "drc": "drc.lyrdb"}


def lay_out(work, **cases):
    """A work folder as the flow leaves it, with some reports replaced or left out."""
    for key, place in PLACES.items():
        case = cases.get(key, BASE[key])
        if case is None:
            continue
        (work / place).parent.mkdir(parents=True, exist_ok=True)
        folder = FIXTURES if (FIXTURES / case).exists() else CASES
        shutil.copy(folder / case, work / place)
    return work


def run(work):
    print(f"flow figures: {work.name}", flush=True)
    return subprocess.run([sys.executable, str(SCRIPT), str(work)], capture_output=True, text=True)


def figures(output):
    return {name.strip(): float(value) for name, value in
            (line.split(" = ") for line in output.splitlines() if " = " in line)}


def test_run_reports(tmp_path):
    result = run(lay_out(tmp_path))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["violations"] == 0
    assert values["setup_slack_ns"] == pytest.approx(-0.4085, abs=1e-4)
    assert values["hold_slack_ns"] == pytest.approx(0.2081, abs=1e-4)
    assert values["setup_slack_fast_ns"] == pytest.approx(0.8252, abs=1e-4)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.6659, abs=1e-4)


def test_every_violation_counts(tmp_path):
    work = lay_out(tmp_path, route="route_violations.json", final="final_violations.json",
                   drc="drc_two_markers.lyrdb")
    result = run(work)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["route_drc"] == 3
    assert values["antenna"] == 1
    assert values["klayout_drc"] == 2
    assert values["electrical"] == 3
    assert values["violations"] == 9


@pytest.mark.parametrize("slack, final, setup, hold", [
    ("corner_slack.rpt", "final.json", -0.4085, 0.2081),
    ("corner_slack_swapped.rpt", "final_swapped.json", -0.1500, 0.0500),
])
def test_worst_corner_in_both_orders(tmp_path, slack, final, setup, hold):
    result = run(lay_out(tmp_path, slack=slack, final=final))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["setup_slack_ns"] == pytest.approx(setup, abs=1e-4)
    assert values["hold_slack_ns"] == pytest.approx(hold, abs=1e-4)


@pytest.mark.parametrize("missing", sorted(PLACES))
def test_missing_report_fails(tmp_path, missing):
    result = run(lay_out(tmp_path, **{missing: None}))
    assert result.returncode != 0
    assert "missing report" in result.stderr
    assert " = " not in result.stdout


@pytest.mark.parametrize("key, case, message", [
    ("slack", "corner_slack_garbled.rpt", "unparsed line"),
    ("slack", "corner_slack_no_paths.rpt", "unparsed line"),
    ("slack", "corner_slack_no_fast.rpt", "no setup slack at the fast corner"),
    ("slack", "corner_slack_extra_corner.rpt", "unexpected corner typical"),
    ("final", "final_disagrees.json", "differs from the final report"),
    ("final", "final_errors.json", "the final step logged errors"),
    ("final", "final_garbled.json", "unreadable metrics"),
    ("final", "final_missing_metric.json", "no metric finish__timing__hold__ws"),
    ("final", "final_not_number.json", "not a number"),
    ("drc", "drc_garbled.lyrdb", "unreadable report database"),
    ("drc", "drc_wrong_top.lyrdb", "top cell is 'gcd'"),
])
def test_bad_report_fails(tmp_path, key, case, message):
    result = run(lay_out(tmp_path, **{key: case}))
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout


def test_failed_flow_prints_no_figure(tmp_path):
    print("flow: a run against a missing flow folder", flush=True)
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "noflow"), FLOW_WORK=str(tmp_path / "work"))
    result = subprocess.run(["bash", str(FLOW)], capture_output=True, text=True, env=environment, cwd=ROOT)
    assert result.returncode != 0
    assert "flow: failed" in result.stderr
    assert " = " not in result.stdout
