import os

import pytest

from gwalock import stress

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASE = os.path.join(ROOT, "tests", "cases", "stress_summary.txt")


def test_reads_figures_stops_and_failures():
    runs = dict(stress.read_summary(CASE))
    assert list(runs) == ["ff_hot", "ff_hot vos=-0.0015", "tt", "ss_cold"]
    assert runs["ff_hot"]["stop_us"] == pytest.approx(201.265)
    assert runs["ff_hot vos=-0.0015"]["full_scale_count"] == "72"
    assert runs["ff_hot vos=-0.0015"]["cal_count_q"] == "3"
    assert runs["tt"]["sensor_count_q"] == "38"
    assert "second frame never ended" in runs["ss_cold"]["failed"]


def test_table_counts_every_stop():
    text, stops = stress.table([("signoff sim", stress.read_summary(CASE))])
    assert stops == ["ff_hot", "ss_cold"]
    assert "2 of 4 runs ran through." in text
    assert "| ff_hot | stopped at 201.265 us |" in text
    assert "| tt | ran through | 81 | -1 | 40 | 38 | -2.8 | 0.41 | 16.2 |" in text


def test_worst_in_both_orders():
    low = ("a", {"re_error_pct": "1.5"})
    high = ("b", {"re_error_pct": "-2.5"})
    stopped = ("c", {"stop_us": 100.0})
    assert stress.worst([low, high, stopped], "re_error_pct") == ("b", 2.5)
    assert stress.worst([stopped, high, low], "re_error_pct") == ("b", 2.5)
    assert stress.worst([stopped], "re_error_pct") is None


@pytest.mark.parametrize("line, message", [
    ("channel tt: full_scale_count=81, sensor_count_i\n", "unparsed"),
    ("channel tt: full_scale_count=81, sensor_count_i=40\n", "gave no"),
    ("channel tt: full_scale_count=81, sensor_count_i=40, sensor_count_q=38, cal_count_q=-1, idd_ua=nan?, "
     "re_error_pct=1, phase_error_deg=0.4\n", "not a number"),
    ("row function, not measured\n", "no channel runs"),
])
def test_garbled_summary_fails(tmp_path, line, message):
    path = tmp_path / "summary.txt"
    path.write_text(line)
    with pytest.raises(stress.SummaryError, match=message):
        stress.read_summary(str(path))


def test_missing_summary_fails(tmp_path):
    with pytest.raises(stress.SummaryError, match="no summary"):
        stress.read_summary(str(tmp_path / "absent.txt"))
    assert stress.main(["--summary", "signoff sim", str(tmp_path / "absent.txt"), "--commit", "abc"]) == 1


SAMPLES = os.path.join(ROOT, "tests", "cases", "stress_samples")


def test_reads_samples_from_their_folders():
    runs = dict(stress.read_samples(SAMPLES))
    assert runs["tt sample 1"]["sensor_count_q"] == "37"
    assert runs["tt sample 1"]["idd_ua"] == "1.597075e+01"
    assert runs["tt sample 1"]["re_error_pct"] == "2.66"
    assert runs["tt sample 2"]["stop_us"] == pytest.approx(801.259)


def test_sample_without_figures_fails_its_row(tmp_path):
    (tmp_path / "tt_sample_3").mkdir()
    (tmp_path / "tt_sample_3" / "run.log").write_text("full_scale_count = 81\n")
    runs = dict(stress.read_samples(str(tmp_path)))
    assert runs["tt sample 3"]["failed"].startswith("no ")
    with pytest.raises(stress.SummaryError, match="no sample runs"):
        stress.read_samples(str(tmp_path / "absent"))
