import math
import os
import re
import shutil
import subprocess
import sys
import time

# numpy on one thread, as every simulation here
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
sys.path.insert(0, ROOT)
from gwalock import calibration, model  # noqa: E402

HERE = os.path.join(ROOT, "benches", "model")
FIGURE = re.compile(r"^([a-z_][a-z_0-9]*) = (\S+)\s*$")
POINT = re.compile(r"^point (\d+) (\S+) (\S+) (\S+) (\S+)\s*$")
FULL_SCALE_A = 100e-9
FIT_SPAN = 1.3
HOLD_OHM = 10e6


class BenchError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def strip_includes(text):
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))


def compose(deck_text, env, extra=""):
    """The deck's title, the corner's header and the cells, then the deck without its own includes."""
    title, _, body = deck_text.partition("\n")
    return "\n".join([title, f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
                      extra, strip_includes(body), ""])


def run_deck(name, text, env):
    folder = env["SIGNOFF_DIR"]
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    start = time.monotonic()
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    with open(log) as handle:
        lines = handle.read().splitlines()
    stops = [line for line in lines if "timestep too small" in line.lower() or "simulation aborted" in line.lower()]
    return result.returncode, lines, stops, seconds


def figures(lines):
    values = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values


def need(values, names, deck):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"deck {deck} gave no {', '.join(missing)}")
    return [values[name] for name in names]


def block(name, env):
    with open(os.path.join(HERE, f"{name}.spice")) as handle:
        text = compose(handle.read(), env)
    code, lines, stops, seconds = run_deck(name, text, env)
    if code != 0 or stops:
        raise BenchError(f"deck {name} failed (exit {code}{', ' + stops[0] if stops else ''})")
    print(f"{name}_deck_s = {seconds:.1f}")
    return lines


def multiplier_fit(lines, span):
    """Odd-order fit of the quad's transfer within +/- span, offsets from the two lo states."""
    points = []
    for line in lines:
        match = POINT.match(line.strip())
        if match:
            points.append([float(value) for value in match.groups()[1:]])
    if len(points) < 8:
        raise BenchError("deck mult gave too few points of its dc transfer")
    x0, i0, x1, i1 = np.array(points).T
    keep = (np.abs(x0) <= span) & (np.abs(x1) <= span)
    if keep.sum() < 6:
        raise BenchError(f"deck mult has too few points within +/- {span * 1e3:.0f} mV")
    x = (x0 + x1)[keep] / 2
    product = (i0 - i1)[keep] / 2
    load = (i0 + i1)[keep] / 2
    b3, b2, b1, b0 = np.polyfit(x, product, 3)
    if b1 <= 0:
        raise BenchError("the multiplier's transfer has no positive slope; lo polarity reversed")
    return {"rm_ohm": 1 / b1, "cubic_per_v2": -b3 / b1, "pair_offset_v": b0 / b1,
            "load_offset_a": float(np.mean(load)), "even_per_v": b2 / b1}


def measure_blocks(env):
    tia = figures(block("tia", env))
    rf, cf, a0, gbw, offset, c_elec, noise_tia = need(
        tia, ["rf_ohm", "cf_f", "ota_gain", "ota_gbw_hz", "tia_offset_v", "c_elec_f", "tia_noise_a_rthz"], "tia")
    zt_cal = complex(*need(tia, ["zt_cal_re", "zt_cal_im"], "tia"))

    mult_lines = block("mult", env)
    mult = figures(mult_lines)
    (noise_loose,) = need(mult, ["multiplier_noise_v_rthz"], "mult")
    fit = multiplier_fit(mult_lines, FIT_SPAN * abs(zt_cal) * FULL_SCALE_A)

    # the two holding resistors' noise, referred to the multiplier's input
    kelvin = float(os.environ.get("SIGNOFF_TEMP", "25")) + 273.15
    holding = fit["rm_ohm"] * math.sqrt(2 * model.BOLTZMANN * kelvin / HOLD_OHM)
    if noise_loose <= holding:
        raise BenchError("deck mult: the multiplier's noise is below that of its holding resistors")
    noise_mult = math.sqrt(noise_loose ** 2 - holding ** 2)

    integ = figures(block("integ", env))
    c_side, up_v, down_v, tau = need(integ, ["c_side_f", "step_up_v", "step_down_v", "hold_tau_s"], "integ")

    cmp = figures(block("cmp", env))
    upper, lower = need(cmp, ["trip_hi_v", "trip_lo_v"], "cmp")

    values = {
        "rf_ohm": rf, "cf_f": cf, "ota_gain": a0, "ota_gbw_hz": gbw, "tia_offset_v": offset, "c_elec_f": c_elec,
        "rm_ohm": fit["rm_ohm"], "cubic_per_v2": fit["cubic_per_v2"], "pair_offset_v": fit["pair_offset_v"],
        "load_offset_a": fit["load_offset_a"],
        "c_side_f": c_side, "hold_tau_s": tau, "step_up_c": c_side * up_v / 2, "step_down_c": c_side * down_v / 2,
        "upper_v": upper, "lower_v": lower,
        "tia_noise_a_rthz": noise_tia, "multiplier_noise_v_rthz": noise_mult,
    }
    return model.check_parameters(values, "block simulations"), zt_cal, fit["even_per_v"]


