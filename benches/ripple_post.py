#!/usr/bin/env python3
"""Ripple-induced shift of VPTAT from the ripple bench's wrdata file."""
import argparse
import math
import os
import re
import sys
from pathlib import Path

BASELINE, HALF1, HALF2 = 1, 2, 3
COLUMNS = 6
MIN_POINTS = 5
MARK_TOLERANCE = 0.25
SETTLE_FRACTION = 0.05
RIPPLE_LIMIT_C = 0.25
# a step of the mark source can leave a sample or two at an intermediate level on its ramp
STRAY_POINTS = 2
STRAY_SHARE = 1e-3

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
            "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


class RippleError(Exception):
    pass


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise RippleError(f"'{text}' is not a number")
    value = float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise RippleError(f"'{text}' is not finite")
    return value


def read_snom(params_path):
    path = Path(params_path)
    if not path.is_file():
        raise RippleError(f"{path}: missing, no S_nom")
    for line in path.read_text().splitlines():
        if not re.match(r"^\s*\.param\b", line, re.IGNORECASE):
            continue
        match = re.search(r"\bsnom\s*=\s*([^\s]+)", line, re.IGNORECASE)
        if match:
            value = spice_number(match.group(1))
            if value <= 0:
                raise RippleError(f"{path}: snom = {value} is not positive")
            return value
    raise RippleError(f"{path}: no '.param snom=' line")


def read_ripple(path):
    path = Path(path)
    if not path.is_file():
        raise RippleError(f"{path}: missing")
    times, filtered, plain, marks = [], [], [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != COLUMNS:
            raise RippleError(f"{path}:{number}: {len(words)} columns, expected {COLUMNS}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise RippleError(f"{path}:{number}: unreadable line") from None
        if not all(math.isfinite(value) for value in values):
            raise RippleError(f"{path}:{number}: value not finite")
        if values[0] != values[2] or values[0] != values[4]:
            raise RippleError(f"{path}:{number}: time columns differ")
        if times and values[0] < times[-1]:
            raise RippleError(f"{path}:{number}: time goes backwards")
        times.append(values[0])
        filtered.append(values[1])
        plain.append(values[3])
        marks.append(values[5])
    if not times:
        raise RippleError(f"{path}: no data")
    return times, filtered, plain, marks


def window(times, marks, level):
    runs = []
    start = None
    for index, mark in enumerate(marks + [None]):
        inside = mark is not None and abs(mark - level) <= MARK_TOLERANCE
        if inside and start is None:
            start = index
        elif not inside and start is not None:
            runs.append((start, index - 1))
            start = None
    if not runs:
        raise RippleError(f"window {level} missing")
    main = max(runs, key=lambda run: times[run[1]] - times[run[0]])
    span = times[main[1]] - times[main[0]]
    for run in runs:
        if run is main:
            continue
        if run[1] - run[0] + 1 > STRAY_POINTS or times[run[1]] - times[run[0]] > STRAY_SHARE * span:
            raise RippleError(f"window {level} appears more than once")
    if main[1] - main[0] + 1 < MIN_POINTS or span <= 0:
        raise RippleError(f"window {level} has {main[1] - main[0] + 1} points, need {MIN_POINTS}")
    return main


def integral(times, values, run):
    first, last = run
    return sum(0.5 * (values[index] + values[index + 1]) * (times[index + 1] - times[index])
               for index in range(first, last))


def settled(half1, half2):
    return abs(half1 - half2) <= SETTLE_FRACTION * max(abs(half1), abs(half2), RIPPLE_LIMIT_C)


def analyse(path, snom):
    if not (math.isfinite(snom) and snom > 0):
        raise RippleError(f"S_nom {snom} is not a positive number")
    times, filtered, plain, marks = read_ripple(path)
    runs = {level: window(times, marks, level) for level in (BASELINE, HALF1, HALF2)}
    if not times[runs[BASELINE][1]] <= times[runs[HALF1][0]] <= times[runs[HALF1][1]] <= times[runs[HALF2][0]]:
        raise RippleError("windows are not in the order baseline, first half, second half")
    durations = {level: times[run[1]] - times[run[0]] for level, run in runs.items()}

    figures = {}
    for name, values in (("", filtered), ("_plain", plain)):
        integrals = {level: integral(times, values, run) for level, run in runs.items()}
        base = integrals[BASELINE] / durations[BASELINE]
        half1 = (integrals[HALF1] / durations[HALF1] - base) / snom
        half2 = (integrals[HALF2] / durations[HALF2] - base) / snom
        whole = ((integrals[HALF1] + integrals[HALF2]) / (durations[HALF1] + durations[HALF2]) - base) / snom
        figures[f"shift{name}_c"] = abs(whole)
        figures[f"half1{name}_c"] = half1
        figures[f"half2{name}_c"] = half2
    for value in figures.values():
        if not math.isfinite(value):
            raise RippleError("result not finite")
    figures["plain_settled"] = 1 if settled(figures["half1_plain_c"], figures["half2_plain_c"]) else 0
    figures["settled"] = settled(figures["half1_c"], figures["half2_c"])
    return figures


def read_post(path):
    """Every figure that a ripple run's post.log prints, by name."""
    path = Path(path)
    if not path.is_file():
        raise RippleError(f"{path}: missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RippleError(f"{path}: unreadable value in '{line.strip()}'") from None
    return figures


RUN_FOLDER = re.compile(r"^(tt|slow|fast)_fripple_([0-9.eE+-]+)_vdd_([0-9.]+)$")


def ripple_runs(folder):
    """(corner, frequency, supply, figures) of every run folder of the ripple bench."""
    folder = Path(folder)
    if not folder.is_dir():
        raise RippleError(f"{folder}: missing")
    runs = []
    for run in sorted(folder.iterdir()):
        if not run.is_dir():
            continue
        match = RUN_FOLDER.match(run.name)
        if not match:
            raise RippleError(f"{run}: not a corner_fripple_F_vdd_V folder")
        runs.append((match.group(1), float(match.group(2)), float(match.group(3)), read_post(run / "post.log")))
    return runs


def report(figures):
    lines = [f"{name} = {figures[name]:.6g}" for name in
             ("shift_c", "shift_plain_c", "half1_c", "half2_c", "half1_plain_c", "half2_plain_c")]
    lines.append(f"plain_settled = {figures['plain_settled']}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("data", nargs="?", help="wrdata file, default $SIGNOFF_DIR/ripple.txt")
    parser.add_argument("--snom", help="nominal slope in V/K, default from the params file")
    parser.add_argument("--params", default="benches/params.sp")
    args = parser.parse_args(argv)

    try:
        if args.data:
            data = Path(args.data)
        elif os.environ.get("SIGNOFF_DIR"):
            data = Path(os.environ["SIGNOFF_DIR"], "ripple.txt")
        else:
            raise RippleError("no data file given and SIGNOFF_DIR is not set")
        snom = spice_number(args.snom) if args.snom else read_snom(args.params)
        figures = analyse(data, snom)
    except RippleError as error:
        print(f"ripple_post: {error}", file=sys.stderr)
        return 1

    # an unsettled average prints no figures, so that no row can take them as a result
    if not figures["settled"]:
        print(report(figures), file=sys.stderr)
        print(f"ripple_post: halves differ by more than {SETTLE_FRACTION:.0%}, the average is not settled",
              file=sys.stderr)
        return 1
    print(report(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
