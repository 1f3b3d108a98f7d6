from pathlib import Path

import numpy as np
import pytest

from gwalock import plots

CASES = Path(__file__).parent / "cases" / "plots"


def test_sensor_frame_window_and_units():
    time_us, diff_i, diff_q = plots.sensor_frame(CASES / "frame")
    assert time_us[0] == pytest.approx(0.0)
    assert time_us[-1] == pytest.approx(4.0)
    # 1 mV per us on I, from 2 mV at the frame start; Q stays at -2 mV
    assert diff_i[0] == pytest.approx(2.0)
    assert diff_i[-1] == pytest.approx(6.0)
    assert np.allclose(diff_q, -2.0)


def test_measure_takes_the_named_value():
    assert plots.read_measure(CASES / "frame" / "run.log", "tvalid2") == pytest.approx(6e-6)
    assert plots.read_measure(CASES / "frame" / "run.log", "tvalid1") == pytest.approx(2e-6)


def test_missing_measure_fails():
    with pytest.raises(plots.PlotError):
        plots.read_measure(CASES / "garbled" / "run.log", "tvalid2")


def test_garbled_and_missing_data_fail():
    with pytest.raises(plots.PlotError):
        plots.sensor_frame(CASES / "garbled")
    with pytest.raises(plots.PlotError):
        plots.loop_gain(CASES / "frame")


def test_main_fails_on_missing_runs(tmp_path):
    arguments = ["--channel", str(tmp_path), "--tia-loop", str(tmp_path), "--output", str(tmp_path), "--run", "none"]
    assert plots.main(arguments) == 1
