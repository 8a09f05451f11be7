#!/usr/bin/env python3
"""Filter sizes from the rectification model, with the node ripple measured by benches/blocks/ripple_ac.sp.

A node fed through R, with parasitic Cp to the rippling rail and Cgs to the quiet one, sees
|v_node|^2 = (Cp R w)^2 v^2 / ((1 + gm R)^2 + ((Cgs + Cp) R w)^2), after Susceptibility to RFI of
Monolithic GaN Current Sources, section III. A square-law device turns that into a mean current
shift of |v|^2 / (2 Vov^2), an exponential one into a mean voltage shift of |v|^2 / (4 n VT).
"""
import argparse
import cmath
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from ripple_post import read_snom, spice_number  # noqa: E402

RIPPLE_V = 0.1
RIPPLE_LIMIT_C = 0.25
FREQUENCIES = [1e6, 1e7, 1e8, 1e9]
REPORTED = [1e8, 1e9]
BOLTZMANN_OVER_Q = 8.617333e-5
SWITCHES = 5
CMIM_F_PER_UM2 = 1.5e-15
SHEET_OHM = {"rppd": 260.0, "rhigh": 1360.0}

# the ripple row's corners and supplies, each an ac run in its own folder
AC_DECK = ROOT / "benches" / "blocks" / "ripple_ac.sp"
AC_ROOT = ROOT / "build" / "blocks"
AC_CASES = [("tt", "3.0"), ("tt", "3.5"), ("slow", "3.0"), ("slow", "3.5"), ("fast", "3.0"), ("fast", "3.5")]
REPORTED_CASE = ("tt", "3.0")
AC_COMMAND = "python3 benches/blocks/run.py benches/blocks/ripple_ac.sp --corner C --set vdd=V --tag V"

# filter capacitors in ip/ptat_core.sp, each with its probe in the ac deck
FILTERS = {"CQ": ("cqa", "cqb"), "CFI": ("cfia", "cfib"), "CF": ("cf",)}
BRANCH_INSTANCES = {"cqa": "xcqa", "cqb": "xcqb", "cfia": "xcfia", "cfib": "xcfib", "cf": "xcf"}
BRANCH_NODES = {"cqa": ("va", None), "cqb": ("vb", None), "cfia": ("inn", "tail"), "cfib": ("inp", "tail"),
                "cf": ("pgate", "vdd")}
RESISTORS = {"RFI": "xrfia", "RF": "xrf"}

NODES = ["vdd", "va", "vb", "qb", "tail", "inp", "inn", "pgate", "pcas", "iout", "r2b", "vtap", "vptat"]
NODES += [f"sw{index}_{end}" for index in range(1, SWITCHES + 1) for end in ("gate", "near", "far")]
OPERATING = ["vptat", "dvbe", "q1_gm", "q1_ic", "mirror_ids", "mirror_gm", "pair_ids", "pair_gm", "pair_cgg"]
OPERATING += [f"sw{index}_vgt" for index in range(1, SWITCHES + 1)]

# the mirror units share gate and source, so only their mismatch turns the common rectified
# current into a branch ratio error; 2 % of it is assumed, since the ac run cannot see it
MIRROR_MISMATCH = 0.02

# core paths get half the row, the rest is left to the tap path
CORE_BUDGET_C = 0.5 * RIPPLE_LIMIT_C

# the loop's crossover at tt (loop_stability bench, ci run of 2026-12-25 15:36) and the least ratio
# kept to the rfi pole
LOOP_CROSSOVER_HZ = 308e3
INPUT_POLE_RATIO = 10.0

# transistor shifts recorded from the ripple bench at tt and 3.0 V, schematic, ci run of 2026-12-25 15:36
# signoff run signoff/caution_therm.toml, the same as signoff sim ... ripple --corner tt --at fripple=F --at vdd=3.0
# each sign is that of the two half-window figures
RECORDED_C = {
    1e8: {"filtered": -0.035239, "plain": +0.0356568},
    1e9: {"filtered": -0.124565, "plain": -4.93927},
}

