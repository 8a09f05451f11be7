"""The sensor's equations: VPTAT against temperature, its mismatch spread, rectified ripple and noise.

The loop holds VA on VB, so one mirror unit I satisfies

    I R1 = delta-VBE + Vos(OTA),   delta-VBE = NF(T) VT ln(rho) + rs(T) I (3/4 - 1/32)

with rho = 24 (Q1: three units over four devices, Q2: one unit over thirty-two), and the output
branch of two units drops VPTAT = 2 I (R2 + code Rseg) + Vos(buffer) on the string.
"""
import math

import numpy as np

KELVIN = 273.15
TRIM_C = 27.0
BOLTZMANN_OVER_Q = 8.617333e-5

Q1_UNITS, Q1_DEVICES = 3, 4
Q2_UNITS, Q2_DEVICES = 1, 32
OUTPUT_UNITS = 2
DENSITY_RATIO = (Q1_UNITS / Q1_DEVICES) / (Q2_UNITS / Q2_DEVICES)
SERIES_SHARE = Q1_UNITS / Q1_DEVICES - Q2_UNITS / Q2_DEVICES
STRING_SEGMENTS = 31
CODES = 32


class ModelError(Exception):
    pass


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_Q * (np.asarray(celsius, dtype=float) + KELVIN)


def polynomial(coefficients, celsius):
    """c0 + c1 dT + c2 dT^2 + ..., with dT from 27 C."""
    delta = np.asarray(celsius, dtype=float) - TRIM_C
    return sum(value * delta ** power for power, value in enumerate(coefficients))


def resistance(law, celsius):
    """X27 (1 + TC1 dT + TC2 dT^2), the law of the resistors and of the emission coefficient."""
    x27, tc1, tc2 = law
    return x27 * polynomial([1.0, tc1, tc2], celsius)


def emission(parameters, celsius):
    """NF(T) = NF27 (1 + TNF dT + TNF2 dT^2); TNF2 carries the pair's Early term."""
    return resistance(parameters["nf"], celsius)


def delta_vbe(parameters, celsius, unit_current):
    series = polynomial(parameters["rs"], celsius) * SERIES_SHARE * unit_current
    return emission(parameters, celsius) * thermal_voltage(celsius) * math.log(DENSITY_RATIO) + series


def unit_current(parameters, celsius, draw=None, iterations=20):
    """The mirror unit's current into Q2, from I R1 = delta-VBE(I) + Vos(OTA) by fixed-point steps.

    A mismatch draw moves Q1's three units by e1 and Q2's unit by e2 (relative), which adds
    NF VT ln((1 + e1) / (1 + e2)) to delta-VBE, and adds its own loop amplifier offset.
    """
    r1 = resistance(parameters["r1"], celsius)
    offset = polynomial(parameters["ota"], celsius)
    if draw is not None:
        ratio = np.log((1 + branch_error(parameters, celsius, draw["q1"])) /
                       (1 + branch_error(parameters, celsius, draw["q2"])))
        offset = offset + emission(parameters, celsius) * thermal_voltage(celsius) * ratio + draw["ota"]
    current = (delta_vbe(parameters, celsius, 0.0) + offset) / r1
    for _ in range(iterations):
        current = (delta_vbe(parameters, celsius, current) + offset) / r1
    return current


def vptat(parameters, celsius, code, draw=None):
    """2 I (R2 + code Rseg) + Vos(buffer); a draw scales the output branch by (1 + eout) / (1 + e2)."""
    if not 0 <= code < CODES or int(code) != code:
        raise ModelError(f"trim code {code} is not 0 to {CODES - 1}")
    tap = resistance(parameters["r2"], celsius) + code * resistance(parameters["rseg"], celsius)
    output = OUTPUT_UNITS * unit_current(parameters, celsius, draw) * tap
    offset = polynomial(parameters["buffer"], celsius)
    if draw is not None:
        output = output * ((1 + branch_error(parameters, celsius, draw["out"])) /
                           (1 + branch_error(parameters, celsius, draw["q2"])))
        offset = offset + draw["buffer"]
    return output + offset


def trim_error_c(celsius, volts, snom):
    """Error from the nominal line after the residual offset at 27 C is removed."""
    celsius = np.asarray(celsius, dtype=float)
    volts = np.asarray(volts, dtype=float)
    offset = np.interp(TRIM_C, celsius, volts) - snom * (TRIM_C + KELVIN)
    return (volts - offset - snom * (celsius + KELVIN)) / snom


def nearest_code(parameters, snom, draw=None):
    """The trim search's choice: the code whose VPTAT at 27 C lies nearest S_nom x 300.15 K."""
    target = snom * (TRIM_C + KELVIN)
    return min(range(CODES), key=lambda code: abs(float(vptat(parameters, TRIM_C, code, draw)) - target))


