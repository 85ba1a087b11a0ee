import pytest

from tokdrive import robustness

FINISHED = "duty_slope = 9.27e-01\ncarrier_khz = 2.0e+02\n"
STOPPED = "doAnalyses: TRAN:  Timestep too small; time = 3.31e-04, timestep = 1.25e-21: trouble with node vddp\n"


def test_finished_run():
    assert robustness.outcome(FINISHED, "transfer") == ("finished", None)


def test_stopped_run_names_its_time():
    state, reason = robustness.outcome(FINISHED + STOPPED, "transfer")
    assert state == "stopped" and reason == "at 331.0 us"


def test_run_without_its_last_figure_is_not_finished():
    assert robustness.outcome("duty_slope = 9.27e-01\n", "transfer")[0] == "stopped"
    assert robustness.outcome("", "startup")[0] == "stopped"


def test_report_counts_both_ways():
    rows = [("transfer", "typical", "finished", ""), ("startup", "fast_hot", "stopped", "at 12.0 us")]
    text, complete = robustness.report(rows)
    assert "1 of 2 runs finished." in text and not complete
    assert robustness.report(rows[::-1])[1] is False
    assert robustness.report(rows[:1])[1] is True


def test_missing_runs_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        robustness.table(tmp_path)
