#!/usr/bin/env python3
"""Datasheet plots of caution_therm from the run folders of a sign-off build."""
import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from loop_gain import LoopGainError, loop_gain, margins, read_probe  # noqa: E402
import ripple_post  # noqa: E402
from ripple_post import RippleError, read_snom  # noqa: E402
from vptat_table import TableError, error_c, read_sweep  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
PLOTS = ("vptat", "ripple", "startup", "loop", "buffer")
RIPPLE_PEAK_V = 0.1
RIPPLE_LIMIT_C = 0.25
STARTUP_HEADER = ["time", "v(vdd)", "v(vptat)"]
STARTUP_MIN_ROWS = 10
MODEL_COLUMNS = ["corner", "vdd", "frequency_hz", "filtered_c", "plain_c"]
FIGURE_SIZE = (5.0, 3.2)
DPI = 100


class PlotError(Exception):
    pass


def emirr_curve(shift_c, snom):
    return 20.0 * np.log10(RIPPLE_PEAK_V / (np.maximum(np.abs(shift_c), 1e-30) * snom))


def emirr_db(shift_c, snom):
    """Supply EMIRR of a 100 mV peak ripple against the VPTAT shift it causes."""
    if not (math.isfinite(snom) and snom > 0):
        raise PlotError(f"S_nom {snom} is not a positive number")
    if not (math.isfinite(shift_c) and shift_c != 0):
        raise PlotError(f"shift {shift_c} C has no finite EMIRR")
    return float(emirr_curve(shift_c, snom))


def corner_file(runs, bench, name):
    paths = {}
    for corner in CORNERS:
        path = Path(runs) / "spec" / bench / corner / name
        if not path.is_file():
            raise PlotError(f"{path}: missing")
        paths[corner] = path
    return paths


def read_post(path):
    """The filtered and plain shifts (C) that a ripple run's post.log prints."""
    try:
        figures = ripple_post.read_post(path)
    except RippleError as error:
        raise PlotError(str(error)) from None
    return shifts(figures, path)


def shifts(figures, where):
    values = []
    for name in ("shift_c", "shift_plain_c"):
        if name not in figures:
            raise PlotError(f"{where}: no {name}")
        if not (math.isfinite(figures[name]) and figures[name] > 0):
            raise PlotError(f"{where}: {name} = {figures[name]} is not a shift")
        values.append(figures[name])
    return tuple(values)


def read_ripple_runs(runs):
    folder = Path(runs) / "spec" / "ripple"
    try:
        found = ripple_post.ripple_runs(folder)
    except RippleError as error:
        raise PlotError(str(error)) from None
    points = []
    for corner, frequency, vdd, figures in found:
        filtered, plain = shifts(figures, f"{folder}/{corner} at {frequency:g} Hz, {vdd:g} V")
        points.append({"corner": corner, "frequency_hz": frequency, "vdd": vdd, "filtered_c": filtered, "plain_c": plain})
    if not points:
        raise PlotError(f"{folder}: no ripple runs")
    for corner, vdd in {(point["corner"], point["vdd"]) for point in points}:
        count = sum(1 for point in points if point["corner"] == corner and point["vdd"] == vdd)
        if count < 2:
            raise PlotError(f"{folder}: {corner} at {vdd:g} V has {count} frequency, need 2")
    return points


def read_model_sweep(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or [name.strip() for name in reader.fieldnames] != MODEL_COLUMNS:
            raise PlotError(f"{path}: header is not {','.join(MODEL_COLUMNS)}")
        points = []
        for number, row in enumerate(reader, start=2):
            if row["corner"] not in CORNERS:
                raise PlotError(f"{path}:{number}: corner '{row['corner']}' unknown")
            try:
                point = {name: float(row[name]) for name in MODEL_COLUMNS[1:]}
            except (TypeError, ValueError):
                raise PlotError(f"{path}:{number}: unreadable number") from None
            if not all(math.isfinite(value) for value in point.values()) or point["frequency_hz"] <= 0:
                raise PlotError(f"{path}:{number}: value not finite or frequency not positive")
            point["corner"] = row["corner"]
            points.append(point)
    if not points:
        raise PlotError(f"{path}: no rows")
    return points


def read_startup(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing, the startup bench of this run wrote no waveform")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0] != STARTUP_HEADER:
        raise PlotError(f"{path}: header is not {' '.join(STARTUP_HEADER)}")
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]], dtype=float)
    except ValueError:
        raise PlotError(f"{path}: unreadable number") from None
    if table.ndim != 2 or table.shape[0] < STARTUP_MIN_ROWS or table.shape[1] != len(STARTUP_HEADER):
        raise PlotError(f"{path}: need at least {STARTUP_MIN_ROWS} rows of {len(STARTUP_HEADER)} columns")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) < 0):
        raise PlotError(f"{path}: values not finite or time not rising")
    return table[:, 0], table[:, 1], table[:, 2]