# loop phase margin at tt by CF, recorded with the 10u/8u mirror units (ci run for 30u x 30u,
# signoff sim ... loop_stability --corner tt for 40u x 40u)
RECORDED_PHASE_MARGIN = {"30u x 30u": 62.6, "40u x 40u": 68.1}
PHASE_MARGIN_MIN_DEG = 50.0


class AcError(Exception):
    pass


# reading the ac deck's output

def read_columns(path):
    path = Path(path)
    if not path.is_file():
        raise AcError(f"{path}: missing, run {AC_COMMAND}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise AcError(f"{path}: no data rows")
    header, rows = lines[0], lines[1:]
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise AcError(f"{path}:{number}: {len(row)} columns, header has {len(header)}")
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise AcError(f"{path}:{number}: unreadable number") from None
        if not all(math.isfinite(value) for value in values):
            raise AcError(f"{path}:{number}: value not finite")
    return header, [[float(word) for word in row] for row in rows]


def read_phasors(path, prefix):
    """Complex node ripple a frequency, keyed by node name without the prefix."""
    header, rows = read_columns(path)
    if header[0] != "frequency" or len(header) % 2 == 0:
        raise AcError(f"{path}: header is not frequency and real, imaginary pairs")
    frequencies = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise AcError(f"{path}: frequencies not rising")
    for wanted in FREQUENCIES:
        index_of(frequencies, wanted, path)
    phasors = {}
    for column in range(1, len(header), 2):
        name = header[column]
        if header[column + 1] != name:
            raise AcError(f"{path}: column {name} has no imaginary part")
        if name.startswith(prefix + "_"):
            phasors[name[len(prefix) + 1:]] = [complex(row[column], row[column + 1]) for row in rows]
    missing = [node for node in NODES if node not in phasors]
    if missing:
        raise AcError(f"{path}: no {prefix} ripple for {', '.join(missing)}")
    return phasors


def read_frequencies(path):
    return [row[0] for row in read_columns(path)[1]]


def index_of(frequencies, frequency, path="the ac run"):
    for index, value in enumerate(frequencies):
        if math.isclose(value, frequency, rel_tol=1e-6):
            return index
    raise AcError(f"{path}: no point at {frequency:g} Hz")


def read_temperature(path):
    path = Path(path)
    if not path.is_file():
        raise AcError(f"{path}: missing")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".temp":
            return spice_number(words[1])
    raise AcError(f"{path}: no .temp line")


def read_operating(path, prefix, temperature):
    header, rows = read_columns(path)
    if len(rows) != 1:
        raise AcError(f"{path}: {len(rows)} rows, expected one operating point")
    values = dict(zip(header[1:], rows[0][1:]))
    point = {}
    for name in OPERATING:
        key = f"{prefix}_{name}"
        if key not in values:
            raise AcError(f"{path}: no {key}")
        point[name] = values[key]
    point["vt"] = BOLTZMANN_OVER_Q * (temperature + 273.15)
    if point["dvbe"] <= 0 or point["vptat"] <= 0:
        raise AcError(f"{path}: {prefix} is not at its operating point")
    return point


def read_netlist(path):
    """Filter capacitances and resistances of ip/ptat_core.sp from their instance lines."""
    path = Path(path)
    if not path.is_file():
        raise AcError(f"{path}: missing")
    instances = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and not words[0].startswith("*"):
            instances[words[0].lower()] = words
    values = {}
    wanted = {**BRANCH_INSTANCES, **RESISTORS}
    for key, instance in wanted.items():
        words = instances.get(instance)
        if words is None:
            raise AcError(f"{path}: no instance {instance}")
        plain = [word for word in words[1:] if "=" not in word]
        device = plain[-1] if plain else ""
        sizes = dict(re.findall(r"\b([wl])=(\S+)", " ".join(words)))
        if set(sizes) != {"w", "l"}:
            raise AcError(f"{path}: {instance} has no w and l")
        width, length = (spice_number(sizes[name]) for name in ("w", "l"))
        if instance in BRANCH_INSTANCES.values():
            if device != "cap_cmim":
                raise AcError(f"{path}: {instance} is {device}, not cap_cmim")
            values[key] = width * length * 1e12 * CMIM_F_PER_UM2
        else:
            if device not in SHEET_OHM:
                raise AcError(f"{path}: {instance} is {device}, not a poly resistor")
            values[key] = SHEET_OHM[device] * length / width
    return values


# linear change of the filters

def node_ripple(v, w, r, cp, cgs, gm):
    """Ripple on a node fed through r, with cp to the rippling rail and cgs to the quiet one."""
    return v * cp * r * w / math.hypot(1 + gm * r, (cgs + cp) * r * w)


def branch_voltage(phasors, branch, index):
    plus, minus = BRANCH_NODES[branch]
    return phasors[plus][index] - (phasors[minus][index] if minus else 0)


def refilter(supply, transfer, added, index, frequency):
    """Node ripple with capacitance added across each filter, by the compensation theorem.

    transfer[b][node] is the ripple of node per ampere driven into b's first node out of its second.
    """
    branches = [branch for branch in added if added[branch] != 0]
    if not branches:
        return {node: supply[node][index] for node in NODES}
    w = 2 * math.pi * frequency
    size = len(branches)
    impedance = numpy.zeros((size, size), dtype=complex)
    for row, seen in enumerate(branches):
        for column, driven in enumerate(branches):
            impedance[row, column] = branch_voltage(transfer[driven], seen, index)
    admittance = numpy.diag([1j * w * added[branch] for branch in branches])
    before = numpy.array([branch_voltage(supply, branch, index) for branch in branches])
    after = numpy.linalg.solve(numpy.eye(size) + impedance @ admittance, before)
    driven = -admittance @ after
    return {node: supply[node][index] + sum(transfer[branch][node][index] * current
                                            for branch, current in zip(branches, driven))
            for node in NODES}


# rectification paths, each in volts of delta-VBE or of VTAP, from complex ripple in volts

def junction_shift(amplitude, n, vt):
    """Mean voltage shift of an exponential junction with amplitude of ripple on it."""
    return amplitude ** 2 / (4 * n * vt)


def to_celsius(delta_vbe, point, snom):
    """A delta-VBE error as a temperature error at VPTAT."""
    return delta_vbe * point["vptat"] / point["dvbe"] / snom


def junction_term(ripple, point):
    """Q1 and Q2 lose |v|^2 / (4 n VT) of VBE each; the mirror holds their currents, so the loop
    settles at a current whose drop across R1 is short by the difference."""
    vt = point["vt"]
    n = point["q1_ic"] / (point["q1_gm"] * vt)
    return -(junction_shift(abs(ripple["va"]), n, vt) - junction_shift(abs(ripple["qb"]), n, vt))


def input_pair_term(ripple, point):
    """The loop balances the pair's mean currents, so the gate with more ripple sits higher by
    |v|^2 / (4 n VT); INP is on VB, so that offset adds to the drop across R1."""
    vt = point["vt"]
    n = point["pair_ids"] / (point["pair_gm"] * vt)
    plus = abs(ripple["inp"] - ripple["tail"])
    minus = abs(ripple["inn"] - ripple["tail"])
    return junction_shift(plus, n, vt) - junction_shift(minus, n, vt)


def mirror_gate_term(ripple, point):
    """Common gate-source ripple raises every mirror current by |v|^2 / (2 Vov^2); only the
    mismatch share becomes a branch ratio error, which is n VT of delta-VBE per unit."""
    overdrive = 2 * point["mirror_ids"] / point["mirror_gm"]
    relative = abs(ripple["pgate"] - ripple["vdd"]) ** 2 / (2 * overdrive ** 2)
    return point["q1_ic"] / point["q1_gm"] * relative * MIRROR_MISMATCH


def tap_term(ripple, point):
    """Each selected switch carries no dc current, so its conductance, which follows its gate
    less its channel mid-point over Vov, mixed with the ripple across it must average to zero.
    VTAP moves from the string tap by the sum of those products over the chain."""
    shift = 0.0
    for index in range(1, SWITCHES + 1):
        gate, near, far = (ripple[f"sw{index}_{end}"] for end in ("gate", "near", "far"))
        drive = gate - (near + far) / 2
        shift += (drive * (near - far).conjugate()).real / (2 * point[f"sw{index}_vgt"])
    return shift


def paths(ripple, point, snom):
    """Every modelled path in C at VPTAT, ripple scaled to RIPPLE_V."""
    scaled = {node: value * RIPPLE_V for node, value in ripple.items()}
    return {
        "junction": to_celsius(junction_term(scaled, point), point, snom),
        "input pair": to_celsius(input_pair_term(scaled, point), point, snom),
        "mirror gate": to_celsius(mirror_gate_term(scaled, point), point, snom),
        "tap": tap_term(scaled, point) / snom,
    }


def core_sum(terms):
    """Paths the filters reach, with no credit for cancellation."""
    return sum(abs(terms[name]) for name in ("junction", "input pair", "mirror gate"))


# sizing

class Model:
    def __init__(self, folder, netlist, params):
        folder = Path(folder)
        self.supply = {name: read_phasors(folder / "ripple_ac.txt", name) for name in ("filtered", "plain")}
        temperature = read_temperature(folder / "corner.inc")
        self.point = {name: read_operating(folder / "ripple_op.txt", name, temperature) for name in ("filtered", "plain")}
        branches = [branch for group in FILTERS.values() for branch in group]
        self.transfer = {branch: read_phasors(folder / f"ripple_z_{branch}.txt", branch) for branch in branches}
        self.frequencies = read_frequencies(folder / "ripple_ac.txt")
        for branch in branches:
            if read_frequencies(folder / f"ripple_z_{branch}.txt") != self.frequencies:
                raise AcError(f"{folder}: ripple_z_{branch}.txt has another frequency grid")
        self.placed = read_netlist(netlist)
        self.snom = read_snom(params)

    def capacitance(self, scale):
        return {branch: self.placed[branch] * scale.get(name, 1.0)
                for name, group in FILTERS.items() for branch in group}

    def terms(self, frequency, scale=None, capacitance=None):
        index = index_of(self.frequencies, frequency)
        capacitance = capacitance or self.capacitance(scale or {})
        added = {branch: capacitance[branch] - self.placed[branch] for branch in capacitance}
        ripple = refilter(self.supply["filtered"], self.transfer, added, index, frequency)
        return paths(ripple, self.point["filtered"], self.snom)

    def plain_terms(self, frequency):
        index = index_of(self.frequencies, frequency)
        ripple = {node: values[index] for node, values in self.supply["plain"].items()}
        return paths(ripple, self.point["plain"], self.snom)

    def worst_core(self, capacitance):
        return max(core_sum(self.terms(frequency, capacitance=capacitance)) for frequency in FREQUENCIES)


def smallest(candidates, judge, budget):
    """The smallest candidate whose judged figure meets the budget, with that figure."""
    for candidate in sorted(candidates):
        figure = judge(candidate)
        if figure <= budget:
            return candidate, figure
    raise ValueError("no candidate meets the budget")


def side_um(capacitance):
    return math.sqrt(capacitance / CMIM_F_PER_UM2)


def case_name(case):
    return f"{case[0]}, {case[1]} V"


def ac_folder(root, case):
    return Path(root) / f"ripple_ac_{case[0]}_{case[1]}"


def run_ac_decks(root):
    for corner, vdd in AC_CASES:
        command = [sys.executable, str(ROOT / "benches" / "blocks" / "run.py"), str(AC_DECK),
                   "--corner", corner, "--set", f"vdd={vdd}", "--tag", vdd]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise AcError(f"ac deck failed at {case_name((corner, vdd))}, see {ac_folder(root, (corner, vdd)) / 'run.log'}")


def worst_core(models, scale):
    """Worst over cases and frequencies of the core paths' magnitudes, with the case."""
    return max((models[case].worst_core(models[case].capacitance(scale)), case) for case in models)


def worst_total(models, scale):
    totals = [(sum(model.terms(frequency, scale=scale).values()), case)
              for case, model in models.items() for frequency in FREQUENCIES]
    return max(totals, key=lambda item: abs(item[0]))


def print_ripple(model):
    print(f"node ripple at {case_name(REPORTED_CASE)} (ac deck, schematic), mV per {RIPPLE_V * 1e3:.0f} mV "
          "at the supply, phase in degrees")
    columns = [("VA", "va", None), ("VB", "vb", None), ("QB", "qb", None), ("TAIL", "tail", None),
               ("INP-TAIL", "inp", "tail"), ("INN-TAIL", "inn", "tail"), ("PGATE-VDD", "pgate", "vdd"),
               ("PCAS-VDD", "pcas", "vdd"), ("IOUT", "iout", None), ("R2B", "r2b", None), ("VTAP", "vtap", None)]
    columns += [(f"SW{index} G-S", f"sw{index}_gate", f"sw{index}_near") for index in range(1, SWITCHES + 1)]
    for sensor in ("filtered", "plain"):
        print(f"  {sensor:11s}" + "".join(f" {frequency:>17.0e}" for frequency in FREQUENCIES))
        for label, plus, minus in columns:
            cells = []
            for frequency in FREQUENCIES:
                index = index_of(model.frequencies, frequency)
                value = model.supply[sensor][plus][index]
                if minus:
                    value -= model.supply[sensor][minus][index]
                value *= RIPPLE_V
                cells.append(f"{abs(value) * 1e3:8.3f} ({math.degrees(cmath.phase(value)):6.1f})")
            print(f"    {label:9s}" + "".join(f" {cell:>17s}" for cell in cells))


def print_prediction(model):
    print(f"model against transistor shifts at {case_name(REPORTED_CASE)} (C at VPTAT)")
    print("  frequency  sensor     junction  input pair  mirror gate      tap    model  transistor (recorded)")
    for frequency in REPORTED:
        for sensor in ("filtered", "plain"):
            terms = model.terms(frequency) if sensor == "filtered" else model.plain_terms(frequency)
            total = sum(terms.values())
            recorded = RECORDED_C[frequency][sensor]
            shown = f"{recorded:+.3f}" if recorded is not None else "not run"
            print(f"  {frequency:9.0e}  {sensor:9s} {terms['junction']:+9.4f} {terms['input pair']:+11.5f} "
                  f"{terms['mirror gate']:+12.5f} {terms['tap']:+8.4f} {total:+8.3f}  {shown}")
    print("  the transistor figures are recorded from the ripple bench, not computed here; the buffer path")
    print("  (under 0.02 C in doc/failures/ripple-attempts.md) is not modelled")


def print_cases(models):
    print("model by case, worst over 1 MHz to 1 GHz (C at VPTAT)")
    print("  case            core paths  tap (signed)  total (signed)  plain total (signed)")
    for case, model in models.items():
        core = model.worst_core(model.capacitance({}))
        tap = max((model.terms(frequency)["tap"] for frequency in FREQUENCIES), key=abs)
        total = max((sum(model.terms(frequency).values()) for frequency in FREQUENCIES), key=abs)
        plain = max((sum(model.plain_terms(frequency).values()) for frequency in FREQUENCIES), key=abs)
        print(f"  {case_name(case):15s} {core:10.3f} {tap:+13.3f} {total:+15.3f} {plain:+21.3f}")


def size_filters(models):
    print(f"sizing, worst over cases and 1 MHz to 1 GHz of the core paths' magnitudes, budget {CORE_BUDGET_C:.3f} C")
    reference = models[REPORTED_CASE]
    sides = [0.0] + [float(side) for side in range(4, 61)]

    def scale_for(name, side):
        return side ** 2 * CMIM_F_PER_UM2 / reference.placed[FILTERS[name][0]]

    # CF stays as placed for the phase margin, CQ is sized without CFI, then CFI with that CQ
    scale = {"CFI": 0.0}
    results = {"CF": side_um(reference.placed["cf"])}
    for name, condition in (("CQ", "CFI none, CF as placed"), ("CFI", "CQ at its least, CF as placed"),
                            ("CF", "CQ and CFI at their least")):
        def judge(side, name=name):
            return worst_core(models, {**scale, name: scale_for(name, side)})[0]
        try:
            side, figure = smallest(sides, judge, CORE_BUDGET_C)
            asked = f"{side:.0f} x {side:.0f} um for {figure:.3f} C"
        except ValueError:
            side, asked = None, "more than 60 x 60 um"
        if name != "CF":
            results[name] = side
            scale[name] = scale_for(name, side if side is not None else 60.0)
        placed = side_um(reference.placed[FILTERS[name][0]])
        print(f"  {name:4s} least {asked} ({condition}); placed {placed:.0f} x {placed:.0f} um")

    for label, cfi in (("placed", reference.placed["cfia"]), ("none", 0.0)):
        slowest = min((1 / (2 * math.pi * model.placed["RFI"] * (cfi + model.point["filtered"]["pair_cgg"])), case)
                      for case, model in models.items())
        pole, case = slowest
        ratio = pole / LOOP_CROSSOVER_HZ
        verdict = "meets" if ratio >= INPUT_POLE_RATIO else "misses"
        print(f"  RFI pole with CFI {label}: {pole / 1e6:.2f} MHz at {case_name(case)}, {ratio:.0f} x the "
              f"{LOOP_CROSSOVER_HZ / 1e3:.0f} kHz crossover, {verdict} the {INPUT_POLE_RATIO:.0f} x kept")
    print(f"  the input pair's own gate capacitance ({reference.point['filtered']['pair_cgg'] * 1e12:.2f} pF at "
          f"{case_name(REPORTED_CASE)}) sets that pole, so CFI is not held by it")
    margins = ", ".join(f"{size} {value:.1f} deg" for size, value in RECORDED_PHASE_MARGIN.items())
    print(f"  CF is held by the loop's phase margin (at least {PHASE_MARGIN_MIN_DEG:.0f} deg), recorded at tt: {margins}")
    return results


def area_table(models, factors=(0.5, 0.75, 1.0, 1.5, 2.0)):
    """Worst core sum and worst signed total over cases and frequencies, one filter scaled at a time."""
    reference = models[REPORTED_CASE]
    rows = []
    for name, group in FILTERS.items():
        for factor in factors:
            scale = {name: factor}
            capacitance = reference.placed[group[0]] * factor
            area = capacitance * len(group) / CMIM_F_PER_UM2
            core, core_case = worst_core(models, scale)
            total, total_case = worst_total(models, scale)
            rows.append((name, factor, capacitance, area, core, core_case, total, total_case))
    return rows


def print_area_table(rows):
    print("worst shift against filter area, one filter scaled at a time (model, schematic)")
    print("| Filter | Scale | Capacitance each | Area, all units | Core paths, worst | Total with tap, worst |")
    print("| --- | --- | --- | --- | --- | --- |")
    for name, factor, capacitance, area, core, core_case, total, total_case in rows:
        print(f"| {name} | {factor:.2f} | {capacitance * 1e15:.0f} fF | {area:.0f} um^2 | "
              f"{core:.3f} C ({case_name(core_case)}) | {total:+.3f} C ({case_name(total_case)}) |")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ac", default=str(AC_ROOT), help="folder holding the ac deck's run folders")
    parser.add_argument("--netlist", default=str(ROOT / "ip" / "ptat_core.sp"))
    parser.add_argument("--params", default=str(ROOT / "benches" / "params.sp"))
    parser.add_argument("--run", action="store_true", help="run the ac deck at every case first")
    args = parser.parse_args()

    try:
        if args.run:
            run_ac_decks(args.ac)
        models = {case: Model(ac_folder(args.ac, case), args.netlist, args.params) for case in AC_CASES}
    except AcError as error:
        sys.exit(f"filters: {error}")

    print_ripple(models[REPORTED_CASE])
    print()
    print_prediction(models[REPORTED_CASE])
    print()
    print_cases(models)
    print()
    size_filters(models)
    print()
    print_area_table(area_table(models))


if __name__ == "__main__":
    main()
