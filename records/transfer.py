"""Writes doc/transfer.md from the runs of benches/transfer.spice and the step sizes of iq_gain.

Generated file: doc/transfer.md is written by this script (make transfer).
"""

import argparse
import glob
import os
import re
import sys

R_SOURCE = 100.0
FULL_SCALE_NA = 100.0
STIMULUS_MV = 10.0

# frame order of the bench, total resistance at elec in ohms (None: electrode open)
FRAMES = [100e3, None, 666.7e3, 333e3, 200e3, 133.3e3, 100e3, 80e3, 66.7e3, 50e3]
CALIBRATION = 0
FIT_LOW, FIT_HIGH = 0.15, 1.0
RANGE_PCT = 1.0

PATHS = {"0": "I", "10": "Q"}
FOLDER = re.compile(r"^(?P<corner>\w+?)_lag_(?P<lag>\d+)(\.0)?$")
STEP = re.compile(r"^step_(?P<edge>up|dn)_(?P<path>[iq])_mv\s*=\s*(?P<value>\S+)\s*$")
STOP = re.compile(r"Timestep too small; time = (?P<time>[-+0-9.eE]+)")
FRAME_FIELDS = ("t_valid_us", "count_i", "count_q", "residue_i_mv", "residue_q_mv", "last_i", "last_q",
                "dem_i_mv", "dem_q_mv")


class RecordError(ValueError):
    pass


def input_na(resistance):
    return 0.0 if resistance is None else STIMULUS_MV * 1e-3 / resistance * 1e9


def read_steps(path):
    """Up and down step of each path in mV of integrator differential, as printed by iq_gain."""
    try:
        text = open(path).read()
    except OSError as err:
        raise RecordError(f"no iq_gain log: {err}") from None
    steps = {}
    for line in text.splitlines():
        match = STEP.match(line.strip())
        if not match:
            continue
        try:
            value = float(match["value"])
        except ValueError:
            raise RecordError(f"{path}: step is not a number: {line!r}") from None
        steps[(match["path"].upper(), match["edge"])] = value
    for path_name in "IQ":
        if (path_name, "up") not in steps or (path_name, "dn") not in steps:
            raise RecordError(f"{path}: no up and down step for the {path_name} path")
        # an up step counts one up and pulls the differential down
        if not steps[(path_name, "up")] < 0 < steps[(path_name, "dn")]:
            raise RecordError(f"{path}: {path_name} steps of unexpected sign: "
                              f"up {steps[(path_name, 'up')]}, down {steps[(path_name, 'dn')]} mV")
    return steps


def read_frames(path):
    """Frames of one transfer run, and whether the run reached its end.
    A frame line must be whole; a run whose record is absent or lacks its closing line is marked stopped."""
    frames = []
    complete = False
    end_us = None
    try:
        text = open(path).read()
    except OSError:
        return frames, False, None
    for number, line in enumerate(text.splitlines(), 1):
        name, sep, value = (part.strip() for part in line.partition("="))
        if not line.strip():
            continue
        if not sep:
            raise RecordError(f"{path}:{number}: unexpected line {line!r}")
        try:
            numbers = [float(item) for item in value.split()]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in {line!r}") from None
        if name == "t_end_us" and len(numbers) == 1:
            end_us = numbers[0] * 1e6
        elif name == "frames" and len(numbers) == 1:
            complete = int(numbers[0]) == len(FRAMES) and len(frames) == len(FRAMES)
        elif name == f"frame_{len(frames) + 1}" and len(numbers) == len(FRAME_FIELDS):
            frames.append(dict(zip(FRAME_FIELDS, numbers)))
        else:
            raise RecordError(f"{path}:{number}: unexpected line {line!r}")
    return frames, complete, end_us


def stopped_at(log):
    """Time in us at which ngspice gave up the transient, from a run's log, or None."""
    try:
        text = open(log).read()
    except OSError:
        return None
    match = STOP.search(text)
    return float(match["time"]) * 1e6 if match else None


def corrected(count, last, residue_mv, step_up_mv, step_dn_mv):
    """Count plus the integrator's residue in steps.
    The frame's last decision is counted but its charge is still on the integrator, so it comes off first.
    A positive residue would be removed by up steps, which pull the differential down by |step_up|."""
    moved = count - last
    if residue_mv >= 0:
        return moved + residue_mv / -step_up_mv
    return moved + residue_mv / step_dn_mv


def fit_line(points):
    """Least-squares slope and offset of (x, y) points."""
    if len(points) < 2:
        raise RecordError("too few points for a line")
    n = len(points)
    mean_x = sum(x for x, _ in points) / n
    mean_y = sum(y for _, y in points) / n
    sxx = sum((x - mean_x) ** 2 for x, _ in points)
    sxy = sum((x - mean_x) * (y - mean_y) for x, y in points)
    slope = sxy / sxx
    return slope, mean_y - slope * mean_x