def read_loop(runs, bench):
    curves = {}
    for corner, path in corner_file(runs, bench, "tian.txt").items():
        try:
            frequency, columns = read_probe(path)
            gain = loop_gain(columns)
            margin, _ = margins(frequency, gain)
        except LoopGainError as error:
            raise PlotError(f"{path}: {error}") from None
        curves[corner] = (frequency, gain, margin)
    return curves


def read_vptat(runs, snom):
    curves = {}
    for corner, path in corner_file(runs, "function", "vptat.txt").items():
        try:
            temperature, vptat = read_sweep(path)
            curves[corner] = (temperature, vptat, error_c(temperature, vptat, snom))
        except TableError as error:
            raise PlotError(f"{path}: {error}") from None
    return curves


def source_text(figure, folder, label):
    text = f"from {folder}" + (f" ({label})" if label else "")
    figure.text(0.01, 0.005, text, fontsize=6, color="0.35", ha="left", va="bottom")


def new_figure(rows):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(rows, 1, sharex=True, figsize=FIGURE_SIZE, dpi=DPI, squeeze=False)
    return plt, figure, [row[0] for row in axes]


def save(plt, figure, path):
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def small_axes(axes):
    for each in axes:
        each.tick_params(labelsize=7)
        each.grid(True, which="major", alpha=0.3, linewidth=0.5)


def draw_vptat(curves, folder, label, path):
    plt, figure, (top, bottom) = new_figure(2)
    for corner in CORNERS:
        temperature, vptat, error = curves[corner]
        top.plot(temperature, vptat, color=COLOURS[corner], linewidth=1, label=corner)
        bottom.plot(temperature, error, color=COLOURS[corner], linewidth=1)
    top.set_ylabel("VPTAT (V)", fontsize=8)
    bottom.set_ylabel("error (C)", fontsize=8)
    bottom.set_xlabel("junction temperature (C)", fontsize=8)
    top.legend(fontsize=7, ncol=3)
    top.set_title("VPTAT and its error after the 27 C trim", fontsize=8)
    small_axes((top, bottom))
    source_text(figure, folder, label)
    save(plt, figure, path)


def draw_ripple(points, model, snom, folder, label, path):
    from matplotlib.lines import Line2D
    from matplotlib.ticker import FixedLocator, FormatStrFormatter, NullLocator

    plt, figure, (axes,) = new_figure(1)
    series = sorted({(point["corner"], point["vdd"]) for point in points},
                    key=lambda key: (CORNERS.index(key[0]), key[1]))
    supplies = sorted({vdd for _, vdd in series})
    markers = dict(zip(supplies, "os^v"))
    for corner, vdd in series:
        chosen = sorted((point for point in points if point["corner"] == corner and point["vdd"] == vdd),
                        key=lambda point: point["frequency_hz"])
        frequency = [point["frequency_hz"] for point in chosen]
        style = dict(color=COLOURS[corner], marker=markers.get(vdd, "d"), markersize=3.5, linewidth=1)
        axes.plot(frequency, [point["filtered_c"] for point in chosen], linestyle="-", **style)
        axes.plot(frequency, [point["plain_c"] for point in chosen], linestyle=":", markerfacecolor="none",
                  **style)
    # the model's shifts are signed, the bench's are magnitudes
    for point in model or ():
        for name in ("filtered_c", "plain_c"):
            if point[name] != 0:
                axes.plot(point["frequency_hz"], abs(point[name]), "x", color=COLOURS[point["corner"]], markersize=3)
    axes.axhline(RIPPLE_LIMIT_C, color="0.3", linewidth=0.8, linestyle="--")
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlabel("ripple frequency (Hz), 100 mV peak", fontsize=8)
    axes.set_ylabel("VPTAT shift (C)", fontsize=8)

    # right axis in db of the same points: emirr falls as the shift rises
    right = axes.secondary_yaxis(
        "right", functions=(lambda shift: emirr_curve(shift, snom),
                            lambda level: RIPPLE_PEAK_V / snom / 10 ** (np.asarray(level) / 20)))
    right.yaxis.set_major_locator(FixedLocator(range(0, 161, 10)))
    right.yaxis.set_minor_locator(NullLocator())
    right.yaxis.set_major_formatter(FormatStrFormatter("%d"))
    right.set_ylabel("supply EMIRR (dB)", fontsize=8)
    right.tick_params(labelsize=7)

    handles = [Line2D([], [], color=COLOURS[corner], linewidth=1, label=corner) for corner in CORNERS]
    handles += [Line2D([], [], color="0.3", linestyle="-", label="filtered"),
                Line2D([], [], color="0.3", linestyle=":", label="plain")]
    handles += [Line2D([], [], color="0.3", marker=markers[vdd], linestyle="none", markersize=3.5,
                       label=f"{vdd:.1f} V") for vdd in supplies]
    if model:
        handles.append(Line2D([], [], color="0.3", marker="x", linestyle="none", label="model"))
    axes.legend(handles=handles, fontsize=6, ncol=2, loc="upper left")
    axes.set_title("Ripple shift of the filtered and plain sensors", fontsize=8)
    small_axes((axes,))
    source_text(figure, folder, label)
    save(plt, figure, path)


