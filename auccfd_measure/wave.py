import sys

import numpy as np


class MeasureError(Exception):
    pass


def run_main(name, main, *args):
    """Entry point of a bench script: a measure error exits 1 with its reason."""
    try:
        sys.exit(main(*args))
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


# READING

def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(header) < 2:
        raise MeasureError(f"{path}: no vector names in the first line")
    if not rows:
        raise MeasureError(f"{path}: no data")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path}:{number}: {len(row)} columns, expected {len(header)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed number: {error}") from error
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: data[:, column] for column, name in enumerate(header)}


def column(table, name):
    for key in (name, name.lower(), f"v({name})", f"v({name.lower()})"):
        if key in table:
            return table[key]
    raise MeasureError(f"no vector {name} among {sorted(table)}")


# CROSSINGS

def crossings(t, v, level, edge):
    """Times where v crosses level on a rising or falling edge, by linear interpolation."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if t.size != v.size or t.size < 2:
        raise MeasureError("time and value vectors differ in length or are too short")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    if edge == "rise":
        index = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    elif edge == "fall":
        index = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    else:
        raise ValueError(f"edge must be rise or fall, not {edge}")
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (t1 - t0) * (-v0) / (v1 - v0)


def first_crossing(t, v, level, edge, after=None, before=None):
    times = crossings(t, v, level, edge)
    if after is not None:
        times = times[times >= after]
    if before is not None:
        times = times[times <= before]
    if times.size == 0:
        raise MeasureError(f"no {edge} crossing of {level:g}")
    return float(times[0])


def window(t, v, start, stop):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"fewer than two points between {start:g} and {stop:g}")
    return t[keep], v[keep]


def slope_at(t, v, when, span):
    """Slope of v at time when, from a straight-line fit over when +- span."""
    tw, vw = window(t, v, when - span, when + span)
    fit = np.polyfit(tw - when, vw, 1)
    return float(fit[0])


def count_edges(t, v, level, edge, start, stop):
    times = crossings(t, v, level, edge)
    return int(np.count_nonzero((times >= start) & (times <= stop)))


def settling_time(t, v, band, start, stop):
    """First time after which v stays within band of its mean over [start, stop] up to stop."""
    _, tail = window(t, v, start, stop)
    final = float(np.mean(tail))
    tw, vw = window(t, v, t[0], stop)
    outside = np.nonzero(np.abs(vw - final) > band)[0]
    if outside.size == 0:
        return float(tw[0])
    if outside[-1] >= tw.size - 1 or tw[outside[-1] + 1] >= start:
        raise MeasureError(f"not settled within {band:g} before {start:g}")
    return float(tw[outside[-1] + 1])
