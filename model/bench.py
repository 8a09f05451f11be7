#!/usr/bin/env python3
"""The model bench: fit the model from block simulations at the corner, then hold it against the
transistors on VPTAT from -40 to 125 C and on the plain sensor's rectified shift at 100 MHz.

Run by signoff as a command bench, with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set.
"""
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
from model import sensor  # noqa: E402
from ripple_post import RippleError, analyse, read_snom  # noqa: E402
from run import simulate, write_init  # noqa: E402
from sizing import filters  # noqa: E402
from vptat_table import TableError, read_sweep  # noqa: E402

DECKS = ROOT / "model" / "decks"
TIMEOUT_S = 1800

# block bias: one mirror unit at 27 C, ptat, as the core delivers it
UNIT_CURRENT = 5e-6
HALF = 0.5

# drawn gate areas (w, l in um) of the mismatch groups; a series stack counts as one long device
MIRROR_UNIT = ("pmos", 10, 8)
OTA_GROUPS = {"pair": ("pmos", 240, 10, "xm1"), "load": ("pmos", 2, 8, "xml1_1"), "sink": ("nmos", 12, 80, "xms1_1")}
BUFFER_GROUPS = {"pair": ("pmos", 27, 1, "xpair_p"), "mirror": ("nmos", 40, 10, "xmirror_o")}
KIT_MISMATCH = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib")

# the rectification check: plain sensor, 3.0 v, 100 mhz
RECT_VDD = 3.0
RECT_FREQUENCY = 1e8


class BenchError(Exception):
    pass


# runs

def run_deck(folder, title, body, include, values=None):
    """One ngspice run in its own folder; the deck takes the corner and cells from corner.inc and
    the model's bias and code from model.inc."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_init(folder)
    (folder / "corner.inc").write_text(include)
    (folder / "model.inc").write_text(model_include(values or {}))
    (folder / "run.sp").write_text(f"{title}\n.include corner.inc\n{body}")
    log, failed = simulate(folder, "run.sp", TIMEOUT_S)
    if failed:
        raise BenchError(f"{folder / 'run.sp'} failed, see {folder / 'run.log'}")
    return log


def deck_body(path):
    """A deck's text after its title line and its corner include, if any."""
    lines = Path(path).read_text().splitlines()[1:]
    return "\n".join(line for line in lines if line.strip().lower() != ".include corner.inc") + "\n"


def corner_include(header, netlist, replace=None, extra=""):
    """The signoff header and cells, with .param lines replaced where asked."""
    lines = []
    for line in Path(header).read_text().splitlines():
        words = line.split()
        if replace and len(words) == 2 and words[0].lower() == ".param" and words[1].split("=")[0] in replace:
            name = words[1].split("=")[0]
            line = f".param {name}={replace[name]}"
        lines.append(line)
    lines.append(f".include {Path(netlist).resolve()}")
    return "\n".join(lines) + "\n" + extra


def code_bits(code):
    return {f"b{bit}": (code >> bit) & 1 for bit in range(5)}


def model_include(values):
    return "".join(f".param {name}={value:.9g}\n" for name, value in values.items())


# readers

def read_table(path, names):
    """A wrdata file written with wr_singlescale and wr_vecnames: the scale and the named columns."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 2:
        raise BenchError(f"{path}: no data rows")
    header = [word.lower() for word in rows[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise BenchError(f"{path}: no column {', '.join(missing)}")
    try:
        table = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError:
        raise BenchError(f"{path}: unreadable number") from None
    if table.ndim != 2 or table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: rows do not match the header or hold values not finite")
    return table[:, 0], {name: table[:, header.index(name.lower())] for name in names}


def read_printed(log, name):
    matches = re.findall(rf"^\s*{name}\s*=\s*(\S+)", log, flags=re.MULTILINE)
    if len(matches) != 1:
        raise BenchError(f"{name} printed {len(matches)} times, expected once")
    value = float(matches[0])
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    return value


# block simulations and fits

CORE_COLUMNS = ["v(xcore.va)", "v(xcore.vb)", "v(xcore.qb)", "v(r2b)", "v(iout)", "v(vtap)"]


def fit_core(folder):
    """Pair, R1, R2 and a string segment from the core deck's two sweeps."""
    celsius, full = read_table(Path(folder) / "core_full.txt", CORE_COLUMNS)
    other, half = read_table(Path(folder) / "core_half.txt", CORE_COLUMNS)
    if len(other) != len(celsius) or np.any(np.abs(other - celsius) > 1e-6):
        raise BenchError("the core sweeps differ in temperature")
    unit = UNIT_CURRENT * (celsius + sensor.KELVIN) / (sensor.TRIM_C + sensor.KELVIN)
    dvbe = {name: table["v(xcore.va)"] - table["v(xcore.qb)"] for name, table in (("full", full), ("half", half))}
    parameters = sensor.fit_pair(celsius, dvbe["full"], dvbe["half"], unit, HALF * unit)
    output = sensor.OUTPUT_UNITS * unit
    parameters["r1"] = sensor.fit_resistance(celsius, (full["v(xcore.vb)"] - full["v(xcore.qb)"]) / unit)
    parameters["r2"] = sensor.fit_resistance(celsius, full["v(r2b)"] / output)
    parameters["rseg"] = sensor.fit_resistance(
        celsius, (full["v(iout)"] - full["v(r2b)"]) / (sensor.STRING_SEGMENTS * output))
    return celsius, full, parameters


