import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from gwalock import calibration as cal  # noqa: E402

counts = cal.read_counts(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "counts.txt"))
sensor = complex(counts["count_i_sensor"], counts["count_q_sensor"])
reference = complex(counts["count_i_cal"], counts["count_q_cal"])
y_true = cal.randles_admittance(f=cal.F_STIM, **cal.RANDLES)
y_meas = cal.admittance(sensor, reference)
re_pct, phase_deg = cal.errors(y_meas, y_true)

print(f"re_error_pct = {re_pct:.4g}")
print(f"phase_error_deg = {phase_deg:.4g}")
print(f"re_meas_us = {y_meas.real * 1e6:.5g}")
print(f"re_true_us = {y_true.real * 1e6:.5g}")
