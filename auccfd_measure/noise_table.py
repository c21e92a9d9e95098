"""Noise at pa by device, from the deck of an enc run."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

from . import post
from .wave import MeasureError, run_main

ELECTRON = 1.602177e-19
PREAMP = "xpix.xcsa."
SMALL_UV = 10.0

TABLE_CONTROL = """.control
set num_threads=1
noise v(xpix.pa) isignal dec 20 10k 10G 1
setplot noise2
set filetype=ascii
write noise_table.raw
.endc
"""


# READING

def read_raw(path):
    """Names and values of a one-point ascii raw file, in file order."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    try:
        start, values_at = lines.index("Variables:"), lines.index("Values:")
    except ValueError as error:
        raise MeasureError(f"{path}: no variable or value section") from error
    names = []
    for line in lines[start + 1:values_at]:
        fields = line.split("\t")
        if len(fields) != 4:
            raise MeasureError(f"{path}: garbled variable line {line!r}")
        names.append(fields[2])
    values = []
    for line in lines[values_at + 1:]:
        if not line.strip():
            continue
        try:
            values.append(float(line.split()[-1]))
        except ValueError as error:
            raise MeasureError(f"{path}: unparsed value {line!r}") from error
    if not names or len(values) != len(names):
        raise MeasureError(f"{path}: {len(names)} names against {len(values)} values")
    return list(zip(names, values))


def output_sources(entries):
    """The integrated output noise of every source, and the total, in V rms."""
    sources, total = {}, None
    for name, value in entries:
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"{name}: noise of {value}")
        if name == "v(onoise_total)":
            total = value
        elif name.startswith("v(onoise_total_") and name.endswith(")"):
            key = name[len("v(onoise_total_"):-1]
            sources[key] = sources.get(key, 0.0) + value**2  # flicker is listed twice, once empty
    if total is None or total <= 0:
        raise MeasureError("no output noise total")
    if not sources:
        raise MeasureError("no noise source")
    return {key: math.sqrt(power) for key, power in sources.items()}, total


# GROUPING

def device_of(key):
    """Instance path and part of one source: n.xpix.xcsa.xcore.xinput.nsg13_lv_pmos_idid
    gives xpix.xcsa.xcore.xinput and idid. Kit devices are named n.PATH.nMODEL."""
    if key.startswith("n.") and "." in key[2:]:
        path, model = key[2:].rsplit(".", 1)
        for known in ("sg13_lv_pmos", "sg13_lv_nmos", "sg13_hv_pmos", "sg13_hv_nmos"):
            if model.startswith("n" + known):
                rest = model[len(known) + 1:]
                return path, rest.lstrip("_")
        _, _, part = model.partition("_")
        return path, part
    base, _, part = key.partition("_")
    if base[1:2] == ".":
        base = base[2:]  # a built-in device in a subcircuit, r.xpix.xcfd.rname
    return base, part


def group_of(path):
    """Table row of one instance: preamplifier devices alone, other blocks whole."""
    if path.startswith(PREAMP):
        return path.rsplit(".", 1)[-1]
    if path.startswith("xpix.x"):
        return "block " + path.split(".")[1]
    if path.startswith("xpix."):
        return "pixel wiring"
    return "bench"


def table(sources, total):
    """Rows of (name, total, thermal, induced gate, flicker) in V rms, largest first, with the
    small preamplifier devices lumped; the devices' powers must add up to the total."""
    devices = {}
    for key, value in sources.items():
        path, part = device_of(key)
        entry = devices.setdefault(group_of(path), {"": 0.0, "idid": 0.0, "igig": 0.0, "flicker": 0.0})
        if part in entry:
            entry[part] += value**2
    summed = sum(entry[""] for entry in devices.values())
    if abs(math.sqrt(summed) / total - 1) > 0.02:
        raise MeasureError(f"device noise adds up to {math.sqrt(summed):.4g} V against a total of {total:.4g} V")

    rows, small = [], {"": 0.0, "idid": 0.0, "igig": 0.0, "flicker": 0.0}
    for name, entry in devices.items():
        if name.startswith(("block ", "pixel ", "bench")) or math.sqrt(entry[""]) * 1e6 >= SMALL_UV:
            rows.append((name, entry))
        else:
            for part in small:
                small[part] += entry[part]
    if small[""] > 0:
        rows.append((f"other preamplifier devices (each under {SMALL_UV:g} uV)", small))
    rows.sort(key=lambda row: -row[1][""])
    return [(name, *(math.sqrt(entry[part]) for part in ("", "idid", "igig", "flicker"))) for name, entry in rows]


def markdown(rows, total, uv_per_electron):
    lines = [
        "| source | uV rms | e- rms | share of power | channel thermal uV | induced gate uV | flicker uV |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, value, thermal, gate, flicker in rows:
        uv = value * 1e6
        lines.append(f"| {name} | {uv:.1f} | {uv / uv_per_electron:.1f} | {100 * (value / total)**2:.1f}% "
                     f"| {thermal * 1e6:.1f} | {gate * 1e6:.1f} | {flicker * 1e6:.1f} |")
    lines.append(f"| total | {total * 1e6:.1f} | {total * 1e6 / uv_per_electron:.1f} | 100% | | | |")
    return "\n".join(lines)


# RUNNING

def run_table(run, corner):
    """Rerun the noise of an enc run (signoff sim ... enc --out RUN) with a summary per source."""
    run = Path(run)
    folder = run / "spec" / "enc" / corner
    deck = folder / "run.sp"
    try:
        lines = deck.read_text().split("\n")
        start, end = lines.index(".control"), lines.index(".endc")
    except (OSError, ValueError) as error:
        raise MeasureError(f"{deck}: no deck with a control section: {error}") from error
    work = run / "noise_table"
    work.mkdir(exist_ok=True)
    (work / "run.sp").write_text("\n".join(lines[:start]) + "\n" + TABLE_CONTROL + "\n".join(lines[end + 1:]))
    for name in ("cells.spice",):
        shutil.copy(folder / name, work / name)
    shutil.copy(run / "spice" / ".spiceinit", work / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
    (work / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed in {work}, see run.log")
    sources, total = output_sources(read_raw(work / "noise_table.raw"))
    figures = post.enc(folder)
    uv_per_electron = figures["gain_mv_per_fc"] * 1e3 * ELECTRON / 1e-15
    return table(sources, total), total, uv_per_electron, figures["enc_e"]


def main(run, corner):
    rows, total, uv_per_electron, enc = run_table(run, corner)
    print(markdown(rows, total, uv_per_electron))
    print(f"\n{corner}: {uv_per_electron:.3f} uV per electron, enc bench {enc:.1f} e-")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: python3 -m auccfd_measure.noise_table RUN CORNER", file=sys.stderr)
        sys.exit(2)
    run_main("noise_table", main, *sys.argv[1:])
