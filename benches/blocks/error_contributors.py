#!/usr/bin/env python3
"""Slope error at 125 C by mismatch group, from the whole sensor at code 16 with every other
group's mismatch switched off."""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
from ripple_post import read_snom  # noqa: E402
from vptat_table import error_c, read_sweep  # noqa: E402
from run import CORNERS  # noqa: E402

BUILD = ROOT / "build" / "contributors"
SIGNOFF_RUNS = ROOT / "build/signoff/caution_therm.sim.function/spec/function"
KELVIN = 273.15
TEMPERATURES = (-40.0, 27.0, 125.0)
FIGURES = ("vptat_m40", "vptat_27", "vptat_125")
AGREEMENT_V = 200e-6
LEAVES = ("ptat_core", "loop_ota", "startup", "trim_mux", "out_buffer")
KIT_DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos", "npn13g2",
               "npn13g2l", "npn13g2v", "rppd", "rhigh", "rsil", "cap_cmim"}
SWITCH = "(mm_ok != 1 ? 0 : 1)"


class ContributorError(Exception):
    pass


# mismatch groups, matched on (cell, instance) in lower case
def _core(pattern):
    return lambda cell, name: cell == "ptat_core" and re.fullmatch(pattern, name) is not None


def _ota(pattern):
    return lambda cell, name: cell == "loop_ota" and re.fullmatch(pattern, name) is not None


GROUPS = [
    ("mirror_q", "core mirror units of Q1 and Q2 (xm1a, xm10a, xm11a, xm2a)", _core(r"xm(1|2|10|11)a")),
    ("mirror_out", "core output, IBIAS and bias units (xm3a to xm9a)", _core(r"xm[3-9]a")),
    ("cascode", "core cascodes (xm1b to xm11b)", _core(r"xm\d+b")),
    ("npn", "npn13G2 (xq1_*, xq2_*)", _core(r"xq[12]_\d+")),
    ("resistor", "R1, R2 and the trim string (xr1*, xr2_*, xseg*)",
     lambda cell, name: (cell == "ptat_core" and re.fullmatch(r"xr1[a-z]|xr2_\d+", name) is not None)
     or (cell == "trim_mux" and name.startswith("xseg"))),
    ("ota_pair", "loop amplifier input pair (XM1, XM2)", _ota(r"xm[12]")),
    ("ota_sink", "loop amplifier folding sinks (XMS*)", _ota(r"xms.*")),
    ("ota_load", "loop amplifier mirror load (XML*, XMPC*)", _ota(r"xml.*|xmpc.*")),
    ("ota_rest", "rest of the loop amplifier (tail, cascodes, bias)",
     lambda cell, name: cell == "loop_ota" and re.fullmatch(r"xm[12]|xms.*|xml.*|xmpc.*", name) is None),
    ("buffer", "output buffer", lambda cell, name: cell == "out_buffer"),
    ("startup", "start-up", lambda cell, name: cell == "startup"),
]


def group_of(cell, name):
    """The one group that holds a kit device; filters, trim switches and bench loads are 'other'."""
    found = [key for key, _, match in GROUPS if match(cell, name.lower())]
    if len(found) > 1:
        raise ContributorError(f"{cell}.{name} is in {found}")
    return found[0] if found else "other"


GROUP_KEYS = [key for key, _, _ in GROUPS] + ["other"]

# parts of a group, run on their own and kept out of the root sum square
DETAILS = [
    ("mirror_output", "core output units (xm3a, xm4a)", _core(r"xm[34]a")),
    ("mirror_bias", "core units for the loop amplifier and buffer bias (xm7a to xm9a)", _core(r"xm[7-9]a")),
    ("ota_mirror", "loop amplifier mirror devices (XML*)", _ota(r"xml.*")),
    ("ota_load_cascode", "loop amplifier load cascodes (XMPC*)", _ota(r"xmpc.*")),
]
DETAIL_KEYS = [key for key, _, _ in DETAILS]
SETS = ["all_on", "all_off"] + GROUP_KEYS + DETAIL_KEYS


def write_if_changed(path, text):
    """Write through a temporary file, so that a second invocation never truncates a file in use."""
    path = Path(path)
    if path.is_file() and path.read_text() == text:
        return
    temporary = path.with_name(path.name + f".{os.getpid()}")
    temporary.write_text(text)
    temporary.replace(path)