def fit_offset(celsius, table, plus, minus):
    return sensor.fit_polynomial(celsius, table[plus] - table[minus], 3)


def read_kit_mismatch(path=None):
    """Threshold (V um) and current factor (um) coefficients of the hv devices from the kit."""
    path = Path(path or KIT_MISMATCH)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    values = dict(re.findall(r"^\.param\s+sg13g2_hv_(\w+?)_mm\s*=\s*(\S+)", path.read_text(), flags=re.MULTILINE))
    coefficients = {}
    for kind in ("nmos", "pmos"):
        try:
            coefficients[kind] = (float(values[f"{kind}_delvto"]), float(values[f"{kind}_factuo"]))
        except (KeyError, ValueError):
            raise BenchError(f"{path}: no readable delvto and factuo for sg13g2_hv_{kind}") from None
    return coefficients


def offset_sigma(log, groups, coefficients, cell, input_group):
    """A stage's offset sigma from its devices' gm and current at 27 C and their areas."""
    operating = {}
    for name, (kind, width, length, device) in groups.items():
        prefix = f"@n.{cell}.{device}.nsg13_hv_{kind}"
        gm = read_printed(log, re.escape(f"{prefix}[gm]"))
        current = abs(read_printed(log, re.escape(f"{prefix}[ids]")))
        vth, beta = coefficients[kind]
        operating[name] = (sensor.pelgrom(vth, width, length), sensor.pelgrom(beta, width, length), gm, current)
    gm_in = operating[input_group][2]
    if gm_in <= 0:
        raise BenchError(f"{cell} input device has no gm")
    return sensor.pair_offset_sigma([(*values, gm_in) for values in operating.values()])


def build_model(folder, include, code, snom, coefficients):
    folder = Path(folder)
    base = {"iunit": UNIT_CURRENT, "scale": 1.0, "half": HALF, **code_bits(code)}

    run_deck(folder / "core", "model core", deck_body(DECKS / "core_dc.sp"), include, base)
    celsius, full, parameters = fit_core(folder / "core")
    va27, va_slope = sensor.fit_polynomial(celsius, full["v(xcore.va)"], 1)

    values = {**base, "va27": va27, "va_slope": va_slope}
    ota_log = run_deck(folder / "ota", "model loop amplifier", deck_body(DECKS / "ota_offset.sp"), include, values)
    unit_gm, unit_id = "@n.xunit.nsg13_hv_pmos[gm]", "@n.xunit.nsg13_hv_pmos[ids]"
    celsius, ota = read_table(folder / "ota" / "ota.txt", ["v(cm)", "v(inn)", unit_gm, unit_id])
    parameters["ota"] = fit_offset(celsius, ota, "v(cm)", "v(inn)")

    values = {**base, "vtap27": snom * (sensor.TRIM_C + sensor.KELVIN)}
    buffer_log = run_deck(folder / "buffer", "model buffer", deck_body(DECKS / "buffer_offset.sp"), include, values)
    parameters["buffer"] = fit_offset(*read_table(folder / "buffer" / "buffer.txt", ["v(vptat)", "v(vtap)"]),
                                      "v(vptat)", "v(vtap)")

    # mismatch
    kind, width, length = MIRROR_UNIT
    parameters["mismatch"] = {
        "mirror_gm_over_id": sensor.fit_polynomial(celsius, ota[unit_gm] / np.abs(ota[unit_id]), 2),
        "mirror_vth": sensor.pelgrom(coefficients[kind][0], width, length),
        "mirror_beta": sensor.pelgrom(coefficients[kind][1], width, length),
        "ota_sigma": offset_sigma(ota_log, OTA_GROUPS, coefficients, "xota", "pair"),
        "buffer_sigma": offset_sigma(buffer_log, BUFFER_GROUPS, coefficients, "xbuf", "pair"),
    }
    return parameters


# the transistors

