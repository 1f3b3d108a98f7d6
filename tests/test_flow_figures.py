import os
import re

import pytest

from gwalock import flow_figures

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases", "flow")
SLACK = os.path.join(CASES, "corner_slack.rpt")
DRC = os.path.join(CASES, "route_drc.rpt")
LOG = os.path.join(CASES, "route.log")
CLEAN_DRC = os.path.join(CASES, "route_drc_clean.rpt")
CLEAN_LOG = os.path.join(CASES, "route_clean.log")


def sections(text):
    head, *rest = re.split(r"\n(?=corner \S+ (?:setup|hold)\n)", text)
    return head, rest


def test_slack_of_each_corner_and_check():
    slacks = flow_figures.corner_slacks(SLACK)
    assert slacks[("slow", "setup")] == pytest.approx(-0.3198)
    assert slacks[("slow", "hold")] == pytest.approx(0.4184)
    assert slacks[("fast", "setup")] == pytest.approx(624.3251)
    assert slacks[("fast", "hold")] == pytest.approx(0.1721)


def test_worst_over_corners_keeps_sign_and_corner():
    slacks = flow_figures.corner_slacks(SLACK)
    assert flow_figures.worst_slack(slacks, "setup") == ("slow", pytest.approx(-0.3198))
    assert flow_figures.worst_slack(slacks, "hold") == ("fast", pytest.approx(0.1721))


def test_worst_in_both_orders(tmp_path):
    head, parts = sections(open(SLACK).read())
    swapped = tmp_path / "swapped.rpt"
    swapped.write_text(head + "\n" + "\n".join(parts[2:] + parts[:2]))
    slacks = flow_figures.corner_slacks(str(swapped))
    assert list(slacks)[0] == ("fast", "setup")
    assert flow_figures.worst_slack(slacks, "setup") == ("slow", pytest.approx(-0.3198))
    assert flow_figures.worst_slack(slacks, "hold") == ("fast", pytest.approx(0.1721))

    one = {("slow", "hold"): 0.05, ("fast", "hold"): 0.3}
    other = {("fast", "hold"): 0.3, ("slow", "hold"): 0.05}
    assert flow_figures.worst_slack(one, "hold") == flow_figures.worst_slack(other, "hold") == ("slow", 0.05)


def test_picoseconds_are_read_as_nanoseconds(tmp_path):
    text = open(SLACK).read().replace(" time 1ns", " time 1ps")
    text = text.replace("-0.3198   slack", "-319.8   slack").replace("0.1721   slack", "172.1   slack")
    path = tmp_path / "ps.rpt"
    path.write_text(text)
    slacks = flow_figures.corner_slacks(str(path))
    assert slacks[("slow", "setup")] == pytest.approx(-0.3198)
    assert slacks[("fast", "hold")] == pytest.approx(0.1721)


def test_route_violations_agree_with_the_log():
    assert flow_figures.route_violations(DRC, LOG) == 3
    assert flow_figures.route_violations(CLEAN_DRC, CLEAN_LOG) == 0


def test_main_prints_the_three_figures(capsys):
    assert flow_figures.main(["--slack", SLACK, "--route", DRC, "--route-log", LOG]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = -0.3198",
        "hold_slack_ns = 0.1721",
        "route_violations = 3",
    ]


@pytest.mark.parametrize("old, new, message", [
    (" time 1ns\n", "", "before the time unit"),
    (" time 1ns", " time 1fs", "unknown time unit"),
    ("0.1721   slack (MET)", "0.1721   slack (unknown)", "unreadable slack line"),
    ("0.4184   slack (MET)", "nan?   slack (MET)", "not a number"),
    ("-0.3198   slack (VIOLATED)", "0.3198   slack (VIOLATED)", "marked VIOLATED"),
])
def test_garbled_slack_report_fails(tmp_path, old, new, message):
    text = open(SLACK).read()
    assert old in text
    path = tmp_path / "garbled.rpt"
    path.write_text(text.replace(old, new))
    with pytest.raises(flow_figures.ReportError, match=message):
        flow_figures.corner_slacks(str(path))


def test_truncated_slack_report_fails(tmp_path):
    text = open(SLACK).read()
    path = tmp_path / "truncated.rpt"
    path.write_text(text[: text.index("corner fast setup")])
    with pytest.raises(flow_figures.ReportError, match="no setup slack at the fast corner"):
        flow_figures.corner_slacks(str(path))

    head, parts = sections(text)
    path.write_text(head + "\n" + "\n".join(parts[:3]) + "\ncorner fast hold\nNo paths found.\n")
    with pytest.raises(flow_figures.ReportError, match="no hold slack at the fast corner"):
        flow_figures.corner_slacks(str(path))


@pytest.mark.parametrize("text, message", [
    ("violation type: Short\n\tsrcs: net:a net:b\n", "without a bbox"),
    ("violation type: Short\n\tsrcs: net:a\nviolation type: Short\n\tbbox = (1, 2) - (3, 4) on Layer Metal2\n",
     "without a bbox"),
    ("Segmentation fault\n", "unreadable line"),
    ("\tbbox = (1, 2) - (3, 4) on Layer Metal2\n", "unreadable line"),
])
def test_garbled_route_report_fails(tmp_path, text, message):
    path = tmp_path / "drc.rpt"
    path.write_text(text)
    with pytest.raises(flow_figures.ReportError, match=message):
        flow_figures.route_violations(str(path), LOG)


def test_route_report_that_disagrees_with_the_log_fails(tmp_path):
    # an emptied report must not pass for a clean route
    with pytest.raises(flow_figures.ReportError, match="lists 0 violations"):
        flow_figures.route_violations(CLEAN_DRC, LOG)
    log = tmp_path / "route.log"
    log.write_text("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(flow_figures.ReportError, match="no violation count"):
        flow_figures.route_violations(DRC, str(log))


def test_missing_reports_fail_and_print_nothing_for_them(tmp_path, capsys):
    absent = str(tmp_path / "absent.rpt")
    with pytest.raises(flow_figures.ReportError, match="no slack report"):
        flow_figures.corner_slacks(absent)
    with pytest.raises(flow_figures.ReportError, match="no route report"):
        flow_figures.route_violations(absent, LOG)
    with pytest.raises(flow_figures.ReportError, match="no route log"):
        flow_figures.route_violations(DRC, absent)

    assert flow_figures.main(["--slack", absent, "--route", DRC, "--route-log", LOG]) == 1
    assert capsys.readouterr().out.splitlines() == ["route_violations = 3"]
    assert flow_figures.main(["--slack", SLACK, "--route", absent, "--route-log", LOG]) == 1
    out = capsys.readouterr().out
    assert "route_violations" not in out
    assert "setup_slack_ns = -0.3198" in out