# kit model copy
def keep_draw(text):
    """Rewrite every F(A, B, (mm_ok != 1 ? 0 : 1)) as A + switch * (F(A, B, 1) - A).

    The kit's agauss and gauss draw no number when their sigma argument is zero, so mm_ok=0 on one
    device would hand its draws to every later device and change the whole sample. The rewritten
    call always draws and scales the deviation by the switch instead."""
    pattern = re.compile(r"\b(agauss|gauss)\(")
    pieces = []
    position = 0
    while True:
        match = pattern.search(text, position)
        if not match:
            pieces.append(text[position:])
            return "".join(pieces)
        depth, start, index, arguments = 1, match.end(), match.end(), []
        while depth:
            if index >= len(text):
                raise ContributorError(f"unbalanced {match.group(1)} call")
            character = text[index]
            if character == "(":
                depth += 1
            elif character == ")":
                depth -= 1
            if (character == "," and depth == 1) or depth == 0:
                arguments.append(text[start:index].strip())
                start = index + 1
            index += 1
        pieces.append(text[position:match.start()])
        if len(arguments) == 3 and arguments[2] == SWITCH:
            nominal, spread = arguments[0], arguments[1]
            pieces.append(f"(({nominal}) + {SWITCH} * ({match.group(1)}({nominal}, {spread}, 1) - ({nominal})))")
        else:
            pieces.append(text[match.start():index])
        position = index


def copy_models(target):
    source = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    target.mkdir(parents=True, exist_ok=True)
    for path in sorted(source.glob("*.lib")):
        text = path.read_text(errors="replace")
        if SWITCH in text:
            text = keep_draw(text)
        # absolute includes, because the sourcepath would otherwise find the kit's own files first
        text = re.sub(r"(?m)^(\s*\.include\s+)(\S+\.lib)\s*$",
                      lambda match: match.group(1) + str(target / match.group(2)), text)
        write_if_changed(target / path.name, text)


# netlists with mismatch switched off outside one group
def device_model(words):
    for index, word in enumerate(words):
        if "=" in word:
            return words[index - 1].lower() if index else ""
    return words[-1].lower()


def switch_off(line, cell, keep):
    """The instance line with mm_ok=0 added when it is a kit device that keep(cell, name) refuses."""
    body, dollar, comment = line.partition("$")
    words = body.split()
    if not words or words[0][0].lower() != "x" or device_model(words) not in KIT_DEVICES:
        return line
    if keep(cell, words[0]):
        return line
    return f"{body.rstrip()} mm_ok=0" + (f" {dollar}{comment}" if dollar else "")


def cell_text(cell, keep):
    lines = (ROOT / "ip" / f"{cell}.sp").read_text().splitlines()
    if any(line.lstrip().startswith("+") for line in lines):
        raise ContributorError(f"ip/{cell}.sp: continuation lines are not handled")
    return "\n".join(switch_off(line, cell, keep) for line in lines) + "\n"


def keeper(name):
    """Which devices keep their mismatch in one set of runs."""
    if name == "all_on":
        return lambda cell, instance: True
    if name == "all_off":
        return lambda cell, instance: False
    if name in GROUP_KEYS:
        return lambda cell, instance: group_of(cell, instance) == name
    for key, _, match in DETAILS:
        if key == name:
            return lambda cell, instance: match(cell, instance.lower())
    raise ContributorError(f"no set {name}")


def write_cells(path, keep):
    text = (ROOT / "ip/caution_therm.sp").read_text()
    text += "".join(cell_text(cell, keep) for cell in LEAVES)
    write_if_changed(path, text)


# two sweeps out of 27 c, because a sweep that starts cold at -40 c spends 20 s on its first point.
# an operating point found by the transient fallback can sit in a second dc state that the sweep
# then follows, so such a run is repeated with both sweeps starting further from 27 c
def control(steps):
    up, down = 27 - 7 * steps, round(27 + 6.7 * steps, 6)
    return f""".control
optran 1 1 1 20n 20u 0
let start_steps = {steps}
print start_steps
dc temp {up} 125 7
let vptat_27 = v(vptat)[{steps}]
let vptat_125 = v(vptat)[{14 + steps}]
let points_high = length(v(vptat))
print vptat_27 vptat_125 points_high
dc temp {down} -40 -6.7
let vptat_27_low = v(vptat)[{steps}]
let vptat_m40 = v(vptat)[{10 + steps}]
let points_low = length(v(vptat))
print vptat_27_low vptat_m40 points_low
.endc
.end
"""


