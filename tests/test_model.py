import math
from pathlib import Path

import numpy as np
import pytest

from tokdrive import blocks, model

CASES = Path(__file__).parent / "cases" / "model"
ROOT = Path(__file__).parent.parent
GROUPS = [("resistors", r"xinblock\.xcore\.xr[pn]\b"), ("comparator", r"xpwm\."), ("input", r"xinblock\.")]


def filter_gain(frequency, world):
    """Receiver voltage over bridge voltage of the bench filter, written out independently."""
    s = 2j * math.pi * frequency
    receiver = world.receiver_ohm / (1 + s * world.receiver_ohm * world.receiver_farad)
    series = 2 * (world.coil_ohm + s * world.coil_henry)
    return abs(receiver / (receiver + series))


# MODEL: KNOWN ANSWERS

def test_straight_ramp_has_no_distortion():
    driver = model.ideal()
    _, amplitudes, _ = model.tone(driver, 0.4, cycles=2)
    assert model.thd_pct(amplitudes) < 0.01
    power = amplitudes[0] ** 2 / 2 / driver.world.receiver_ohm
    assert power == pytest.approx(0.4e-3, rel=1e-3)


@pytest.mark.parametrize("bend", [0.03, -0.015])
def test_quadratic_bend_gives_the_closed_form_hd2(bend):
    # With both ramps bent by c u (1 - u) toward the high turning point, the duty is
    # 1 - x + c x (1 - x) at the input's share x of the span, so the bridge's HD2 is |c| m / 4
    # at modulation index m; the filter then weighs 2 kHz against 1 kHz.
    driver = model.ideal(bend=bend)
    _, amplitudes, _ = model.tone(driver, 0.4, cycles=2)
    world = driver.world
    index = amplitudes[0] / filter_gain(1e3, world) / world.vdd
    expected = abs(bend) * index / 4 * filter_gain(2e3, world) / filter_gain(1e3, world)
    assert amplitudes[1] / amplitudes[0] == pytest.approx(expected, rel=0.05)


def test_duty_slope_is_gain_over_span():
    driver = model.ideal(gain=-8e-6)
    assert model.duty_slope(driver) == pytest.approx(1.0, rel=1e-3)
    driver = model.ideal(gain=-4e-6)
    assert model.duty_slope(driver) == pytest.approx(0.5, rel=1e-3)


def test_gain_sign_sets_slope_sign():
    # iaudio falls as the input rises, so outp's duty rises; a rising iaudio turns the slope over
    assert model.duty(model.ideal(gain=-8e-6), 0.2) > model.duty(model.ideal(gain=-8e-6), -0.2)
    assert model.duty_slope(model.ideal(gain=8e-6)) == pytest.approx(-1.0, rel=1e-3)


@pytest.mark.parametrize("up, down, expected", [(50e-9, 0.0, 0.49), (0.0, 50e-9, 0.51), (30e-9, 10e-9, 0.496)])
def test_delay_asymmetry_gives_duty_offset(up, down, expected):
    # pwm rises a delay after the rising crossing and falls a delay after the falling one, so the
    # high time over a 5 us period changes by (down - up)
    driver = model.ideal()
    driver.comparator = model.Comparator(levels=[6e-6], up=[up], down=[down])
    assert model.duty(driver, 0.0) == pytest.approx(expected, abs=2e-4)


def test_dead_time_follows_the_filter_current():
    # At a DC input of +0.25 V the filter current flows out of outp at every edge once the filter's
    # ring has died away, so outp's rising edge waits for the end of the dead time and its falling
    # edge comes at the start: the duty falls by the dead time. At -0.25 V it rises by as much.
    driver = model.ideal()
    dead = 20e-9
    driver.bridge = model.Bridge(ron=0.0, rise_start=[0.0, 0.0], rise_end=[dead, dead],
                                 fall_start=[0.0, 0.0], fall_end=[dead, dead])
    for volts, sign in ((0.25, -1), (-0.25, 1)):
        plain = model.duty(model.ideal(), volts, settle=100)
        assert model.duty(driver, volts, settle=100) == pytest.approx(plain + sign * dead / 5e-6, abs=1e-4)


def test_comparator_delay_follows_level_and_direction():
    comparator = model.Comparator(levels=[2e-6, 6e-6, 10e-6], up=[12e-9, 14e-9, 18e-9], down=[19e-9, 15e-9, 11e-9])
    assert comparator.delay(2e-6, True) == pytest.approx(12e-9)
    assert comparator.delay(10e-6, True) == pytest.approx(18e-9)
    assert comparator.delay(2e-6, False) == pytest.approx(19e-9)
    assert comparator.delay(10e-6, False) == pytest.approx(11e-9)


def test_noise_is_seeded():
    driver = model.ideal()
    driver.noise = model.Noise(carrier=20e-9, pwm=30e-9, seed=3)
    first = model.receiver_wave(driver, 0.3, 1)
    second = model.receiver_wave(driver, 0.3, 1)
    assert np.array_equal(first, second)
    assert not np.array_equal(first, model.receiver_wave(model.ideal(), 0.3, 1))


# BLOCK READINGS

def synthetic_triangle(ramp, periods=5, step=2e-9):
    time = np.arange(0, periods * ramp.period, step)
    phase = np.mod(time, ramp.period)
    rising = phase < ramp.rise
    u = np.where(rising, phase / ramp.rise, (phase - ramp.rise) / ramp.fall)
    current = np.array([ramp.level(share, up) for share, up in zip(u, rising)])
    return time, current


