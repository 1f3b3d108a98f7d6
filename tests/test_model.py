import cmath
import importlib.util
import math
import os

import numpy as np
import pytest

from gwalock import calibration, model

CASES = os.path.join(os.path.dirname(__file__), "cases", "model")
BENCH = os.path.join(os.path.dirname(__file__), "..", "benches", "model", "bench.py")


def case(name):
    return os.path.join(CASES, name)


@pytest.fixture
def plan():
    return model.load_parameters(case("plan.json"))


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", BENCH)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


# the plan's channel

def test_plan_counts(plan):
    result = model.conversion(plan)
    assert abs(result["cal"][0] - 92) <= 1
    assert abs(result["cal"][1]) <= 1
    assert abs(result["sensor"][0] - 46) <= 1
    assert abs(result["sensor"][1] - 42) <= 1
    assert result["re_error_pct"] < 3


def test_double_step_halves_counts(plan):
    double = plan.replace(step_up_c=2 * plan.step_up_c, step_down_c=2 * plan.step_down_c,
                          upper_v=2 * plan.upper_v, lower_v=2 * plan.lower_v)
    result = model.conversion(double)
    assert abs(result["cal"][0] - 46) <= 1
    assert abs(result["sensor"][0] - 23) <= 1
    assert abs(result["sensor"][1] - 21) <= 1


def test_double_transresistance_halves_counts(plan):
    double = plan.replace(rm_ohm=2 * plan.rm_ohm)
    cal_i, _ = model.frame_counts(double, model.steady_tia_output(double, calibration.R_CAL))
    assert abs(cal_i - 46) <= 1


def test_steady_state_agrees_with_the_bench(plan):
    bench = model.conversion(plan)
    steady = model.steady_conversion(plan)
    assert abs(bench["cal"][0] - steady["cal"][0]) <= 1
    assert abs(bench["sensor"][0] - steady["sensor"][0]) <= 1


def test_swapped_reference_edge_flips_phase(plan):
    normal = model.conversion(plan)
    swapped = model.conversion(plan, q_lag=-model.Q_LAG_CLOCKS)
    assert normal["sensor"][1] > 30
    assert swapped["sensor"][1] < -30
    assert cmath.phase(normal["y_meas"]) > 0.5
    assert cmath.phase(swapped["y_meas"]) < -0.5


def test_resistor_and_capacitor_signs(plan):
    resistor = model.frame_counts(plan, model.steady_tia_output(plan, 200e3))
    capacitor = model.frame_counts(plan, model.steady_tia_output(plan, 1 / (2j * math.pi * model.F_STIM * 80e-12)))
    assert resistor[0] > 40 and abs(resistor[1]) <= 2
    assert capacitor[1] > 40 and abs(capacitor[0]) <= 3


def test_drop_rule_and_frame_end(plan):
    _, _, traces = model.frame_counts(plan, model.steady_tia_output(plan, calibration.R_CAL), record=True)
    steps_i = traces[0][:, 1]
    steps_q = traces[1][:, 1]
    assert steps_i[0] == 0 and steps_q[0] == 0
    assert all(steps_i[k] == 0 for k in range(20, model.FRAME_CLOCKS, 20))
    assert all(steps_q[k] == 0 for k in range(10, model.FRAME_CLOCKS, 20))
    assert np.count_nonzero(steps_i) > 60


def test_leak_lowers_count(plan):
    x = model.steady_tia_output(plan, calibration.R_CAL)
    held = model.frame_counts(plan, x)[0]
    leaky = model.frame_counts(plan.replace(hold_tau_s=20e-6), x)[0]
    assert leaky < held - 2


def test_offsets_cancel_over_the_frame(plan):
    offset = plan.replace(pair_offset_v=2e-3, load_offset_a=5e-9, tia_offset_v=1e-3)
    assert abs(model.conversion(offset)["cal"][0] - model.conversion(plan)["cal"][0]) <= 1
    still = model.frame_counts(offset, model.steady_tia_output(offset, 1e15))
    assert abs(still[0]) <= 1 and abs(still[1]) <= 1


def test_tia_transfer(plan):
    zt = model.transimpedance(plan, 1e15, f=1.0)
    assert abs(zt - plan.rf_ohm) / plan.rf_ohm < 1e-3
    ideal = plan.replace(ota_gain=1e9, ota_gbw_hz=1e12)
    pole = model.transimpedance(ideal, 1e15, f=1 / (2 * math.pi * plan.rf_ohm * plan.cf_f))
    assert math.degrees(cmath.phase(pole)) == pytest.approx(-45, abs=0.5)
    assert abs(pole) == pytest.approx(plan.rf_ohm / math.sqrt(2), rel=1e-3)
    loaded = model.transimpedance(plan, 1e15, f=1e6)
    assert abs(loaded) < abs(model.transimpedance(ideal, 1e15, f=1e6))


