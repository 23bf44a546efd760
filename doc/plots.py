#!/usr/bin/env python3
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt                               # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from chrono import decoder                                    # noqa: E402
from chrono.decoder import CODES                              # noqa: E402
from chrono.figures import FRAME_BITS, SCLK_PERIOD, first_rise_after, read_frame  # noqa: E402
from chrono.lfsr import LENGTH                                # noqa: E402
from chrono.waves import WaveError, crossings, load_wrdata    # noqa: E402

LIMITS = ROOT / "signoff" / "foyer_chrono.limits.toml"
PROJECT = ROOT / "signoff" / "foyer_chrono.toml"
CONVERSION_RUN = 1         # conv_0 only measures the period, conv_1 is the first read-out conversion
BLOCKS = [("fine_core", "core_ua"), ("logic", "logic_ua"), ("bias", "bias_ua"),
          ("reference", "reference_ua"), ("aqc", "aqc_ua")]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

STYLE = {
    "figure.figsize": (6.4, 4.0),
    "figure.dpi": 100,
    "savefig.dpi": 100,
    "font.family": "DejaVu Sans",
    "font.size": 9,
    "axes.titlesize": 10,
    "axes.grid": True,
    "grid.alpha": 0.3,
    "legend.fontsize": 8,
    "legend.framealpha": 0.9,
    "lines.linewidth": 1.2,
}
LIMIT_LINE = {"color": "tab:red", "linestyle": "--", "linewidth": 1}


class PlotError(Exception):
    pass


# READERS
def read_figures(path, every_line=True):
    """Figures of a `name = value` file; with every_line, any other line is an error."""
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = FIGURE.match(line)
        if not match:
            if every_line and line.strip():
                raise PlotError(f"{path}:{number}: not a `name = value` line")
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise PlotError(f"{path}:{number}: {name} = {text} is not a number") from None
        if not math.isfinite(value):
            raise PlotError(f"{path}:{number}: {name} = {text} is not finite")
        if name in figures and figures[name] != value:
            raise PlotError(f"{path}:{number}: {name} given twice")
        figures[name] = value
    return figures


def figure(figures, name, path):
    if name not in figures:
        raise PlotError(f"{path}: no figure {name}")
    return figures[name]


def spec_row(rows, name):
    for row in rows["spec"]:
        if row["name"] == name:
            return row
    raise PlotError(f"no row {name} in {LIMITS.name} or {PROJECT.name}")


def save(fig, out, name):
    fig.tight_layout()
    fig.savefig(out / name, metadata={"Software": None})
    plt.close(fig)


# PLOTS
def period_plot(runs, out, limits):
    lsb = spec_row(limits, "lsb")
    range_row = spec_row(limits, "range")
    corners = [corner["name"] for corner in limits["corner"]]
    ends = [(temp, vdd) for temp in lsb["at"]["temp"] for vdd in lsb["at"]["vdd"]]
    longest = 8 * lsb["max"] / 1e3
    shortest = range_row["min"] * 1e3 / LENGTH

    fig, ax = plt.subplots()
    markers = ["o", "s", "^", "D"]
    for index, (temp, vdd) in enumerate(ends):
        values = []
        for corner in corners:
            path = runs / "spec" / "ring" / f"{corner}_temp_{temp}_vdd_{vdd}" / "post.log"
            values.append(figure(read_figures(path), "period_ns", path))
        offset = (index - (len(ends) - 1) / 2) * 0.15
        ax.plot(np.arange(len(corners)) + offset, values, markers[index], linestyle="none",
                label=f"{temp} C, {vdd} V")

    ax.axhline(longest, **LIMIT_LINE)
    ax.axhline(shortest, **LIMIT_LINE)
    ax.text(len(corners) - 0.5, longest, f"LSB limit, T/8 at most {lsb['max']:g} ps ",
            ha="right", va="bottom", color="tab:red")
    ax.text(len(corners) - 0.5, shortest, f"range limit, {LENGTH} T at least {range_row['min']:.1f} us ",
            ha="right", va="top", color="tab:red")
    ax.set_xticks(range(len(corners)), corners)
    ax.set_xlim(-0.5, len(corners) - 0.5)
    ax.set_ylim(shortest - 0.25, longest + 0.25)
    ax.set_ylabel("settled period T, ns")
    ax.set_title("Ring period over corners, supply and temperature (bench ring)")
    ax.legend(loc="upper center", bbox_to_anchor=(0.5, 0.84), ncols=4)
    save(fig, out, "period.png")


