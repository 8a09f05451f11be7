#!/usr/bin/env python3
"""Run each block's shortest bench at the corner crossings and write doc/corner_crossings.md."""
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import loop_gain  # noqa: E402

CASES = {
    "ss_hot_3v0": {"process": "ss", "vdd": 3.0, "temp": 125, "passives": "wcs"},
    "ss_hot_3v6": {"process": "ss", "vdd": 3.6, "temp": 125, "passives": "wcs"},
    "ff_cold_3v0": {"process": "ff", "vdd": 3.0, "temp": -40, "passives": "bcs"},
    "ff_cold_3v6": {"process": "ff", "vdd": 3.6, "temp": -40, "passives": "bcs"},
    "ff_hot_3v0": {"process": "ff", "vdd": 3.0, "temp": 125, "passives": "bcs"},
    "ss_cold_3v6": {"process": "ss", "vdd": 3.6, "temp": -40, "passives": "wcs"},
    "ss_bcs": {"process": "ss", "vdd": 3.0, "temp": -40, "passives": "bcs"},
    "ff_wcs": {"process": "ff", "vdd": 3.6, "temp": 125, "passives": "wcs"},
}

# block, bench, figure, kind, bound, basis
# kind: max, min, abs (magnitude at most bound), range (low, high), none (recorded only)
LIMITS = [
    ("loop_ota", "loop_ota_dc", "gain_db", "min", 60.0, "design, 69.3 dB at tt"),
    ("loop_ota", "loop_ota_dc", "sys_offset_mv", "abs", 0.2, "design, offset budget 0.2 mV"),
    ("loop_ota", "loop_ota_dc", "icm_lo_offset_mv", "abs", 0.2, "design, input at 0.45 V"),
    ("loop_ota", "loop_ota_dc", "icm_hi_offset_mv", "abs", 0.2, "design, input at 1.0 V"),
    ("loop_ota", "loop_ota_dc", "out_lo_offset_mv", "abs", 0.2, "design, CTRL at VDD - 1.25 V"),
    ("loop_ota", "loop_ota_dc", "out_hi_offset_mv", "abs", 0.2, "design, CTRL at VDD - 0.65 V"),
    ("loop_ota", "loop_ota_dc", "gm_us", "none", None, ""),
    ("loop_ota", "loop_ota_dc", "idd_ua", "none", None, ""),
    ("out_buffer", "out_buffer_dc", "offset_mv", "abs", 0.2, "design, 0.05 C at S_nom"),
    ("out_buffer", "out_buffer_dc", "drift_mv", "max", 0.2, "design, 0.05 C at S_nom"),
    ("out_buffer", "out_buffer_dc", "range_dev_mv", "max", 0.04, "design, 0.01 C over 0.85 to 1.75 V"),
    ("out_buffer", "out_buffer_dc", "tail_headroom_175_v", "min", 0.2, "design, tail in saturation"),
    ("out_buffer", "out_buffer_dc", "idd_ua", "none", None, ""),
    ("out_buffer", "out_buffer_dc", "idd_off_ua", "max", 0.1, "design, power down"),
    ("out_buffer", "out_buffer_stability", "pm_085_deg", "min", 50.0, "specification, input 0.85 V"),
    ("out_buffer", "out_buffer_stability", "pm_175_deg", "min", 50.0, "specification, input 1.75 V"),
    ("out_buffer", "out_buffer_stability", "pm_120_deg", "min", 50.0, "specification, input 1.2 V"),
    ("out_buffer", "sensor_code", "buffer_offset_mv_0", "abs", 0.2, "design, code 0"),
    ("out_buffer", "sensor_code", "buffer_offset_mv_31", "abs", 0.2, "design, code 31"),
    ("out_buffer", "sensor_code", "tail_headroom_v_31", "min", 0.2, "design, code 31"),
    ("out_buffer", "sensor_code", "vptat_v_0", "none", None, ""),
    ("out_buffer", "sensor_code", "vptat_v_31", "none", None, ""),
    ("trim_mux", "trim_mux_dc", "monotonic_nom", "min", 1.0, "design, every step rises"),
    ("trim_mux", "trim_mux_dc", "monotonic_high", "min", 1.0, "design, every step rises at 1.85 V"),
    ("trim_mux", "trim_mux_dc", "step_min_pct_nom", "range", (0.3, 0.6), "design, 0.45 % step"),
    ("trim_mux", "trim_mux_dc", "step_max_pct_nom", "range", (0.3, 0.6), "design, 0.45 % step"),
    ("trim_mux", "trim_mux_dc", "tap_error_max_uv_nom", "max", 20.0, "design, leakage 20 uV"),
    ("trim_mux", "trim_mux_dc", "tap_error_max_uv_high", "max", 20.0, "design, leakage 20 uV"),
    ("sensor", "function", "error_c", "max", 2.0, "specification"),
    ("sensor", "function", "trim_code", "range", (1.0, 30.0), "design, code off both ends"),
    ("sensor", "dcpsr", "sens_c", "max", 0.1, "specification, per 100 mV"),
    ("sensor", "startup", "settle_error_pct", "max", 1.0, "specification"),
    ("sensor", "startup", "idd_ua", "none", None, ""),
    ("sensor", "loop_stability", "pm_deg", "min", 50.0, "specification"),
    ("sensor", "cascode_margin", "margin_min_v", "min", 0.1, "project row, cascode above saturation"),
    ("sensor", "cascode_margin", "mirror_margin_min_v", "none", None, ""),
    ("sensor", "pin_levels", "shift_c", "max", 0.25, "project row, pins at 0.7 and 0.3 VDD"),
    ("sensor", "pin_levels", "idd_off_ua", "max", 3.0, "project row, EN at 0.3 VDD"),
]

