import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "crossings"))
import table  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "crossings_summary.txt")
CORNERS = ["slow_cold_high", "fast_hot_low"]


def test_reads_figures_and_a_failed_run():
    runs = table.read_summary(CASE, ["tia_loop", "cmp_th"], CORNERS)
    assert runs[("tia_loop", "fast_hot_low")]["pm_deg"] == "48.5"
    assert runs[("tia_loop", "slow_cold_high")]["gbw_mhz"] == "7.1"
    assert "failed" in runs[("cmp_th", "fast_hot_low")]


def test_min_row_judged_at_each_corner():
    runs = table.read_summary(CASE, ["tia_loop"], CORNERS)
    rows = {"tia_loop.pm_deg": ("tia_phase_margin", 55, None)}
    text, misses = table.table(runs, rows, ["tia_loop"], CORNERS, "test")
    assert "61.2 (met)" in text and "48.5 (missed)" in text
    assert misses == ["tia_phase_margin at fast_hot_low: 48.5"]


def test_max_row_in_both_orders():
    assert table.judge("4.9", None, 5) == "met"
    assert table.judge("5.1", None, 5) == "missed"
    assert table.judge("5.1", 5, None) == "met"
    assert table.judge("4.9", 5, None) == "missed"
    assert table.judge("3e-10..4e-9", None, 5) == "unread"


def test_failed_run_is_a_miss():
    runs = table.read_summary(CASE, ["cmp_th"], CORNERS)
    rows = {"cmp_th.delay_ns": ("cmp_delay", None, 5)}
    _, misses = table.table(runs, rows, ["cmp_th"], CORNERS, "test")
    assert len(misses) == 1 and "the run failed" in misses[0]


def test_missing_run_fails(tmp_path):
    path = tmp_path / "summary.txt"
    path.write_text("tia_loop slow_cold_high: pm_deg=61.2\n")
    with pytest.raises(table.SummaryError, match="tia_loop at fast_hot_low"):
        table.read_summary(str(path), ["tia_loop"], CORNERS)


def test_garbled_figure_fails(tmp_path):
    path = tmp_path / "summary.txt"
    path.write_text("tia_loop slow_cold_high: pm_deg=61.2, gbw 7\ntia_loop fast_hot_low: pm_deg=50\n")
    with pytest.raises(table.SummaryError, match="unparsed"):
        table.read_summary(str(path), ["tia_loop"], CORNERS)


def test_no_summary_fails(tmp_path):
    with pytest.raises(table.SummaryError, match="no summary"):
        table.read_summary(str(tmp_path / "absent.txt"), ["tia_loop"], CORNERS)


def test_cut_summary_filled_from_run_log(tmp_path):
    path = tmp_path / "summary.txt"
    path.write_text("tia_loop slow_cold_high: pm_deg=61.2 and 2 more\ntia_loop fast_hot_low: pm_deg=50\n")
    log = tmp_path / "runs" / "tia_loop" / "slow_cold_high"
    log.mkdir(parents=True)
    (log / "run.log").write_text("pm_deg = 61.2\ngbw_mhz = 7.1\nnot a figure\n")
    runs = table.read_summary(str(path), ["tia_loop"], CORNERS)
    table.add_logged(runs, str(tmp_path / "runs"))
    assert runs[("tia_loop", "slow_cold_high")]["gbw_mhz"] == "7.1"
    assert "gbw_mhz" not in runs[("tia_loop", "fast_hot_low")]


def test_logs_read_from_every_run_folder(tmp_path):
    path = tmp_path / "summary.txt"
    path.write_text("tia_loop slow_cold_high: pm_deg=61.2 and 1 more\nheadroom slow_cold_high: margin_mv=20 and 1 more\n")
    for folder, bench, line in (("runs", "tia_loop", "gbw_mhz = 7.1\n"), ("schematic", "headroom", "worst = 3\n")):
        log = tmp_path / folder / bench / "slow_cold_high"
        log.mkdir(parents=True)
        (log / "run.log").write_text(line)
    runs = table.read_summary(str(path), ["tia_loop", "headroom"], ["slow_cold_high"])
    table.add_logged(runs, [str(tmp_path / "runs"), str(tmp_path / "schematic")])
    assert runs[("tia_loop", "slow_cold_high")]["gbw_mhz"] == "7.1"
    assert runs[("headroom", "slow_cold_high")]["worst"] == "3"
    text, _ = table.table(runs, {}, ["tia_loop", "headroom"], ["slow_cold_high"], "test", schematic=["headroom"])
    assert "except for headroom, which ran on the schematic" in text
