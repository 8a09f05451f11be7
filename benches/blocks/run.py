#!/usr/bin/env python3
"""Run one block-level ngspice deck in its own folder under build/blocks/.

The deck includes corner.inc, which this script writes with the kit's model sections,
the temperature, the supply parameter vdd and, for a mismatch sample, the seed.
"""
import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CORNERS = {
    "tt": {"process": "tt", "vdd": 3.3, "temp": 27, "res": "typ", "cap": "typ", "hbt": "typ"},
    "slow": {"process": "ss", "vdd": 3.0, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    "fast": {"process": "ff", "vdd": 3.6, "temp": 125, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
}


def corner_lines(corner, seed=None):
    end = "_mismatch" if seed else ""
    sections = {"MOSlv": f"mos_{corner['process']}{end}", "MOShv": f"mos_{corner['process']}{end}",
                "RES": f"res_{corner['res']}{end}", "CAP": f"cap_{corner['cap']}{end}",
                "HBT": f"hbt_{corner['hbt']}{end}"}
    lines = [f".lib corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".option seed={seed or 1}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--seed", type=int, default=None, help="mismatch sample, 1 or more")
    parser.add_argument("--set", action="append", default=[], help="override vdd=3.0 or temp=125")
    parser.add_argument("--tag", default="", help="extra folder name part, one folder a worker")
    parser.add_argument("--timeout", type=int, default=1800)
    args = parser.parse_args()

    corner = dict(CORNERS[args.corner])
    for item in args.set:
        name, value = item.split("=", 1)
        if name not in corner:
            sys.exit(f"unknown setting {name}")
        corner[name] = type(corner[name])(value)

    deck = Path(args.deck).resolve()
    if not deck.is_file():
        sys.exit(f"no deck {deck}")
    name = "_".join(part for part in (deck.stem, args.corner, f"s{args.seed}" if args.seed else "", args.tag) if part)
    folder = prepare(ROOT / "build" / "blocks" / name, deck, corner_lines(corner, args.seed))
    log, failed = simulate(folder, deck.name, args.timeout)
    print(log)
    sys.exit(1 if failed else 0)


def prepare(folder, deck, lines):
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    write_init(folder)
    (folder / "corner.inc").write_text("\n".join(lines) + "\n")
    shutil.copy(deck, folder / deck.name)
    return folder


def write_init(folder):
    """The kit's .spiceinit with one thread and the project's root on the source path."""
    pdk = Path(os.environ["PDK_ROOT"], "ihp-sg13g2")
    init = (pdk / "libs.tech/ngspice/.spiceinit").read_text()
    init += f"\nset num_threads=1\nset ng_nomodcheck\nsetcs sourcepath = ( $sourcepath {ROOT} )\n"
    (Path(folder) / ".spiceinit").write_text(init)


def simulate(folder, deck_name, timeout):
    environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    failed = result.returncode != 0 or any(word in log for word in ("Error", "error:", "Timestep too small", "aborted"))
    return log, failed


if __name__ == "__main__":
    main()