def test_multiplier_polarity(plan):
    assert model.multiplier_current(plan, 0.1, 0) == pytest.approx(0.1 / plan.rm_ohm)
    assert model.multiplier_current(plan, 0.1, 1) == pytest.approx(-0.1 / plan.rm_ohm)


def test_noise_sum(plan):
    quiet = plan.replace(multiplier_noise_v_rthz=0.0)
    assert model.input_noise(quiet) == pytest.approx(plan.tia_noise_a_rthz)
    alone = plan.replace(tia_noise_a_rthz=0.0)
    zt = abs(model.transimpedance(plan, model.impedance(model.RANDLES)))
    assert model.input_noise(alone) == pytest.approx(plan.multiplier_noise_v_rthz / zt)
    assert 0.35e-12 < model.input_noise(alone) < 0.45e-12


# the parameter file

def test_parameter_file_round_trip(plan, tmp_path):
    path = tmp_path / "parameters.json"
    model.write_parameters(path, plan, corner="tt")
    assert model.load_parameters(path) == plan


@pytest.mark.parametrize("name", ["absent.json", "missing.json", "garbled.json", "word.json"])
def test_bad_parameter_file_fails(name):
    with pytest.raises(model.ParameterError):
        model.load_parameters(case(name))


def test_wrong_sign_fails(plan):
    values = {name: getattr(plan, name) for name in model.NAMES}
    values["lower_v"] = 0.07
    with pytest.raises(model.ParameterError):
        model.check_parameters(values)


# the bench's measurement of the multiplier and its figures

def synthetic_points(rm=1.25e6, cubic=0.5, vos=1e-3, load=2e-9, swap=False):
    x = np.linspace(-0.16, 0.16, 33)
    g = ((x + vos) - cubic * (x + vos) ** 3) / rm
    i0, i1 = g + load, -g + load
    if swap:
        i0, i1 = i1, i0
    return [f"point {k} {x[k]} {i0[k]} {x[k]} {i1[k]}" for k in range(len(x))]


def test_multiplier_fit_known_transfer():
    bench = load_bench()
    fit = bench.multiplier_fit(synthetic_points(), 0.15)
    assert fit["rm_ohm"] == pytest.approx(1.25e6, rel=1e-3)
    assert fit["cubic_per_v2"] == pytest.approx(0.5, rel=0.05)
    assert fit["pair_offset_v"] == pytest.approx(1e-3, rel=0.05)
    assert fit["load_offset_a"] == pytest.approx(2e-9, rel=1e-3)


def test_multiplier_fit_swapped_lo_fails():
    bench = load_bench()
    with pytest.raises(bench.BenchError):
        bench.multiplier_fit(synthetic_points(swap=True), 0.15)


def test_multiplier_fit_too_few_points_fails():
    bench = load_bench()
    with pytest.raises(bench.BenchError):
        bench.multiplier_fit(synthetic_points()[:5], 0.15)
    with pytest.raises(bench.BenchError):
        bench.multiplier_fit(["garbage"], 0.15)


def test_figures_and_missing_figure():
    bench = load_bench()
    values = bench.figures(["rf_ohm = 999297", "i0                  =  -1.03e-04", "cf_f = ", "x = 1 2"])
    assert values == {"rf_ohm": 999297.0}
    with pytest.raises(bench.BenchError):
        bench.need(values, ["rf_ohm", "cf_f"], "tia")


# the records

def test_records_full_scale_and_overload(plan):
    from gwalock import model_records
    assert model_records.within_full_scale(100e3)
    assert not model_records.within_full_scale(50e3)
    assert not model_records.within_full_scale({"rs": 10e3, "rct": 200e3, "cdl": 200e-12})
    cal, count, expected = model_records.overload(plan)
    assert expected == 2 * cal
    assert 0.8 * expected < count < expected


def test_records_draws_repeat(plan):
    from gwalock import model_records
    first = model_records.mismatch(plan, draws=3)
    again = model_records.mismatch(plan, draws=3)
    assert np.array_equal(first, again)
    assert first.shape == (3, 6)


def test_records_missing_parameters_fail(capsys):
    from gwalock import model_records
    assert model_records.main(["--corner", "tt", case("absent.json"), "no run"]) == 1
    assert "no parameter file" in capsys.readouterr().err


def test_compose_puts_the_corner_first_and_drops_includes():
    bench = load_bench()
    env = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice"}
    deck = bench.compose("title line\n.include ../../spice/gwalock_tia.spice\nr1 a b 1k\n.INCLUDE x.spice\n.end\n", env)
    lines = deck.splitlines()
    assert lines[:3] == ["title line", ".include /run/header.spice", ".include /run/cells.spice"]
    assert "r1 a b 1k" in lines and ".end" in lines
    assert not any("gwalock_tia" in line or "x.spice" in line for line in lines)


def test_bench_outside_signoff_fails(monkeypatch):
    bench = load_bench()
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(bench.BenchError):
        bench.environment()
