#!/usr/bin/env python3
"""Records too long for sign-off, from the model: the error yield over mismatch draws, and the
ripple shift over frequency beside the transistors' points."""
import argparse
import csv
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import sensor  # noqa: E402
from sizing import filters  # noqa: E402
sys.path.insert(0, str(ROOT / "benches"))
import ripple_post  # noqa: E402

CORNERS = ["tt", "slow", "fast"]
ERROR_LIMIT_C = 2.0
SWEEP_CELSIUS = np.arange(-40.0, 126.0, 1.0)
RIPPLE_CASES = [(corner, vdd) for corner in CORNERS for vdd in ("3.0", "3.5")]


class RecordError(Exception):
    pass


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing, run the model bench at that corner first")
    try:
        record = json.loads(path.read_text())
        parameters, snom = record["parameters"], float(record["snom"])
    except (ValueError, KeyError, TypeError):
        raise RecordError(f"{path}: not a model parameter record") from None
    for name in ("nf", "rs", "r1", "r2", "rseg", "ota", "buffer", "mismatch"):
        if name not in parameters:
            raise RecordError(f"{path}: no {name}")
    return parameters, snom


def error_yield(parameters, snom, count, seed):
    """Largest error of every draw after its own trim, its signed error at 125 C, and the share
    within the error row's limit."""
    curves = np.array([sensor.trimmed_error_c(parameters, snom, SWEEP_CELSIUS, draw)[0]
                       for draw in sensor.draws(parameters, count, seed)])
    errors = np.max(np.abs(curves), axis=1)
    return errors, curves[:, -1], float(np.mean(errors <= ERROR_LIMIT_C))


def yield_table(runs, count, seed):
    lines = ["| Corner | Nominal error (C) | Sigma at 125 C (C) | Mean (C) | 99th percentile (C) | Worst (C) | "
             "Within 2.0 C |", "| --- | --- | --- | --- | --- | --- | --- |"]
    for corner in CORNERS:
        parameters, snom = read_parameters(Path(runs) / corner / "model_parameters.json")
        nominal, _ = sensor.error_c(parameters, snom, SWEEP_CELSIUS)
        errors, hot, share = error_yield(parameters, snom, count, seed)
        lines.append(f"| {corner} | {nominal:.3f} | {np.std(hot, ddof=1):.3f} | {errors.mean():.3f} | "
                     f"{np.percentile(errors, 99):.3f} | {errors.max():.3f} | {share:.1%} |")
    return "\n".join(lines)


# ripple sweep

def signed_shifts(figures, where):
    """Signed filtered and plain shifts in C, the means of a ripple run's two half windows."""
    try:
        return tuple((figures[f"half1{name}_c"] + figures[f"half2{name}_c"]) / 2 for name in ("", "_plain"))
    except KeyError:
        raise RecordError(f"{where}: no half-window shifts") from None


def transistor_points(runs):
    """(corner, vdd, frequency) -> signed (filtered, plain) from the ripple bench's run folders."""
    try:
        found = ripple_post.ripple_runs(runs)
    except ripple_post.RippleError as error:
        raise RecordError(str(error)) from None
    return {(corner, f"{vdd:.1f}", frequency): signed_shifts(figures, f"{runs}/{corner} at {frequency:g} Hz")
            for corner, frequency, vdd, figures in found}


def model_sweep(ac_root, netlist, params):
    rows = []
    for case in RIPPLE_CASES:
        try:
            model = filters.Model(filters.ac_folder(ac_root, case), netlist, params)
        except filters.AcError as error:
            raise RecordError(str(error)) from None
        for frequency in model.frequencies:
            filtered = sum(model.terms(frequency).values())
            plain = sum(model.plain_terms(frequency).values())
            rows.append((case[0], case[1], frequency, filtered, plain))
    return rows


def ripple_table(rows, points):
    lines = ["| Corner | Supply (V) | Frequency (Hz) | Filtered, model (C) | Filtered, transistors (C) | "
             "Plain, model (C) | Plain, transistors (C) |", "| --- | --- | --- | --- | --- | --- | --- |"]
    for corner, vdd, frequency, filtered, plain in rows:
        seen = next((value for key, value in points.items()
                     if key[:2] == (corner, vdd) and abs(key[2] / frequency - 1) < 1e-6), None)
        shown = [f"{value:+.4f}" for value in seen] if seen else ["", ""]
        lines.append(f"| {corner} | {vdd} | {frequency:.3g} | {filtered:+.4f} | {shown[0]} | {plain:+.4f} | {shown[1]} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    yields = commands.add_parser("yield")
    yields.add_argument("--runs", default=str(ROOT / "build/signoff/caution_therm/spec/model"))
    yields.add_argument("--draws", type=int, default=1000)
    yields.add_argument("--seed", type=int, default=1)
    ripple = commands.add_parser("ripple")
    ripple.add_argument("--ac", default=str(ROOT / "build/blocks"))
    ripple.add_argument("--runs", default=str(ROOT / "build/signoff/caution_therm/spec/ripple"))
    ripple.add_argument("--netlist", default=str(ROOT / "ip/ptat_core.sp"))
    ripple.add_argument("--params", default=str(ROOT / "benches/params.sp"))
    ripple.add_argument("--csv")
    args = parser.parse_args(argv)

    try:
        if args.command == "yield":
            if args.draws < 1:
                raise RecordError("at least one draw")
            print(f"error after the 27 C trim over {args.draws} mismatch draws, seed {args.seed} (model)")
            print(yield_table(args.runs, args.draws, args.seed))
        else:
            rows = model_sweep(args.ac, args.netlist, args.params)
            print("ripple shift, 100 mV at the supply (model from schematic ac runs; transistors from the runs given)")
            print(ripple_table(rows, transistor_points(args.runs)))
            if args.csv:
                Path(args.csv).parent.mkdir(parents=True, exist_ok=True)
                with open(args.csv, "w", newline="") as handle:
                    writer = csv.writer(handle)
                    writer.writerow(["corner", "vdd", "frequency_hz", "filtered_c", "plain_c"])
                    writer.writerows(rows)
    except (RecordError, sensor.ModelError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
