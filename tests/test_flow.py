import shutil
from pathlib import Path

import pytest

from measure import flow
from measure.spicedata import MeasureError

CASES = Path(__file__).parent / "cases"
LOG = (CASES / "flow_route_log.txt").read_text()
DRC = (CASES / "flow_route_drc.txt").read_text()
SLACK = (CASES / "flow_corner_slack.txt").read_text()


def test_violations_are_the_last_count():
    assert flow.route_violations(LOG, DRC) == 2


def test_clean_route_has_an_empty_report():
    log = LOG.replace("Number of violations = 2.", "Number of violations = 0.")
    assert flow.route_violations(log, "") == 0


def test_violation_count_must_match_the_report():
    with pytest.raises(MeasureError, match="lists 1"):
        flow.route_violations(LOG, "".join(DRC.splitlines(keepends=True)[:3]))
    with pytest.raises(MeasureError, match="lists 2"):
        flow.route_violations(LOG.replace("= 2.", "= 0."), DRC)


def test_unfinished_or_garbled_route_fails():
    unfinished = LOG.split("[INFO DRT-0198]")[0]
    with pytest.raises(MeasureError, match="never reaches"):
        flow.route_violations(unfinished, DRC)
    with pytest.raises(MeasureError, match="unreadable"):
        flow.route_violations(LOG.replace("= 2.", "= two."), DRC)
    with pytest.raises(MeasureError, match="unreadable"):
        flow.route_violations(LOG.replace("= 2.", "= -2."), "")
    with pytest.raises(MeasureError, match="no 'Number"):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


def test_corner_slacks_keep_their_sign():
    slacks = flow.corner_slacks(SLACK)
    assert slacks == {
        ("slow", "setup"): 2.9382,
        ("slow", "hold"): -0.0956,
        ("fast", "setup"): -0.3125,
        ("fast", "hold"): 0.1589,
    }
    assert flow.worst_slack(slacks, "slow") == -0.0956
    assert flow.worst_slack(slacks, "fast") == -0.3125


def test_worst_of_setup_and_hold_in_both_orders():
    assert flow.worst_slack({("slow", "setup"): 0.4, ("slow", "hold"): 0.1}, "slow") == 0.1
    assert flow.worst_slack({("slow", "setup"): 0.1, ("slow", "hold"): 0.4}, "slow") == 0.1
    assert flow.worst_slack({("fast", "hold"): -0.2, ("fast", "setup"): 0.3}, "fast") == -0.2
    assert flow.worst_slack({("fast", "hold"): 0.3, ("fast", "setup"): -0.2}, "fast") == -0.2


def test_missing_or_garbled_slack_fails():
    with pytest.raises(MeasureError, match="not a number"):
        flow.corner_slacks((CASES / "flow_corner_slack_garbled.txt").read_text())
    with pytest.raises(MeasureError, match="no fast hold"):
        flow.corner_slacks(SLACK.replace("fast hold 0.1589\n", ""))
    with pytest.raises(MeasureError, match="twice"):
        flow.corner_slacks(SLACK + "slow setup 1.0\n")
    with pytest.raises(MeasureError, match="unreadable"):
        flow.corner_slacks(SLACK.replace("fast hold", "typ hold"))
    with pytest.raises(MeasureError, match="no timed path"):
        flow.corner_slacks(SLACK.replace("0.1589", "1e+30"))
    with pytest.raises(MeasureError, match="no timed path"):
        flow.corner_slacks(SLACK.replace("0.1589", "nan"))
    with pytest.raises(MeasureError, match="no slow setup"):
        flow.corner_slacks("")


def work_folder(root):
    stage = "ihp-sg13g2/decoder/base"
    for folder in ("logs", "reports", "results"):
        (root / folder / stage).mkdir(parents=True)
    shutil.copy(CASES / "flow_route_log.txt", root / "logs" / stage / "5_2_route.log")
    shutil.copy(CASES / "flow_route_drc.txt", root / "reports" / stage / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_corner_slack.txt", root / "reports" / stage / "6_corner_slack.rpt")
    (root / "results" / stage / "6_final.gds").write_bytes(b"\0\6\0\2\0\x03")
    return root / "reports" / stage


def test_main_prints_the_figures(tmp_path, capsys):
    work_folder(tmp_path)
    assert flow.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 2",
        "slack_slow_ns = -0.0956",
        "slack_fast_ns = -0.3125",
    ]


def test_main_fails_on_a_missing_report_or_gds(tmp_path, capsys):
    reports = work_folder(tmp_path)
    (reports / "6_corner_slack.rpt").unlink()
    assert flow.main([str(tmp_path)]) == 1
    assert "6_corner_slack.rpt: no such file" in capsys.readouterr().err

    (tmp_path / "results/ihp-sg13g2/decoder/base/6_final.gds").write_bytes(b"")
    assert flow.main([str(tmp_path)]) == 1
    assert "no routed GDS" in capsys.readouterr().err
    assert flow.main([str(tmp_path / "nothing")]) == 1