def draw_startup(waves, folder, label, path):
    plt, figure, (top, bottom) = new_figure(2)
    for corner in CORNERS:
        time, supply, vptat = waves[corner]
        top.plot(time * 1e6, supply, color=COLOURS[corner], linewidth=1, label=corner)
        bottom.plot(time * 1e6, vptat, color=COLOURS[corner], linewidth=1)
    top.set_ylabel("VDD (V)", fontsize=8)
    bottom.set_ylabel("VPTAT (V)", fontsize=8)
    bottom.set_xlabel("time (us), EN tied to the supply", fontsize=8)
    top.legend(fontsize=7, ncol=3)
    top.set_title("Start-up on a 10 us supply ramp", fontsize=8)
    small_axes((top, bottom))
    source_text(figure, folder, label)
    save(plt, figure, path)


def draw_loop(curves, title, folder, label, path):
    plt, figure, (top, bottom) = new_figure(2)
    for corner in CORNERS:
        frequency, gain, margin = curves[corner]
        top.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=COLOURS[corner], linewidth=1,
                     label=f"{corner}, PM {margin:.1f} deg")
        bottom.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), color=COLOURS[corner], linewidth=1)
    top.axhline(0, color="0.3", linewidth=0.8)
    top.set_ylabel("|T| (dB)", fontsize=8)
    bottom.set_ylabel("phase (deg)", fontsize=8)
    bottom.set_xlabel("frequency (Hz)", fontsize=8)
    top.legend(fontsize=6)
    top.set_title(title, fontsize=8)
    small_axes((top, bottom))
    source_text(figure, folder, label)
    save(plt, figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default="build/signoff/caution_therm", help="sign-off build folder")
    parser.add_argument("--startup-runs", help="build folder of the startup runs, default --runs")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--params", default=str(ROOT / "benches/params.sp"))
    parser.add_argument("--model-sweep", help="csv of corner,vdd,frequency_hz,filtered_c,plain_c")
    parser.add_argument("--label", default="", help="name of the run, printed beside the folder")
    parser.add_argument("--plots", nargs="+", choices=PLOTS, default=list(PLOTS))
    args = parser.parse_args(argv)
    runs = Path(args.runs)
    startup_runs = Path(args.startup_runs) if args.startup_runs else runs
    out = Path(args.out)

    # read every input before drawing, so that a bad one leaves no partial set
    try:
        if not runs.is_dir():
            raise PlotError(f"{runs}: no such build folder")
        snom = read_snom(args.params)
        data = {}
        if "vptat" in args.plots:
            data["vptat"] = read_vptat(runs, snom)
        if "ripple" in args.plots:
            points = read_ripple_runs(runs)
            model = read_model_sweep(args.model_sweep) if args.model_sweep else None
            data["ripple"] = (points, model)
        if "startup" in args.plots:
            data["startup"] = {corner: read_startup(path) for corner, path in
                               ((corner, startup_runs / "spec" / "startup" / corner / "startup.txt")
                                for corner in CORNERS)}
        if "loop" in args.plots:
            data["loop"] = read_loop(runs, "loop_stability")
        if "buffer" in args.plots:
            data["buffer"] = read_loop(runs, "buffer_stability")
    except (PlotError, RippleError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1

    if "vptat" in data:
        draw_vptat(data["vptat"], runs, args.label, out / "vptat.png")
    if "ripple" in data:
        draw_ripple(*data["ripple"], snom, runs, args.label, out / "ripple.png")
    if "startup" in data:
        draw_startup(data["startup"], startup_runs, args.label, out / "startup.png")
    if "loop" in data:
        draw_loop(data["loop"], "Core loop gain, filters included", runs, args.label, out / "loop.png")
    if "buffer" in data:
        draw_loop(data["buffer"], "Output buffer loop gain into 2 pF", runs, args.label, out / "buffer.png")
    for name in args.plots:
        print(out / f"{name}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
