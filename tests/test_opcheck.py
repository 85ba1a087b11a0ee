from pathlib import Path

import pytest

from tokdrive import opcheck
from tokdrive.opcheck import FALLBACKS, POINTS, LogError, check, points

CASES = Path(__file__).parent / "cases" / "opcheck"


def read(name):
    return (CASES / name).read_text()


def stepped_codes(text):
    return [(fcode, ocode) for fcode, ocode, notes in points(text) if notes]


def test_clean_log_counts_every_point_and_none_stepped():
    assert check(read("clean.txt")) == (0, 16)


@pytest.mark.parametrize("name, codes", [
    ("dynamic_gmin.txt", [POINTS[3]]),
    ("true_gmin.txt", [POINTS[14]]),
    ("source.txt", [POINTS[15]]),
    ("transient.txt", [POINTS[0], POINTS[9]]),
    ("failed.txt", [POINTS[4]]),
])
def test_notes_belong_to_the_marker_that_follows_them(name, codes):
    assert stepped_codes(read(name)) == codes
    assert check(read(name)) == (len(codes), 16)


def test_known_failures_are_in_the_point_list():
    assert (12, 34) in POINTS and (24, 40) in POINTS
    assert len(set(POINTS)) == len(POINTS) == 16


@pytest.mark.parametrize("note", FALLBACKS)
def test_each_note_alone_marks_its_point(note):
    text = read("clean.txt").replace("disabled op point fcode 15 ocode 0", f"{note}\ndisabled op point fcode 15 ocode 0")
    assert stepped_codes(text) == [(15, 0)]


@pytest.mark.parametrize("name", ["garbled.txt", "truncated.txt"])
def test_broken_logs_fail(name):
    with pytest.raises(LogError):
        check(read(name))


def test_missing_point_fails():
    text = read("clean.txt").replace("disabled op point fcode 16 ocode 48\n", "")
    with pytest.raises(LogError):
        check(text)


def test_points_out_of_order_fail():
    text = read("clean.txt")
    text = text.replace("fcode 12 ocode 34", "fcode @@").replace("fcode 24 ocode 40", "fcode 12 ocode 34")
    with pytest.raises(LogError):
        check(text.replace("fcode @@", "fcode 24 ocode 40"))


def test_unknown_wording_of_a_fallback_fails():
    text = read("clean.txt").replace("disabled op point fcode 0 ocode 0", "Note: Starting gmin stepping\ndisabled op point fcode 0 ocode 0")
    with pytest.raises(LogError):
        check(text)


def test_main_prints_both_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(read("transient.txt"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert opcheck.main() == 0
    assert capsys.readouterr().out == "disabled_op_stepped = 2\ndisabled_op_points = 16\n"


@pytest.mark.parametrize("name", [None, "garbled.txt", "truncated.txt"])
def test_main_fails_without_a_figure(tmp_path, monkeypatch, capsys, name):
    if name:
        (tmp_path / "run.log").write_text(read(name))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert opcheck.main() == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "opcheck:" in output.err