START_STEPS = (0, 1, 2, 3)


def bench_lines(keep):
    """The function bench's circuit at code 16, its own control section replaced."""
    text = (ROOT / "benches/function.sp").read_text()
    circuit = text.split(".control")[0].splitlines()[1:]
    lines = []
    for line in circuit:
        if line.startswith(".include ip/caution_therm.sp"):
            line = ".include cells.sp"
        elif line.startswith(".include benches/params.sp"):
            line = f".include {ROOT / 'benches/params.sp'}"
        elif line.startswith(".param b4="):
            line = ".param b4=1 b3=0 b2=0 b1=0 b0=0"
        lines.append(switch_off(line, "bench", keep))
    return lines


def deck_text(corner, seed, models, keep, steps=1):
    setting = CORNERS[corner]
    sections = [("MOSlv", f"mos_{setting['process']}_mismatch"), ("MOShv", f"mos_{setting['process']}_mismatch"),
                ("RES", f"res_{setting['res']}_mismatch"), ("CAP", f"cap_{setting['cap']}_mismatch"),
                ("HBT", f"hbt_{setting['hbt']}_mismatch"), ("DIO", f"dio_{setting['process']}")]
    lines = [f"contributors at {corner}, seed {seed}"]
    lines += [f".lib {models / f'corner{name}.lib'} {section}" for name, section in sections]
    lines += [f".include {models / 'sg13g2_bondpad.lib'}",
              f".option seed={seed} reltol=1e-4 method=gear",
              f".temp {setting['temp']}", f".param vdd={setting['vdd']}"]
    return "\n".join(lines + bench_lines(keep)) + "\n" + control(steps)


# results
def parse_figures(log, names=FIGURES):
    """The named figures from an ngspice log; raises on a missing, repeated or non-finite one, or an error."""
    if re.search(r"(?m)^\s*Error|Timestep too small|simulation\(s\) aborted", log):
        raise ContributorError("ngspice reported an error")
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log)
        if len(found) != 1:
            raise ContributorError(f"expected one {name} line, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise ContributorError(f"{name} is '{found[0]}'") from None
        if not math.isfinite(value):
            raise ContributorError(f"{name} is {found[0]}")
        values[name] = value
    return values


def transient_ops(log):
    """1-based numbers of the analyses in a log whose operating point fell back to a transient."""
    analyses = re.split(r"(?m)^Doing analysis at TEMP", log)[1:]
    if not analyses:
        raise ContributorError("no analysis in the log")
    return [number for number, text in enumerate(analyses, start=1) if "transient op started" in text.lower()]


def ideal_trim_error(vptat_low, vptat_27, vptat_125):
    """Errors in C at -40 C and 125 C after an exact gain trim at 27 C, which needs no S_nom."""
    for value in (vptat_low, vptat_27, vptat_125):
        if not math.isfinite(value) or value <= 0:
            raise ContributorError(f"VPTAT {value} is not a positive number")
    scale = (27.0 + KELVIN) / vptat_27
    return vptat_low * scale - (-40.0 + KELVIN), vptat_125 * scale - (125.0 + KELVIN)


def sigma(values):
    numbers = np.asarray(values, dtype=float)
    if numbers.ndim != 1 or numbers.size < 2 or not np.all(np.isfinite(numbers)):
        raise ContributorError("need two or more finite values")
    return float(np.std(numbers, ddof=1))


def correlation(first, second):
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if first.shape != second.shape or first.size < 3:
        raise ContributorError("need two equal series of three or more values")
    if sigma(first) == 0 or sigma(second) == 0:
        raise ContributorError("a series without spread has no correlation")
    return float(np.corrcoef(first, second)[0, 1])


def variance_table(sigmas, total):
    """Rows of (group, sigma, share of the total variance), largest first, and the root sum square."""
    if total <= 0 or not math.isfinite(total):
        raise ContributorError("the all-on sigma must be positive")
    rows = []
    for name, value in sigmas.items():
        if value < 0 or not math.isfinite(value):
            raise ContributorError(f"sigma of {name} is {value}")
        rows.append((name, value, value ** 2 / total ** 2))
    rows.sort(key=lambda row: row[1], reverse=True)
    return rows, math.sqrt(sum(value ** 2 for value in sigmas.values()))


def bench_errors(folder, snom):
    """Errors at -40 C and 125 C of one function bench sample, after its own 27 C trim."""
    temperature, vptat = read_sweep(Path(folder) / "vptat.txt")
    if temperature[0] > -40 or temperature[-1] < 125:
        raise ContributorError(f"{folder}: the sweep does not span -40 to 125 C")
    error = error_c(temperature, vptat, snom)
    return float(np.interp(-40.0, temperature, error)), float(np.interp(125.0, temperature, error))


# runs
def run_one(corner, name, seed, models, environment):
    """Run one seed, starting the sweeps further from 27 c while their two 27 c readings disagree."""
    folder = BUILD / corner / name / f"s{seed}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(BUILD / "cells" / f"{name}.sp", folder / "cells.sp")
    for steps in START_STEPS:
        (folder / "run.sp").write_text(deck_text(corner, seed, models, keeper(name), steps))
        # one stream, so that every note stays beside the analysis that printed it
        result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=1800)
        (folder / "run.log").write_text(result.stdout)
        (folder / f"run_{steps}.log").write_text(result.stdout)
        if result.returncode != 0:
            raise ContributorError(f"{folder}: ngspice exit {result.returncode}")
        try:
            if not read_run(corner, name, seed)[1]:
                return folder
        except ContributorError:
            continue
    return folder


