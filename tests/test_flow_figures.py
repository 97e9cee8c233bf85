from pathlib import Path

import pytest

import flow_figures as ff

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def test_route_violations_counted():
    assert ff.route_violations(case("route_three.rpt")) == 3
    assert ff.route_violations(case("route_clean.rpt")) == 0


def test_route_report_cut_short_fails():
    with pytest.raises(ff.ReportError):
        ff.route_violations(case("route_cut.rpt"))


def test_route_report_foreign_line_fails():
    with pytest.raises(ff.ReportError):
        ff.route_violations(case("route_three.rpt").replace("on Layer met2", "on met2"))
    with pytest.raises(ff.ReportError):
        ff.route_violations("[INFO DRT-0199]   Number of violations = 0.\n" * 3)


def test_corner_slacks_known_answer():
    assert ff.corner_slacks(case("timing_slow.log"), "slow") == {"setup": 45.8038, "hold": 0.5795}
    assert ff.corner_slacks(case("timing_fast.log"), "fast") == {"setup": 48.7102, "hold": 0.2026}


def test_worst_over_corners_in_both_orders():
    slow, fast = case("timing_slow.log"), case("timing_fast.log")
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        assert ff.worst_slacks(corners) == {"setup": 45.8038, "hold": 0.2026}
    negative = "setup_slack_ns = 3.0\nhold_slack_ns = -0.25\n"
    for corners in ({"slow": slow, "neg": negative}, {"neg": negative, "slow": slow}):
        assert ff.worst_slacks(corners) == {"setup": 3.0, "hold": -0.25}


def test_missing_or_garbled_slack_fails():
    slow = case("timing_slow.log")
    bad = [
        slow.replace("hold_slack_ns = 0.5795\n", ""),
        slow.replace("setup_slack_ns = 45.8038", "setup_slack_ns = 45.8038 ns"),
        slow.replace("hold_slack_ns = 0.5795", "hold_slack_ns = INF"),
        slow.replace("hold_slack_ns = 0.5795", "hold_slack_ns = 1e+30"),
        slow + "setup_slack_ns = 1.0\n",
        "",
    ]
    for text in bad:
        with pytest.raises(ff.ReportError):
            ff.corner_slacks(text, "slow")
    with pytest.raises(ff.ReportError):
        ff.worst_slacks({})


def test_main_prints_figures(capsys):
    args = ["--route", str(CASES / "route_three.rpt"),
            "--timing", "slow", str(CASES / "timing_slow.log"),
            "--timing", "fast", str(CASES / "timing_fast.log")]
    assert ff.main(args) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 3", "setup_slack_ns = 45.8038", "hold_slack_ns = 0.2026"]


def test_main_missing_report_fails(tmp_path):
    args = ["--route", str(tmp_path / "5_route_drc.rpt"),
            "--timing", "slow", str(CASES / "timing_slow.log")]
    assert ff.main(args) == 1
    args = ["--route", str(CASES / "route_clean.rpt"),
            "--timing", "slow", str(tmp_path / "timing_slow.log")]
    assert ff.main(args) == 1