def usable_range(readings, line_slope):
    """Largest input (nA) up to which every reading stays within RANGE_PCT of the line's full-scale count.
    readings: (input_na, value or None) in any order. Returns the range (None if the smallest input fails),
    the first failing reading or None, and whether a missing reading cut the search short, in which case
    the range is only a lower bound."""
    tolerance = RANGE_PCT / 100 * line_slope * FULL_SCALE_NA
    largest = None
    for current, value in sorted(readings, key=lambda item: item[0]):
        if value is None:
            return largest, None, True
        if abs(value - line_slope * current) > tolerance:
            return largest, (current, value), False
        largest = current
    return largest, None, False


def analyse(frames, path_name, steps):
    """Raw and corrected readings of one path, the lines through zero and the calibration frame,
    the fitted offset and the usable range. Missing frames give None."""
    key = path_name.lower()
    rows = []
    for index, resistance in enumerate(FRAMES):
        current = input_na(resistance)
        if index < len(frames):
            frame = frames[index]
            raw = frame[f"count_{key}"]
            fixed = corrected(raw, frame[f"last_{key}"], frame[f"residue_{key}_mv"],
                              steps[(path_name, "up")], steps[(path_name, "dn")])
            rows.append({"input_na": current, "resistance": resistance, "raw": raw, "corrected": fixed,
                         "residue_mv": frame[f"residue_{key}_mv"], "last": frame[f"last_{key}"],
                         "dem_mv": frame[f"dem_{key}_mv"]})
        else:
            rows.append({"input_na": current, "resistance": resistance, "raw": None, "corrected": None,
                         "residue_mv": None, "last": None, "dem_mv": None})
    result = {"rows": rows, "raw_slope": None, "slope": None, "offset": None, "fit_slope": None,
              "range_na": None, "range_fail": None, "range_cut": True, "negated": False}
    calibration = rows[CALIBRATION]
    if calibration["raw"] is None:
        return result
    if abs(calibration["corrected"]) < 1:
        raise RecordError(f"{path_name} path: calibration frame reads {calibration['corrected']:.3g}")

    # a stimulus that lags ref_i reads negative on count_q; its readings are negated, residue and all
    if calibration["corrected"] < 0:
        result["negated"] = True
        for row in rows:
            for name in ("raw", "corrected"):
                if row[name] is not None:
                    row[name] = -row[name]
    result["raw_slope"] = calibration["raw"] / FULL_SCALE_NA
    result["slope"] = calibration["corrected"] / FULL_SCALE_NA
    for row in rows:
        for name, slope in (("raw", result["raw_slope"]), ("corrected", result["slope"])):
            row[f"{name}_deviation"] = None if row[name] is None else row[name] - slope * row["input_na"]
    fitted = [row for row in rows[CALIBRATION + 1:]
              if FIT_LOW * FULL_SCALE_NA - 1e-6 <= row["input_na"] <= FIT_HIGH * FULL_SCALE_NA + 1e-6]
    if fitted and all(row["corrected"] is not None for row in fitted):
        result["fit_slope"], result["offset"] = fit_line([(row["input_na"], row["corrected"]) for row in fitted])
    result["range_na"], result["range_fail"], result["range_cut"] = usable_range(
        [(row["input_na"], row["corrected"]) for row in rows], result["slope"])
    return result


def find_runs(folders):
    """Transfer runs by (corner, path): (record path, run label). folders: (folder, label) pairs."""
    runs = {}
    for folder, label in folders:
        found = sorted(glob.glob(os.path.join(folder, "spec", "transfer", "*")))
        if not found:
            raise RecordError(f"{folder}: no transfer runs")
        for run in found:
            match = FOLDER.match(os.path.basename(run))
            if not match or match["lag"] not in PATHS:
                raise RecordError(f"{run}: not a transfer run folder")
            runs[(match["corner"], PATHS[match["lag"]])] = (os.path.join(run, "transfer.txt"), label)
    return runs


def number(value, digits=2):
    if value is None:
        return "none"
    text = f"{value:.{digits}f}"
    return text[1:] if text.startswith("-") and text.strip("-0.") == "" else text


def describe_range(result):
    largest = result["range_na"]
    if result["range_fail"] is not None:
        current = result["range_fail"][0] / FULL_SCALE_NA
        if largest is None:
            return f"none (fails at {current:.2f} FS)"
        return f"{largest / FULL_SCALE_NA:.2f} FS (fails at {current:.2f} FS)"
    if result["range_cut"]:
        if largest is None:
            return "none (no reading)"
        return f"at least {largest / FULL_SCALE_NA:.2f} FS (no frame beyond)"
    return f"at least {largest / FULL_SCALE_NA:.2f} FS (every input passes)"


