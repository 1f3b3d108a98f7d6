"""Behavioural model of the gwalock channel: counts of a frame, the calibrated admittance and the input noise."""

import json
import math
from dataclasses import dataclass, fields

import numpy as np

from gwalock import calibration

F_STIM = calibration.F_STIM
STIMULUS_V = 10e-3
CLOCK_S = 2.5e-6
FRAME_CLOCKS = 160
PERIOD_CLOCKS = 40
Q_LAG_CLOCKS = 10
C_BENCH_F = 2e-12
RESET_S = 0.1e-6
SUBSTEPS = 50
BOLTZMANN = 1.380649e-23


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    rf_ohm: float
    cf_f: float
    ota_gain: float
    ota_gbw_hz: float
    tia_offset_v: float
    c_elec_f: float
    rm_ohm: float
    cubic_per_v2: float
    pair_offset_v: float
    load_offset_a: float
    c_side_f: float
    hold_tau_s: float
    step_up_c: float
    step_down_c: float
    upper_v: float
    lower_v: float
    tia_noise_a_rthz: float
    multiplier_noise_v_rthz: float

    def replace(self, **changes):
        values = {field.name: getattr(self, field.name) for field in fields(self)}
        values.update(changes)
        return Parameters(**values)


NAMES = tuple(field.name for field in fields(Parameters))
POSITIVE = ("rf_ohm", "ota_gain", "ota_gbw_hz", "rm_ohm", "c_side_f", "hold_tau_s",
            "step_up_c", "step_down_c", "upper_v")
NOT_NEGATIVE = ("cf_f", "c_elec_f", "tia_noise_a_rthz", "multiplier_noise_v_rthz")


def check_parameters(values, where="parameters"):
    if not isinstance(values, dict):
        raise ParameterError(f"{where}: not a table of names and values")
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ParameterError(f"{where}: missing {', '.join(missing)}")
    unknown = [name for name in values if name not in NAMES and name != "corner"]
    if unknown:
        raise ParameterError(f"{where}: unknown {', '.join(unknown)}")
    numbers = {}
    for name in NAMES:
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{where}: {name} is not a finite number: {value!r}")
        numbers[name] = float(value)
    for name in POSITIVE:
        if numbers[name] <= 0:
            raise ParameterError(f"{where}: {name} must be positive: {numbers[name]!r}")
    for name in NOT_NEGATIVE:
        if numbers[name] < 0:
            raise ParameterError(f"{where}: {name} must not be negative: {numbers[name]!r}")
    if numbers["lower_v"] >= 0:
        raise ParameterError(f"{where}: lower_v must be negative: {numbers['lower_v']!r}")
    return Parameters(**numbers)


