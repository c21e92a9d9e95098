"""Slack, violations and derate of the trim logic's OpenROAD flow, read from the flow's reports."""

import json
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")
STAGE = Path("ihp-sg13g2") / "auccfd_trim" / "base"
RULE = "=" * 74
UNDERLINE = "-" * 74
NUMBER = r"-?\d+(?:\.\d+)?"
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
DERATE_KINDS = [(delay, timing, path) for delay in ("cell_delay", "net_delay")
                for timing in ("early", "late") for path in ("clock", "data")]
DERATE_OPTIONS = {"-cell_delay", "-net_delay", "-cell_check", "-early", "-late", "-clock", "-data",
                  "-rise", "-fall"}


class FlowReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error}") from error


# CORNER TIMING

def sections(text, path):
    """Section bodies by title, for sections headed as the flow's report_metrics heads them."""
    lines = text.splitlines()
    found = {}
    index = 0
    while index < len(lines):
        if lines[index].strip() != RULE:
            if lines[index].strip():
                raise FlowReportError(f"{path}:{index + 1}: text outside a section: {lines[index].strip()}")
            index += 1
            continue
        if index + 2 >= len(lines) or lines[index + 2].strip() != UNDERLINE:
            raise FlowReportError(f"{path}:{index + 1}: a section without its title")
        title = lines[index + 1].strip()
        if title in found:
            raise FlowReportError(f"{path}: section '{title}' twice")
        index += 3
        body = []
        while index < len(lines) and lines[index].strip() != RULE:
            if lines[index].strip():
                body.append(lines[index].strip())
            index += 1
        found[title] = body
    return found


def section(found, title, path):
    if title not in found:
        raise FlowReportError(f"{path}: no section '{title}'")
    return found[title]


def group_slacks(body, title, path):
    """Worst slack of each path group, from report_checks -format slack_only."""
    if len(body) < 3 or body[0].split() != ["Group", "Slack"] or set(body[1]) != {"-"}:
        raise FlowReportError(f"{path}: '{title}' is not a slack table: {' / '.join(body[:2])}")
    slacks = {}
    for line in body[2:]:
        match = re.fullmatch(rf"(\S.*?)\s+({NUMBER})", line)
        if not match:
            raise FlowReportError(f"{path}: unparsed line in '{title}': {line}")
        slacks[match.group(1)] = float(match.group(2))
    return slacks


def path_slack(body, title, path):
    """Slack of the one path that a full report_checks report holds."""
    if any(line.startswith("No paths found") for line in body):
        raise FlowReportError(f"{path}: '{title}' found no path")
    slacks = [re.fullmatch(rf"({NUMBER})\s+slack \((?:MET|VIOLATED)\)", line) for line in body]
    slacks = [float(match.group(1)) for match in slacks if match]
    if len(slacks) != 1:
        raise FlowReportError(f"{path}: '{title}' holds {len(slacks)} slack lines, not one")
    return slacks[0]


def corner_timing(path):
    """Worst setup and hold slack of each corner, and the paths through the catch clear arcs."""
    found = sections(read(path), path)
    arcs = section(found, "preset and clear arcs", path)
    if arcs != ["enabled 1"]:
        raise FlowReportError(f"{path}: preset and clear arcs are not timed: {' / '.join(arcs)}")
    timing = {}
    for corner in CORNERS:
        setup_title = f"{corner} report_checks -path_delay max -format slack_only"
        hold_title = f"{corner} report_checks -path_delay min -format slack_only"
        clear_title = f"{corner} hold through the catch clear arcs"
        removal_title = f"{corner} removal at the catch flip-flops"
        timing[corner] = {
            "setup": min(group_slacks(section(found, setup_title, path), setup_title, path).values()),
            "hold": min(group_slacks(section(found, hold_title, path), hold_title, path).values()),
            "clear_hold": path_slack(section(found, clear_title, path), clear_title, path),
            "removal": path_slack(section(found, removal_title, path), removal_title, path),
        }
    return timing


# VIOLATIONS

def route_violations(path):
    """DRC errors and antenna violations that the detailed router reports at its end."""
    try:
        metrics = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path}: {error}") from error
    count = 0
    for name in ROUTE_METRICS:
        value = metrics.get(name) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowReportError(f"{path}: no count '{name}'")
        count += value
    return count


def drc_violations(path, top):
    """Items of a KLayout report database, which must be that of the top cell."""
    try:
        root = ElementTree.fromstring(read(path))
    except ElementTree.ParseError as error:
        raise FlowReportError(f"{path}: {error}") from error
    if root.tag != "report-database" or root.findtext("top-cell") != top:
        raise FlowReportError(f"{path}: not a report database of {top}")
    items = root.find("items")
    if items is None:
        raise FlowReportError(f"{path}: no items")
    return len(items.findall("item"))


# DERATE

def derate_pct(path):
    """Smallest derate in percent over cell and net delays, early and late, clock and data paths."""
    factors = {kind: 1.0 for kind in DERATE_KINDS}
    for number, line in enumerate(read(path).splitlines(), start=1):
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        options = set(words[1:-1])
        if options - DERATE_OPTIONS or not re.fullmatch(NUMBER, words[-1]):
            raise FlowReportError(f"{path}:{number}: unparsed line: {line.strip()}")
        # a derate of one edge or of timing checks covers no whole delay
        if options & {"-rise", "-fall", "-cell_check"}:
            continue
        delays = [name for name in ("cell_delay", "net_delay") if f"-{name}" in options] \
            or ["cell_delay", "net_delay"]
        timings = [name for name in ("early", "late") if f"-{name}" in options] or ["early", "late"]
        paths = [name for name in ("clock", "data") if f"-{name}" in options] or ["clock", "data"]
        for kind in DERATE_KINDS:
            if kind[0] in delays and kind[1] in timings and kind[2] in paths:
                factors[kind] = float(words[-1])
    margins = [(factors[kind] - 1.0 if kind[1] == "late" else 1.0 - factors[kind]) * 100.0
               for kind in DERATE_KINDS]
    return round(min(margins), 3)


# FIGURES

def figures(work):
    reports = Path(work) / "reports" / STAGE
    logs = Path(work) / "logs" / STAGE
    timing = corner_timing(reports / "6_corner_timing.rpt")
    violations = (route_violations(logs / "5_2_route.json")
                  + drc_violations(reports / "6_drc.lyrdb", "auccfd_trim"))
    return {
        "slow_slack_ns": min(timing["slow"]["setup"], timing["slow"]["hold"]),
        "fast_slack_ns": min(timing["fast"]["setup"], timing["fast"]["hold"]),
        "violations": violations,
        "derate_pct": derate_pct(reports / "6_final_constraints.sdc"),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m auccfd_measure.flow WORK", file=sys.stderr)
        return 2
    try:
        values = figures(argv[0])
    except FlowReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"slow_slack_ns = {values['slow_slack_ns']:.4f}")
    print(f"fast_slack_ns = {values['fast_slack_ns']:.4f}")
    print(f"violations = {values['violations']}")
    print(f"derate_pct = {values['derate_pct']:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