def transistor_sweep(folder, include):
    """The function bench's deck on the whole sensor: its trim code and VPTAT from -40 to 125 C."""
    log = run_deck(folder, "model: function deck", deck_body(ROOT / "benches" / "function.sp"), include)
    code = read_printed(log, "trim_code")
    if code != int(code) or not 0 <= code < sensor.CODES:
        raise BenchError(f"trim code {code} is not 0 to {sensor.CODES - 1}")
    try:
        celsius, volts = read_sweep(Path(folder) / "vptat.txt")
    except TableError as error:
        raise BenchError(str(error)) from None
    return int(code), celsius, volts


def agreement_c(parameters, code, celsius, volts, snom):
    """Largest model-minus-transistor VPTAT difference over the sweep, in C of S_nom."""
    difference = sensor.vptat(parameters, celsius, code) - np.asarray(volts)
    return float(np.max(np.abs(difference)) / snom), difference


def transistor_rectified_c(folder, header, netlist, snom):
    """The plain sensor's signed shift from the ripple bench's deck at 3.0 V and 100 MHz."""
    include = corner_include(header, netlist, replace={"vdd": RECT_VDD}, extra=f".param fripple={RECT_FREQUENCY:g}\n")
    run_deck(folder, "model: ripple deck", deck_body(ROOT / "benches" / "ripple.sp"), include)
    try:
        figures = analyse(Path(folder) / "ripple.txt", snom)
    except RippleError as error:
        raise BenchError(str(error)) from None
    if not figures["plain_settled"]:
        raise BenchError("the plain sensor's shift is not settled over the window")
    return (figures["half1_plain_c"] + figures["half2_plain_c"]) / 2


def model_rectified_c(folder, header, netlist, snom):
    """The rectification paths of sizing/filters.py on the plain sensor's node ripple at 3.0 V."""
    include = corner_include(header, netlist, replace={"vdd": RECT_VDD})
    run_deck(folder, "model plain sensor", deck_body(DECKS / "plain_ac.sp"), include)
    try:
        phasors = filters.read_phasors(Path(folder) / "plain_ac.txt", "plain")
        point = filters.read_operating(Path(folder) / "plain_op.txt", "plain", filters.read_temperature(header))
    except filters.AcError as error:
        raise BenchError(str(error)) from None
    index = filters.index_of(filters.read_frequencies(Path(folder) / "plain_ac.txt"), RECT_FREQUENCY)
    terms = filters.paths({node: values[index] for node, values in phasors.items()}, point, snom)
    return sum(terms.values()), terms


def main():
    try:
        header, netlist, folder = (Path(os.environ[name]) for name in
                                   ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as error:
        sys.exit(f"model: {error.args[0]} is not set, run this bench through signoff")
    try:
        snom = read_snom(ROOT / "benches" / "params.sp")
        include = corner_include(header, netlist)
        code, celsius, volts = transistor_sweep(folder / "function", include)
        parameters = build_model(folder, include, code, snom, read_kit_mismatch())
        (folder / "model_parameters.json").write_text(json.dumps(
            {"corner": os.environ.get("SIGNOFF_CORNER", ""), "snom": snom, "trim_code": code,
             "parameters": parameters}, indent=1, default=float) + "\n")
        error_c, difference = agreement_c(parameters, code, celsius, volts, snom)
        model_shift, terms = model_rectified_c(folder / "plain_ac", header, netlist, snom)
        transistor_shift = transistor_rectified_c(folder / "ripple", header, netlist, snom)
    except (BenchError, sensor.ModelError, RippleError) as error:
        sys.exit(f"model: {error}")
    if transistor_shift == 0:
        sys.exit("model: the transistors' rectified shift is zero")

    print(f"trim_code = {code}")
    print(f"nf27 = {parameters['nf'][0]:.6g}")
    print(f"tnf_per_k = {parameters['nf'][1]:.6g}")
    print(f"r1_27_ohm = {parameters['r1'][0]:.6g}")
    print(f"ota_offset_27_uv = {parameters['ota'][0] * 1e6:.6g}")
    print(f"buffer_offset_27_mv = {parameters['buffer'][0] * 1e3:.6g}")
    print(f"ota_offset_sigma_mv = {parameters['mismatch']['ota_sigma'] * 1e3:.6g}")
    print(f"buffer_offset_sigma_mv = {parameters['mismatch']['buffer_sigma'] * 1e3:.6g}")
    print(f"error_27_c = {float(np.interp(sensor.TRIM_C, celsius, difference)) / snom:.6g}")
    print(f"max_error_c = {error_c:.6g}")
    for name, value in terms.items():
        print(f"rect_{name.replace(' ', '_')}_c = {value:.6g}")
    print(f"rect_model_c = {model_shift:.6g}")
    print(f"rect_transistor_c = {transistor_shift:.6g}")
    print(f"rect_ratio = {model_shift / transistor_shift:.6g}")


if __name__ == "__main__":
    main()
