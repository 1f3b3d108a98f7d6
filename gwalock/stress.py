"""Writes doc/channel_stress.md from the summary lines that `signoff sim` prints for the channel runs of make stress.

Generated file: the table in doc/channel_stress.md is written by this script (make stress).
"""

import argparse
import glob
import os
import re
import sys

LINE = re.compile(r"^channel (?P<run>[^:]+): (?P<rest>.*)$")
FIGURE = re.compile(r"^(?P<name>\w+)=(?P<value>\S+)$")
STOP = re.compile(r"Timestep too small; time = (?P<time>[-+0-9.eE]+)")
MORE = re.compile(r" and \d+ more$")
LOGGED = re.compile(r"^(?P<name>\w+)\s*=\s*(?P<value>[-+0-9.eE]+)(\s|$)")
AGGREGATE = re.compile(r"^\S+ mismatch$")
FIGURES = ("full_scale_count", "cal_count_q", "sensor_count_i", "sensor_count_q", "re_error_pct", "phase_error_deg", "idd_ua")


class SummaryError(ValueError):
    pass


def read_summary(path):
    """Runs in the order printed: (run, figures) for a run that ran through, (run, {"stop_us": t}) for a
    'timestep too small' stop, (run, {"failed": message}) for any other failure."""
    try:
        text = open(path).read()
    except OSError as err:
        raise SummaryError(f"no summary: {err}") from None
    runs = []
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        rest = match["rest"]
        if AGGREGATE.match(match["run"]):
            continue
        if rest.startswith("ngspice:") or "=" not in rest.split(", ")[0]:
            stop = STOP.search(rest)
            if stop:
                runs.append((match["run"], {"stop_us": float(stop["time"]) * 1e6}))
            else:
                runs.append((match["run"], {"failed": rest}))
            continue
        figures = {}
        for item in rest.split(", "):
            figure = FIGURE.match(MORE.sub("", item))
            if not figure:
                raise SummaryError(f"{path}: unparsed figure {item!r} in {line!r}")
            figures[figure["name"]] = figure["value"]
        missing = [name for name in FIGURES if name not in figures]
        if missing:
            raise SummaryError(f"{path}: channel {match['run']} gave no {', '.join(missing)}")
        for name in FIGURES:
            try:
                float(figures[name])
            except ValueError:
                raise SummaryError(f"{path}: channel {match['run']} {name}={figures[name]} is not a number") from None
        runs.append((match["run"], figures))
    if not runs:
        raise SummaryError(f"{path}: no channel runs")
    return runs


def read_samples(folder):
    """Mismatch samples from their run folders, since signoff sim prints one line for all of them."""
    paths = sorted(glob.glob(os.path.join(folder, "*_sample_*")), key=lambda path: int(path.rsplit("_", 1)[1]))
    if not paths:
        raise SummaryError(f"{folder}: no sample runs")
    runs = []
    for path in paths:
        corner, number = os.path.basename(path).rsplit("_sample_", 1)
        run = f"{corner} sample {number}"
        try:
            text = open(os.path.join(path, "run.log"), errors="replace").read()
        except OSError as err:
            raise SummaryError(f"{run}: no run log: {err}") from None
        stop = STOP.search(text)
        if stop:
            runs.append((run, {"stop_us": float(stop["time"]) * 1e6}))
            continue
        post = os.path.join(path, "post.log")
        if os.path.exists(post):
            text += "\n" + open(post, errors="replace").read()
        figures = {}
        for line in text.splitlines():
            logged = LOGGED.match(line.strip())
            if logged:
                figures.setdefault(logged["name"], logged["value"])
        missing = [name for name in FIGURES if name not in figures]
        if missing:
            runs.append((run, {"failed": f"no {', '.join(missing)}"}))
            continue
        runs.append((run, figures))
    return runs


def worst(runs, name):
    """The run with the largest magnitude of a figure among the runs that ran through, or None."""
    best = None
    for run, figures in runs:
        if name not in figures:
            continue
        value = abs(float(figures[name]))
        if best is None or value > best[1]:
            best = (run, value)
    return best


def outcome(figures):
    if "stop_us" in figures:
        return f"stopped at {figures['stop_us']:.3f} us"
    if "failed" in figures:
        return "failed: " + figures["failed"].split("; see ")[0]
    return "ran through"


def table(sets):
    """Markdown for a list of (command, runs)."""
    lines = [
        "| Run | Outcome | Calibration I | Calibration Q | Sensor I | Sensor Q | Real-part error (%) | Phase error (deg) | Supply (uA) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    every = []
    for command, runs in sets:
        for run, figures in runs:
            values = [figures.get(name, "") for name in FIGURES]
            lines.append(f"| {run} | {outcome(figures)} | " + " | ".join(values) + " |")
            every.append((run, figures))
    stops = [run for run, figures in every if "stop_us" in figures or "failed" in figures]
    lines.append("")
    lines.append(f"{len(every) - len(stops)} of {len(every)} runs ran through.")
    if stops:
        lines.append(f"Stopped or failed: {', '.join(stops)}.")
    for name, label in (("re_error_pct", "real-part error"), ("phase_error_deg", "phase error")):
        found = worst(every, name)
        if found:
            lines.append(f"The largest {label} is {found[1]:g} ({found[0]}).")
    return "\n".join(lines) + "\n", stops


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--summary", action="append", nargs=2, metavar=("COMMAND", "FILE"), required=True,
                        help="the signoff sim command and the file its output went to")
    parser.add_argument("--samples", action="append", nargs=2, metavar=("COMMAND", "FOLDER"), default=[],
                        help="a signoff sim command and the folder of its sample runs")
    parser.add_argument("--commit", required=True)
    args = parser.parse_args(argv)
    sets = []
    try:
        for command, path in args.summary:
            sets.append((command, read_summary(path)))
        for command, folder in args.samples:
            sets.append((command, read_samples(folder)))
    except SummaryError as err:
        print(f"stress: {err}", file=sys.stderr)
        return 1
    text, _ = table(sets)
    commands = "\n".join(f"    {command}" for command, _ in sets)
    sys.stdout.write(
        "# Channel stress record\n\n"
        "The channel bench was run outside CI at the three sign-off corners, on ten mismatch samples at tt under a "
        "second seed, with the forced offsets and at crossing corners (those of crossings/gwalock_crossings.toml that are listed), with the "
        f"core extracted and the other blocks from their schematics. Every run is listed, stopped runs included. "
        f"The runs were made on the sources of commit {args.commit} by these commands:\n\n{commands}\n\n"
        "The counts are the calibration frame's (full scale) and the sensor frame's, written by gwalock/stress.py.\n\n"
        + text
    )
    return 0


if __name__ == "__main__":
    sys.exit(main())
