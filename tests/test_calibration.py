import math
import os
import subprocess
import sys

import pytest

from gwalock import calibration as cal

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases")


def test_randles_admittance():
    y = cal.randles_admittance(f=cal.F_STIM, **cal.RANDLES)
    assert y.real == pytest.approx(4.980e-6, rel=1e-3)
    assert y.imag == pytest.approx(4.549e-6, rel=1e-3)


def test_resistor_alone_gives_positive_count_i():
    count_i, count_q = cal.lockin_counts(1 / cal.R_CAL, full_scale=92)
    assert count_i == 92
    assert count_q == 0


def test_capacitor_alone_gives_positive_count_q():
    y = 2j * math.pi * cal.F_STIM * 40e-12
    count_i, count_q = cal.lockin_counts(y, full_scale=92)
    assert count_i == 0
    assert count_q == pytest.approx(92 * abs(y) * cal.R_CAL, abs=1)
    assert count_q > 0


def test_plan_counts_of_the_sensor():
    y = cal.randles_admittance(f=cal.F_STIM, **cal.RANDLES)
    assert cal.lockin_counts(y, full_scale=92) == (46, 42)


def test_calibrated_sensor_within_quantisation():
    y_true = cal.randles_admittance(f=cal.F_STIM, **cal.RANDLES)
    y_meas = cal.admittance(complex(46, 42), complex(92, 0))
    re_pct, phase_deg = cal.errors(y_meas, y_true)
    assert re_pct < 1.0
    assert phase_deg < 1.0


def test_factor_of_two_is_caught():
    y_true = cal.randles_admittance(f=cal.F_STIM, **cal.RANDLES)
    re_pct, _ = cal.errors(cal.admittance(complex(46, 42), complex(46, 0)), y_true)
    assert re_pct == pytest.approx(100, abs=2)


def test_conjugate_is_caught():
    y_true = cal.randles_admittance(f=cal.F_STIM, **cal.RANDLES)
    re_pct, phase_deg = cal.errors(cal.admittance(complex(46, -42), complex(92, 0)), y_true)
    assert re_pct < 1.0
    assert phase_deg == pytest.approx(2 * math.degrees(math.atan2(42, 46)), abs=0.5)


def test_errors_do_not_depend_on_order_of_sign():
    y_true = complex(5e-6, 4e-6)
    high, _ = cal.errors(complex(5.5e-6, 4e-6), y_true)
    low, _ = cal.errors(complex(4.5e-6, 4e-6), y_true)
    assert high == pytest.approx(10) and low == pytest.approx(10)


def test_empty_calibration_frame_fails():
    with pytest.raises(cal.RecordError, match="calibration"):
        cal.admittance(complex(46, 42), 0)


def test_read_plan_record():
    counts = cal.read_counts(os.path.join(CASES, "counts_plan.txt"))
    assert counts == {"count_i_sensor": 46, "count_q_sensor": 42, "count_i_cal": 92, "count_q_cal": 0}


@pytest.mark.parametrize("name, message", [
    ("counts_garbled.txt", "not a number"),
    ("counts_missing.txt", "missing count_q_sensor"),
    ("no_such_file.txt", "no count record"),
])
def test_bad_record_fails(name, message):
    with pytest.raises(cal.RecordError, match=message):
        cal.read_counts(os.path.join(CASES, name))


def run_post(directory):
    env = dict(os.environ, SIGNOFF_DIR=str(directory))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "channel_post.py")],
                          env=env, capture_output=True, text=True)


def test_post_script_prints_errors(tmp_path):
    (tmp_path / "counts.txt").write_text(open(os.path.join(CASES, "counts_plan.txt")).read())
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["re_error_pct"]) < 1.0
    assert float(figures["phase_error_deg"]) < 1.0


def test_post_script_fails_without_record(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "no count record" in result.stderr
