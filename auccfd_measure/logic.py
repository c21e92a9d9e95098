import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ["rtl/auccfd_trim.sv"]
BENCH = ["verif/auccfd_arm_model.sv", "verif/auccfd_trim_harness.sv", "verif/auccfd_trim_tb.sv"]
RESET = ["verif/auccfd_trim_reset_tb.sv"]


class LogicError(Exception):
    pass


# OUTPUT OF THE TESTBENCHES

def figure(text, name):
    values = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise LogicError(f"expected one line '{name} = N', found {len(values)}")
    return int(values[0])


def count(text, name):
    values = re.findall(rf"^{name} (\d+)$", text, re.MULTILINE)
    if len(values) != 1 or int(values[0]) == 0:
        raise LogicError(f"expected one line '{name} N' with N above 0")
    return int(values[0])


def listed_figure(text, name, total, tag, who, noun):
    """A count that the log prints as a figure and lists line by line under tag."""
    value = figure(text, name)
    count(text, total)
    listed = len(re.findall(rf"^{tag} ", text, re.MULTILINE))
    if listed != value:
        raise LogicError(f"{who} counts {value} {noun} but lists {listed}")
    return value


def bench_failures(text):
    """Failures of the self-checking testbench, checked against its FAIL lines."""
    return listed_figure(text, "failures", "checks", "FAIL", "the testbench", "failures")


def reset_unknowns(text):
    """Unknown output bits of the reset test, checked against its UNKNOWN lines."""
    return listed_figure(text, "reset_unknowns", "samples", "UNKNOWN", "the reset test", "unknown bits")


# TOOLS

def run(command, log):
    if shutil.which(command[0]) is None:
        raise LogicError(f"{command[0]} is not installed")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise LogicError(f"{Path(command[0]).name} exited with {result.returncode} (log {log}):\n{tail}")
    return result.stdout


def verilator_bench(folder):
    objects = folder / "verilator"
    shutil.rmtree(objects, ignore_errors=True)
    objects.mkdir(parents=True)
    # An unoptimised build takes about a third less CPU, and the run is short.
    run(["verilator", "--binary", "--timing", "--no-sched-zero-delay", "-j", "2",
         "--timescale", "1ns/1ps", "--top-module", "auccfd_trim_tb", "-Mdir", str(objects),
         "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0", *DESIGN, *BENCH],
        folder / "verilator_build.log")
    binary = objects / "Vauccfd_trim_tb"
    if not binary.exists():
        raise LogicError(f"Verilator wrote no {binary}")
    return run([str(binary)], folder / "bench.log")


def icarus_reset(folder):
    image = folder / "reset.vvp"
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-o", str(image), *RESET, *DESIGN], folder / "iverilog.log")
    return run(["vvp", "-n", str(image)], folder / "reset.log")


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim logic bench (Verilator) and reset test (Icarus)")
    parser.add_argument("--strict", action="store_true", help="exit 1 when a figure is not 0")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        bench = verilator_bench(folder)
        failures = bench_failures(bench)
        reset = icarus_reset(folder)
        unknowns = reset_unknowns(reset)
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for line in (bench + reset).splitlines():
        if line.startswith(("FAIL ", "UNKNOWN ")):
            print(line)
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 1 if args.strict and (failures or unknowns) else 0


if __name__ == "__main__":
    sys.exit(main())
