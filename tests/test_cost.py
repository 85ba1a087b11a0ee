import os

import pytest

from tokdrive import cost


def run(root, bench, name, start, end, log="run.log", text="duty_slope = 0.9\n"):
    folder = root / "spec" / bench / name
    folder.mkdir(parents=True)
    command = folder / f"{log}.cmd"
    command.write_text("ngspice -b run.sp\n")
    os.utime(command, (start, start))
    if end is not None:
        (folder / log).write_text(text)
        os.utime(folder / log, (end, end))


def test_known_wall_and_rate(tmp_path):
    run(tmp_path, "transfer", "typical", 1000, 1300, text="simulated_us = 150\n")
    run(tmp_path, "transfer", "fast_hot", 1000, 1600, text="simulated_us = 150\n")
    post = tmp_path / "spec" / "transfer" / "fast_hot" / "post.log.cmd"
    post.write_text("python3 -m tokdrive.startup\n")
    rows = cost.table(tmp_path)
    assert sorted(wall for _, _, wall, _ in rows) == [300, 600]
    text = cost.summary(rows)
    # 900 s over 300 us is 3000 s a simulated ms; the longest run is 600 s in either order
    assert "| transfer | 2 | 450 | 600 | 150 | 3000 |" in text


def test_longest_in_both_orders(tmp_path):
    rows = [("idle", "a", 50.0, None), ("idle", "b", 80.0, None)]
    assert "| idle | 2 | 65 | 80 | - | - |" in cost.summary(rows)
    assert "| idle | 2 | 65 | 80 | - | - |" in cost.summary(rows[::-1])


def test_command_bench_log(tmp_path):
    run(tmp_path, "trim", "typical_s1", 0, 900, log="command.log", text="simulated_us = 180\noffset_mv = 1\n")
    assert cost.table(tmp_path) == [("trim", "typical_s1", 900, 180)]


def test_missing_log_fails(tmp_path):
    run(tmp_path, "power", "typical", 0, None)
    with pytest.raises(cost.CostError):
        cost.table(tmp_path)


def test_log_older_than_command_fails(tmp_path):
    run(tmp_path, "power", "typical", 500, 100)
    with pytest.raises(cost.CostError):
        cost.table(tmp_path)


def test_no_runs_fail(tmp_path):
    with pytest.raises(cost.CostError):
        cost.table(tmp_path)
