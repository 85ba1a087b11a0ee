from pathlib import Path

import pytest

from tokdrive import logic
from tokdrive.logic import LogError, bench_failures, reset_unknowns

CASES = Path(__file__).parent / "cases" / "logic"


def read(name):
    return (CASES / name).read_text()


def test_clean_bench_reads_zero():
    assert bench_failures(read("bench_clean.txt")) == 0


def test_failing_bench_reads_its_count():
    assert bench_failures(read("bench_failing.txt")) == 24075


def test_clean_reset_test_reads_zero():
    assert reset_unknowns(read("reset_clean.txt")) == 0


def test_reset_test_counts_unknown_bits():
    assert reset_unknowns(read("reset_unknown.txt")) == 13


@pytest.mark.parametrize("name, parse", [("bench_clean.txt", bench_failures), ("reset_clean.txt", reset_unknowns)])
def test_output_cut_before_its_end_fails(name, parse):
    text = read(name)
    with pytest.raises(LogError):
        parse(text[:text.index("end")])
    with pytest.raises(LogError):
        parse("")


@pytest.mark.parametrize("name, parse", [("bench_clean.txt", bench_failures), ("reset_clean.txt", reset_unknowns)])
def test_garbled_or_doubled_lines_fail(name, parse):
    text = read(name)
    figure = text.splitlines()[1]
    for broken in [text.replace(figure, figure.replace("= 0", "= zero")),
                   text.replace(figure, f"{figure}\n{figure}"),
                   text.replace(figure, f"{figure}\nVCD warning: unexpected line"),
                   text.replace(figure, ""),
                   text + "trailing output\n"]:
        with pytest.raises(LogError):
            parse(broken)


def test_bench_must_run_its_cycles():
    text = read("bench_clean.txt").replace("cycles = 20000", "cycles = 19999")
    with pytest.raises(LogError):
        bench_failures(text)
    assert bench_failures(text, cycles=19999) == 0


def test_failure_count_must_match_its_lines():
    text = read("bench_failing.txt")
    with pytest.raises(LogError):
        bench_failures(text.replace("failures = 24075", "failures = 0"))
    first = text.splitlines()[0]
    with pytest.raises(LogError):
        bench_failures(text.replace(first + "\n", ""))


def test_unknown_bits_need_their_lines():
    with pytest.raises(LogError):
        reset_unknowns(read("reset_unknown.txt").replace("reset_unknowns = 13", "reset_unknowns = 0"))
    with pytest.raises(LogError):
        reset_unknowns(read("reset_clean.txt").replace("reset_unknowns = 0", "reset_unknowns = 2"))


def test_reset_test_must_make_its_checks():
    with pytest.raises(LogError):
        reset_unknowns(read("reset_clean.txt").replace("checks = 11", "checks = 10"))


def test_missing_simulator_exits_nonzero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() == 1
    captured = capsys.readouterr()
    assert "failures" not in captured.out and "iverilog is not on PATH" in captured.err


@pytest.mark.parametrize("vvp", ["echo 'logic bench: cycles = 20000'; exit 0", "echo 'failures = 0'; exit 1"])
def test_simulation_that_stops_early_exits_nonzero(tmp_path, monkeypatch, capsys, vvp):
    tools = tmp_path / "tools"
    tools.mkdir()
    for name, body in [("iverilog", "exit 0"), ("vvp", vvp)]:
        script = tools / name
        script.write_text(f"#!/bin/sh\n{body}\n")
        script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() == 1
    assert "= 0" not in capsys.readouterr().out
