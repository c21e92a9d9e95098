import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

RESULTS = Path("doc/results")
OUT = Path("doc")


def read(path):
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return list(csv.DictReader(lines))


def floats(rows, key):
    return np.array([float(row[key]) for row in rows])


def figure():
    fig, ax = plt.subplots(figsize=(4.8, 3.2), dpi=110)
    ax.grid(True, which="both", alpha=0.3)
    return fig, ax


def save(fig, name):
    fig.tight_layout()
    fig.savefig(OUT / name)
    plt.close(fig)


def main():
    model = read(RESULTS / "model_walk_tt.csv")
    charge = floats(model, "charge_fc")
    hit = floats(model, "hit_ns")
    width = floats(model, "width_ns")
    slope = floats(model, "slope_mv_per_ns")
    transistors = read(RESULTS / "walk_transistors_tt.csv")

    # HIT TIME
    fig, ax = figure()
    ax.semilogx(charge, hit, "-o", ms=3, label="model, tt")
    for sample in sorted({row["sample"] for row in transistors}):
        rows = [row for row in transistors if row["sample"] == sample]
        ax.semilogx(floats(rows, "charge_fc"), floats(rows, "hit_ns"), "x", ms=5, color="C1",
                    label="transistors, tt samples" if sample == "1" else None)
    ax.set_xlabel("charge (fC)")
    ax.set_ylabel("hit after the charge (ns)")
    ax.legend(fontsize=8)
    save(fig, "hit-time.png")

    # WALK AND JITTER
    jitter_row = [row for row in read(RESULTS / "rows_tt.csv") if row["figure"] == "jitter_ps"][0]
    jitter_2p4 = float(jitter_row["value"])
    slope_2p4 = float(np.interp(2.4, charge, slope))
    fig, ax = figure()
    usable = charge >= 2
    ax.semilogx(charge[usable], (hit[usable] - hit[usable].min()) * 1e3, "-o", ms=3, label="walk from the earliest hit")
    ax.semilogx(charge, jitter_2p4 * slope_2p4 / slope, "-s", ms=3, label="jitter, .noise over the model's slope")
    ax.set_xlabel("charge (fC)")
    ax.set_ylabel("ps")
    ax.legend(fontsize=8)
    save(fig, "walk-jitter.png")

    # TIME OVER THRESHOLD
    fig, ax = figure()
    ax.semilogx(charge, width, "-o", ms=3, label="model, tt")
    function = [row for row in read(RESULTS / "rows_tt.csv") if row["figure"].startswith("width_")]
    for row in function:
        q = 2.4 if "2p4" in row["figure"] else 20
        ax.semilogx([q], [float(row["value"])], "x", ms=6, color="C1",
                    label="transistors, function bench" if q == 2.4 else None)
    ax.set_xlabel("charge (fC)")
    ax.set_ylabel("hit width (ns)")
    ax.legend(fontsize=8)
    save(fig, "time-over-threshold.png")

    # THRESHOLD SPREAD
    spread = read(RESULTS / "yield_tt_300.csv")
    fig, ax = figure()
    bins = np.arange(-1.0, 3.0, 0.05)
    ax.hist(floats(spread, "untrimmed_fc"), bins=bins, alpha=0.6, label="code 16, before trim")
    ax.hist(floats(spread, "trimmed_fc"), bins=bins, alpha=0.8, label="after trim")
    ax.set_xlabel("arming threshold (fC)")
    ax.set_ylabel("samples")
    ax.legend(fontsize=8)
    save(fig, "threshold-spread.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