def conversion(env):
    """The channel bench's own deck, with the analog top and the logic inlined as signoff does."""
    folder = env["SIGNOFF_DIR"]
    record = os.path.join(folder, "counts.txt")
    if os.path.exists(record):
        os.remove(record)
    vvp = os.path.join(folder, "gwalock_ctrl.vvp")
    shutil.copy(os.path.join(ROOT, "build", "rtl", "gwalock_ctrl.vvp"), vvp)
    with open(os.path.join(ROOT, "spice", "gwalock_afe.spice")) as handle:
        afe = strip_includes(handle.read())
    with open(os.path.join(ROOT, "benches", "gwalock_ctrl.inc")) as handle:
        ctrl = handle.read().replace("$ROOT/build/rtl/gwalock_ctrl.vvp", "./gwalock_ctrl.vvp")
    with open(os.path.join(ROOT, "benches", "channel.spice")) as handle:
        text = compose(handle.read(), env, extra=afe + "\n" + ctrl)
    code, lines, stops, seconds = run_deck("channel", text, env)
    print(f"conversion_s = {seconds:.1f}")
    if stops:
        raise BenchError(f"the transistor conversion stopped: {stops[0].strip()}")
    try:
        counts = calibration.read_counts(record)
    except calibration.RecordError as err:
        raise BenchError(f"the transistor conversion gave no counts (exit {code}): {err}") from None
    if code != 0:
        raise BenchError(f"the transistor conversion exited with {code}")
    return counts


def main():
    env = environment()
    parameters, zt_cal, even = measure_blocks(env)
    path = os.path.join(env["SIGNOFF_DIR"], "parameters.json")
    model.write_parameters(path, parameters, corner=env["SIGNOFF_CORNER"])
    parameters = model.load_parameters(path)

    # the model's parameters, in the units of the design notes
    p = parameters
    print(f"rf_mohm = {p.rf_ohm / 1e6:.5g}")
    print(f"cf_pf = {p.cf_f * 1e12:.4g}")
    print(f"ota_gain_db = {20 * np.log10(p.ota_gain):.4g}")
    print(f"ota_gbw_mhz = {p.ota_gbw_hz / 1e6:.4g}")
    print(f"tia_offset_mv = {p.tia_offset_v * 1e3:.4g}")
    print(f"c_elec_pf = {p.c_elec_f * 1e12:.4g}")
    print(f"rm_mohm = {p.rm_ohm / 1e6:.5g}")
    print(f"cubic_per_v2 = {p.cubic_per_v2:.4g}")
    print(f"even_per_v = {even:.4g}")
    print(f"pair_offset_mv = {p.pair_offset_v * 1e3:.4g}")
    print(f"load_offset_na = {p.load_offset_a * 1e9:.4g}")
    print(f"c_side_pf = {p.c_side_f * 1e12:.5g}")
    print(f"hold_tau_us = {p.hold_tau_s * 1e6:.4g}")
    print(f"step_up_fc = {p.step_up_c * 1e15:.5g}")
    print(f"step_down_fc = {p.step_down_c * 1e15:.5g}")
    print(f"upper_mv = {p.upper_v * 1e3:.4g}")
    print(f"lower_mv = {p.lower_v * 1e3:.4g}")
    zt_model = model.transimpedance(p, calibration.R_CAL)
    print(f"zt_cal_check_pct = {100 * abs(zt_model / zt_cal - 1):.3g}")

    result = model.conversion(p)
    print(f"model_cal_count_i = {result['cal'][0]}")
    print(f"model_cal_count_q = {result['cal'][1]}")
    print(f"model_count_i = {result['sensor'][0]}")
    print(f"model_count_q = {result['sensor'][1]}")
    print(f"model_re_error_pct = {result['re_error_pct']:.4g}")
    print(f"model_phase_error_deg = {result['phase_error_deg']:.4g}")
    print(f"model_noise_pa_rthz = {model.input_noise(p) * 1e12:.4g}")
    sys.stdout.flush()

    counts = conversion(env)
    print(f"transistor_cal_count_i = {counts['count_i_cal']}")
    print(f"transistor_cal_count_q = {counts['count_q_cal']}")
    print(f"transistor_count_i = {counts['count_i_sensor']}")
    print(f"transistor_count_q = {counts['count_q_sensor']}")
    measured = model.calibrate((counts["count_i_cal"], counts["count_q_cal"]),
                               (counts["count_i_sensor"], counts["count_q_sensor"]), result["y_true"])
    print(f"transistor_re_error_pct = {measured['re_error_pct']:.4g}")
    print(f"transistor_phase_error_deg = {measured['phase_error_deg']:.4g}")
    if counts["count_i_sensor"] == 0:
        raise BenchError("the transistors' sensor count_i is zero, so the error has no reference")
    error = 100 * abs(result["sensor"][0] - counts["count_i_sensor"]) / abs(counts["count_i_sensor"])
    print(f"count_error_pct = {error:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ParameterError) as err:
        print(f"model bench: {err}", file=sys.stderr)
        sys.exit(1)
