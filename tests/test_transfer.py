import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "records"))
import transfer  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "transfer")
RUNS = os.path.join(CASES, "runs")
STEPS = os.path.join(CASES, "iq_gain", "spec", "iq_gain", "tt", "run.log")
CALIBRATION = transfer.CALIBRATION


def record(lag):
    return os.path.join(RUNS, "spec", "transfer", f"tt_lag_{lag}.0", "transfer.txt")


def test_residue_is_added_in_steps_with_the_count_sign():
    # an up step counts +1 and pulls the differential down, so a positive residue adds counts
    assert transfer.corrected(10, 0, 70.0, -140.0, 130.0) == pytest.approx(10.5)
    assert transfer.corrected(10, 0, -65.0, -140.0, 130.0) == pytest.approx(9.5)


def test_last_decision_is_taken_back_before_the_residue():
    # counted, but its charge is still on the integrator
    assert transfer.corrected(11, 1, 100.0, -140.0, 130.0) == pytest.approx(10 + 100 / 140)
    assert transfer.corrected(-11, -1, -100.0, -140.0, 130.0) == pytest.approx(-10 - 100 / 130)


def test_steps_read_from_iq_gain():
    steps = transfer.read_steps(STEPS)
    assert steps[("I", "up")] == -140 and steps[("I", "dn")] == 130
    assert steps[("Q", "up")] == -150 and steps[("Q", "dn")] == 120


def test_known_line_gives_its_offset_on_both_paths():
    steps = transfer.read_steps(STEPS)
    frames, complete, _ = transfer.read_frames(record(0))
    assert complete and len(frames) == 10
    result = transfer.analyse(frames, "I", steps)
    assert result["fit_slope"] == pytest.approx(0.8, abs=1e-4)
    assert result["offset"] == pytest.approx(1.1, abs=1e-3)
    frames, complete, _ = transfer.read_frames(record(10))
    result = transfer.analyse(frames, "Q", steps)
    assert result["fit_slope"] == pytest.approx(0.7, abs=1e-4)
    assert result["offset"] == pytest.approx(0.4, abs=1e-3)


