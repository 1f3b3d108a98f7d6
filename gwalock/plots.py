"""Datasheet plots from the runs of `make plots`."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

CORNERS = ("tt", "ss_cold", "ff_hot")


class PlotError(Exception):
    pass


def read_columns(path, columns):
    """wrdata file: each vector as a pair of scale and value columns."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: unreadable ({error})") from None
    if data.shape[1] != 2 * columns or data.shape[0] < 2:
        raise PlotError(f"{path}: expected {2 * columns} columns and several rows, got {data.shape}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def read_measure(log, name):
    """value of a meas or echo line 'name = value' in an ngspice log"""
    log = Path(log)
    if not log.is_file():
        raise PlotError(f"{log}: missing")
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", re.M)
    found = pattern.findall(log.read_text(errors="replace"))
    if not found:
        raise PlotError(f"{log}: no value for {name}")
    return float(found[-1])


def sensor_frame(run):
    """integrator differentials over the sensor frame, time from its start in us, volts in mV"""
    time, (diff_i, diff_q) = read_columns(run / "integrators.txt", 2)
    start = read_measure(run / "run.log", "tvalid1")
    end = read_measure(run / "run.log", "tvalid2")
    if not start < end <= time[-1]:
        raise PlotError(f"{run}: frame from {start} to {end} outside the run")
    inside = (time >= start) & (time <= end)
    return (time[inside] - start) * 1e6, diff_i[inside] * 1e3, diff_q[inside] * 1e3


def loop_gain(run):
    frequency, (magnitude_db, phase_deg) = read_columns(run / "loop_gain.txt", 2)
    return frequency, magnitude_db, phase_deg


def plot_integrators(run, output, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time_us, diff_i, diff_q = sensor_frame(run)
    figure, axes = plt.subplots(figsize=(6.4, 3.0), dpi=100)
    axes.plot(time_us, diff_i, lw=0.6, label="I path")
    axes.plot(time_us, diff_q, lw=0.6, label="Q path")
    axes.set_xlabel("time from the sensor frame's start (us)")
    axes.set_ylabel("intp - intn (mV)")
    axes.set_title(label, fontsize=9)
    axes.legend(fontsize=8, loc="upper right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def plot_loop_gain(runs, output, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), dpi=100, sharex=True)
    for corner, run in runs:
        frequency, magnitude_db, phase_deg = loop_gain(run)
        top.semilogx(frequency, magnitude_db, lw=0.8, label=corner)
        bottom.semilogx(frequency, phase_deg, lw=0.8, label=corner)
    top.axhline(0, color="k", lw=0.5)
    top.set_ylabel("loop gain (dB)")
    top.set_title(label, fontsize=9)
    top.legend(fontsize=8)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--channel", type=Path, required=True, help="run folder of the channel bench")
    parser.add_argument("--corner", default="tt", help="corner of that channel run")
    parser.add_argument("--tia-loop", type=Path, required=True, help="folder holding the tia_loop runs by corner")
    parser.add_argument("--output", type=Path, required=True, help="folder for the PNG files")
    parser.add_argument("--run", required=True, help="name of the run, printed on every plot")
    args = parser.parse_args(argv)

    try:
        plot_integrators(args.channel, args.output / "integrators.png",
                         f"integrators over the sensor frame at {args.corner}, extracted core ({args.run})")
        plot_loop_gain([(corner, args.tia_loop / corner) for corner in CORNERS],
                       args.output / "tia_loop_gain.png",
                       f"TIA loop gain with the sensor, schematic ({args.run})")
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
