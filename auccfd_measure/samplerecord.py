"""Each mismatch sample's figures from one bench's run folders, as a Markdown table."""

import sys
from pathlib import Path

from .wave import MeasureError, run_main


def read_figures(log):
    values = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        name, _, value = line.partition(" = ")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            continue
    return values


def reason(run):
    """The post's complaint, or else ngspice's first error."""
    for name in ("post.log", "run.log"):
        path = run / name
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            if line.startswith("post ") or line.startswith("Error"):
                return line.strip().replace("|", "/")
    return "no figures and no error in its logs"


def sample_key(run):
    corner, _, number = run.name.rpartition("_sample_")
    return corner, int(number)


def rows(folder, names):
    runs = [path for path in Path(folder).glob("*_sample_*") if path.is_dir()]
    if not runs:
        raise MeasureError(f"{folder}: no sample runs")
    table = []
    for run in sorted(runs, key=sample_key):
        corner, number = sample_key(run)
        log = run / "post.log"
        values = read_figures(log) if log.exists() else {}
        if all(name in values for name in names):
            table.append((corner, number, [values[name] for name in names]))
        else:
            table.append((corner, number, reason(run)))
    return table


def page(folder, names):
    lines = ["| corner | sample | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
    for corner, number, values in rows(folder, names):
        if isinstance(values, str):
            cells = [f"no value: {values}"] + [""] * (len(names) - 1)
        else:
            cells = [f"{value:.6g}" for value in values]
        lines.append(f"| {corner} | {number} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) < 3:
        print("usage: python3 -m auccfd_measure.samplerecord BENCH_RUN_FOLDER FIGURE [FIGURE ...]", file=sys.stderr)
        return 2
    sys.stdout.write(page(argv[1], argv[2:]))
    return 0


if __name__ == "__main__":
    run_main("samplerecord", main, sys.argv)
