#!/usr/bin/env python3
import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib
import matplotlib.ticker
import numpy as np
from matplotlib.figure import Figure

SOURCE = "ngspice: ldo_core from its extracted layout, the other blocks from their schematics"
VOUT_LOW = 1.152
VOUT_HIGH = 1.248
UNDERSHOOT_MAX = 0.150
RELEASE_PEAK_MAX = 1.32
PHASE_MARGIN_MIN = 45.0
PSRR_1K_MIN = 40.0
SETTLE_MAX = 50e-6
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
LIMIT = {"color": "tab:red", "linestyle": "--", "linewidth": 1.0}
BAND = {"color": "0.45", "linestyle": "--", "linewidth": 1.0}

matplotlib.rcParams.update({
    "font.size": 8,
    "axes.titlesize": 9,
    "legend.fontsize": 7,
    "figure.figsize": (6.0, 4.0),
    "figure.dpi": 100,
    "axes.grid": True,
    "grid.color": "0.88",
    "grid.linewidth": 0.6,
})


class PlotError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise PlotError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from error
    except UnicodeDecodeError as error:
        raise PlotError(f"cannot read {path}: {error}") from error


class Run:
    def __init__(self, root, name):
        self.out = root / name
        folders = sorted(path.parent for path in (self.out / "spec").glob("*/*/run.sp"))
        if len(folders) != 1:
            raise PlotError(f"{self.out}: expected one run folder, found {len(folders)}")
        self.folder = folders[0]
        self.corner, self.at = self.parse_name(self.folder.name)
        self.figures = self.read_figures()
        self.rows = self.read_rows()
        cells = read_text(self.folder / "cells.spice")
        if not re.search(r"^\* ldo_core, extracted", cells, re.MULTILINE):
            raise PlotError(f"{self.folder}: ldo_core was not simulated from its extraction")

    def parse_name(self, name):
        corner, _, rest = name.partition("_")
        pairs = re.findall(r"([a-z][a-z_]*)_(-?[0-9][^_]*)", rest)
        if "_".join(f"{key}_{value}" for key, value in pairs) != rest:
            raise PlotError(f"{self.folder}: unreadable run folder name")
        return corner, dict(pairs)

    def read_figures(self):
        figures = {}
        for line in read_text(self.folder / "run.log").splitlines():
            match = re.fullmatch(r"(\w+) = ([-+0-9.eE]+)", line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
        return figures

    def read_rows(self):
        path = self.out / "spec" / "values.csv"
        try:
            with path.open(newline="") as handle:
                return {row["row"]: float(row["value"]) for row in csv.DictReader(handle) if row["value"]}
        except (OSError, KeyError, ValueError) as error:
            raise PlotError(f"cannot read {path}: {error}") from error

    def figure(self, name):
        if name not in self.figures:
            raise PlotError(f"{self.folder}: the run printed no {name}")
        return self.figures[name]

    def row(self, name):
        if name not in self.rows:
            raise PlotError(f"{self.out}/spec/values.csv: no value for row {name}")
        return self.rows[name]

    def table(self, name, columns):
        path = self.folder / name
        lines = read_text(path).split("\n")
        header = lines[0].split()
        missing = [column for column in columns if column not in header]
        if missing:
            raise PlotError(f"{path}: no column {', '.join(missing)}")
        try:
            data = np.array([[float(item) for item in line.split()] for line in lines[1:] if line.strip()])
        except ValueError as error:
            raise PlotError(f"{path}: {error}") from error
        if data.ndim != 2 or len(data) < 2 or data.shape[1] != len(header):
            raise PlotError(f"{path}: fewer than two complete rows")
        if not np.all(np.isfinite(data)):
            raise PlotError(f"{path}: values that are not finite")
        return {column: data[:, header.index(column)] for column in columns}

    def conditions(self, *extra):
        parts = [self.corner]
        if "vdd" in self.at:
            parts.append(f"VIN {number(self.at['vdd']):g} V")
        if "temp" in self.at:
            parts.append(f"{number(self.at['temp']):g} °C")
        if "iload" in self.at:
            parts.append(current_label(number(self.at["iload"])))
        parts.extend(extra)
        if "cload" in self.at:
            parts.append(f"{number(self.at['cload']) * 1e12:g} pF")
        return ", ".join(parts)


def current_label(amps):
    if amps < 1e-3:
        return f"{amps * 1e6:g} µA"
    return f"{amps * 1e3:g} mA"


def checked(values, label):
    if len(values) < 2:
        raise PlotError(f"{label}: fewer than two points to draw")
    return values


def finish(figure, caption):
    figure.text(0.01, 0.01, f"{caption}\n{SOURCE}", fontsize=7, color="0.3", ha="left", va="bottom",
                linespacing=1.4)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    return figure


def band(axes, label="1.152 / 1.248 V limits"):
    axes.axhline(VOUT_LOW, **BAND, label=label)
    axes.axhline(VOUT_HIGH, **BAND)


# dc grid
def dc_grid(run):
    plateaus = run.table("dc_plateaus.txt", ["point", "vin", "vout"])
    deck = read_text(run.folder / "run.sp")
    match = re.search(r"^bload\s+vout\s+0\s+i\s*=\s*pwl\(v\(sweep\),([^)]*)\)", deck, re.MULTILINE)
    if not match:
        raise PlotError(f"{run.folder}/run.sp: no load table in bload")
    pairs = [item.strip() for item in match.group(1).split(",")]
    loads = {round(number(point)): number(amps) for point, amps in zip(pairs[0::2], pairs[1::2])}
    run.figure("vout_min_v")
    if [round(point) for point in plateaus["point"]] != list(range(1, 12)):
        raise PlotError(f"{run.folder}/dc_plateaus.txt: not the 11 points of the path")

    # the last point repeats the first on the way back
    points = []
    for point, vin, vout in zip(plateaus["point"][:-1], plateaus["vin"][:-1], plateaus["vout"][:-1]):
        point = round(point)
        if point not in loads:
            raise PlotError(f"{run.folder}: no load for point {point}")
        points.append((round(vin, 1), vin, loads[point], vout))
    return points


def dc_figure(series, title, logarithmic):
    figure = Figure()
    axes = figure.subplots()

    # the spread is a few mV against a 96 mV window, so a zoom sits below the curves
    zoom = axes.inset_axes([0.3, 0.2, 0.62, 0.22])
    for label, xs, ys in series:
        line, = axes.plot(xs, ys, marker="o", markersize=3.5, label=label)
        zoom.plot(xs, ys, marker="o", markersize=3, color=line.get_color())
    band(axes)
    axes.set_ylabel("VOUT (V)")
    axes.set_ylim(1.13, 1.27)
    axes.set_title(title)
    axes.legend(loc="upper left", bbox_to_anchor=(0, 0.82), ncol=3)
    zoom.set_title("zoom", fontsize=7, pad=2)
    zoom.tick_params(labelsize=6)
    zoom.margins(x=0.04, y=0.2)
    zoom.yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%.3f"))
    for target in (axes, zoom):
        if logarithmic:
            target.set_xscale("log")
            target.set_xticks([0.01, 0.1, 1, 5])
            target.xaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
            target.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    if not logarithmic:
        zoom.xaxis.set_major_locator(matplotlib.ticker.MultipleLocator(0.5))
    return figure, axes


def plot_vout_load(run):
    points = dc_grid(run)
    series = []
    for supply in sorted({point[0] for point in points}, reverse=True):
        pairs = sorted((load * 1e3, vout) for nominal, _, load, vout in points if nominal == supply)
        series.append((f"VIN {supply:g} V", *zip(*pairs)))
    figure, axes = dc_figure(series, "Output voltage against load, settled", True)
    axes.set_xlabel("load current (mA)")
    return finish(figure, f"{run.conditions()}, settled plateaus of the dc bench")


def plot_vout_vin(run):
    points = dc_grid(run)
    series = []
    for load in sorted({point[2] for point in points}):
        pairs = checked(sorted((vin, vout) for _, vin, amps, vout in points if amps == load), "dc grid")
        series.append((current_label(load), *zip(*pairs)))
    figure, axes = dc_figure(series, "Output voltage against supply, settled", False)
    axes.set_xlabel("VIN (V)")
    axes.set_xlim(1.5, 3.7)
    return finish(figure, f"{run.conditions()}, settled plateaus of the dc bench")


# transients
def plot_load_step(run):
    data = run.table("load_step.txt", ["time", "v(vout)", "@bload[i]"])
    time = data["time"]
    window = (time >= 20e-6) & (time <= 43e-6)
    checked(time[window], "load step window")
    quiet = (time >= 20e-6) & (time <= 25e-6)
    settled = np.trapezoid(data["v(vout)"][quiet], time[quiet]) / (time[quiet][-1] - time[quiet][0])
    undershoot = run.row("undershoot")
    peak = run.row("release_peak")

    figure = Figure()
    top, bottom = figure.subplots(2, 1, sharex=True, gridspec_kw={"height_ratios": [2.4, 1]})
    top.plot(time[window] * 1e6, data["v(vout)"][window], color="tab:blue", linewidth=1.0, label="VOUT")
    band(top, "1.152 / 1.248 V settled limits")
    top.hlines(settled - UNDERSHOOT_MAX, 25, 33, **LIMIT, label="150 mV undershoot limit")
    top.hlines(RELEASE_PEAK_MAX, 33, 43, colors="tab:purple", linestyles="--", linewidth=1.0,
               label="1.32 V release peak limit")
    top.set_ylabel("VOUT (V)")
    top.set_ylim(1.02, 1.35)
    top.set_title(f"Load step 0.1 to 5 mA and release to 10 µA: undershoot {undershoot:.1f} mV, "
                  f"peak {peak:.3f} V")
    top.legend(loc="upper left", ncol=2)
    bottom.plot(time[window] * 1e6, data["@bload[i]"][window] * 1e3, color="tab:green", linewidth=1.0)
    bottom.set_ylabel("load (mA)")
    bottom.set_xlabel("time (µs)")
    bottom.set_xlim(20, 43)
    bottom.set_ylim(-0.5, 5.5)
    return finish(figure, f"{run.conditions('1 µs edges')}, load_step bench")


def plot_startup(run):
    data = run.table("startup.txt", ["time", "v(vout)", "v(en)"])
    time = checked(data["time"], "start-up") * 1e6
    settle = run.row("startup_time")
    final = run.row("regulates")

    figure = Figure()
    top, bottom = figure.subplots(2, 1, sharex=True, gridspec_kw={"height_ratios": [1, 2.4]})
    top.plot(time, data["v(en)"], color="tab:orange", linewidth=1.0)
    top.set_ylabel("EN (V)")
    top.set_title(f"Start-up and shutdown from EN: {final:.4f} V, within 2 % after {settle:.1f} µs")
    bottom.plot(time, data["v(vout)"], color="tab:blue", linewidth=1.0, label="VOUT")
    band(bottom, "1.152 / 1.248 V settled limits")
    enable = time[np.argmax(data["v(en)"] > 0.5 * data["v(en)"].max())]
    bottom.axvline(enable + SETTLE_MAX * 1e6, **LIMIT, label="50 µs settling limit")
    bottom.set_ylabel("VOUT (V)")
    bottom.set_xlabel("time (µs)")
    bottom.set_xlim(0, 100)
    bottom.set_ylim(-0.05, 1.35)
    bottom.legend(loc="center right")
    return finish(figure, f"{run.conditions()}, startup bench")


# loop gain
def plot_loop(run):
    data = run.table("loop_gain.txt", ["frequency", "tdb", "tphase"])
    frequency = checked(data["frequency"], "loop gain")
    margin = run.row("phase_margin")
    crossing = run.figure("ugf_hz")

    figure = Figure()
    top, bottom = figure.subplots(2, 1, sharex=True)
    top.plot(frequency, data["tdb"], color="tab:blue", linewidth=1.2)
    top.axhline(0, color="0.3", linewidth=0.8)
    top.set_ylabel("loop gain (dB)")
    load = current_label(number(run.at["iload"]))
    top.set_title(f"Loop gain and phase at {load}: phase margin {margin:.1f}° at {crossing / 1e6:.2f} MHz")
    bottom.plot(frequency, data["tphase"], color="tab:blue", linewidth=1.2)
    bottom.axhline(PHASE_MARGIN_MIN - 180, **LIMIT, label="45° phase margin limit")
    bottom.set_ylabel("loop phase (°)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_xscale("log")
    bottom.set_xlim(frequency[0], frequency[-1])
    bottom.yaxis.set_major_locator(matplotlib.ticker.MultipleLocator(90))
    bottom.set_ylim(45 * math.floor(data["tphase"].min() / 45), 15)
    for axes in (top, bottom):
        axes.axvline(crossing, color="0.5", linestyle=":", linewidth=1.0)
    bottom.legend(loc="lower left")
    return finish(figure, f"{run.conditions()}, ac_loop bench, injection at the feedback input")


# supply rejection
def plot_psrr(sweep, tones):
    data = sweep.table("supply_rejection.txt", ["frequency", "psrr", "vref_psrr"])
    frequency = checked(data["frequency"], "supply rejection")
    measured = tones.table("psrr_tones.txt", ["frequency", "psrr"])
    at_1k = tones.row("psrr_1k")

    figure = Figure()
    axes = figure.subplots()
    axes.plot(frequency, data["psrr"], color="tab:blue", linewidth=1.2, label="VOUT, ac analysis")
    axes.plot(frequency, data["vref_psrr"], color="tab:gray", linewidth=1.0, label="VREF, ac analysis")
    axes.plot(measured["frequency"], measured["psrr"], "o", color="tab:orange", markersize=5,
              label="VOUT, psrr bench (transient tones)")
    axes.hlines(PSRR_1K_MIN, frequency[0], 1e3, **LIMIT, label="40 dB limit at 1 kHz")
    axes.plot([1e3], [PSRR_1K_MIN], marker="v", color="tab:red", markersize=5)
    axes.set_xscale("log")
    axes.set_xlim(frequency[0], 1e9)
    axes.set_ylim(-10, 80)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.set_title(f"Supply rejection at 1 mA: {at_1k:.1f} dB at 1 kHz")
    axes.legend(loc="lower left")
    return finish(figure, f"{sweep.conditions()}, ac analysis in the ac_loop bench, tones in the psrr bench")


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from signoff run folders")
    parser.add_argument("runs", type=Path, help="folder holding one signoff --out folder per case")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    args = parser.parse_args()

    try:
        dc = Run(args.runs, "dc")
        plans = [
            ("vout_load.png", plot_vout_load, (dc,)),
            ("vout_vin.png", plot_vout_vin, (dc,)),
            ("load_step.png", plot_load_step, (Run(args.runs, "load_step"),)),
            ("startup.png", plot_startup, (Run(args.runs, "startup"),)),
            ("loop_gain_10ua.png", plot_loop, (Run(args.runs, "ac_loop_10u"),)),
            ("loop_gain_5ma.png", plot_loop, (Run(args.runs, "ac_loop_5m"),)),
            ("psrr.png", plot_psrr, (Run(args.runs, "ac_loop_1m"), Run(args.runs, "psrr"))),
        ]
        figures = [(name, plot(*runs)) for name, plot, runs in plans]
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    # nothing is written unless every plot could be drawn
    args.out.mkdir(parents=True, exist_ok=True)
    for name, figure in figures:
        figure.savefig(args.out / name, metadata={"Software": None})
        print(f"plots: {args.out / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
