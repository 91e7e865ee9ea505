"""Tests of scripts/flow_figures.py and scripts/flow.sh"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "flow_figures.py"
FLOW = ROOT / "scripts" / "flow.sh"
CASES = ROOT / "tests" / "cases" / "flow"

# clean: excerpts of a clean run, slow corner first; its worst setup is at slow and its worst hold
# at fast. swapped: the same sections with the fast corner first. violations: made-up reports with
# 3 routing DRC entries, 2 antenna nets, 1 max slew and 4 max fanout violators, a violated setup
# path at fast and the worst hold at slow.
EXPECTED = {
    "clean": {"violations": 0, "setup_slack_ns": 78.8545, "hold_slack_ns": 0.1488},
    "swapped": {"violations": 0, "setup_slack_ns": 78.8545, "hold_slack_ns": 0.1488},
    "violations": {"violations": 10, "setup_slack_ns": -0.25, "hold_slack_ns": 0.0312},
}

FILES = ["reports/5_route_drc.rpt", "reports/6_finish.rpt", "reports/6_corner_slack.rpt",
         "logs/5_2_route.json", "logs/6_report.json"]


def run(case):
    """Run the script on a case folder; return (exit code, {figure: value}, stderr)."""
    print(f"flow_figures.py {case}")
    proc = subprocess.run([sys.executable, str(SCRIPT), str(case / "reports"), str(case / "logs")],
                          capture_output=True, text=True)
    figures = {}
    for line in proc.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return proc.returncode, figures, proc.stderr


def copied(tmp_path, case="clean"):
    """A copy of a case folder, for a test to damage."""
    target = tmp_path / case
    shutil.copytree(CASES / case, target)
    return target


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} not in {path}"
    path.write_text(text.replace(old, new, 1))


# known answers
@pytest.mark.parametrize("case", sorted(EXPECTED))
def test_known(case):
    code, figures, err = run(CASES / case)
    assert code == 0, err
    assert figures == pytest.approx(EXPECTED[case], abs=1e-6)


def test_corner_parts_reported():
    code, _, err = run(CASES / "violations")
    assert code == 0, err
    assert "routing DRC 3, antenna nets 2, max slew 1, max cap 0, max fanout 4" in err
    assert "slow: setup slack 1.7500 ns, hold slack 0.0312 ns" in err
    assert "fast: setup slack -0.2500 ns, hold slack 0.0625 ns" in err


# missing reports
@pytest.mark.parametrize("name", FILES)
def test_missing_report(tmp_path, name):
    case = copied(tmp_path)
    (case / name).unlink()
    code, figures, err = run(case)
    assert code != 0
    assert figures == {}
    assert "no such file" in err


# garbled reports
GARBLED = {
    "slack_number": ("reports/6_corner_slack.rpt", "1.7500   slack (MET)", "1.75x0   slack (MET)"),
    "slack_sign": ("reports/6_corner_slack.rpt", "0.0625   slack (MET)", "-0.0625   slack (MET)"),
    "slack_word": ("reports/6_corner_slack.rpt", "0.0312   slack (MET)", "0.0312   slack (met)"),
    "corner_mixed": ("reports/6_corner_slack.rpt", "Corner: fast", "Corner: slow"),
    "corner_unknown": ("reports/6_corner_slack.rpt", "==== corner fast hold", "==== corner typ hold"),
    "corner_twice": ("reports/6_corner_slack.rpt", "==== corner fast hold", "==== corner fast setup"),
    "corner_missing": ("reports/6_corner_slack.rpt", "==== corner fast hold\n", ""),
    "drc_line": ("reports/5_route_drc.rpt", "\tbbox = (44.6750", "\tbbax = (44.6750"),
    "drc_listed": ("reports/5_route_drc.rpt", "violation type: Short",
                   "violation type: Short\nviolation type: Short"),
    "drc_counted": ("logs/5_2_route.json", '"detailedroute__route__drc_errors": 3',
                    '"detailedroute__route__drc_errors": 2'),
    "drc_key": ("logs/5_2_route.json", '"detailedroute__route__drc_errors":', '"detailedroute__drc_errors":'),
    "antenna_text": ("logs/5_2_route.json", '"detailedroute__antenna__violating__nets": 2',
                     '"detailedroute__antenna__violating__nets": "2"'),
    "antenna_negative": ("logs/5_2_route.json", '"detailedroute__antenna__violating__nets": 2',
                         '"detailedroute__antenna__violating__nets": -1'),
    "json_cut": ("logs/5_2_route.json", '"detailedroute__antenna__violating__pins": 3\n}', '"detailed'),
    "cap_line": ("reports/6_finish.rpt", "max cap violation count 0", "max capacitance violation count 0"),
    "slew_count": ("reports/6_finish.rpt", "max slew violation count 1", "max slew violation count one"),
    "setup_metric": ("logs/6_report.json", '"finish__timing__setup__ws": -0.25',
                     '"finish__timing__setup__ws": -0.5'),
    "hold_metric": ("logs/6_report.json", '"finish__timing__hold__ws": 0.0312',
                    '"finish__timing__hold__ws": 0.0624'),
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled(tmp_path, name):
    path, old, new = GARBLED[name]
    case = copied(tmp_path, "violations")
    edit(case / path, old, new)
    code, figures, err = run(case)
    assert code != 0
    assert figures == {}
    assert "error:" in err


def test_section_without_paths(tmp_path):
    case = copied(tmp_path)
    report = case / "reports" / "6_corner_slack.rpt"
    text = report.read_text()
    cut = text.index("==== corner fast hold")
    report.write_text(text[:cut] + "==== corner fast hold\nNo paths found.\n")
    code, figures, err = run(case)
    assert code != 0
    assert figures == {}
    assert "no timed path at corner fast hold" in err


def test_empty_slack_report(tmp_path):
    case = copied(tmp_path)
    (case / "reports" / "6_corner_slack.rpt").write_text("")
    code, figures, _ = run(case)
    assert code != 0
    assert figures == {}


# the flow script on a stand-in flow
def fake_flow(tmp_path, recipe):
    """A FLOW_HOME whose Makefile runs `recipe` for every stage."""
    home = tmp_path / "flow_home"
    home.mkdir()
    (home / "Makefile").write_text(f"%:\n\t{recipe}\n")
    return home


def run_flow(tmp_path, home):
    env = dict(os.environ, FLOW_HOME=str(home), FLOW_WORK=str(tmp_path / "work"))
    print(f"flow.sh with FLOW_HOME={home}")
    proc = subprocess.run(["bash", str(FLOW)], capture_output=True, text=True, env=env)
    return proc.returncode, proc.stdout, proc.stderr


def test_flow_home_missing(tmp_path):
    code, out, err = run_flow(tmp_path, tmp_path / "nowhere")
    assert code != 0
    assert " = " not in out
    assert "FLOW_HOME" in err


def test_flow_stage_fails(tmp_path):
    home = fake_flow(tmp_path, 'test "$@" != place')
    code, out, err = run_flow(tmp_path, home)
    assert code != 0
    assert " = " not in out
    assert "stage place failed" in err


def test_flow_without_reports(tmp_path):
    home = fake_flow(tmp_path, "true")
    code, out, err = run_flow(tmp_path, home)
    assert code != 0
    assert " = " not in out
    assert "no such file" in err
