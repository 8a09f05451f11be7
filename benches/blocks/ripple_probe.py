#!/usr/bin/env python3
"""Filtered sensor under supply ripple: mean current shift and terminal ripple of every core device."""
import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import run  # noqa: E402
from ripple_post import read_snom, spice_number  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "blocks" / "ripple_probe.sp"
BASELINE, HALF1, HALF2 = 1, 2, 3
MARK_TOLERANCE = 0.25
MIN_POINTS = 5

# probe name, instance pattern, node positions, direction of positive current
CORE_PROBES = [(f"m{unit}a", rf"xm{unit}a", (0,), "out") for unit in range(1, 12)]
CORE_PROBES += [("q1", r"xq1_\d+", (0, 1), "in"), ("q2", r"xq2_\d+", (0, 1), "in")]
OTA_PROBES = [("m1", r"XM1", (0,), "out"), ("m2", r"XM2", (0,), "out"), ("mt1", r"XMT1", (0,), "out")]

PROBES = {"ptat_core": CORE_PROBES, "loop_ota": OTA_PROBES}
CELLS = ("ptat_core", "loop_ota", "startup", "trim_mux", "out_buffer")

# the two mirror units that feed IOUT
OUTPUT_MIRROR = ("xm3a", "xm4a")

CORE = "xdut.xcore."
TOP = "xdut."


# vector names as wrdata writes them
def current(owner, probe):
    return f"v.xdut.{owner}.vprobe_{probe}#branch"


def node(name):
    return name


# label, positive vector, negative vector (None for ground)
VOLTAGES = [(f"xm{unit}a vds", node(f"{CORE}n{unit}"), node("vdd")) for unit in range(1, 5)]
VOLTAGES += [(f"xm{unit}b vgs", node(f"{TOP}pcas"), node(f"{CORE}n{unit}")) for unit in range(1, 5)]
VOLTAGES += [
    ("q1 vbe (va)", node(f"{CORE}va"), None),
    ("q2 vbe (qb)", node(f"{CORE}qb"), None),
    ("va - vb", node(f"{CORE}va"), node(f"{CORE}vb")),
    ("vb - qb (r1)", node(f"{CORE}vb"), node(f"{CORE}qb")),
    ("inp - inn", node(f"{TOP}inp"), node(f"{TOP}inn")),
    ("xm1 vgs (inp - tail)", node(f"{TOP}inp"), node(f"{TOP}tail")),
    ("xm2 vgs (inn - tail)", node(f"{TOP}inn"), node(f"{TOP}tail")),
    ("tail", node(f"{TOP}tail"), None),
    ("pgate - vdd", node(f"{TOP}pgate"), node("vdd")),
    ("pcas - vdd", node(f"{TOP}pcas"), node("vdd")),
    ("ctrl", node(f"{TOP}ctrl"), None),
    ("ctrl - vdd", node(f"{TOP}ctrl"), node("vdd")),
    ("vdd", node("vdd"), None),
    ("iout", node(f"{TOP}iout"), None),
    ("r2b", node(f"{TOP}r2b"), None),
    ("vtap", node(f"{TOP}vtap"), None),
    ("buffer xpair_p vgs (vtap - tail)", node(f"{TOP}vtap"), node(f"{TOP}xbuf.tail")),
    ("buffer xpair_n vgs (vptat - tail)", node("vptat"), node(f"{TOP}xbuf.tail")),
    ("buffer out1", node(f"{TOP}xbuf.out1"), None),
    ("vptat - vtap (buffer)", node("vptat"), node(f"{TOP}vtap")),
    ("vptat", node("vptat"), None),
]
CURRENTS = [(f"xm{unit}a", current("xcore", f"m{unit}a")) for unit in range(1, 10)]
CURRENTS += [("q1", current("xcore", "q1")), ("q2", current("xcore", "q2"))]
CURRENTS += [("xm1 (inp)", current("xota", "m1")), ("xm2 (inn)", current("xota", "m2")),
             ("xmt1 (tail)", current("xota", "mt1"))]


class ProbeError(Exception):
    pass