def bins_plot(runs, out):
    fig, ax = plt.subplots()
    width = 0.38
    for index, (corner, colour) in enumerate([("tt", "tab:blue"), ("slow", "tab:orange")]):
        path = runs / "spec" / "model" / corner / "command.log"
        figures = read_figures(path)
        widths = np.array([figure(figures, f"bin_{number}_ps", path) for number in range(8)])
        ideal = figure(figures, "period_ns", path) * 1e3 / 8

        # The eight bins tile one period, so a mismatch means a mixed-up log.
        if abs(widths.sum() - 8 * ideal) > 1e-3 * 8 * ideal:
            raise PlotError(f"{path}: bins add up to {widths.sum():.1f} ps, period is {8 * ideal:.1f} ps")

        ax.bar(np.arange(8) + (index - 0.5) * width, widths, width, color=colour, alpha=0.5,
               label=f"{corner} bins")
        ax.axhline(ideal, color=colour, linestyle="--", linewidth=1.5, zorder=3,
                   label=f"{corner} T/8 = {ideal:.1f} ps")

    ax.set_xticks(range(8))
    ax.set_xlabel("bin")
    ax.set_ylabel("width, ps")
    ax.set_ylim(0, 460)
    ax.set_axisbelow(True)
    ax.set_title("Bin widths with nominal devices (bench model)")
    ax.legend(loc="upper left", ncols=2)
    save(fig, out, "bins.png")


def linearity_plot(runs, out, limits):
    path = runs / "spec" / "model" / "slow" / "linearity.txt"
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise PlotError(f"{path}: no header line")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if data.shape != (CODES, 4) or not np.array_equal(data[:, 0], np.arange(CODES)):
        raise PlotError(f"{path}: expected codes 0 to {CODES - 1} in four columns, "
                        f"found {data.shape[0]} rows of {data.shape[1]}")
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: values that are not finite")
    codes, dnl, inl = data[:, 0], data[:, 2], data[:, 3]

    fig, (top, bottom) = plt.subplots(2, 1, sharex=True)
    for ax, values, name, row in ((top, dnl, "DNL", "dnl"), (bottom, inl, "INL", "inl")):
        limit = spec_row(limits, row)["max"]
        ax.plot(codes, values, color="tab:blue", linewidth=0.5, antialiased=False)
        ax.axhline(limit, **LIMIT_LINE)
        ax.axhline(-limit, **LIMIT_LINE)
        ax.set_ylim(-1.3 * limit, 1.3 * limit)
        ax.set_ylabel(f"{name}, LSB")
        ax.text(CODES, limit, f"limit \u00b1{limit:g} LSB ", ha="right", va="bottom", color="tab:red")
        worst = int(np.argmax(np.abs(values)))
        ax.text(0.01, 0.04, f"worst {values[worst]:+.3f} LSB at code {worst}", transform=ax.transAxes)
    bottom.set_xlim(0, CODES)
    bottom.set_xlabel("code")
    top.set_title("Code density at slow, nominal devices (bench model)")
    save(fig, out, "linearity.png")


