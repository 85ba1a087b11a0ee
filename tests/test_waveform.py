import numpy as np
import pytest

from tokdrive.waveform import WaveformError, crossings, periods, read_table, settling, startup_time


def pwm(period, duty, count, start=0.0, step=1e-9, high=1.2):
    time = np.arange(start, start + period * count, step)
    phase = ((time - start) / period) % 1.0
    return time, np.where(phase < duty, high, 0.0)


def test_crossings_find_edges_and_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert crossings(time, value, 0.25, True) == pytest.approx([0.25, 2.25])
    assert crossings(time, value, 0.25, False) == pytest.approx([1.75])


def test_periods_read_length_and_duty():
    time, value = pwm(5e-6, 0.3, 6)
    cycles = periods(time, value, 0.6)
    assert len(cycles) == 5
    assert cycles[:, 1] == pytest.approx(5e-6, rel=1e-3)
    assert cycles[:, 2] == pytest.approx(0.3, abs=1e-3)


def test_duty_is_not_its_complement():
    time, value = pwm(5e-6, 0.25, 6)
    assert periods(time, value, 0.6)[:, 2] == pytest.approx(0.25, abs=1e-3)
    assert periods(time, 1.2 - value, 0.6)[:, 2] == pytest.approx(0.75, abs=1e-3)


def test_settling_picks_the_last_unsettled_period_in_either_order():
    good, slow = (5e-6, 0.5), (6e-6, 0.5)
    early = np.array([(0, *slow), (1, *good), (2, *good), (3, *good)])
    late = np.array([(0, *good), (1, *slow), (2, *good), (3, *good)])
    assert settling(early, good) == 1
    assert settling(late, good) == 2


def test_settling_duty_tolerance_is_relative():
    cycles = np.array([(0, 5e-6, 0.506), (1, 5e-6, 0.5), (2, 5e-6, 0.5)])
    assert settling(cycles, (5e-6, 0.5)) == 1
    assert settling(cycles, (5e-6, 0.5), duty_tolerance=0.02) == 0


def test_startup_time_known_answer():
    # 4 slow periods (8 us each) from the enable at 2 us, then settled 5 us periods
    start_time, start_value = pwm(8e-6, 0.5, 4, start=2e-6)
    time, value = pwm(5e-6, 0.5, 20, start=34e-6)
    time, value = np.concatenate([start_time, time]), np.concatenate([start_value, value])
    assert startup_time(time, value, 0.6, 2e-6, settled_from=100e-6) * 1e6 == pytest.approx(32.0, abs=0.01)


def test_startup_needs_settled_periods():
    time, value = pwm(5e-6, 0.5, 4)
    with pytest.raises(WaveformError):
        startup_time(time, value, 0.6, 0.0, settled_from=10e-6)


def test_read_table(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(outp)\n 0 0\n 1e-9 1.2\n")
    table = read_table(path, ["time", "v(outp)"])
    assert table["v(outp)"] == pytest.approx([0, 1.2])


@pytest.mark.parametrize("text", ["", " time v(outp)\n 0 0\n", " time v(outp)\n 0 0\n 1e-9 nan\n",
                                  " time v(outp)\n 0 0\n 1e-9 1.2 3\n", " time v(outp)\n 0 x\n 1 1\n",
                                  " time v(outp)\n 1 0\n 0 1\n", " time v(outn)\n 0 0\n 1 1\n"])
def test_read_table_refuses_garbled_input(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(WaveformError):
        read_table(path, ["time", "v(outp)"])


def test_read_table_refuses_missing_file(tmp_path):
    with pytest.raises(WaveformError):
        read_table(tmp_path / "absent.txt", ["time"])


def dead_time_glitch(time, value, at, high=1.2):
    """An output lifted to 0.75 V in the dead time, back to 0.54 V, then driven high, 1 ns each."""
    glitched = value.copy()
    for edge in at:
        index = int(np.searchsorted(time, edge))
        glitched[index - 3:index] = [0.75, 0.54, 0.54]
    return glitched


def test_hysteresis_counts_a_dead_time_glitch_once():
    time, value = pwm(5e-6, 0.5, 6)
    value = dead_time_glitch(time, value, [10e-6, 20e-6])
    assert len(crossings(time, value, 0.6, True)) == 8
    rises = crossings(time, value, 0.6, True, hysteresis=0.3)
    assert len(rises) == 6
    assert rises[1] == pytest.approx(10e-6, abs=2e-9)
    falls = crossings(time, value, 0.6, False, hysteresis=0.3)
    assert len(falls) == 6
    cycles = periods(time, value, 0.6, hysteresis=0.3)
    assert cycles[:, 1] == pytest.approx(5e-6, rel=1e-3)
    assert cycles[:, 2] == pytest.approx(0.5, abs=2e-3)


def test_hysteresis_keeps_falling_edges_of_a_falling_glitch():
    time, value = pwm(5e-6, 0.5, 4)
    value = 1.2 - dead_time_glitch(time, 1.2 - value, [7.5e-6])
    assert len(crossings(time, value, 0.6, False)) == 5
    assert len(crossings(time, value, 0.6, False, hysteresis=0.3)) == 4