def test_swapped_step_sign_is_caught(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("step_up_i_mv = 140\nstep_dn_i_mv = -130\nstep_up_q_mv = -150\nstep_dn_q_mv = 120\n")
    with pytest.raises(transfer.RecordError, match="unexpected sign"):
        transfer.read_steps(str(path))


def test_swapped_residue_sign_moves_the_offset():
    steps = transfer.read_steps(STEPS)
    frames, _, _ = transfer.read_frames(record(0))
    flipped = [dict(frame, residue_i_mv=-frame["residue_i_mv"]) for frame in frames]
    result = transfer.analyse(flipped, "I", steps)
    assert abs(result["offset"] - 1.1) > 0.1


def test_deviation_from_the_line_through_the_calibration_count():
    steps = transfer.read_steps(STEPS)
    frames, _, _ = transfer.read_frames(record(0))
    rows = transfer.analyse(frames, "I", steps)["rows"]
    # line through zero and 81.1 counts at 100 nA; 0.15 FS reads 13.1 against 12.165
    assert rows[2]["corrected_deviation"] == pytest.approx(13.1 - 0.811 * 14.9993, abs=1e-3)
    assert rows[2]["raw_deviation"] == pytest.approx(13 - 0.81 * 14.9993, abs=1e-3)
    assert rows[0]["corrected_deviation"] == pytest.approx(0, abs=1e-9)


def test_usable_range_stops_at_the_first_miss_in_either_order():
    readings = [(0, 0.0), (50, 40.3), (100, 80.0), (125, 100.5), (150, 118.0)]
    for order in (readings, readings[::-1]):
        largest, fail, cut = transfer.usable_range(order, 0.8)
        assert largest == 125 and fail == (150, 118.0) and not cut
    # a miss below a pass still ends the range
    readings = [(50, 41.0), (100, 80.0)]
    for order in (readings, readings[::-1]):
        assert transfer.usable_range(order, 0.8) == (None, (50, 41.0), False)


def test_usable_range_is_a_lower_bound_where_a_reading_is_missing():
    readings = [(0, 0.0), (50, 40.0), (100, None), (150, 100.0)]
    assert transfer.usable_range(readings, 0.8) == (50, None, True)


def test_every_reading_passing_reaches_the_largest_input():
    readings = [(200, 160.5), (0, 0.2), (100, 80.0)]
    assert transfer.usable_range(readings, 0.8) == (200, None, False)


def test_garbled_frame_fails(tmp_path):
    path = tmp_path / "transfer.txt"
    path.write_text("t_end_us = 0.004\nframe_1 = 427.5 81 7 14 5 0 0 100\n")
    with pytest.raises(transfer.RecordError, match="unexpected line"):
        transfer.read_frames(str(path))
    path.write_text("frame_1 = 427.5 81 7 14 5 0 0 100 ten\n")
    with pytest.raises(transfer.RecordError, match="not a number"):
        transfer.read_frames(str(path))


def test_frames_out_of_order_fail(tmp_path):
    path = tmp_path / "transfer.txt"
    path.write_text("frame_2 = 827.5 0 7 0 5 0 0 0 0\n")
    with pytest.raises(transfer.RecordError, match="unexpected line"):
        transfer.read_frames(str(path))


def test_stopped_run_keeps_its_frames_and_gives_no_offset(tmp_path):
    lines = open(record(0)).read().splitlines()[:5]
    path = tmp_path / "transfer.txt"
    path.write_text("\n".join(lines + ["frames = 4"]) + "\n")
    frames, complete, _ = transfer.read_frames(str(path))
    assert len(frames) == 4 and not complete
    result = transfer.analyse(frames, "I", transfer.read_steps(STEPS))
    assert result["offset"] is None
    assert result["rows"][4]["raw"] is None


def test_missing_iq_gain_fails(tmp_path):
    with pytest.raises(transfer.RecordError, match="no iq_gain log"):
        transfer.read_steps(str(tmp_path / "run.log"))
    path = tmp_path / "run.log"
    path.write_text("step_up_i_mv = -140\nstep_dn_i_mv = 130\n")
    with pytest.raises(transfer.RecordError, match="Q path"):
        transfer.read_steps(str(path))


def run_script(tmp_path, runs):
    output = tmp_path / "transfer.md"
    command = [sys.executable, os.path.join(ROOT, "records", "transfer.py"), "--runs", f"{runs}=case run",
               "--steps", f"{os.path.join(CASES, 'iq_gain')}=case steps", "--corners", "tt",
               "--output", str(output)]
    return subprocess.run(command, capture_output=True, text=True), output


def test_document_of_a_whole_record(tmp_path):
    done, output = run_script(tmp_path, RUNS)
    assert done.returncode == 0, done.stderr
    text = output.read_text()
    assert "| tt | I | 81, 81.10 | 0.8000 | 1.10 | 0.00 FS (fails at 0.15 FS) | 10 of 10 | case run |" in text
    assert "| tt | Q | 70, 70.40 | 0.7000 | 0.40 | 1.00 FS (fails at 1.25 FS) |" in text


def test_stopped_run_is_listed_and_fails(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(RUNS, runs)
    os.remove(runs / "spec" / "transfer" / "tt_lag_10.0" / "transfer.txt")
    done, output = run_script(tmp_path, runs)
    assert done.returncode != 0
    assert "tt Q: run ended after 0 frames" in output.read_text()


def test_stop_of_ngspice_is_read_from_the_log(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(RUNS, runs)
    log = runs / "spec" / "transfer" / "tt_lag_0.0" / "run.log"
    log.write_text("doAnalyses: TRAN:  Timestep too small; time = 0.00166626, timestep = 3.125e-20: cause unrecorded.\n")
    done, output = run_script(tmp_path, runs)
    assert done.returncode != 0
    text = output.read_text()
    assert "10 of 10 (stopped at 1666.26 us)" in text
    assert "tt I: ngspice stopped at 1666.26 us, after 10 frames" in text


def test_folder_without_runs_fails(tmp_path):
    done, _ = run_script(tmp_path, tmp_path)
    assert done.returncode != 0 and "no transfer runs" in done.stderr


def test_negative_path_is_negated_after_the_correction():
    steps = transfer.read_steps(STEPS)
    frames, _, _ = transfer.read_frames(record(10))
    mirrored = [dict(frame, count_q=-frame["count_q"], residue_q_mv=-frame["residue_q_mv"], last_q=-frame["last_q"])
                for frame in frames]
    # a negative residue is taken in down steps, so mirror the step sizes too
    swapped = dict(steps)
    swapped[("Q", "up")], swapped[("Q", "dn")] = -steps[("Q", "dn")], -steps[("Q", "up")]
    result = transfer.analyse(mirrored, "Q", swapped)
    assert result["negated"]
    assert result["offset"] == pytest.approx(0.4, abs=1e-3)
    assert result["rows"][CALIBRATION]["raw"] == 70


def test_calibration_reading_nothing_fails():
    steps = transfer.read_steps(STEPS)
    frames, _, _ = transfer.read_frames(record(0))
    frames[0] = dict(frames[0], count_i=0, residue_i_mv=10.0, last_i=0)
    with pytest.raises(transfer.RecordError, match="calibration frame reads"):
        transfer.analyse(frames, "I", steps)


def test_numbers_print_no_negative_zero():
    assert transfer.number(-0.001) == "0.00" and transfer.number(-0.3, 0) == "0"
    assert transfer.number(-10.0) == "-10.00" and transfer.number(None) == "none"