def document(runs, steps_by_corner, corners, steps_label):
    lines = [
        "# Count against input amplitude",
        "",
        "benches/transfer.spice converts ten frames in one run on the extracted core: the 100 kOhm "
        "calibration resistor, the electrode open, then resistors from 0.15 to 2 times full scale "
        "(100 nA amplitude from the 10 mV stimulus). The I pass runs the stimulus in phase with ref_i, "
        "the Q pass 10 clocks later, in phase with ref_q, and each path is judged against its own "
        "calibration count. The corrected count is the count of steps moved (the count less the frame's "
        "last decision, whose charge is still on the integrator) plus the integrator's differential "
        "5 ns before the reset, divided by the step that iq_gain measures at the same corner "
        "(the up step for a positive residue, the down step for a negative one). "
        "The Q pass's stimulus lags ref_i by a quarter period, so its counts are negative. They are given "
        "negated, after the correction, and marked so under Frames.",
        "",
        "Each deviation is taken from the line through zero and the calibration frame's count of the "
        f"same kind. The offset is that of a straight line fitted to the corrected counts from "
        f"{FIT_LOW} to {FIT_HIGH:g} times full scale. The usable range is the largest input up to which "
        f"every corrected reading stays within {RANGE_PCT:g} % of the full-scale count of its line. "
        "The tables are written by records/transfer.py.",
        "",
        "## Summary",
        "",
        "| Corner | Path | Calibration count (raw, corrected) | Fitted slope (count/nA) | Offset (count) "
        "| Usable range | Frames | Run |",
        "|---|---|---|---|---|---|---|---|",
    ]
    details = []
    problems = []
    for corner in corners:
        for path_name in "IQ":
            if (corner, path_name) not in runs:
                lines.append(f"| {corner} | {path_name} | not run | | | | 0 of {len(FRAMES)} | |")
                problems.append(f"{corner} {path_name}: not run")
                continue
            record, label = runs[(corner, path_name)]
            frames, complete, end_us = read_frames(record)
            result = analyse(frames, path_name, steps_by_corner[corner])
            status = f"{len(frames)} of {len(FRAMES)}"
            stop = stopped_at(os.path.join(os.path.dirname(record), "run.log"))
            if stop is not None:
                status += f" (stopped at {stop:.2f} us)"
                problems.append(f"{corner} {path_name}: ngspice stopped at {stop:.2f} us, after {len(frames)} frames")
            elif not complete:
                status += " (ended" + (f" at {end_us:.2f} us)" if end_us is not None else ", no record)")
                problems.append(f"{corner} {path_name}: run ended after {len(frames)} frames")
            calibration = result["rows"][CALIBRATION]
            if result["negated"]:
                status += ", negated"
            lines.append(
                f"| {corner} | {path_name} | {number(calibration['raw'], 0)}, {number(calibration['corrected'])} "
                f"| {number(result['fit_slope'], 4)} | {number(result['offset'])} | {describe_range(result)} "
                f"| {status} | {label} |")
            details.append((corner, path_name, label, result))
    lines += ["", f"Steps from {steps_label}.", ""]
    for corner, path_name, label, result in details:
        steps = steps_by_corner[corner]
        lines += [
            f"## {corner}, {path_name} path",
            "",
            f"Run: {label}. Steps {steps[(path_name, 'up')]:.2f} mV up and {steps[(path_name, 'dn')]:.2f} mV down.",
            "",
            "| Resistor | Input (FS) | Count | Deviation | Last decision | Residue (mV) | Corrected "
            "| Deviation | TIA demodulated (mV) |",
            "|---|---|---|---|---|---|---|---|---|",
        ]
        for index, row in enumerate(result["rows"]):
            resistor = "open" if row["resistance"] is None else f"{row['resistance'] / 1e3:g}k"
            if index == CALIBRATION:
                resistor += " (calibration)"
            if row["raw"] is None:
                lines.append(f"| {resistor} | {row['input_na'] / FULL_SCALE_NA:.2f} | no frame | | | | | | |")
                continue
            lines.append(
                f"| {resistor} | {row['input_na'] / FULL_SCALE_NA:.2f} | {number(row['raw'], 0)} "
                f"| {number(row.get('raw_deviation'))} | {row['last']:+.0f} | {number(row['residue_mv'], 1)} "
                f"| {number(row['corrected'])} | {number(row.get('corrected_deviation'))} "
                f"| {number(row['dem_mv'], 3)} |")
        lines.append("")
    lines += ["## Runs that did not finish", ""]
    lines += [f"- {problem}" for problem in problems] or ["None."]
    return "\n".join(lines) + "\n", problems


def parse_pair(text):
    folder, sep, label = text.partition("=")
    if not sep or not folder or not label:
        raise argparse.ArgumentTypeError(f"expected FOLDER=LABEL, got {text!r}")
    return folder, label


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", type=parse_pair, action="append", required=True,
                        help="FOLDER=LABEL: a signoff sim --out folder of transfer runs and the command that made it")
    parser.add_argument("--steps", type=parse_pair, required=True,
                        help="FOLDER=LABEL: a signoff sim --out folder of iq_gain runs at the same corners")
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    parser.add_argument("--output", required=True)
    args = parser.parse_args()
    corners = args.corners.split(",")
    try:
        runs = find_runs(args.runs)
        steps = {corner: read_steps(os.path.join(args.steps[0], "spec", "iq_gain", corner, "run.log"))
                 for corner in corners if any(key[0] == corner for key in runs)}
        text, problems = document(runs, steps, corners, args.steps[1])
    except RecordError as err:
        sys.exit(str(err))
    with open(args.output, "w") as handle:
        handle.write(text)
    if problems:
        sys.exit("incomplete: " + "; ".join(problems))


if __name__ == "__main__":
    main()
