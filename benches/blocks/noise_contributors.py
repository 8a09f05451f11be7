#!/usr/bin/env python3
"""Integrated output noise of VPTAT by device, from the noise2 plot of noise_contributors.sp."""
import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model import sensor  # noqa: E402
DECK = ROOT / "benches" / "blocks" / "noise_contributors.sp"
BLOCKS = {"xcore": "ptat_core", "xota": "loop_ota", "xstart": "startup", "xtrim": "trim_mux", "xbuf": "out_buffer"}
POLY_RESISTORS = ("rppd", "rhigh", "rsil")
RESISTOR_CELLS = {"xcore": ROOT / "ip" / "ptat_core.sp", "xtrim": ROOT / "ip" / "trim_mux.sp"}
ENTRY = re.compile(r"^onoise_total(?:_(.+?))?\s+=\s+(\S+)\s*$")
# the sum of squares of every generator must give the total to this share
TOTAL_TOLERANCE = 0.01


class NoiseError(Exception):
    pass


def parse_noise(text):
    """The total and every (name, value) entry of 'print all' in the noise2 plot."""
    total = None
    entries = []
    for line in text.splitlines():
        match = ENTRY.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise NoiseError(f"unreadable value in '{line.strip()}'") from error
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"value not finite and positive in '{line.strip()}'")
        if match.group(1) is None:
            total = value
        else:
            entries.append((match.group(1), value))
    if total is None:
        raise NoiseError("no onoise_total in the log")
    if not entries:
        raise NoiseError("no per-device entries in the log")
    return total, entries


def by_device(total, entries):
    """rms noise of each device from its generators.

    The kit's OSDI devices print a device-level entry that is not the sum of their generators, so
    only the generators are summed, as powers.
    """
    names = {name for name, _ in entries}
    devices = {name for name in names if any(other.startswith(name + "_") for other in names)}
    power = {}
    for name, value in entries:
        if name in devices:
            continue
        owners = [device for device in devices if name.startswith(device + "_")]
        device = max(owners, key=len) if owners else name
        power[device] = power.get(device, 0.0) + value * value
    summed = math.sqrt(sum(power.values()))
    if abs(summed - total) > TOTAL_TOLERANCE * total:
        raise NoiseError(f"generators sum to {summed:.4g} V rms against a total of {total:.4g} V rms")
    return {device: math.sqrt(value) for device, value in power.items()}


def instance_path(device):
    parts = device.split(".")
    if len(parts) > 2 and len(parts[0]) == 1:
        return ".".join(parts[1:-1])
    return device


def block_of(path):
    parts = path.split(".")
    if len(parts) > 2 and parts[0] == "xdut":
        return BLOCKS.get(parts[1], parts[1])
    return "bench"


def poly_resistors():
    paths = set()
    for instance, cell in RESISTOR_CELLS.items():
        for line in cell.read_text().splitlines():
            words = line.split("$")[0].split()
            if words and words[0].lower().startswith("x") and any(word in POLY_RESISTORS for word in words):
                paths.add(f"xdut.{instance}.{words[0].lower()}")
    if not paths:
        raise NoiseError("no poly resistor found in the cells")
    return paths


def silent_resistors(noise, resistors):
    heard = {instance_path(device) for device, value in noise.items() if value > 0}
    return sorted(resistors - heard)


def table(noise, total, snom, count=10):
    rows = []
    for device, value in sorted(noise.items(), key=lambda item: item[1], reverse=True)[:count]:
        path = instance_path(device)
        rows.append((path, block_of(path), value, value / snom, 100.0 * value * value / (total * total)))
    return rows


def block_table(noise, total, snom):
    blocks = {}
    for device, value in noise.items():
        blocks.setdefault(block_of(instance_path(device)), {})[device] = value
    rows = [(block, sensor.noise_c(devices, snom)) for block, devices in blocks.items()]
    return [(block, celsius * snom, celsius, 100.0 * (celsius * snom / total) ** 2)
            for block, celsius in sorted(rows, key=lambda row: row[1], reverse=True)]


def nominal_slope():
    text = (ROOT / "benches" / "params.sp").read_text()
    match = re.search(r"\.param\s+snom\s*=\s*(\S+)", text)
    if not match:
        raise NoiseError("no snom in benches/params.sp")
    return float(match.group(1))


def run(corner, cores):
    prefix = ["taskset", "-c", cores] if cores else []
    command = prefix + [sys.executable, str(ROOT / "benches" / "blocks" / "run.py"), str(DECK),
                        "--corner", corner]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise NoiseError(f"noise run at {corner} failed:\n{(result.stdout + result.stderr)[-2000:]}")
    return (ROOT / "build" / "blocks" / f"noise_contributors_{corner}" / "run.log").read_text()


def report(corner, text, snom):
    total, entries = parse_noise(text)
    noise = by_device(total, entries)
    print(f"## {corner}: total {total * 1e6:.2f} uV rms, {total / snom:.4f} C rms\n")
    print("| Device | Block | Noise (uV rms) | Noise (C rms) | Share (%) |")
    print("| --- | --- | --- | --- | --- |")
    rows = table(noise, total, snom)
    for path, block, value, celsius, share in rows:
        print(f"| {path} | {block} | {value * 1e6:.2f} | {celsius:.4f} | {share:.1f} |")
    print("\n| Block | Noise (uV rms) | Noise (C rms) | Share (%) |")
    print("| --- | --- | --- | --- |")
    for block, value, celsius, share in block_table(noise, total, snom):
        print(f"| {block} | {value * 1e6:.2f} | {celsius:.4f} | {share:.1f} |")
    print(f"\nlargest_{corner} = {rows[0][0]}")
    silent = silent_resistors(noise, poly_resistors())
    print(f"silent_resistors_{corner} = {len(silent)} {' '.join(silent)}\n")
    return silent


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", choices=("tt", "slow", "fast"))
    parser.add_argument("--cores", default="")
    args = parser.parse_args(argv)

    snom = nominal_slope()
    silent = []
    try:
        for corner in args.corner or ["tt", "fast"]:
            silent += report(corner, run(corner, args.cores), snom)
    except NoiseError as error:
        sys.exit(f"noise_contributors.py: {error}")
    return 1 if silent else 0


if __name__ == "__main__":
    sys.exit(main())