def trimmed_error_c(parameters, snom, celsius, draw=None):
    """Error against temperature after the function bench's trim at 27 C, with the chosen code."""
    code = nearest_code(parameters, snom, draw)
    return trim_error_c(celsius, vptat(parameters, celsius, code, draw), snom), code


def error_c(parameters, snom, celsius, draw=None):
    """The function bench's figure: trim at 27 C, then the largest error from -40 to 125 C."""
    error, code = trimmed_error_c(parameters, snom, celsius, draw)
    return float(np.max(np.abs(error))), code


# noise

def noise_c(contributors, snom):
    """Output noise in C rms from each contributor's noise integrated over the band (V rms),
    added as powers, since the devices' noise is uncorrelated."""
    if not contributors:
        raise ModelError("no noise contributors")
    if any(not math.isfinite(value) or value < 0 for value in contributors.values()):
        raise ModelError("a noise contributor is not finite and positive")
    return math.sqrt(sum(value ** 2 for value in contributors.values())) / snom


# mismatch: Pelgrom sigmas from the kit's coefficients and the drawn gate areas

def pelgrom(coefficient, width_um, length_um):
    return coefficient / math.sqrt(width_um * length_um)


def pair_offset_sigma(groups):
    """Input offset sigma of a differential stage.

    Each group is (threshold sigma, beta sigma, gm, drain current, gm of the input device) for one
    device of a matched pair; a threshold step is referred to the input by gm / gm_in, a current
    factor step by I / gm_in, and the pair's two devices add as sqrt(2).
    """
    power = 0.0
    for vth, beta, gm, current, gm_in in groups:
        power += (vth * gm / gm_in) ** 2 + (beta * current / gm_in) ** 2
    return math.sqrt(2 * power)


def branch_error(parameters, celsius, units):
    """Relative current error of a branch of mirror units, each (threshold step, current factor
    step): the mean of gm/ID(T) dVth + dbeta over its units."""
    gm_over_id = polynomial(parameters["mismatch"]["mirror_gm_over_id"], celsius)
    return sum(gm_over_id * vth + beta for vth, beta in units) / len(units)


def draws(parameters, count, seed):
    """Mismatch draws: threshold and current factor steps of every core unit, and the two offsets."""
    rng = np.random.default_rng(seed)
    sigmas = parameters["mismatch"]
    for _ in range(count):
        draw = {name: [(rng.normal(0, sigmas["mirror_vth"]), rng.normal(0, sigmas["mirror_beta"]))
                       for _ in range(number)]
                for name, number in (("q1", Q1_UNITS), ("q2", Q2_UNITS), ("out", OUTPUT_UNITS))}
        draw["ota"] = rng.normal(0, sigmas["ota_sigma"])
        draw["buffer"] = rng.normal(0, sigmas["buffer_sigma"])
        yield draw


# fits from block simulations

def fit_polynomial(celsius, values, degree):
    celsius = np.asarray(celsius, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(celsius) <= degree + 1 or len(celsius) != len(values):
        raise ModelError(f"{len(values)} points cannot fit degree {degree}")
    if not (np.all(np.isfinite(celsius)) and np.all(np.isfinite(values))):
        raise ModelError("values not finite")
    return list(np.polynomial.polynomial.polyfit(celsius - TRIM_C, values, degree))


def fit_law(celsius, values):
    """X27, TC1 and TC2 of the law X27 (1 + TC1 dT + TC2 dT^2)."""
    x27, slope, bend = fit_polynomial(celsius, values, 2)
    if x27 == 0:
        raise ModelError("the law's value at 27 C is zero")
    return [x27, slope / x27, bend / x27]


def fit_resistance(celsius, ohms):
    law = fit_law(celsius, ohms)
    if law[0] <= 0:
        raise ModelError(f"resistance {law[0]} ohm at 27 C")
    return law


def fit_pair(celsius, full, half, current_full, current_half):
    """NF(T) and the series term from delta-VBE at two unit currents.

    full, half: delta-VBE at the unit currents current_full and current_half (arrays over celsius).
    """
    celsius, full, half = (np.asarray(value, dtype=float) for value in (celsius, full, half))
    current_full, current_half = (np.asarray(value, dtype=float) for value in (current_full, current_half))
    if np.any(current_full <= current_half):
        raise ModelError("the full current must exceed the half current")
    series = (full - half) / (SERIES_SHARE * (current_full - current_half))
    rs = fit_polynomial(celsius, series, 1)
    ideal = full - polynomial(rs, celsius) * SERIES_SHARE * current_full
    nf = np.asarray(ideal) / (thermal_voltage(celsius) * math.log(DENSITY_RATIO))
    law = fit_law(celsius, nf)
    if not 0.9 < law[0] < 1.2:
        raise ModelError(f"emission coefficient {law[0]:.4f} at 27 C is not that of a junction")
    return {"nf": law, "rs": rs}
