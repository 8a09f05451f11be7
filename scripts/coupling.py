#!/usr/bin/env python3
"""Wiring capacitance between the supply-carrying nets and the junction and input nets of extracted
netlists, in fF, one table per netlist and the sum over all of them."""
import argparse
import re
import sys
from pathlib import Path

AGGRESSORS = ("VDD", "PCAS", "CTRL")
VICTIMS = ("VA", "VB", "INP", "INN", "TAIL")

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "meg": 1e6}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnum]?)")


class CouplingError(Exception):
    pass


def farads(text):
    match = NUMBER.fullmatch(text.lower())
    if match is None:
        raise CouplingError(f"not a capacitance: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def read(path):
    """Every two-terminal capacitor of a netlist as (net, net, farads), net names upper case."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CouplingError(f"{path}: {error.strerror}") from None
    capacitors = []
    for number, line in enumerate(lines, 1):
        if not line[:1] in ("c", "C"):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise CouplingError(f"{path}:{number}: unparsed capacitor line: {line}")
        capacitors.append((fields[1].upper(), fields[2].upper(), farads(fields[3])))
    if not capacitors:
        raise CouplingError(f"{path}: no capacitor, so no extracted wiring")
    return capacitors


def coupling(capacitors, aggressors=AGGRESSORS, victims=VICTIMS):
    """Capacitance of each aggressor and victim pair, whichever terminal each net is on."""
    table = {(aggressor, victim): 0.0 for aggressor in aggressors for victim in victims}
    for one, two, value in capacitors:
        for pair in ((one, two), (two, one)):
            if pair in table:
                table[pair] += value
    return table


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", nargs="+")
    args = parser.parse_args(argv)

    total = 0.0
    try:
        for path in args.netlist:
            table = coupling(read(path))
            print(f"{path}:")
            for (aggressor, victim), value in table.items():
                if value > 0:
                    print(f"  {aggressor:5s} {victim:5s} {value * 1e15:.4f} fF")
            block = sum(table.values())
            print(f"  sum {block * 1e15:.4f} fF")
            total += block
    except CouplingError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    print(f"coupling_ff = {total * 1e15:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
