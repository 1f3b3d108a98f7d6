"""Behavioural model of the gwalock channel: counts of a frame, the calibrated admittance and the input noise."""

import json
import math
from dataclasses import dataclass, fields

import numpy as np
from scipy import signal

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


# sources: a resistance, or a randles sensor as a dict of rs, rct and cdl (rs includes the bench's 100 ohm)

RANDLES = dict(calibration.RANDLES)


def impedance(source, f=F_STIM):
    if isinstance(source, dict):
        return 1 / calibration.randles_admittance(source["rs"], source["rct"], source["cdl"], f)
    return complex(source)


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


def tia_state_space(p, source):
    """States: the voltage across cdl, elec and the ota output, each against vref; input: the stimulus.
    The ota is one pole, A0 / (1 + s A0 / wgbw), driving rf || cf into elec."""
    pole = 2 * math.pi * p.ota_gbw_hz / p.ota_gain
    c_node = p.c_elec_f + C_BENCH_F + p.cf_f
    a = np.zeros((3, 3))
    b = np.zeros(3)
    if isinstance(source, dict):
        g = 1 / source["rs"]
        a[0] = [-(g + 1 / source["rct"]) / source["cdl"], -g / source["cdl"], 0]
        b[0] = g / source["cdl"]
        a[1, 0] = -g / c_node
    else:
        g = 1 / float(source)
    a[2] = [0, -pole * p.ota_gain, -pole]
    a[1, 1] = (-g - 1 / p.rf_ohm - p.cf_f * pole * p.ota_gain) / c_node
    a[1, 2] = (1 / p.rf_ohm - p.cf_f * pole) / c_node
    b[1] = g / c_node
    c = np.array([[0, 0, -1.0]])
    return a, b[:, None], c, np.zeros((1, 1))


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


# counting rules of one frame, as gwalock_ctrl applies them

def frame_counts(p, x, q_lag=Q_LAG_CLOCKS, record=False):
    """count_i and count_q of one frame from vref - vtia at the substeps' midpoints."""
    half = SUBSTEPS // 2
    times = substep_times()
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


# the frame of 160 clocks: references and chopping, registered on the rising edges 0 to FRAME_CLOCKS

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


def substep_times():
    h = CLOCK_S / SUBSTEPS
    return (np.arange(FRAME_CLOCKS)[:, None] * SUBSTEPS + np.arange(SUBSTEPS)[None, :] + 0.5) * h


def steady_tia_output(p, source, amplitude=STIMULUS_V, phase_deg=0.0):
    """vref - vtia long after the source was connected; phase_deg advances the stimulus against ref_i."""
    angle = 2 * math.pi * F_STIM * (substep_times() + CLOCK_S / 2) + math.radians(phase_deg)
    gain = stimulus_gain(p, impedance(source))
    return amplitude * np.imag(gain * np.exp(1j * angle)) + p.tia_offset_v


# the channel bench: the stimulus starts half a clock before the first frame, in phase with ref_i,
# and each later source is switched in half a clock before its frame, with cdl discharged

def bench_tia_output(p, sources, amplitude=STIMULUS_V):
    """vref - vtia at the substeps' midpoints, one (FRAME_CLOCKS, SUBSTEPS) array a source."""
    h = CLOCK_S / SUBSTEPS
    span = FRAME_CLOCKS * SUBSTEPS * 2
    state = np.zeros(3)
    pieces = []
    for number, source in enumerate(sources):
        start = number * FRAME_CLOCKS * CLOCK_S - CLOCK_S / 2
        # the last source runs half a clock past its frame, the others until the next is switched in
        last = number == len(sources) - 1
        offsets = np.arange(span + (SUBSTEPS if last else 0) + 1) * h / 2
        drive = amplitude * np.sin(2 * math.pi * F_STIM * (start + offsets + CLOCK_S / 2))
        state[0] = 0.0
        _, x, states = signal.lsim(tia_state_space(p, source), drive, offsets, X0=state)
        state = states[-1].copy()
        pieces.append(x[:-1])
    timeline = np.concatenate(pieces + [x[-1:]])
    middles = timeline[SUBSTEPS + 1::2]
    return [middles[number * FRAME_CLOCKS * SUBSTEPS:(number + 1) * FRAME_CLOCKS * SUBSTEPS]
            .reshape(FRAME_CLOCKS, SUBSTEPS) + p.tia_offset_v for number in range(len(sources))]


# single complex calibration on the 100 kohm resistor

def calibrate(cal, sensor, y_true):
    y_meas = calibration.admittance(complex(*sensor), complex(*cal))
    re_pct, phase_deg = calibration.errors(y_meas, y_true)
    return {"cal": tuple(cal), "sensor": tuple(sensor), "y_meas": y_meas, "y_true": y_true,
            "re_error_pct": re_pct, "phase_error_deg": phase_deg}


def conversion(p, sensor=None, q_lag=Q_LAG_CLOCKS, amplitude=STIMULUS_V):
    """The channel bench: a frame on the calibration resistor, then one on the sensor, on one instance."""
    source = RANDLES if sensor is None else sensor
    x_cal, x_sensor = bench_tia_output(p, [calibration.R_CAL, source], amplitude)
    cal = frame_counts(p, x_cal, q_lag)
    counts = frame_counts(p, x_sensor, q_lag)
    return calibrate(cal, counts, 1 / impedance(source))


def steady_conversion(p, sensor=None, q_lag=Q_LAG_CLOCKS, phase_deg=0.0, amplitude=STIMULUS_V):
    """Both frames in the steady state, the sensor's stimulus advanced by phase_deg against the frame."""
    source = RANDLES if sensor is None else sensor
    cal = frame_counts(p, steady_tia_output(p, calibration.R_CAL, amplitude), q_lag)
    counts = frame_counts(p, steady_tia_output(p, source, amplitude, phase_deg), q_lag)
    y_true = np.exp(1j * math.radians(phase_deg)) / impedance(source)
    return calibrate(cal, counts, y_true)


# input noise at 10 khz, referred to a current source at elec

def input_noise(p, source=None, f=F_STIM):
    z_source = impedance(RANDLES if source is None else source, f)
    multiplier = p.multiplier_noise_v_rthz / abs(transimpedance(p, z_source, f))
    return math.hypot(p.tia_noise_a_rthz, multiplier)