def insert_probes(text, subckt, probes):
    """Add a zero-volt source in series with the given terminals of every matching instance."""
    lines = text.splitlines()
    inside = False
    found = {name: 0 for name, _, _, _ in probes}
    added = []
    end = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == subckt:
            inside = True
            continue
        if words[0].lower() == ".ends":
            if inside:
                end = index
            inside = False
            continue
        if not inside:
            continue
        for name, pattern, positions, direction in probes:
            if not re.fullmatch(pattern, words[0]):
                continue
            terminal = words[positions[0] + 1]
            if any(words[position + 1] != terminal for position in positions):
                raise ProbeError(f"{words[0]}: probed terminals are on different nodes")
            inner = f"{terminal}_{name}"
            for position in positions:
                words[position + 1] = inner
            lines[index] = " ".join(words)
            if not found[name]:
                ends = (inner, terminal) if direction == "out" else (terminal, inner)
                added.append(f"vprobe_{name} {ends[0]} {ends[1]} 0")
            found[name] += 1
    if end is None:
        raise ProbeError(f"no subcircuit {subckt}")
    missing = [name for name, count in found.items() if not count]
    if missing:
        raise ProbeError(f"{subckt}: no instance for probe {', '.join(missing)}")
    return "\n".join(lines[:end] + ["* current probes"] + added + lines[end:]) + "\n"


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise ProbeError(f"{path}: missing")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 2:
        raise ProbeError(f"{path}: no data")
    names = rows[0]
    data = [[] for _ in names]
    for number, words in enumerate(rows[1:], start=2):
        if len(words) != len(names):
            raise ProbeError(f"{path}:{number}: {len(words)} columns, expected {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ProbeError(f"{path}:{number}: unreadable line") from None
        if not all(math.isfinite(value) for value in values):
            raise ProbeError(f"{path}:{number}: value not finite")
        for values_of_column, value in zip(data, values):
            values_of_column.append(value)

    # wrdata repeats the scale among the vectors
    columns = {}
    for name, values in zip(names, data):
        if name in columns and columns[name] != values:
            raise ProbeError(f"{path}: two different columns named {name}")
        columns.setdefault(name, values)
    for name in ("time", "mark"):
        if name not in columns:
            raise ProbeError(f"{path}: no {name} column")
    return columns


def windows(times, marks):
    found = {}
    for level in (BASELINE, HALF1, HALF2):
        inside = [index for index, mark in enumerate(marks) if abs(mark - level) <= MARK_TOLERANCE]
        if len(inside) < MIN_POINTS:
            raise ProbeError(f"window {level} has {len(inside)} points, need {MIN_POINTS}")
        found[level] = (inside[0], inside[-1])
    if not found[BASELINE][1] < found[HALF1][0] <= found[HALF1][1] < found[HALF2][0]:
        raise ProbeError("windows are not in the order baseline, first half, second half")
    return found[BASELINE], (found[HALF1][0], found[HALF2][1])


def mean(times, values, run):
    first, last = run
    span = times[last] - times[first]
    if span <= 0:
        raise ProbeError("empty window")
    area = sum(0.5 * (values[index] + values[index + 1]) * (times[index + 1] - times[index])
               for index in range(first, last))
    return area / span


def column(columns, name):
    if name is None:
        return None
    if name not in columns:
        raise ProbeError(f"no column {name}")
    return columns[name]


def difference(columns, positive, negative):
    values = column(columns, positive)
    other = column(columns, negative)
    if other is None:
        return list(values)
    return [first - second for first, second in zip(values, other)]


def analyse(columns, voltages=VOLTAGES, currents=CURRENTS):
    times, marks = columns["time"], columns["mark"]
    baseline, ripple = windows(times, marks)
    first, last = ripple
    figures = {"voltages": [], "currents": []}
    for label, positive, negative in voltages:
        values = difference(columns, positive, negative)
        quiet = mean(times, values, baseline)
        span = values[first:last + 1]
        figures["voltages"].append({
            "label": label, "quiet": quiet, "shift": mean(times, values, ripple) - quiet,
            "ripple": (max(span) - min(span)) / 2, "low": min(span), "high": max(span)})
    for label, name in currents:
        values = column(columns, name)
        quiet = mean(times, values, baseline)
        if quiet == 0:
            raise ProbeError(f"{label}: no quiet current")
        shift = mean(times, values, ripple) - quiet
        figures["currents"].append({"label": label, "quiet": quiet, "shift": shift, "relative": shift / quiet,
                                    "ripple": (max(values[first:last + 1]) - min(values[first:last + 1])) / 2})
    return figures


def saturation_margins(figures, vdsat):
    """Smallest |vds| - |vdsat| of each mirror device over the ripple window."""
    margins = {}
    by_label = {row["label"]: row for row in figures["voltages"]}
    for device, saturation in vdsat.items():
        row = by_label.get(f"{device} vds")
        if row is None:
            raise ProbeError(f"no vds for {device}")
        margins[device] = min(abs(row["low"]), abs(row["high"])) - abs(saturation)
    return margins


def read_vdsat(log):
    found = {}
    for match in re.finditer(r"^@n\.xdut\.xcore\.(xm\d+a)\.\S*\[vdss\]\s*=\s*(\S+)", log, re.MULTILINE):
        found[match.group(1)] = spice_number(match.group(2))
    return found


def paths(figures, snom):
    """Filtered shift split into the core, tap and buffer paths, in C."""
    volts = {row["label"]: row for row in figures["voltages"]}
    amps = {row["label"]: row for row in figures["currents"]}
    needed = [label for label in ("vptat", "vtap", "iout", "r2b", "vptat - vtap (buffer)") if label not in volts]
    needed += [label for label in OUTPUT_MIRROR if label not in amps]
    if needed:
        raise ProbeError(f"no figures for {', '.join(needed)}")
    relative = sum(amps[label]["relative"] for label in OUTPUT_MIRROR) / len(OUTPUT_MIRROR)
    ends = (volts["iout"]["shift"] + volts["r2b"]["shift"]) / 2
    split = {
        "core": relative * volts["vptat"]["quiet"] / snom,
        "tap": (volts["vtap"]["shift"] - ends) / snom,
        "buffer": volts["vptat - vtap (buffer)"]["shift"] / snom,
        "total": volts["vptat"]["shift"] / snom,
    }
    split["rest"] = split["total"] - split["core"] - split["tap"] - split["buffer"]
    return split


def report(figures, margins, snom, title):
    lines = [f"### {title}", "",
             "| Quantity | Quiet | Mean shift | Ripple (pk) |", "| --- | --- | --- | --- |"]
    for row in figures["voltages"]:
        lines.append(f"| {row['label']} | {row['quiet'] * 1e3:.1f} mV | {row['shift'] * 1e6:+.1f} uV"
                     f" | {row['ripple'] * 1e3:.2f} mV |")
    lines += ["", "| Device current | Quiet | Mean shift | Relative | Ripple (pk) |", "| --- | --- | --- | --- | --- |"]
    for row in figures["currents"]:
        lines.append(f"| {row['label']} | {row['quiet'] * 1e6:.3f} uA | {row['shift'] * 1e9:+.2f} nA"
                     f" | {row['relative'] * 1e6:+.0f} ppm | {row['ripple'] * 1e9:.1f} nA |")
    lines += ["", "| Mirror device | Saturation margin on the ripple peak |", "| --- | --- |"]
    lines += [f"| {device} | {margin * 1e3:.0f} mV |" for device, margin in sorted(margins.items())]
    vptat = next(row for row in figures["voltages"] if row["label"] == "vptat")
    lines += ["", f"Filtered sensor shift: {vptat['shift'] / snom:+.4f} C"]
    split = paths(figures, snom)
    lines += ["", "| Path | Shift (C) |", "| --- | --- |"]
    lines += [f"| {name} | {split[name]:+.4f} |" for name in ("core", "tap", "buffer", "rest")]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(run.CORNERS))
    parser.add_argument("--set", action="append", default=[], help="vdd=3.0, temp=125 and so on")
    parser.add_argument("--fripple", default="1e8")
    parser.add_argument("--cell", action="append", default=[],
                        help="CELL=PATH, a trial netlist in place of ip/CELL.sp")
    parser.add_argument("--tag", default="")
    parser.add_argument("--timeout", type=int, default=7200)
    parser.add_argument("--data", help="analyse this probe.txt with this log instead of running")
    args = parser.parse_args(argv)

    try:
        snom = read_snom(ROOT / "benches" / "params.sp")
        fripple = spice_number(args.fripple)
        if args.data:
            data = Path(args.data)
            log = (data.parent / "run.log").read_text() if (data.parent / "run.log").is_file() else ""
        else:
            corner = dict(run.CORNERS[args.corner])
            for item in args.set:
                name, value = item.split("=", 1)
                if name not in corner:
                    raise ProbeError(f"unknown setting {name}")
                corner[name] = type(corner[name])(value)
            name = "_".join(part for part in ("ripple_probe", args.corner, f"{fripple:g}", args.tag) if part)
            lines = run.corner_lines(corner) + [f".param fripple={fripple:g}"]
            folder = run.prepare(ROOT / "build" / "blocks" / name, DECK, lines)
            sources = {cell: ROOT / "ip" / f"{cell}.sp" for cell in CELLS}
            for item in args.cell:
                cell, path = item.split("=", 1)
                if cell not in sources:
                    raise ProbeError(f"unknown cell {cell}")
                sources[cell] = ROOT / path
            (folder / "probe").mkdir()
            (folder / "cells").mkdir()
            for cell, source in sources.items():
                text = source.read_text()
                if cell in PROBES:
                    (folder / "probe" / f"{cell}.sp").write_text(insert_probes(text, cell, PROBES[cell]))
                else:
                    (folder / "cells" / f"{cell}.sp").write_text(text)
            log, failed = run.simulate(folder, DECK.name, args.timeout)
            if failed:
                raise ProbeError(f"ngspice failed, see {folder / 'run.log'}")
            data = folder / "probe.txt"
        figures = analyse(read_table(data))
        vdsat = read_vdsat(log)
        if not vdsat:
            raise ProbeError("no vdss of the mirror devices in the log")
        margins = saturation_margins(figures, vdsat)
    except ProbeError as error:
        print(f"ripple_probe: {error}", file=sys.stderr)
        return 1
    print(report(figures, margins, snom, f"{args.corner}, {args.fripple} Hz {' '.join(args.set)} {args.tag}".strip()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