def read_run(corner, name, seed):
    folder = BUILD / corner / name / f"s{seed}"
    log_path = folder / "run.log"
    if not log_path.is_file():
        raise ContributorError(f"{log_path}: missing")
    try:
        log = log_path.read_text()
        figures = parse_figures(log, FIGURES + ("vptat_27_low", "start_steps", "points_high", "points_low"))
        steps = figures["start_steps"]
        for name, count in (("points_high", 15 + steps), ("points_low", 11 + steps)):
            if figures[name] != count:
                raise ContributorError(f"{name} is {figures[name]:g}, not {count}")
        # both sweeps pass 27 c, and two different states there mean a latched or unsettled run
        if abs(figures["vptat_27_low"] - figures["vptat_27"]) > AGREEMENT_V:
            raise ContributorError(f"VPTAT at 27 C is {figures['vptat_27']} and {figures['vptat_27_low']} V "
                                   "in the two sweeps")
    except ContributorError as error:
        raise ContributorError(f"{log_path}: {error}") from None
    return figures, "transient op" in log_path.read_text().lower()


def simulate(corners, sets, seeds, jobs):
    models = BUILD / "models"
    copy_models(models)
    (BUILD / "cells").mkdir(parents=True, exist_ok=True)
    for name in sets:
        write_cells(BUILD / "cells" / f"{name}.sp", keeper(name))
    init = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text()
    write_if_changed(BUILD / ".spiceinit", init + "\nset num_threads=1\nset ng_nomodcheck\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(BUILD))
    work = [(corner, name, seed) for corner in corners for name in sets for seed in seeds]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_one, *item, models, environment) for item in work]
        for future in futures:
            future.result()


