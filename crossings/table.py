"""Writes doc/corner_crossings.md from the summary lines of `signoff sim` on the crossing corners.

Generated file: the table in doc/corner_crossings.md is written by this script (make crossings).
"""

import argparse
import os
import re
import sys
import tomllib

LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+): (?P<figures>.*)$")
FIGURE = re.compile(r"^(?P<name>\w+)=(?P<value>\S+)$")
MORE = re.compile(r" and \d+ more$")
LOGGED = re.compile(r"^(?P<name>\w+)\s*=\s*(?P<value>[-+0-9.eE]+)\s*$")


class SummaryError(ValueError):
    pass


def read_summary(path, benches, corners):
    """Figures by (bench, corner) from the lines that signoff sim prints for each run.
    Every bench must have a line at every corner; a run that printed no figure is an error."""
    try:
        text = open(path).read()
    except OSError as err:
        raise SummaryError(f"no summary: {err}") from None
    runs = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match["bench"] not in benches or match["corner"] not in corners:
            continue
        figures = {}
        if match["figures"].startswith("ngspice:") or "=" not in match["figures"]:
            runs[(match["bench"], match["corner"])] = {"failed": match["figures"]}
            continue
        for item in match["figures"].split(", "):
            item = MORE.sub("", item)
            figure = FIGURE.match(item)
            if not figure:
                raise SummaryError(f"{path}: unparsed figure {item!r} in {line!r}")
            figures[figure["name"]] = figure["value"]
        runs[(match["bench"], match["corner"])] = figures
    missing = [f"{bench} at {corner}" for bench in benches for corner in corners if (bench, corner) not in runs]
    if missing:
        raise SummaryError(f"{path}: no figures for {', '.join(missing)}")
    return runs


def add_logged(runs, folders):
    """Figures that the summary line cut short, from each run's own logs (run.log, post.log)."""
    if isinstance(folders, str):
        folders = [folders]
    for (bench, corner), figures in runs.items():
        if "failed" in figures:
            continue
        for folder in folders:
            for name in ("run.log", "post.log"):
                path = os.path.join(folder, bench, corner, name)
                if not os.path.exists(path):
                    continue
                for line in open(path):
                    logged = LOGGED.match(line.strip())
                    if logged:
                        figures.setdefault(logged["name"], logged["value"])


def read_rows(path):
    """Locked rows by figure: (name, min, max), skipping stretch rows and preferring a row held at every corner."""
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    chosen = {}
    for spec in limits.get("spec", []):
        if spec.get("stretch"):
            continue
        known = chosen.get(spec["figure"])
        if known is None or (known.get("corners") and not spec.get("corners")):
            chosen[spec["figure"]] = spec
    return {figure: (spec["name"], spec.get("min"), spec.get("max")) for figure, spec in chosen.items()}


def judge(value, low, high):
    try:
        number = float(value)
    except ValueError:
        return "unread"
    if low is not None and number < low:
        return "missed"
    if high is not None and number > high:
        return "missed"
    return "met"


def table(runs, rows, benches, corners, run_name, corner_table=(), schematic=()):
    lines = [
        "# Corner crossings",
        "",
        "Each block's bench was run once, outside CI, at the corners that the supply and temperature ranges allow "
        "beyond the three signed-off ones, and with the passives against the transistors. "
        f"The figures come from run {run_name}, with the core extracted"
        + (f" except for {', '.join(schematic)}, which ran on the schematic" if schematic else "")
        + ". The tables are written by crossings/table.py.",
        "",
        "| Corner | Process | Supply | Temperature | Resistors | Capacitors |",
        "|---|---|---|---|---|---|",
    ]
    lines += [f"| {c['name']} | {c['process']} | {c['vdd']} V | {c['temp']} C | {c['res']} | {c['cap']} |"
              for c in corner_table if c["name"] in corners]
    lines += [
        "",
        "## Rows",
        "",
        "| Row | Figure | Limit | " + " | ".join(corners) + " |",
        "|---|---|---|" + "---|" * len(corners),
    ]
    misses = []
    for figure, (name, low, high) in rows.items():
        bench, _, key = figure.partition(".")
        if bench not in benches:
            continue
        limit = " and ".join(part for part in (f">= {low}" if low is not None else "",
                                                f"<= {high}" if high is not None else "") if part)
        cells = []
        for corner in corners:
            run = runs[(bench, corner)]
            value = run.get(key)
            if "failed" in run:
                cells.append("run failed")
                misses.append(f"{name} at {corner}: the run failed ({run['failed']})")
                continue
            if value is None:
                cells.append("none")
                misses.append(f"{name} at {corner}: no figure")
                continue
            verdict = judge(value, low, high)
            cells.append(f"{value} ({verdict})")
            if verdict != "met":
                misses.append(f"{name} at {corner}: {value}")
        lines.append(f"| {name} | {figure} | {limit} | " + " | ".join(cells) + " |")
    lines += ["", "## All figures", ""]
    for bench in benches:
        lines += [f"### {bench}", "", "| Figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
        names = []
        for corner in corners:
            names += [name for name in runs[(bench, corner)] if name not in names]
        for name in names:
            lines.append(f"| {name} | " + " | ".join(runs[(bench, corner)].get(name, "none") for corner in corners) + " |")
        lines.append("")
    lines += ["## Misses", ""]
    lines += [f"- {miss}" for miss in misses] or ["None."]
    return "\n".join(lines) + "\n", misses


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("summary")
    parser.add_argument("--limits", default="signoff/gwalock.limits.toml")
    parser.add_argument("--config", default="crossings/gwalock_crossings.toml")
    parser.add_argument("--runs", action="append", default=[],
                        help="a run folder of signoff (OUT/spec), for figures the summary cut short; may be repeated")
    parser.add_argument("--schematic", default="", help="benches that ran on the schematic")
    parser.add_argument("--benches", required=True)
    parser.add_argument("--corners", required=True)
    parser.add_argument("--run", required=True, help="name of the run, for the text")
    args = parser.parse_args()
    benches = args.benches.split(",")
    corners = args.corners.split(",")
    try:
        runs = read_summary(args.summary, benches, corners)
    except SummaryError as err:
        sys.exit(str(err))
    if args.runs:
        add_logged(runs, args.runs)
    with open(args.config, "rb") as handle:
        corner_table = tomllib.load(handle)["corner"]
    schematic = [name for name in args.schematic.split(",") if name]
    text, _ = table(runs, read_rows(args.limits), benches, corners, args.run, corner_table, schematic)
    sys.stdout.write(text)


if __name__ == "__main__":
    main()
