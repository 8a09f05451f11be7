#!/usr/bin/env python3
"""Phase margin and unity-gain frequency of a loop from a two-injection probe.

The loop gain follows Tian's two-injection method (M. Tian, V. Visvanathan, J. Hantgan and
K. Kundert, "Striving for Small-Signal Stability", IEEE Circuits and Devices Magazine, 2001),
in the closed form that Frank Wiedmann's SPICE loop-gain probe uses:

    T = -1 / (1 - 1 / (2 (i1 v2 - v1 i2) + v1 + i2))

The deck breaks the loop with a 0 V source whose plus terminal is on the driving side and
connects a current source that injects into the same driving-side node. Run 1 drives the
voltage source with AC 1 and run 2 the current source with AC 1. v is the driving-side node
voltage and i the current through the probe source from its plus terminal, as ngspice reports
it. The deck writes both runs with wrdata (wr_singlescale, wr_vecnames) as the complex vectors
v1 i1 v2 i2.

With --state, the deck has also written its operating point to state.txt beside the probe file,
as ngspice's print lines (name = value). The margins of a loop that is not in its normal state
(VPTAT within the trim range, VA within the offset limit of VB) are printed as failed here, not in
the deck, because sign-off takes this script's value of a figure over the deck's.
"""
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

VECTORS = ("v1", "i1", "v2", "i2")
MIN_ROWS = 10
STATE = ("vptat_v", "vptat_low_v", "vptat_high_v", "va_v", "vb_v", "offset_limit_v")
STATE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class LoopGainError(Exception):
    pass


def read_probe(path):
    path = Path(path)
    if not path.is_file():
        raise LoopGainError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise LoopGainError(f"{path}: empty")

    header = lines[0]
    expected = ["frequency"] + [name for name in VECTORS for _ in range(2)]
    if header != expected:
        raise LoopGainError(f"{path}: header {' '.join(header)} is not {' '.join(expected)}")

    try:
        table = np.array([[float(word) for word in row] for row in lines[1:]], dtype=float)
    except ValueError as error:
        raise LoopGainError(f"{path}: unreadable number ({error})") from error
    if table.ndim != 2 or table.shape[0] < MIN_ROWS or table.shape[1] != len(expected):
        raise LoopGainError(f"{path}: need at least {MIN_ROWS} rows of {len(expected)} columns")
    if not np.all(np.isfinite(table)):
        raise LoopGainError(f"{path}: value not finite")

    frequency = table[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopGainError(f"{path}: frequencies not positive and rising")
    columns = {name: table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index]
               for index, name in enumerate(VECTORS)}
    return frequency, columns


def loop_gain(columns):
    v1, i1, v2, i2 = (columns[name] for name in VECTORS)
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = -1.0 / (1.0 - 1.0 / (2.0 * (i1 * v2 - v1 * i2) + v1 + i2))
    if not np.all(np.isfinite(gain)):
        raise LoopGainError("loop gain not finite (probe results degenerate)")
    return gain


def margins(frequency, gain):
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90.0:
        raise LoopGainError(f"loop gain phase {phase[0]:.1f} deg at the lowest frequency, "
                            "so the feedback is not negative or the probe is reversed")
    if magnitude[0] <= 1.0:
        raise LoopGainError(f"|T| = {magnitude[0]:.3g} at the lowest frequency, no unity crossing")

    falls = np.nonzero((magnitude[:-1] >= 1.0) & (magnitude[1:] < 1.0))[0]
    if falls.size == 0:
        raise LoopGainError("|T| never falls through 1 in the swept range")
    index = falls[0]

    # interpolate in log frequency against log magnitude
    low, high = math.log(frequency[index]), math.log(frequency[index + 1])
    level_low, level_high = math.log(magnitude[index]), math.log(magnitude[index + 1])
    share = level_low / (level_low - level_high)
    ugf = math.exp(low + share * (high - low))
    phase_at = phase[index] + share * (phase[index + 1] - phase[index])
    return 180.0 + phase_at, ugf


def read_state(path):
    path = Path(path)
    if not path.is_file():
        raise LoopGainError(f"{path}: no such file")
    state = {}
    for line in path.read_text(errors="replace").splitlines():
        match = STATE_LINE.match(line)
        if not match or match.group(1) not in STATE:
            continue
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise LoopGainError(f"{path}: unreadable number ({error})") from error
        if not math.isfinite(value):
            raise LoopGainError(f"{path}: {match.group(1)} not finite")
        state[match.group(1)] = value
    missing = [name for name in STATE if name not in state]
    if missing:
        raise LoopGainError(f"{path}: no {' '.join(missing)}")
    if not 0 < state["vptat_low_v"] < state["vptat_high_v"]:
        raise LoopGainError(f"{path}: VPTAT range {state['vptat_low_v']} to {state['vptat_high_v']} V "
                            "is not a positive rising pair")
    if state["offset_limit_v"] <= 0:
        raise LoopGainError(f"{path}: offset_limit_v {state['offset_limit_v']} is not positive")
    return state


def state_faults(state):
    faults = []
    if not state["vptat_low_v"] <= state["vptat_v"] <= state["vptat_high_v"]:
        faults.append(f"VPTAT {state['vptat_v']:.4f} V outside {state['vptat_low_v']:.4f} "
                      f"to {state['vptat_high_v']:.4f} V")
    offset = state["va_v"] - state["vb_v"]
    if abs(offset) > state["offset_limit_v"]:
        faults.append(f"VA - VB {1e3 * offset:.3f} mV beyond {1e3 * state['offset_limit_v']:.3f} mV")
    return faults


def main(argv):
    parser = argparse.ArgumentParser(prog="loop_gain.py")
    parser.add_argument("probe", nargs="?", help="probe file, default $SIGNOFF_DIR/tian.txt")
    parser.add_argument("--state", action="store_true",
                        help="judge the operating point in state.txt beside the probe file")
    args = parser.parse_args(argv[1:])
    if args.probe:
        path = Path(args.probe)
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "tian.txt"
    else:
        sys.exit("loop_gain.py: give the probe file or set SIGNOFF_DIR")

    try:
        faults = state_faults(read_state(path.parent / "state.txt")) if args.state else []
        if faults:
            print(f"loop_gain.py: not the normal state: {', '.join(faults)}", file=sys.stderr)
            print("pm_deg = failed")
            print("ugf_hz = failed")
            return
        frequency, columns = read_probe(path)
        pm_deg, ugf_hz = margins(frequency, loop_gain(columns))
    except LoopGainError as error:
        sys.exit(f"loop_gain.py: {error}")
    print(f"pm_deg = {pm_deg:.3f}")
    print(f"ugf_hz = {ugf_hz:.6g}")


if __name__ == "__main__":
    main(sys.argv)