def load_parameters(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as err:
        raise ParameterError(f"no parameter file: {err}") from None
    try:
        values = json.loads(text)
    except json.JSONDecodeError as err:
        raise ParameterError(f"{path}: not JSON: {err}") from None
    return check_parameters(values, str(path))


def write_parameters(path, parameters, corner=None):
    values = {name: getattr(parameters, name) for name in NAMES}
    if corner is not None:
        values["corner"] = corner
    with open(path, "w") as handle:
        json.dump(values, handle, indent=1)
        handle.write("\n")


# transimpedance stage

def feedback_impedance(p, f):
    return p.rf_ohm / (1 + 2j * math.pi * f * p.rf_ohm * p.cf_f)


def ota_gain(p, f):
    return p.ota_gain / (1 + 1j * f * p.ota_gain / p.ota_gbw_hz)


def noise_gain(p, z_source, f):
    zf = feedback_impedance(p, f)
    return 1 + zf / z_source + 2j * math.pi * f * (p.c_elec_f + C_BENCH_F) * zf


def transimpedance(p, z_source, f=F_STIM):
    """vref - vtia per ampere into elec, with z_source from elec to the stimulus (an ac ground)."""
    zf = feedback_impedance(p, f)
    return zf / (1 + noise_gain(p, z_source, f) / ota_gain(p, f))


def stimulus_gain(p, z_source, f=F_STIM):
    """vref - vtia per volt of stimulus through z_source."""
    return transimpedance(p, z_source, f) / z_source


# multiplier

def polarity(bit):
    return 1 - 2 * np.asarray(bit)


def multiplier_current(p, x, lo):
    """Differential current out of the quad into outp, with x = vref - vtia; lo = 0 steers vtia's device to outp."""
    u = np.asarray(x) + p.pair_offset_v
    return polarity(lo) * (u - p.cubic_per_v2 * u ** 3) / p.rm_ohm + p.load_offset_a


# integrator with its leak

def leak_weights(p, count):
    """Factor on the starting voltage and weights of each substep's current over count substeps."""
    h = CLOCK_S / SUBSTEPS
    decay = math.exp(-h / p.hold_tau_s)
    gain = 2 / p.c_side_f * p.hold_tau_s * (1 - decay)
    return decay ** count, gain * decay ** np.arange(count - 1, -1, -1)


# thresholds and the step

def decision(p, v):
    """+1 for a step down the integrator (counted up), -1 for one up, from the differential at a falling edge."""
    up = v > p.upper_v
    down = v < p.lower_v
    return int(up and not down) - int(down and not up)


def step_current(p, step):
    if step > 0:
        return -p.step_up_c / CLOCK_S
    if step < 0:
        return p.step_down_c / CLOCK_S
    return 0.0


# references and chopping over one frame, registered on the rising edges 0 to FRAME_CLOCKS

def references(q_lag=Q_LAG_CLOCKS):
    k = np.arange(-1, FRAME_CLOCKS + 1)
    ref_i = (k % PERIOD_CLOCKS < PERIOD_CLOCKS // 2).astype(int)
    ref_q = ((k - q_lag) % PERIOD_CLOCKS < PERIOD_CLOCKS // 2).astype(int)
    chop = ((k // PERIOD_CLOCKS) % 2 == 0).astype(int)
    lo_i = (1 - ref_i) ^ chop
    lo_q = ref_q ^ chop
    edge_i = np.r_[False, ref_i[1:] != ref_i[:-1]]
    edge_q = np.r_[False, ref_q[1:] != ref_q[:-1]]
    return {"lo_i": lo_i[1:], "lo_q": lo_q[1:], "chop": chop[1:], "edge_i": edge_i[1:], "edge_q": edge_q[1:]}


def tia_output(p, z_source, times, amplitude=STIMULUS_V, phase_deg=0.0):
    """vref - vtia at times from the frame's first rising edge; ref_i rose half a clock before it,
    with the stimulus crossing zero upwards, and phase_deg advances the stimulus."""
    gain = stimulus_gain(p, z_source)
    angle = 2 * math.pi * F_STIM * (times + CLOCK_S / 2) + math.radians(phase_deg)
    return amplitude * np.imag(gain * np.exp(1j * angle)) + p.tia_offset_v


# counting rules of one frame, as gwalock_ctrl applies them

def frame_counts(p, z_source, amplitude=STIMULUS_V, phase_deg=0.0, q_lag=Q_LAG_CLOCKS, record=False):
    h = CLOCK_S / SUBSTEPS
    half = SUBSTEPS // 2
    times = (np.arange(FRAME_CLOCKS)[:, None] * SUBSTEPS + np.arange(SUBSTEPS)[None, :] + 0.5) * h
    x = tia_output(p, z_source, times, amplitude, phase_deg)
    ref = references(q_lag)
    decay_half, weights = leak_weights(p, half)
    step_weight = weights.sum()

    counts = []
    traces = []
    for lo, edge in ((ref["lo_i"], ref["edge_i"]), (ref["lo_q"], ref["edge_q"])):
        current = polarity(ref["chop"][:FRAME_CLOCKS])[:, None] * multiplier_current(p, x, lo[:FRAME_CLOCKS, None])

        # the frame reset clears the integrator and whatever came in during the pulse
        current[0, times[0] < RESET_S] = 0.0
        first = current[:, :half] @ weights
        second = current[:, half:] @ weights

        v = 0.0
        count = 0
        pending = 0
        trace = []
        for k in range(FRAME_CLOCKS):
            step = 0
            if k > 0 and not edge[k]:
                step = pending
                count += step
            drive = step_current(p, step) * step_weight
            v_fall = decay_half * v + first[k] + drive
            pending = decision(p, v_fall)
            v = decay_half * v_fall + second[k] + drive
            trace.append((v_fall, step))

        # the last decision is counted and its step is never taken
        count += pending
        counts.append(count)
        traces.append(np.array(trace))
    if record:
        return counts[0], counts[1], traces
    return counts[0], counts[1]


# single complex calibration on the 100 kohm resistor

def sensor_impedance(rs=calibration.RANDLES["rs"], rct=calibration.RANDLES["rct"], cdl=calibration.RANDLES["cdl"]):
    return 1 / calibration.randles_admittance(rs, rct, cdl, F_STIM)


def conversion(p, sensor=None, **frame):
    """Counts of the calibration and sensor frames, the measured admittance and its errors."""
    z_sensor = sensor_impedance() if sensor is None else sensor
    cal = frame_counts(p, calibration.R_CAL, **frame)
    meas = frame_counts(p, z_sensor, **frame)
    y_meas = calibration.admittance(complex(*meas), complex(*cal))
    y_true = 1 / z_sensor
    re_pct, phase_deg = calibration.errors(y_meas, y_true)
    return {"cal": cal, "sensor": meas, "y_meas": y_meas, "y_true": y_true,
            "re_error_pct": re_pct, "phase_error_deg": phase_deg}


# input noise at 10 khz, referred to a current source at elec

def input_noise(p, z_source=None, f=F_STIM):
    z_sensor = sensor_impedance() if z_source is None else z_source
    multiplier = p.multiplier_noise_v_rthz / abs(transimpedance(p, z_sensor, f))
    return math.hypot(p.tia_noise_a_rthz, multiplier)


def resistor_noise(r, temp_c=25.0):
    return math.sqrt(4 * BOLTZMANN * (temp_c + 273.15) / r)
