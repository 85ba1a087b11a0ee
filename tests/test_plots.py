import numpy as np
import pytest

from tokdrive import plots


def test_samples_takes_only_the_rows_mismatch_samples():
    values = [
        {"row": "offset_trimmed", "where": "typical sample 2", "value": "-1.5"},
        {"row": "offset_trimmed", "where": "typical sample 10", "value": "0.7"},
        {"row": "offset_trimmed", "where": "slow_cold", "value": "6.6"},
        {"row": "carrier_trimmed", "where": "typical sample 2", "value": "199.0"},
    ]
    assert plots.samples(values, "offset_trimmed") == {2: -1.5, 10: 0.7}
    with pytest.raises(ValueError):
        plots.samples(values, "offset_untrimmed")


def triangle_file(tmp_path, phase):
    """A 2 to 10 uA triangle of 5 us, shifted by phase."""
    time = np.arange(0, 60e-6, 10e-9)
    share = ((time + phase) / 5e-6) % 1
    current = 2e-6 + 8e-6 * np.where(share < 0.5, 2 * share, 2 - 2 * share)
    path = tmp_path / "ramp.txt"
    np.savetxt(path, np.column_stack([time, current]))
    return path


def test_triangle_starts_at_the_first_rising_crossing_of_its_middle(tmp_path):
    for phase in (0.0, 1e-6, 3.5e-6):
        time, current = plots.triangle(triangle_file(tmp_path, phase))
        assert time[0] == pytest.approx(0, abs=20e-9)
        assert current[0] == pytest.approx(6e-6, abs=0.05e-6)
        assert current[5] > current[0]  # a falling crossing would go down
        assert time[-1] == pytest.approx(plots.TRIANGLE_SPAN, abs=20e-9)
        # 10 uA is reached a quarter period after the start
        assert time[np.argmax(current[: len(current) // 3])] == pytest.approx(1.25e-6, abs=20e-9)


def test_a_flat_or_garbled_ramp_file_fails(tmp_path):
    flat = tmp_path / "flat.txt"
    np.savetxt(flat, np.column_stack([np.arange(0, 60e-6, 1e-8), np.full(6000, 5e-6)]))
    with pytest.raises(ValueError):
        plots.triangle(flat)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1 2 3\nnot numbers\n")
    with pytest.raises(ValueError):
        plots.triangle(garbled)
    one = tmp_path / "one.txt"
    one.write_text("0.0\n1e-6\n")
    with pytest.raises(ValueError):
        plots.triangle(one)