@pytest.mark.parametrize("shift", [0.0, 2.6e-6])
def test_ramp_shape_recovers_a_known_triangle(shift):
    known = model.Ramp(low=2e-6, high=10e-6, rise=2.4e-6, fall=2.6e-6, bend_rise=0.04, twist_rise=-0.02,
                       bend_fall=-0.03, twist_fall=0.01)
    time, current = synthetic_triangle(known)
    keep = time >= shift  # starting on a falling ramp as well as on a rising one
    found = blocks.ramp_shape(time[keep], current[keep])
    assert found.low == pytest.approx(known.low, rel=1e-3)
    assert found.high == pytest.approx(known.high, rel=1e-3)
    assert found.rise == pytest.approx(known.rise, rel=2e-3)
    assert found.fall == pytest.approx(known.fall, rel=2e-3)
    for name in ("bend_rise", "twist_rise", "bend_fall", "twist_fall"):
        assert getattr(found, name) == pytest.approx(getattr(known, name), abs=2e-3)


def test_ramp_shape_refuses_a_short_run():
    known = model.Ramp(low=2e-6, high=10e-6, rise=2.5e-6, fall=2.5e-6)
    time, current = synthetic_triangle(known, periods=2)
    with pytest.raises(ValueError):
        blocks.ramp_shape(time, current)


def test_input_fit_known_polynomial():
    volts = np.linspace(-0.5, 0.5, 21)
    current = 6e-6 - 8e-6 * volts + 0.4e-6 * volts ** 2
    coefficients, nonlinearity = blocks.input_fit(volts, current)
    assert coefficients[0] == pytest.approx(6e-6, rel=1e-6)
    assert coefficients[1] == pytest.approx(-8e-6, rel=1e-6)
    assert coefficients[2] == pytest.approx(0.4e-6, rel=1e-6)
    # the parabola leaves a line by 0.4u (0.25 - 1/12 - ...) at the ends; its worst is at the ends
    line = np.polynomial.polynomial.polyfit(volts, current, 1)
    worst = np.max(np.abs(current - np.polynomial.polynomial.polyval(volts, line)))
    assert nonlinearity == pytest.approx(worst / (8e-6 * 1.0), rel=1e-6)


def test_noise_groups_add_parts_in_quadrature():
    groups = blocks.noise_groups((CASES / "noise2.txt").read_text(), GROUPS)
    assert groups["resistors"] == pytest.approx(5e-6, rel=1e-6)
    assert groups["comparator"] == pytest.approx(5e-3, rel=1e-6)
    assert groups["input"] == pytest.approx(1.2e-3, rel=1e-6)


def test_noise_groups_refuse_an_empty_listing():
    with pytest.raises(ValueError):
        blocks.noise_groups("onoise_total = 1e-3\n", GROUPS)


def test_missing_or_garbled_readings_fail():
    with pytest.raises(ValueError):
        blocks.reading({"d_up_2_ns": 12.0}, "d_up_6_ns")
    with pytest.raises(ValueError):
        blocks.reading({"d_up_6_ns": float("nan")}, "d_up_6_ns")
    assert blocks.reading({"d_up_6_ns": 14.0}, "d_up_6_ns") == 14.0


def test_missing_or_garbled_waveforms_fail(tmp_path):
    with pytest.raises(ValueError):
        blocks.table(tmp_path / "ramp.txt", 1)
    with pytest.raises(ValueError):
        blocks.table(CASES / "garbled_ramp.txt", 1)
    with pytest.raises(ValueError):
        blocks.table(CASES / "one_column.txt", 2)
    time, (current,) = blocks.table(CASES / "one_column.txt", 1)
    assert current[-1] == pytest.approx(1.2e-6)


def test_world_values_come_from_the_bench():
    world = blocks.world(ROOT, 1.2)
    assert (world.cell_ohm, world.cell_farad) == pytest.approx((5.0, 10e-6))
    assert (world.coil_henry, world.coil_ohm) == pytest.approx((1e-3, 31.4))
    assert (world.receiver_farad, world.receiver_ohm) == pytest.approx((100e-9, 700.0))


def test_world_without_its_receiver_fails(tmp_path):
    (tmp_path / "bench").mkdir()
    text = (ROOT / "bench/world.sp").read_text()
    (tmp_path / "bench/world.sp").write_text("\n".join(line for line in text.split("\n") if not line.startswith("crx")))
    with pytest.raises(ValueError):
        blocks.world(tmp_path, 1.2)


@pytest.mark.parametrize("side_a, side_b", [(5e-9, 7e-9), (7e-9, 5e-9)])
def test_dead_time_takes_the_longest(side_a, side_b):
    bridge = model.Bridge(ron=5.0, rise_start=[1e-9, 1e-9], rise_end=[1e-9 + side_a, 1e-9 + side_b],
                          fall_start=[1e-9, 1e-9], fall_end=[4e-9, 4e-9])
    assert blocks.dead_time(bridge) == pytest.approx(7e-9)
    bridge.fall_end = [1e-9 + 9e-9, 4e-9]
    assert blocks.dead_time(bridge) == pytest.approx(9e-9)


def test_spice_numbers():
    assert blocks.spice_number("10u") == pytest.approx(10e-6)
    assert blocks.spice_number("100meg") == pytest.approx(1e8)
    assert blocks.spice_number("1m") == pytest.approx(1e-3)
    with pytest.raises(ValueError):
        blocks.spice_number("ten")


def test_corner_supply_from_the_limits():
    assert model.corner_vdd(ROOT, "typical") == 1.2
    assert model.corner_vdd(ROOT, "slow_cold") == 1.1
    with pytest.raises(ValueError):
        model.corner_vdd(ROOT, "nokit_corner")
