"""Records of the channel model too long for CI, written as a markdown document."""

import argparse
import math
import os
import sys

import numpy as np

from gwalock import calibration, model

PHASES_DEG = range(0, 360, 15)
RCT_OHM = (100e3, 200e3, 500e3, 1e6, 2e6)
CDL_F = (20e-12, 50e-12, 80e-12, 120e-12, 200e-12)
FULL_SCALE_A = 100e-9
OVERLOAD_OHM = 50e3
DRAWS = 100
SEED = 1

# one-sigma spreads of the block parameters, set from the spreads that the design notes record
# (transconductance and step copies in iq_gain's samples, load offsets, the comparators' 3 mV)
SIGMA = {
    "rm_ohm": 0.01,
    "step_up_c": 0.025,
    "step_down_c": 0.025,
    "pair_offset_v": 0.5e-3,
    "load_offset_a": 2e-9,
    "tia_offset_v": 1.0e-3,
    "upper_v": 3e-3,
    "lower_v": 3e-3,
}
RELATIVE = ("rm_ohm", "step_up_c", "step_down_c")


def within_full_scale(source):
    return abs(model.STIMULUS_V / model.impedance(source)) <= FULL_SCALE_A * (1 + 1e-9)


def phase_sweep(p):
    rows = []
    for phase in PHASES_DEG:
        result = model.steady_conversion(p, phase_deg=phase)
        magnitude = 100 * abs(result["y_meas"] - result["y_true"]) / abs(result["y_true"])
        rows.append((phase, *result["sensor"], result["re_error_pct"], result["phase_error_deg"], magnitude))
    return rows


def randles_grid(p):
    rows = []
    for rct in RCT_OHM:
        for cdl in CDL_F:
            source = {"rs": calibration.RANDLES["rs"], "rct": rct, "cdl": cdl}
            if not within_full_scale(source):
                rows.append((rct, cdl, None))
                continue
            result = model.conversion(p, sensor=source)
            rows.append((rct, cdl, result))
    return rows


def overload(p):
    """Count of a resistor at twice full scale against twice the calibration count."""
    result = model.conversion(p, sensor=OVERLOAD_OHM)
    expected = 2 * result["cal"][0]
    return result["cal"][0], result["sensor"][0], expected


def mismatch(p, draws=DRAWS, seed=SEED):
    rng = np.random.default_rng(seed)
    rows = []
    for _ in range(draws):
        changes = {}
        for name, sigma in SIGMA.items():
            value = getattr(p, name)
            if name in RELATIVE:
                changes[name] = value * (1 + sigma * rng.standard_normal())
            else:
                changes[name] = value + sigma * rng.standard_normal()
        result = model.conversion(p.replace(**changes))
        rows.append((*result["cal"], *result["sensor"], result["re_error_pct"], result["phase_error_deg"]))
    return np.array(rows, dtype=float)


def corner_section(corner, p, run):
    lines = [f"## {corner}", "", f"Parameters from {run}.", ""]

    lines += ["### Sensor phase against the frame", "",
              "The sensor's stimulus is advanced against the references and the frame, both frames in the steady "
              "state, and the calibration frame is taken at zero. The errors are taken against the advanced "
              "admittance, so the real-part error grows where its real part is small. The last column is the "
              "error's magnitude over the admittance's.", "",
              "| Advance (deg) | count_i | count_q | Real-part error (%) | Phase error (deg) | Magnitude error (%) |",
              "|---|---|---|---|---|---|"]
    sweep = phase_sweep(p)
    for phase, count_i, count_q, re_pct, phase_err, magnitude in sweep:
        lines.append(f"| {phase} | {count_i} | {count_q} | {re_pct:.2f} | {phase_err:.2f} | {magnitude:.2f} |")
    worst = max(sweep, key=lambda row: row[5])
    lines += ["", f"The largest error magnitude is {worst[5]:.2f} % of the admittance, at {worst[0]} deg, and the "
              f"largest phase error {max(row[4] for row in sweep):.2f} deg.", ""]

    lines += ["### Real-part error over the sensor", "",
              "Rs is 10 kOhm. A blank cell lies beyond full scale (100 nA at 10 mV). The error is taken over the "
              "real part, which falls to a few percent of the admittance at large Rct, where one count of "
              "count_i is several percent of it.", "",
              "| Rct \\ Cdl | " + " | ".join(f"{cdl * 1e12:.0f} pF" for cdl in CDL_F) + " |",
              "|---|" + "---|" * len(CDL_F)]
    grid = randles_grid(p)
    worst_grid = None
    for rct in RCT_OHM:
        cells = []
        for row_rct, cdl, result in grid:
            if row_rct != rct:
                continue
            if result is None:
                cells.append("")
                continue
            cells.append(f"{result['re_error_pct']:.2f}")
            if worst_grid is None or result["re_error_pct"] > worst_grid[2]:
                worst_grid = (rct, cdl, result["re_error_pct"])
        lines.append(f"| {rct / 1e3:.0f} kOhm | " + " | ".join(cells) + " |")
    lines += ["", f"The largest is {worst_grid[2]:.2f} % at Rct {worst_grid[0] / 1e3:.0f} kOhm and "
              f"Cdl {worst_grid[1] * 1e12:.0f} pF.", ""]

    cal, count, expected = overload(p)
    lines += ["### Overload", "",
              f"A {OVERLOAD_OHM / 1e3:.0f} kOhm resistor (twice full scale) counts {count} on count_i, against "
              f"{expected} for twice the calibration count of {cal}, so the count falls "
              f"{100 * (expected - count) / expected:.1f} % short.", ""]

    table = mismatch(p)
    lines += ["### Spread over block-parameter draws", "",
              f"{DRAWS} draws with seed {SEED}, each parameter normal about its value at this corner with the "
              "sigma below, the same draw on both paths. The sigmas are set from the spreads that doc/notes.md "
              "records (iq_gain's mismatch samples, the load offset currents, the comparators' sizing), not from "
              "sampled block simulations, and the model has no I/Q mismatch.", "",
              "| Parameter | Sigma |", "|---|---|"]
    for name, sigma in SIGMA.items():
        lines.append(f"| {name} | {sigma * 100:.1f} % |" if name in RELATIVE else f"| {name} | {sigma:.3g} |")
    lines += ["", "| Figure | Mean | Std | Min | Max |", "|---|---|---|---|---|"]
    for index, name in enumerate(("Calibration count_i", "Calibration count_q", "Sensor count_i", "Sensor count_q",
                                  "Real-part error (%)", "Phase error (deg)")):
        column = table[:, index]
        lines.append(f"| {name} | {column.mean():.2f} | {column.std():.2f} | {column.min():.2f} | {column.max():.2f} |")
    lines.append("")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", nargs=3, action="append", metavar=("CORNER", "PARAMETERS", "RUN"), required=True,
                        help="a corner, its parameter file and the run that wrote it")
    args = parser.parse_args(argv)
    lines = ["# Model records", "",
             "These records run the channel model (gwalock/model.py) on the parameters that the model bench "
             "measured from block simulations at each corner. They come from the model alone, not from "
             "transistors. The model bench compares the model with one transistor conversion of the sensor.", "",
             "Generated by gwalock/model_records.py (make model-records).", ""]
    for corner, path, run in args.corner:
        try:
            p = model.load_parameters(path)
        except model.ParameterError as err:
            print(f"model records: {corner}: {err}", file=sys.stderr)
            return 1
        lines += corner_section(corner, p, run)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
