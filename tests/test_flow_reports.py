# ----------------------------------------------------------------------------
# tests/test_flow_reports.py : flow figures from routing and STA reports
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_figures", ROOT / "flow" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


def run(capsys, route, drc, slow, fast):
    code = figures.main([str(CASES / name) for name in (route, drc, slow, fast)])
    return code, capsys.readouterr().out


# ----------------------------------------------------------------------------
# readings
# ----------------------------------------------------------------------------
def test_clean_run_prints_three_figures(capsys):
    code, out = run(capsys, "route_clean.log", "drc_clean.rpt", "sta_slow.log", "sta_fast.log")
    assert code == 0
    assert out.splitlines() == ["route_violations = 0", "slack_slow_ns = 0.192", "slack_fast_ns = -0.031"]


def test_last_pass_and_last_antenna_check_count():
    route = (CASES / "route_dirty.log").read_text()
    drc = (CASES / "drc_dirty.rpt").read_text()
    assert figures.route_violations(route, drc) == 3


def test_worst_of_setup_and_hold():
    assert figures.worst_slack((CASES / "sta_slow.log").read_text(), "slow") == pytest.approx(0.1918)
    assert figures.worst_slack((CASES / "sta_fast.log").read_text(), "fast") == pytest.approx(-0.031)


# ----------------------------------------------------------------------------
# refusals
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("route, drc, slow, fast", [
    ("route_clean.log", "drc_dirty.rpt", "sta_slow.log", "sta_fast.log"),
    ("route_no_antenna.log", "drc_clean.rpt", "sta_slow.log", "sta_fast.log"),
    ("route_clean.log", "absent.rpt", "sta_slow.log", "sta_fast.log"),
    ("route_clean.log", "drc_clean.rpt", "sta_unconstrained.log", "sta_fast.log"),
    ("route_clean.log", "drc_clean.rpt", "sta_no_hold.log", "sta_fast.log"),
    ("route_clean.log", "drc_clean.rpt", "sta_garbled.log", "sta_fast.log"),
    ("route_clean.log", "drc_clean.rpt", "sta_fast.log", "sta_slow.log"),
    ("drc_clean.rpt", "drc_clean.rpt", "sta_slow.log", "sta_fast.log"),
])
def test_faulty_reports_give_no_figure(capsys, route, drc, slow, fast):
    code, out = run(capsys, route, drc, slow, fast)
    assert code != 0
    assert " = " not in out
