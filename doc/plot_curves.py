"""Datasheet curves from the CSV files that doc/collect_runs.tcl wrote into doc/curves/.

Usage: python3 doc/plot_curves.py doc/curves doc
"""

import csv
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot

CORNERS = ["tt", "ss_cold", "ff_hot"]
LABELS = {"tt": "tt, 1.8 V", "ss_cold": "ss, 1.62 V", "ff_hot": "ff, 1.98 V"}
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
STYLES = {"tt": "o-", "ss_cold": "s-", "ff_hot": "^--"}


def read(folder, name):
    """Rows of one CSV, with the run name split into corner and swept value."""
    path = os.path.join(folder, name)
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        sys.exit(f"{path}: no rows")
    for row in rows:
        match = re.fullmatch(r"(tt|ss_cold|ff_hot)((?:_[a-z]+_[-0-9.e]+)*)", row["run"])
        if not match:
            sys.exit(f"{path}: run name {row['run']} names no corner")
        row["corner"] = match.group(1)
        settings = re.findall(r"_([a-z]+)_([-0-9.e]+)", match.group(2))
        row["swept"] = float(settings[0][1]) if settings else None
    return rows


def series(rows, corner, figure):
    points = sorted(
        (row["swept"], float(row[figure]))
        for row in rows
        if row["corner"] == corner and row[figure] not in ("", None)
    )
    return [x for x, _ in points], [y for _, y in points]


def figure_axes(title, xlabel, ylabel):
    figure, axes = plot.subplots(figsize=(5, 3.4), dpi=100)
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    return figure, axes


def save(figure, axes, target):
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)
    plot.close(figure)


def standby(source, target):
    rows = read(source, "standby.csv")
    figure, axes = figure_axes("Standby current", "temperature (C)", "current (nA)")
    for corner in CORNERS:
        x, y = series(rows, corner, "i_standby_na")
        axes.plot(x, y, STYLES[corner], color=COLOURS[corner], label=LABELS[corner])
    x, y = series(read(source, "standby_ff_1v8.csv"), "ff_hot", "i_standby_na")
    axes.plot(x, y, "^:", color="tab:purple", label="ff, 1.8 V")
    axes.axhline(200, color="black", linestyle="--", linewidth=1, label="limit at 1.8 V")
    save(figure, axes, os.path.join(target, "standby_current.png"))


def against_amplitude(source, target, name, figure_name, title, ylabel, limit=None, ceiling=None):
    """One figure against the amplitude at the pin, a line for each corner.

    Points above the ceiling are drawn as crosses: the wake bench reads a wake that never
    came 100 ns after the 5 us burst ends.
    """
    rows = read(source, f"{name}.csv")
    figure, axes = figure_axes(title, "amplitude at the pin (mV)", ylabel)
    for corner in CORNERS:
        x, y = series(rows, corner, figure_name)
        shown = [(1e3 * a, b) for a, b in zip(x, y) if ceiling is None or b <= ceiling]
        missed = [(1e3 * a, b) for a, b in zip(x, y) if ceiling is not None and b > ceiling]
        if shown:
            axes.plot(*zip(*shown), STYLES[corner], color=COLOURS[corner], label=LABELS[corner])
        if missed:
            axes.plot(*zip(*missed), "x", color=COLOURS[corner], markersize=8)
    if limit is not None:
        axes.axhline(limit, color="black", linestyle="--", linewidth=1, label="limit")
    save(figure, axes, os.path.join(target, f"{name}.png"))


def wake_window(source, target):
    settled = read(source, "window_100.csv")
    rising = read(source, "window_250.csv")
    figure, axes = figure_axes("Wake window, 20 samples a corner", "", "hold - ref (mV)")
    for index, corner in enumerate(CORNERS):
        trips = [float(row["trip_mv"]) for row in settled if row["corner"] == corner]
        hold_100 = [float(row["hold_final_mv"]) for row in settled if row["corner"] == corner]
        hold_250 = [float(row["hold_rise_mv"]) for row in rising if row["corner"] == corner]
        for offset, values, marker, colour, label in (
            (-0.2, hold_100, "v", "tab:green", "H100, settled"),
            (0.0, trips, "o", "black", "trip"),
            (0.2, hold_250, "^", "tab:red", "H250, 3.6 us into the burst"),
        ):
            axes.plot([index + offset] * len(values), values, marker, color=colour,
                      markersize=3, alpha=0.7, label=label if index == 0 else None)
    axes.set_xticks(range(len(CORNERS)))
    axes.set_xticklabels([LABELS[corner] for corner in CORNERS])
    save(figure, axes, os.path.join(target, "wake_window.png"))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 doc/plot_curves.py CSV_FOLDER PNG_FOLDER")
    source, target = sys.argv[1:]
    standby(source, target)
    against_amplitude(source, target, "wake_time", "wake_time_us", "Wake time against burst amplitude", "wake time (us), x: no wake", 5, ceiling=5.05)
    against_amplitude(source, target, "bit_errors", "bit_errors", "Bit errors in a 32-bit frame", "bit errors")
    wake_window(source, target)