def conversion_plot(runs, out, limits, before=1e-9, after=4e-9, load_after_en=20e-9):
    path = runs / "spec" / "conversion" / "tt" / f"conv_{CONVERSION_RUN}.txt"
    waves = load_wrdata(path)
    traces = [("EN", "v(en)"), ("N0", "v(xchan.xcore.n0)"), ("STOP", "v(xchan.stop)")]
    for _, vector in traces + [("SDO", "v(sdo)")]:
        if vector not in waves:
            raise PlotError(f"{path}: no vector {vector}")
    time = waves["time"]
    vdd = next(corner["vdd"] for corner in limits["corner"] if corner["name"] == "tt")

    # STOP is high through power-down, so the stop is its first rise after EN's.
    en_rise = crossings(time, waves["v(en)"], vdd / 2, "rise")
    en_fall = crossings(time, waves["v(en)"], vdd / 2, "fall")
    if len(en_rise) != 1 or len(en_fall) != 1:
        raise PlotError(f"{path}: {len(en_rise)} EN rises and {len(en_fall)} falls, expected one each")
    stop = first_rise_after(time, waves["v(xchan.stop)"], vdd / 2, en_rise[0])
    load = en_fall[0] + load_after_en
    frame = decoder.decode(read_frame(time, waves["v(sdo)"], load, vdd))

    fig, (gate, readout) = plt.subplots(2, 1, height_ratios=(3, 1))
    start, end = en_rise[0] - before, stop + after
    inside = (time >= start) & (time <= end)
    spacing = 1.25 * vdd
    for level, (name, vector) in enumerate(reversed(traces)):
        gate.plot((time[inside] - en_rise[0]) * 1e9, waves[vector][inside] + level * spacing, color="tab:blue")
    gate.axvline((stop - en_rise[0]) * 1e9, color="grey", linestyle=":", linewidth=1)
    gate.set_yticks([level * spacing + vdd / 2 for level in range(len(traces))],
                    [name for name, _ in reversed(traces)])
    gate.grid(axis="y", visible=False)
    gate.set_xlim((start - en_rise[0]) * 1e9, (end - en_rise[0]) * 1e9)
    gate.set_xlabel("time from EN rising, ns")
    gate.set_title(f"Conversion {CONVERSION_RUN} at tt: stop {(stop - en_rise[0]) * 1e9:.3f} ns after EN, "
                   f"read out as code {frame.code}")

    inside = (time >= load - 5e-9) & (time <= load + (FRAME_BITS + 1) * SCLK_PERIOD)
    readout.plot((time[inside] - load) * 1e9, waves["v(sdo)"][inside], color="tab:blue")
    readout.set_yticks([vdd / 2], ["SDO"])
    readout.grid(axis="y", visible=False)
    readout.set_xlabel("time from SLOAD, ns")
    save(fig, out, "conversion.png")


def current_plot(runs, out, limits, project):
    path = runs / "spec" / "supply" / "tt" / "run.log"
    figures = read_figures(path, every_line=False)
    total = figure(figures, "active_ua", path)
    currents = [figure(figures, name, path) for _, name in BLOCKS]
    limit = spec_row(limits, "active_current")["max"]
    margin = spec_row(project, "active_margin")["max"]

    fig, ax = plt.subplots(figsize=(6.4, 3.2))
    names = [name for name, _ in BLOCKS] + ["total"]
    values = currents + [total]
    rows = np.arange(len(names))[::-1]
    ax.barh(rows, values, color=["tab:blue"] * len(BLOCKS) + ["tab:grey"])
    for row, value in zip(rows, values):
        text = f"{value:.1f} uA" if value >= 0.1 else f"{value * 1e3:.1f} nA"
        if row == rows[-1]:
            ax.text(4, row, text, va="center", color="white")
        else:
            ax.text(value + 4, row, text, va="center")

    # Both limits hold the total, so they are drawn across its bar alone.
    for value, label, side in ((margin, "project limit", "right"), (limit, "limit", "left")):
        ax.vlines(value, rows[-1] - 0.45, rows[-1] + 0.45, **LIMIT_LINE)
        ax.text(value, rows[-1] + 0.5, f" {label} {value:g} ", ha=side, va="bottom", color="tab:red")

    ax.set_yticks(rows, names)
    ax.set_ylim(-0.6, len(names) - 0.1)
    ax.set_xlim(0, 1.2 * max(limit, total))
    ax.grid(axis="y", visible=False)
    ax.set_xlabel("current, uA")
    ax.set_title("Active current at tt by block (bench supply)")
    save(fig, out, "current.png")


# MAIN
def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plots.py RUNS OUT")
    runs, out = Path(sys.argv[1]), Path(sys.argv[2])
    out.mkdir(parents=True, exist_ok=True)
    plt.rcdefaults()
    plt.rcParams.update(STYLE)

    try:
        limits = tomllib.loads(LIMITS.read_text())
        project = tomllib.loads(PROJECT.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"plots: {error}")

    plots = [
        lambda: period_plot(runs, out, limits),
        lambda: bins_plot(runs, out),
        lambda: linearity_plot(runs, out, limits),
        lambda: conversion_plot(runs, out, limits),
        lambda: current_plot(runs, out, limits, project),
    ]
    failures = 0
    for plot in plots:
        try:
            plot()
        except (PlotError, WaveError) as error:
            print(f"plots: {error}", file=sys.stderr)
            failures += 1
        except OSError as error:
            print(f"plots: {error.filename}: {error.strerror}", file=sys.stderr)
            failures += 1
    if failures:
        sys.exit(f"plots: {failures} of {len(plots)} plots failed")


if __name__ == "__main__":
    main()
