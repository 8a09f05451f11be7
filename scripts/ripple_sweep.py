#!/usr/bin/env python3
"""Ripple bench over frequency at one corner and supply, written to doc/ripple_sweep.md."""
import argparse
import csv
import datetime
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/caution_therm.toml"
OUT = ROOT / "build" / "ripple_sweep"
ROWS = {"ripple": "shift_c", "ripple_unfiltered": "shift_plain_c"}
LIMIT_C = 0.25


class SweepError(Exception):
    pass


def frequencies(low, high, steps=(1, 2, 5)):
    if not (0 < low <= high):
        raise SweepError(f"bad range {low:g} to {high:g}")
    found = []
    decade = 10 ** math.floor(math.log10(low) + 1e-9)
    while decade <= high * (1 + 1e-9):
        for step in steps:
            value = step * decade
            if low * (1 - 1e-9) <= value <= high * (1 + 1e-9):
                found.append(float(f"{value:.6g}"))
        decade *= 10
    if not found:
        raise SweepError(f"no point between {low:g} and {high:g}")
    return found


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: missing")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    figures = {}
    for row in rows:
        name = row.get("row")
        if name not in ROWS:
            continue
        try:
            value = float(row["value"])
        except (KeyError, TypeError, ValueError):
            raise SweepError(f"{path}: row {name} has no number") from None
        if not math.isfinite(value):
            raise SweepError(f"{path}: row {name} is not finite")
        if name in figures:
            raise SweepError(f"{path}: row {name} appears twice, expected one point a run")
        figures[ROWS[name]] = value
    missing = [figure for figure in ROWS.values() if figure not in figures]
    if missing:
        raise SweepError(f"{path}: no {', '.join(missing)}")
    return figures


def run_point(corner, vdd, fripple, signoff, cores=""):
    # one run folder a point, so points can run side by side
    out = OUT / f"{fripple:g}"
    command = [signoff, "sim", CONFIG, "ripple", "--corner", corner, "--samples", "0",
               "--at", f"vdd={vdd:g}", "--at", f"fripple={fripple:g}", "--out", str(out)]
    if cores:
        command = ["taskset", "-c", cores] + command
    # signoff sim also exits non-zero on a point over the limit, so only missing figures fail here
    values = out / "spec" / "values.csv"
    values.unlink(missing_ok=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    try:
        return read_values(values)
    except SweepError as error:
        raise SweepError(f"{' '.join(command)} gave no figures ({error}):\n"
                         f"{result.stdout[-2000:]}{result.stderr[-2000:]}") from None


def table(corner, vdd, points, command, date):
    lines = ["# Ripple over frequency", "",
             f"Filtered and plain sensor shifts under 100 mV peak of supply ripple at the {corner} corner"
             f" and {vdd:g} V, schematic. The limit of the filtered sensor is {LIMIT_C} C.", "",
             f"Made by `{command}` on {date}, one `signoff sim {CONFIG} ripple` run a point.", "",
             "| Ripple frequency | Filtered shift (C) | Plain shift (C) | Filtered within limit |",
             "| --- | --- | --- | --- |"]
    for fripple, figures in points:
        if figures is None:
            lines.append(f"| {format_frequency(fripple)} | not measured | not measured | no |")
            continue
        verdict = "yes" if figures["shift_c"] <= LIMIT_C else "no"
        lines.append(f"| {format_frequency(fripple)} | {figures['shift_c']:.4f} | {figures['shift_plain_c']:.4f}"
                     f" | {verdict} |")
    if any(figures is None for _, figures in points):
        lines += ["", "A point marked not measured gave no figure. Its signoff log is under"
                  " build/ripple_sweep/, one folder a point, and the sweep's own output keeps the reason."]
    return "\n".join(lines) + "\n"


def format_frequency(value):
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if value >= scale:
            return f"{value / scale:g} {unit}"
    return f"{value:g} Hz"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=("tt", "slow", "fast"))
    parser.add_argument("--vdd", type=float, default=3.0)
    parser.add_argument("--low", type=float, default=1e6)
    parser.add_argument("--high", type=float, default=1e9)
    parser.add_argument("--output", default=str(ROOT / "doc" / "ripple_sweep.md"))
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--jobs", type=int, default=1, help="points run side by side")
    parser.add_argument("--cores", default="", help="taskset core list for every run")
    args = parser.parse_args(argv)

    command = (f"make ripple-sweep CORNER={args.corner} VDD={args.vdd:g}"
               f" LOW={args.low:g} HIGH={args.high:g}" + (f" JOBS={args.jobs}" if args.jobs > 1 else ""))
    try:
        targets = frequencies(args.low, args.high)
    except SweepError as error:
        print(f"ripple_sweep: {error}", file=sys.stderr)
        return 1

    # a point without a figure is kept in the table and fails the sweep at the end
    def measure(fripple):
        try:
            figures = run_point(args.corner, args.vdd, fripple, args.signoff, args.cores)
        except SweepError as error:
            print(f"ripple_sweep: {fripple:g} Hz: {error}", file=sys.stderr, flush=True)
            return fripple, None
        print(f"{fripple:g} Hz: shift_c = {figures['shift_c']:.4g}, shift_plain_c = {figures['shift_plain_c']:.4g}",
              flush=True)
        return fripple, figures

    # highest frequencies first, they take longest
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        found = dict(pool.map(measure, sorted(targets, reverse=True)))
    points = [(fripple, found[fripple]) for fripple in targets]
    Path(args.output).write_text(table(args.corner, args.vdd, points, command, datetime.date.today().isoformat()))
    return 1 if any(figures is None for _, figures in points) else 0


if __name__ == "__main__":
    sys.exit(main())