BLOCK_DECKS = ("loop_ota_dc", "out_buffer_dc", "out_buffer_stability", "trim_mux_dc", "sensor_code")
SIGNOFF_BENCHES = ("function", "dcpsr", "startup", "loop_stability", "cascode_margin", "pin_levels")
BENCHES = BLOCK_DECKS + SIGNOFF_BENCHES
STABILITY_LEVELS = {"pm_085_deg": "0.85", "pm_175_deg": "1.75", "pm_120_deg": "1.2"}
CONFIG_DIR = ROOT / "build" / "crossings"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
SUMMARY_PAIR = re.compile(rf"([A-Za-z_]\w*)=({NUMBER})(?=,|\s|$)")


class CrossingError(Exception):
    pass


def parse_figures(text):
    """Figures printed as 'name = number', and the 'bench case: a=1, b=2' lines of signoff sim."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
            continue
        head, colon, tail = line.partition(": ")
        if colon and " " in head.strip() and "=" in tail:
            for name, value in SUMMARY_PAIR.findall(tail):
                figures[name] = float(value)
    return figures


def judge(value, kind, bound):
    if value is None:
        return "missing"
    if value != value:
        return "missing"
    if kind == "none":
        return "recorded"
    if kind == "max":
        return "pass" if value <= bound else "miss"
    if kind == "min":
        return "pass" if value >= bound else "miss"
    if kind == "abs":
        return "pass" if abs(value) <= bound else "miss"
    if kind == "range":
        low, high = bound
        return "pass" if low <= value <= high else "miss"
    raise CrossingError(f"unknown limit kind {kind}")


def limit_text(kind, bound):
    if kind == "max":
        return f"<= {bound:g}"
    if kind == "min":
        return f">= {bound:g}"
    if kind == "abs":
        return f"magnitude <= {bound:g}"
    if kind == "range":
        return f"{bound[0]:g} to {bound[1]:g}"
    return ""


def rows_for(case, bench, figures):
    rows = []
    for block, row_bench, figure, kind, bound, basis in LIMITS:
        if row_bench != bench:
            continue
        value = figures.get(figure)
        rows.append({"case": case, "block": block, "bench": bench, "figure": figure,
                     "limit": limit_text(kind, bound), "basis": basis, "value": value,
                     "state": judge(value, kind, bound)})
    return rows


def case_settings(case):
    settings = CASES[case]
    return {"process": settings["process"], "vdd": settings["vdd"], "temp": settings["temp"],
            "res": settings["passives"], "cap": settings["passives"], "hbt": settings["passives"]}


def config_path(case):
    return CONFIG_DIR / f"crossings_{case}.toml"


# one configuration a case, so that cases running side by side never share a signoff run folder
def write_config(case):
    settings = case_settings(case)
    lines = ['kind = "models"', 'kit = "ihp-sg13g2"', "", "[models]",
             'no_liberty = "corner crossings outside sign-off"', "", "[[corner]]", f'name = "{case}"']
    lines += [f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value}"
              for key, value in settings.items()]
    lines += ["", "[library]",
              'cells = ["ptat_core", "ptat_core_plain", "loop_ota", "startup", "out_buffer", "trim_mux"]',
              'schematic = "ip/{cell}.sp"', "", "[spice]", 'options = "reltol=1e-4 method=gear"']
    for bench in SIGNOFF_BENCHES:
        lines += ["", "[[bench]]", f'name = "{bench}"', f'deck = "benches/{bench}.sp"']
        if bench == "loop_stability":
            lines.append('post = "python3 benches/loop_gain.py --state"')
    path = config_path(case)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def block_command(bench, case):
    command = [sys.executable, "benches/blocks/run.py", f"benches/blocks/{bench}.sp", "--tag", case]
    for key, value in case_settings(case).items():
        command += ["--set", f"{key}={value}"]
    return command


def stability_figures(folder):
    figures = {}
    for figure, level in STABILITY_LEVELS.items():
        try:
            frequency, columns = loop_gain.read_probe(folder / f"tian_{level}.txt")
            figures[figure], _ = loop_gain.margins(frequency, loop_gain.loop_gain(columns))
        except loop_gain.LoopGainError as error:
            print(f"{folder.name}: {error}", file=sys.stderr)
    return figures


def run_bench(bench, case, cores):
    prefix = ["taskset", "-c", cores] if cores else []
    if bench in BLOCK_DECKS:
        command = block_command(bench, case)
    else:
        command = ["signoff", "sim", str(config_path(case).relative_to(ROOT)), bench, "--corner", case,
                   "--samples", "0"]
    result = subprocess.run(prefix + command, cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr
    figures = parse_figures(text)
    if bench == "out_buffer_stability":
        figures.update(stability_figures(ROOT / "build" / "blocks" / f"{bench}_tt_{case}"))
    if result.returncode != 0:
        print(f"{bench} {case}: exit {result.returncode}", file=sys.stderr)
        print(text[-2000:], file=sys.stderr)
    return figures


def write_table(rows, path, label=""):
    misses = [row for row in rows if row["state"] in ("miss", "missing")]
    run = f" This table is from the run of {label}." if label else ""
    lines = ["# Corner crossings", "",
             "Every block's shortest bench was run once at the crossings of process, supply, temperature and "
             "passive corners that the specification's ranges allow, outside sign-off. All figures are schematic, "
             "without mismatch, from `make crossings` (`python3 benches/blocks/crossings.py`). Any row can be "
             f"run again alone with the command in its last column.{run}", "",
             "## Cases", "",
             "| Case | Process | VDD (V) | Temperature (C) | res, cap, hbt |", "| --- | --- | --- | --- | --- |"]
    for case, settings in CASES.items():
        lines.append(f"| {case} | {settings['process']} | {settings['vdd']} | {settings['temp']} | "
                     f"{settings['passives']} |")
    lines += ["", "Block decks (loop_ota_dc, out_buffer_dc, out_buffer_stability, trim_mux_dc, sensor_code) run "
              "through benches/blocks/run.py with --set for every setting of the case. The sign-off decks "
              "(function, dcpsr, startup, loop_stability, cascode_margin, pin_levels) run through `signoff sim` on a configuration of one "
              "corner that crossings.py writes for each case (build/crossings/crossings_CASE.toml), so that "
              "cases can run side by side. These files are not committed and hold no limits. sensor_code is the whole sensor at trim codes 0 and 31, "
              "where the buffer input is lowest and highest. The out_buffer_stability phase margins are read "
              "from its probe files by benches/loop_gain.py.", "",
              "Limits marked specification are the specification's rows. Limits marked design are the block's "
              "own design figures, which gate nothing in sign-off.", "",
              "## Results", "",
              "| Case | Block | Figure | Limit | Value | State | Command |",
              "| --- | --- | --- | --- | --- | --- | --- |"]
    for row in rows:
        value = "none" if row["value"] is None else f"{row['value']:.5g}"
        limit = f"{row['limit']} ({row['basis']})" if row["limit"] else ""
        command = f"`crossings.py --case {row['case']} --bench {row['bench']}`"
        lines.append(f"| {row['case']} | {row['block']} | {row['figure']} | {limit} | {value} | "
                     f"{row['state']} | {command} |")
    lines += ["", "## Misses", ""]
    if misses:
        lines += ["| Case | Block | Figure | Limit | Value | State |", "| --- | --- | --- | --- | --- | --- |"]
        for row in misses:
            value = "none" if row["value"] is None else f"{row['value']:.5g}"
            lines.append(f"| {row['case']} | {row['block']} | {row['figure']} | {row['limit']} | {value} | "
                         f"{row['state']} |")
    else:
        lines.append("Every judged figure met its limit in this run.")
    Path(path).write_text("\n".join(lines) + "\n")
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--case", action="append", choices=sorted(CASES))
    parser.add_argument("--bench", action="append", choices=BENCHES)
    parser.add_argument("--cores", default="", help="taskset core list for every run")
    parser.add_argument("--jobs", type=int, default=1, help="cases run side by side")
    parser.add_argument("--table", default=str(ROOT / "doc" / "corner_crossings.md"))
    parser.add_argument("--label", default="", help="the design and date the run stands for, named in the table")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    cases = args.case or list(CASES)
    benches = args.bench or list(BENCHES)

    def run_case(case):
        write_config(case)
        found = []
        for bench in benches:
            rows = rows_for(case, bench, run_bench(bench, case, args.cores))
            for row in rows:
                print(f"{case} {bench} {row['figure']} = {row['value']} {row['state']}", flush=True)
            found += rows
        return found

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        rows = [row for found in pool.map(run_case, cases) for row in found]

    if args.case or args.bench:
        table = ROOT / "build" / "crossings" / "corner_crossings.md"
    else:
        table = Path(args.table)
    misses = write_table(rows, table, args.label)
    print(f"{len(rows)} figures, {len(misses)} missed or missing, table in {table}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
