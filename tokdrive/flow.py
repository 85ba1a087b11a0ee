"""Figures of the trim register's OpenROAD run: prints setup_slack_ns, hold_slack_ns and
route_violations."""

import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")
REPORTS = Path("reports") / "ihp-sg13g2" / "trim_reg" / "base"
LOGS = Path("logs") / "ihp-sg13g2" / "trim_reg" / "base"

DRC_REPORT = Path("drc") / "6_final_trim_reg_full.lyrdb"
PASSED = "KLayout DRC Check Passed"
FAILED = "KLayout DRC Check Failed"
DRC_PARTS = ["Completed running Antenna checks.", "Completed running Sg13g2_maximal checks."]

UNCONSTRAINED = 1e6  # ns; OpenSTA reports a slack of about 1e30 where nothing is timed

FIGURE = re.compile(r"flow figure (\w+)(?: (\w+))? (-?\d+(?:\.\d+)?)")
PROBLEM = re.compile(r"^(Error|Warning)\b|\[(ERROR|WARNING|CRITICAL)\b")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class ReportError(ValueError):
    """A report of the flow is missing, garbled or incomplete."""


def timing(text):
    """(worst setup slack, worst hold slack, antenna violations) from the sign-off timing log, in ns.
    The log must hold each figure exactly once, a routed design with timed endpoints, and no
    warning or error."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if PROBLEM.search(line):
            raise ReportError(f"timing log line {number}: '{line.strip()}'")
        if not line.startswith("flow figure"):
            continue
        match = FIGURE.fullmatch(line.strip())
        if not match:
            raise ReportError(f"timing log line {number}: garbled figure '{line.strip()}'")
        key = (match[1], match[2])
        if key in figures:
            raise ReportError(f"timing log line {number}: {' '.join(filter(None, key))} printed twice")
        figures[key] = float(match[3])
    wanted = [("routed", None), ("endpoints", None), ("antennas", None)]
    wanted += [(check, corner) for check in ("setup", "hold") for corner in CORNERS]
    missing = [" ".join(filter(None, key)) for key in wanted if key not in figures]
    if missing:
        raise ReportError(f"timing log lacks {', '.join(missing)}")
    if figures[("routed", None)] != 1:
        raise ReportError("the design is not routed")
    if figures[("endpoints", None)] < 1:
        raise ReportError("no timed endpoint")
    for check in ("setup", "hold"):
        for corner in CORNERS:
            if abs(figures[(check, corner)]) >= UNCONSTRAINED:
                raise ReportError(f"no constrained {check} path at {corner}")
    setup = min(figures[("setup", corner)] for corner in CORNERS)
    hold = min(figures[("hold", corner)] for corner in CORNERS)
    return setup, hold, int(figures[("antennas", None)])


def route_violations(report, log):
    """Violations left by the detailed router: its report's entries, which must agree with the last
    count in its log. The log must show that routing completed."""
    entries = sum(1 for line in report.splitlines() if line.startswith("violation type:"))
    if report.strip() and not entries:
        raise ReportError("the router's report holds no violation entry it can read")
    counts = VIOLATIONS.findall(log)
    if not counts or "Complete detail routing." not in log:
        raise ReportError("the router's log does not show a completed detailed route")
    if int(counts[-1]) != entries:
        raise ReportError(f"the router's log counts {counts[-1]} violations, its report {entries}")
    return entries


def drc_violations(text, log):
    """Items of the report database of the kit's KLayout deck, each counted as often as its
    multiplicity. The runner's log must end in its verdict, and the verdict must agree."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"DRC report: {error}") from error
    categories, items = root.find("categories"), root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise ReportError("DRC report: not a KLayout report database")
    if not categories.findall("category"):
        raise ReportError("DRC report: no rule was run")
    count = 0
    for item in items.findall("item"):
        multiplicity = item.findtext("multiplicity", "1")
        if item.findtext("category") is None or not multiplicity.isdigit():
            raise ReportError("DRC report: an item without a category or a count")
        count += int(multiplicity)
    for part in DRC_PARTS:
        if part not in log:
            raise ReportError(f"the DRC log lacks '{part}'")
    passed, failed = PASSED in log, FAILED in log
    if passed == failed:
        raise ReportError("the DRC log holds no verdict")
    if passed != (count == 0):
        raise ReportError(f"the DRC log's verdict disagrees with its {count} items")
    return count


def read(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m tokdrive.flow WORK", file=sys.stderr)
        return 2
    work = Path(argv[0])
    try:
        setup, hold, antennas = timing(read(work / "sta.log"))
        routing = route_violations(read(work / REPORTS / "5_route_drc.rpt"), read(work / LOGS / "5_2_route.log"))
        drc = drc_violations(read(work / DRC_REPORT), read(work / "drc.log"))
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"flow: router {routing}, antennas {antennas}, kit DRC {drc}", file=sys.stderr)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {routing + antennas + drc}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
