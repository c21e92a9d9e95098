import os
import shutil
import subprocess
from pathlib import Path

import pytest

from auccfd_measure import flow
from auccfd_measure.flow import FlowReportError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"


def work_folder(root, edits=None):
    """The case reports where the flow leaves them, with edits given as {case: (old, new)}."""
    reports = root / "reports" / flow.STAGE
    logs = root / "logs" / flow.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    places = {
        "corner_timing.rpt": reports / "6_corner_timing.rpt",
        "route.json": logs / "5_2_route.json",
        "drc.lyrdb": reports / "6_drc.lyrdb",
        "constraints.sdc": reports / "6_final_constraints.sdc",
    }
    for name, place in places.items():
        shutil.copy(CASES / name, place)
    for name, (old, new) in (edits or {}).items():
        place = places[name]
        text = place.read_text()
        assert old in text
        place.write_text(text.replace(old, new, 1))
    return root


def test_figures_of_the_case(tmp_path):
    values = flow.figures(work_folder(tmp_path))
    assert values == {"slow_slack_ns": 0.375, "fast_slack_ns": -0.0625, "violations": 3, "derate_pct": 5.0}


def test_clear_arc_and_removal_paths_are_read(tmp_path):
    work_folder(tmp_path)
    timing = flow.corner_timing(tmp_path / "reports" / flow.STAGE / "6_corner_timing.rpt")
    assert timing["slow"]["clear_hold"] == 1.3
    assert timing["fast"]["removal"] == 60.25


def test_main_prints_the_four_figures(tmp_path, capsys):
    assert flow.main([str(work_folder(tmp_path))]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "slow_slack_ns = 0.3750",
        "fast_slack_ns = -0.0625",
        "violations = 3",
        "derate_pct = 5",
    ]


# REPORTS THAT MUST FAIL

@pytest.mark.parametrize("missing", ["reports/6_corner_timing.rpt", "logs/5_2_route.json",
                                     "reports/6_drc.lyrdb", "reports/6_final_constraints.sdc"])
def test_a_missing_report_fails(missing, tmp_path, capsys):
    work_folder(tmp_path)
    folder, name = missing.split("/")
    (tmp_path / folder / flow.STAGE / name).unlink()
    assert flow.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert name in captured.err


@pytest.mark.parametrize("old, new, message", [
    ("enabled 1", "enabled 0", "not timed"),
    ("strobe                                 -0.0625", "strobe                                 n/a",
     "unparsed line"),
    ("Group                                    Slack\n----------------------------------------------\n"
     "asynchronous                          412.5000",
     "[ERROR STA-0562] report_checks -scenes is not a known keyword or flag.", "not a slack table"),
    ("fast removal at the catch flip-flops", "fast removal at the catch registers", "no section"),
    ("             0.4000   slack (MET)", "No paths found.", "found no path"),
    ("preset and clear arcs\n", "preset and clear arcs\nstray line\n", "without its title"),
    ("\n=====", "Report metrics stage 6, finish...\n=====", "text outside"),
])
def test_a_spoilt_timing_report_fails(old, new, message, tmp_path):
    work_folder(tmp_path, {"corner_timing.rpt": (old, new)})
    with pytest.raises(FlowReportError, match=message):
        flow.figures(tmp_path)


def test_a_route_log_without_its_count_fails(tmp_path):
    work_folder(tmp_path, {"route.json": ('"detailedroute__route__drc_errors": 0,', "")})
    with pytest.raises(FlowReportError, match="detailedroute__route__drc_errors"):
        flow.figures(tmp_path)


def test_a_drc_report_of_another_cell_fails(tmp_path):
    work_folder(tmp_path, {"drc.lyrdb": ("<top-cell>auccfd_trim</top-cell>", "<top-cell>other</top-cell>")})
    with pytest.raises(FlowReportError, match="not a report database"):
        flow.figures(tmp_path)


def test_a_truncated_drc_report_fails(tmp_path):
    work_folder(tmp_path, {"drc.lyrdb": ("</report-database>", "")})
    with pytest.raises(FlowReportError):
        flow.figures(tmp_path)


# DERATE

@pytest.mark.parametrize("lines, percent", [
    (["set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500"], 5.0),
    (["set_timing_derate -early 0.9700", "set_timing_derate -late 1.0500"], 3.0),
    (["set_timing_derate -cell_delay -early 0.9500", "set_timing_derate -cell_delay -late 1.0500"], 0.0),
    (["set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500",
      "set_timing_derate -net_delay -data -late 1.0200"], 2.0),
    (["set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500",
      "set_timing_derate -cell_check -late 1.0000"], 5.0),
    ([], 0.0),
])
def test_derate_is_the_smallest_over_delays_and_paths(lines, percent, tmp_path):
    path = tmp_path / "constraints.sdc"
    path.write_text("current_design auccfd_trim\n" + "".join(line + "\n" for line in lines))
    assert flow.derate_pct(path) == percent


def test_an_unparsed_derate_fails(tmp_path):
    path = tmp_path / "constraints.sdc"
    path.write_text("set_timing_derate -early [expr 0.95]\n")
    with pytest.raises(FlowReportError, match="unparsed line"):
        flow.derate_pct(path)


# BENCH SCRIPT

@pytest.mark.parametrize("flow_home", [None, "noflow"])
def test_the_bench_fails_without_the_flow(flow_home, tmp_path):
    env = {name: value for name, value in os.environ.items() if name != "FLOW_HOME"}
    env["SIGNOFF_DIR"] = str(tmp_path)
    if flow_home:
        env["FLOW_HOME"] = str(tmp_path / flow_home)
    result = subprocess.run([str(ROOT / "flow" / "run.sh")], env=env, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode != 0
    assert result.stdout == ""
