import pathlib

import pytest

from bazmdac import flow

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_slacks_of_each_corner():
    corners = flow.slacks((CASES / "flow_timing.txt").read_text())
    assert corners == {"slow": {"setup": 12.5, "hold": 0.41}, "fast": {"setup": 31.25, "hold": 0.125}}


def test_worst_is_taken_over_both_corners_in_either_order():
    assert flow.worst({"slow": {"setup": 12.5, "hold": 0.41}, "fast": {"setup": 31.25, "hold": 0.125}}) == \
        {"setup": 12.5, "hold": 0.125}
    assert flow.worst({"slow": {"setup": 31.25, "hold": 0.125}, "fast": {"setup": 12.5, "hold": 0.41}}) == \
        {"setup": 12.5, "hold": 0.125}


def test_negative_slack_is_kept():
    text = "corner fast\nworst slack max 3.0\nworst slack min -0.052\ncorner slow\nworst slack max -1.5\nworst slack min 0.2\n"
    assert flow.worst(flow.slacks(text)) == {"setup": -1.5, "hold": -0.052}


def test_garbled_slack_fails():
    with pytest.raises(ValueError, match="unreadable"):
        flow.slacks((CASES / "flow_timing_garbled.txt").read_text())


def test_missing_corner_fails():
    text = "corner slow\nworst slack max 12.5\nworst slack min 0.41\n"
    with pytest.raises(ValueError, match="fast"):
        flow.slacks(text)


def test_missing_hold_fails():
    text = "corner slow\nworst slack max 12.5\ncorner fast\nworst slack max 31.0\nworst slack min 0.1\n"
    with pytest.raises(ValueError, match="hold"):
        flow.slacks(text)


def test_empty_report_fails():
    with pytest.raises(ValueError):
        flow.slacks("")


def test_violations_from_the_last_pass():
    assert flow.violations((CASES / "flow_route.txt").read_text()) == 0
    assert flow.violations("Number of violations = 0.\nNumber of violations = 7.\n") == 7


def test_route_log_without_count_fails():
    with pytest.raises(ValueError):
        flow.violations("[INFO DRT-0198] Complete detail routing.\n")


def test_command_prints_figures(capsys, tmp_path):
    flow.main(["--timing", str(CASES / "flow_timing.txt"), "--route", str(CASES / "flow_route.txt")])
    out = capsys.readouterr().out
    # signoff adds the bench's name itself, so each figure stands alone on its line
    lines = out.splitlines()
    assert "route_violations = 0" in lines
    assert "setup_slack_ns = 12.5000" in lines
    assert "hold_slack_ns = 0.1250" in lines


def test_command_fails_without_report(tmp_path):
    with pytest.raises(OSError):
        flow.main(["--timing", str(tmp_path / "none.txt"), "--route", str(CASES / "flow_route.txt")])
