import pytest

from auccfd_measure import logic
from auccfd_measure.logic import LogicError

BENCH = """FAIL K 8: bit 2 with 4 of 8 strobes quiet (first): code 27, expected 31
FAIL K 1: restart after 2 strobes: code 4, expected 5
checks 2454
failures = 2
- verif/auccfd_trim_tb.sv:18: Verilog $finish
"""

RESET = """UNKNOWN strobe 3 fallen: K 8 bit 5 is x
samples 90
reset_unknowns = 1
"""


# TESTBENCH OUTPUT

def test_bench_failures_are_read():
    assert logic.bench_failures(BENCH) == 2


def test_clean_bench_reads_zero():
    assert logic.bench_failures("checks 12\nfailures = 0\n") == 0


@pytest.mark.parametrize("text, message", [
    ("checks 12\n", "found 0"),
    ("checks 12\nfailures = 0\nfailures = 0\n", "found 2"),
    ("checks 12\nfailures = x\n", "found 0"),
    ("checks 12\nfailures = -1\n", "found 0"),
    ("failures = 0\n", "checks N"),
    ("checks 0\nfailures = 0\n", "checks N"),
    ("checks 12\nfailures = 1\n", "counts 1 failures but lists 0"),
    ("FAIL K 1: a\nFAIL K 1: b\nchecks 12\nfailures = 1\n", "counts 1 failures but lists 2"),
    ("", "found 0"),
])
def test_bad_bench_output_fails(text, message):
    with pytest.raises(LogicError, match=message):
        logic.bench_failures(text)


def test_reset_unknowns_are_read():
    assert logic.reset_unknowns(RESET) == 1


@pytest.mark.parametrize("text, message", [
    ("samples 90\n", "found 0"),
    ("reset_unknowns = 0\n", "samples N"),
    ("samples 90\nreset_unknowns = 2\nUNKNOWN a\n", "counts 2 unknown bits but lists 1"),
    ("samples 90\nfailures = 0\n", "found 0"),
])
def test_bad_reset_output_fails(text, message):
    with pytest.raises(LogicError, match=message):
        logic.reset_unknowns(text)


# RUNNER

def test_missing_simulator_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "verilator is not installed" in captured.err


def test_failing_tool_fails(tmp_path):
    with pytest.raises(LogicError, match="false exited with 1"):
        logic.run(["false"], tmp_path / "false.log")
    assert (tmp_path / "false.log").exists()
