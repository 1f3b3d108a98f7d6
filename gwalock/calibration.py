"""Single complex calibration of the channel's counts and the admittance errors."""

import cmath
import math

R_CAL = 100e3
RANDLES = {"rs": 10e3, "rct": 200e3, "cdl": 80e-12}
F_STIM = 10e3
KEYS = ("count_i_sensor", "count_q_sensor", "count_i_cal", "count_q_cal")


class RecordError(ValueError):
    pass


def randles_admittance(rs, rct, cdl, f):
    zc = 1 / (2j * math.pi * f * cdl)
    return 1 / (rs + rct * zc / (rct + zc))


def admittance(sensor, cal, r_cal=R_CAL):
    """Y of the sensor from its counts and the calibration frame's counts, as complex numbers."""
    if cal == 0:
        raise RecordError("calibration frame counted nothing")
    return sensor / cal / r_cal


def errors(y_meas, y_true):
    re_pct = 100 * abs(y_meas.real - y_true.real) / abs(y_true.real)
    phase_deg = abs(math.degrees(cmath.phase(y_meas / y_true)))
    return re_pct, phase_deg


def read_counts(path):
    """Reads 'name = value' lines; every key must be there once, as an integer."""
    try:
        text = open(path).read()
    except OSError as err:
        raise RecordError(f"no count record: {err}") from None
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        name, sep, value = (part.strip() for part in line.partition("="))
        if not sep or name not in KEYS:
            raise RecordError(f"{path}:{number}: unexpected line {line!r}")
        if name in values:
            raise RecordError(f"{path}:{number}: {name} given twice")
        try:
            number_value = float(value)
        except ValueError:
            raise RecordError(f"{path}:{number}: {name} is not a number: {value!r}") from None
        if number_value != int(number_value) or abs(number_value) > 256:
            raise RecordError(f"{path}:{number}: {name} is not a 9-bit count: {value!r}")
        values[name] = int(number_value)
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise RecordError(f"{path}: missing {', '.join(missing)}")
    return values


def lockin_counts(y, full_scale, amplitude=10e-3, clocks=160, per_period=40, q_lag=10, oversample=50):
    """Ideal counts of one frame for admittance y: the electrode current times the square
    references, I in phase with the stimulus, Q lagging it, with the I path's extra inversion
    making a capacitive current positive on Q. full_scale is the count of a 1/R_CAL resistor."""
    steps = clocks * oversample
    total_i = total_q = 0.0
    for n in range(steps):
        phase = 2 * math.pi * (n + 0.5) / (per_period * oversample)
        current = abs(y) * amplitude * math.sin(phase + cmath.phase(y))
        ref_i = 1 if math.sin(phase) >= 0 else -1
        ref_q = 1 if math.sin(phase - 2 * math.pi * q_lag / per_period) >= 0 else -1
        total_i += current * ref_i
        total_q -= current * ref_q
    scale = full_scale / (2 / math.pi * amplitude / R_CAL * steps)
    return round(total_i * scale), round(total_q * scale)
