import shutil
from pathlib import Path

import pytest

from tokdrive import flow
from tokdrive.flow import ReportError, drc_violations, route_violations, timing

CASES = Path(__file__).parent / "cases" / "flow"


def read(name):
    return (CASES / name).read_text()


def swap(text, first, second):
    return text.replace(first, "@@").replace(second, first).replace("@@", second)


def test_timing_known_answer():
    assert timing(read("sta.txt")) == (78.0344, 0.1889, 0)


def test_worst_corner_in_either_order():
    text = read("sta.txt")
    swapped = swap(text, "hold slow 0.4517", "hold fast 0.1889")
    swapped = swap(swapped, "setup slow 78.0344", "setup fast 78.6043")
    assert timing(swapped) == (78.0344, 0.1889, 0)
    negative = text.replace("setup fast 78.6043", "setup fast -0.0500").replace("hold slow 0.4517", "hold slow -0.2000")
    assert timing(negative)[:2] == (-0.05, -0.2)
    negative = text.replace("setup slow 78.0344", "setup slow -0.0500").replace("hold fast 0.1889", "hold fast -0.2000")
    assert timing(negative)[:2] == (-0.05, -0.2)


def test_antenna_count_is_read():
    assert timing(read("sta.txt").replace("antennas 0", "antennas 3"))[2] == 3


@pytest.mark.parametrize("old, new", [
    ("flow figure hold fast 0.1889\n", ""),
    ("flow figure antennas 0\n", ""),
    ("hold fast 0.1889", "hold fast nan"),
    ("setup slow 78.0344", "setup slow 78.0344 ns"),
    ("hold slow 0.4517", "hold slow 0.4517\nflow figure hold slow 0.4517"),
    ("routed 1", "routed 0"),
    ("endpoints 61", "endpoints 0"),
    ("setup fast 78.6043", "setup fast 1000000000000000019884624838656.0000"),
    ("flow figure antennas 0", "Warning: no parasitics for net tdo\nflow figure antennas 0"),
    ("flow figure antennas 0", "[ERROR STA-0001] cannot read\nflow figure antennas 0"),
])
def test_broken_timing_logs_fail(old, new):
    text = read("sta.txt")
    assert old in text
    with pytest.raises(ReportError):
        timing(text.replace(old, new))


def test_empty_timing_log_fails():
    with pytest.raises(ReportError):
        timing("")


def test_router_clean_and_with_violations():
    log = read("route.txt")
    assert route_violations("", log) == 0
    report = read("route_drc_one.rpt")
    assert route_violations(report, log.replace("Number of violations = 0.", "Number of violations = 1.")) == 1
    assert route_violations(report * 2, log.replace("Number of violations = 0.", "Number of violations = 2.")) == 2


def test_router_report_and_log_must_agree():
    with pytest.raises(ReportError):
        route_violations(read("route_drc_one.rpt"), read("route.txt"))
    with pytest.raises(ReportError):
        route_violations("", read("route.txt").replace("Number of violations = 0.", "Number of violations = 1."))


def test_router_must_have_completed():
    with pytest.raises(ReportError):
        route_violations("", read("route.txt").replace("Complete detail routing.", ""))
    with pytest.raises(ReportError):
        route_violations("", "")
    with pytest.raises(ReportError):
        route_violations("garbled\n", read("route.txt"))


FAILED_LOG = read("drc.txt").replace("Check Passed: No DRC violations detected", "Check Failed: Violations were detected")


def test_drc_counts_items_by_multiplicity():
    assert drc_violations(read("drc.lyrdb"), FAILED_LOG) == 3


def test_clean_drc_report_reads_zero():
    text = read("drc.lyrdb")
    clean = text[:text.index(" <items>")] + " <items>\n </items>\n</report-database>\n"
    assert drc_violations(clean, read("drc.txt")) == 0
    with pytest.raises(ReportError):
        drc_violations(clean, FAILED_LOG)
    with pytest.raises(ReportError):
        drc_violations(text, read("drc.txt"))


@pytest.mark.parametrize("old, new", [
    ("</report-database>", ""),
    ("report-database>", "other-database>"),
    (" <items>", " <list>"),
    ("<category>'M2.b'</category>", ""),
    ("<multiplicity>2</multiplicity>", "<multiplicity>two</multiplicity>"),
])
def test_broken_drc_reports_fail(old, new):
    with pytest.raises(ReportError):
        drc_violations(read("drc.lyrdb").replace(old, new), FAILED_LOG)


def test_drc_report_without_rules_fails():
    text = read("drc.lyrdb")
    empty = text[:text.index(" <categories>")] + " <categories>\n </categories>\n" + text[text.index(" <cells>"):]
    with pytest.raises(ReportError):
        drc_violations(empty, FAILED_LOG)


@pytest.mark.parametrize("cut", ["Completed running Antenna checks.", "Completed running Sg13g2_maximal checks.",
                                 "KLayout DRC Check Failed"])
def test_unfinished_drc_log_fails(cut):
    with pytest.raises(ReportError):
        drc_violations(read("drc.lyrdb"), FAILED_LOG.replace(cut, ""))


def test_empty_drc_report_fails():
    with pytest.raises(ReportError):
        drc_violations("", FAILED_LOG)


def test_main_prints_figures(tmp_path, capsys):
    for name, target in [("sta.txt", "sta.log"), ("route.txt", flow.LOGS / "5_2_route.log"),
                         ("drc.lyrdb", flow.DRC_REPORT)]:
        (tmp_path / target).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / name, tmp_path / target)
    (tmp_path / flow.REPORTS).mkdir(parents=True)
    (tmp_path / flow.REPORTS / "5_route_drc.rpt").write_text("")
    (tmp_path / "drc.log").write_text(FAILED_LOG)
    sta = tmp_path / "sta.log"
    sta.write_text(sta.read_text().replace("antennas 0", "antennas 1"))
    assert flow.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out.split("\n")[:3] == [
        "setup_slack_ns = 78.0344", "hold_slack_ns = 0.1889", "route_violations = 4"]


def test_main_with_a_missing_report_prints_nothing(tmp_path, capsys):
    shutil.copy(CASES / "sta.txt", tmp_path / "sta.log")
    assert flow.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
