"""Noise at the discriminator input by device, from the jitter bench's .noise summary."""

import re
import sys
from collections import defaultdict
from pathlib import Path

from .wave import MeasureError, run_main

# parts of one device's noise that ngspice lists beside the device's own total
PARTS = re.compile(r"_(flicker|ibd|ibs|idid|ididedge|igd|igig|igs|rbulk|rdrain|rgate|rjund|rjuns|"
                   r"rsource|rwell|1overf|thermal)$")
TOTAL = re.compile(r"^onoise_total = (\S+)$", re.M)
DEVICE = re.compile(r"^onoise_total_([a-z])\.(\S+) = (\S+)$", re.M)
DRAWN = {"xcfd": "auccfd_cfd", "xpostamp": "auccfd_postamp", "xzcd": "auccfd_zcd"}


def number(text, where):
    try:
        value = float(text)
    except ValueError as error:
        raise MeasureError(f"{where}: {error}") from error
    if not value >= 0:
        raise MeasureError(f"{where}: negative or missing noise {text}")
    return value


def read_totals(path):
    """Total rms and the rms of each device's own total, in V, from a 'print all' of the noise2 plot."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    match = TOTAL.search(text)
    if not match:
        raise MeasureError(f"{path}: no onoise_total")
    total = number(match.group(1), path)
    devices = {}
    for kind, name, value in DEVICE.findall(text):
        if PARTS.search(name):
            continue
        # a device's total is named after its instance and model, a resistor's after its instance
        parts = name.split(".")
        instance = ".".join(parts[:-1]) if kind in "nr" and len(parts) > 1 else name
        devices[instance] = devices.get(instance, 0.0) + number(value, f"{path}: {name}") ** 2
    if not devices:
        raise MeasureError(f"{path}: no device totals; run .noise with a points-per-summary argument")
    return total, {instance: power ** 0.5 for instance, power in devices.items()}


def read_cells(path):
    """Extracted instance lines of the drawn cells: (cell, instance) to nets and size."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    cells, cell = {}, None
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            cell = words[1]
        elif words[0].lower() == ".ends":
            cell = None
        elif cell and words[0][0] in "xX":
            models = [k for k, word in enumerate(words) if word.startswith(("sg13_", "rppd", "cap_cmim"))]
            if not models:
                continue
            size = " ".join(word for word in words if word.startswith(("w=", "l=")))
            cells[(cell, words[0].lower())] = f"{words[models[0]]} {' '.join(words[1:models[0]])} {size}"
    return cells


def label(instance, cells):
    """A drawn device by block, model, nets and size, so that the fingers of one device merge."""
    parts = instance.split(".")
    if len(parts) >= 3 and parts[0] == "xpix" and parts[1] in DRAWN:
        line = cells.get((DRAWN[parts[1]], parts[2].lower()))
        if line:
            return f"{parts[1][1:]}: {line}"
    return instance


def block(instance):
    parts = instance.split(".")
    return parts[1][1:] if len(parts) > 2 and parts[0] == "xpix" else parts[0]


def table(total, devices, cells):
    """Rows of (label, fingers, rms in V, share of the summed power), largest first, and the same by block."""
    rows, blocks = defaultdict(lambda: [0, 0.0]), defaultdict(float)
    for instance, rms in devices.items():
        row = rows[label(instance, cells)]
        row[0] += 1
        row[1] += rms ** 2
        blocks[block(instance)] += rms ** 2
    summed = sum(blocks.values())
    if summed <= 0:
        raise MeasureError("every device total is zero")
    by_device = sorted(((name, count, power ** 0.5, power / summed) for name, (count, power) in rows.items()),
                       key=lambda row: -row[2])
    by_block = sorted(((name, power ** 0.5, power / summed) for name, power in blocks.items()),
                      key=lambda row: -row[1])
    return by_device, by_block


def main(argv):
    if len(argv) not in (1, 2):
        print("usage: python3 -m auccfd_measure.zcd_noise_table RUN_FOLDER [ROWS]", file=sys.stderr)
        return 2
    folder = Path(argv[0])
    total, devices = read_totals(folder / "jitter_noise_devices.txt")
    cells = read_cells(folder / "cells.spice")
    by_device, by_block = table(total, devices, cells)
    count = int(argv[1]) if len(argv) == 2 else 25
    summed = sum(rms ** 2 for _, rms, _ in by_block) ** 0.5
    print(f"zp - zn: {total * 1e3:.2f} mV rms; devices summed in power: {summed * 1e3:.2f} mV rms\n")
    print("| device | fingers | rms (mV) | share of power |")
    print("|---|---|---|---|")
    for name, fingers, rms, share in by_device[:count]:
        print(f"| {name} | {fingers} | {rms * 1e3:.2f} | {share * 100:.1f}% |")
    print("\n| block | rms (mV) | share of power |")
    print("|---|---|---|")
    for name, rms, share in by_block:
        print(f"| {name} | {rms * 1e3:.2f} | {share * 100:.1f}% |")
    return 0


if __name__ == "__main__":
    run_main("zcd_noise_table", main, sys.argv[1:])