def report(corners, sets, seeds, snom, bench_runs=SIGNOFF_RUNS):
    lines = []
    for corner in corners:
        errors, fallbacks = {}, []
        for name in sets:
            rows = []
            for seed in seeds:
                figures, fallback = read_run(corner, name, seed)
                rows.append(ideal_trim_error(*(figures[key] for key in FIGURES)))
                if fallback:
                    fallbacks.append(f"{name}/s{seed}")
            errors[name] = np.array(rows)
        if "all_on" not in errors or "all_off" not in errors:
            raise ContributorError("the all_on and all_off sets are needed")
        total = sigma(errors["all_on"][:, 1])
        groups = {name: sigma(errors[name][:, 1]) for name in sets if name in GROUP_KEYS}
        if set(groups) != set(GROUP_KEYS):
            raise ContributorError("every group is needed for the root sum square")
        rows, rss = variance_table(groups, total)
        lines.append(f"{corner}: ideal-trim error at 125 C over seeds {seeds[0]} to {seeds[-1]} (schematic)")
        lines.append(f"  {'group':<12} {'sigma_c':>8} {'share':>7} {'mean_c':>8}")
        for name, value, share in rows:
            lines.append(f"  {name:<12} {value:8.3f} {share:7.1%} {np.mean(errors[name][:, 1]):8.3f}")
        lines.append(f"  {'all_on':<12} {total:8.3f} {'':>7} {np.mean(errors['all_on'][:, 1]):8.3f}")
        lines.append(f"  {'rss':<12} {rss:8.3f} {rss ** 2 / total ** 2:7.1%}")
        lines.append(f"  {'all_off':<12} {sigma(errors['all_off'][:, 1]):8.3f}")
        for name in (name for name in sets if name in DETAIL_KEYS):
            lines.append(f"  part {name:<17} {sigma(errors[name][:, 1]):8.3f} {sigma(errors[name][:, 1]) ** 2 / total ** 2:7.1%}")
        linear = sum(errors[name][:, 1] - errors["all_off"][:, 1] for name in groups) + errors["all_off"][:, 1]
        lines.append(f"  sum of group errors against all_on, sample by sample: largest difference "
                     f"{np.max(np.abs(linear - errors['all_on'][:, 1])):.3f} C")
        lines.append(f"  all_on error at -40 C: sigma {sigma(errors['all_on'][:, 0]):.3f} C, correlation with "
                     f"125 C {correlation(errors['all_on'][:, 0], errors['all_on'][:, 1]):+.2f}")
        bench = [Path(bench_runs) / f"{corner}_sample_{seed}" for seed in seeds]
        if all((folder / "vptat.txt").is_file() for folder in bench):
            measured = np.array([bench_errors(folder, snom) for folder in bench])
            lines.append(f"  function bench error at 125 C: sigma {sigma(measured[:, 1]):.3f} C, at -40 C "
                         f"{sigma(measured[:, 0]):.3f} C, correlation of 125 C with ideal trim "
                         f"{correlation(measured[:, 1], errors['all_on'][:, 1]):+.3f}")
        else:
            lines.append("  function bench samples not found, agreement not checked")
        lines.append(f"  transient op fallbacks: {', '.join(fallbacks) if fallbacks else 'none'}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", nargs="+", default=["tt", "fast"], choices=sorted(CORNERS))
    parser.add_argument("--sets", nargs="+", default=SETS, choices=SETS)
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--rerun", type=int, nargs="+", metavar="SEED",
                        help="simulate only these seeds again, then report on all")
    parser.add_argument("--fallbacks", nargs="+", metavar="RUN", help="list the transient-op analyses of these "
                        "function bench run folders, and run nothing")
    parser.add_argument("--report-only", action="store_true", help="summarise the runs already in build/")
    parser.add_argument("--bench-runs", default=str(SIGNOFF_RUNS),
                        help="folder of the function bench's CORNER_sample_N runs, for the agreement check")
    args = parser.parse_args(argv)
    seeds = list(range(1, args.samples + 1))
    if args.fallbacks:
        for folder in args.fallbacks:
            log = (Path(folder) / "run.log").read_text()
            figures = dict(re.findall(r"(?m)^(trim_code|error_c)\s*=\s*(\S+)", log))
            print(f"{Path(folder).name}: transient op in analyses {transient_ops(log) or 'none'} of "
                  f"{len(re.findall('(?m)^Doing analysis at TEMP', log))}, trim_code {figures.get('trim_code')}, "
                  f"error_c {figures.get('error_c')}")
        return
    try:
        if not args.report_only:
            simulate(args.corners, args.sets, args.rerun or seeds, args.jobs)
        # the table always needs every group, so a run of parts alone reports on the groups already in build/
        shown = ["all_on", "all_off"] + GROUP_KEYS + [name for name in args.sets if name in DETAIL_KEYS]
        text = report(args.corners, shown, seeds, read_snom(ROOT / "benches/params.sp"), args.bench_runs)
    except ContributorError as error:
        sys.exit(f"error_contributors: {error}")
    print(text)
    (BUILD / f"summary_{'_'.join(args.corners)}.txt").write_text(text + "\n")


if __name__ == "__main__":
    main()
