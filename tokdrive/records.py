"""Long records of the model from the parameters that one model run read at its corner."""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from .model import (TONE, Bridge, Comparator, Driver, Input, Noise, Ramp, World, duty, harmonics,
                    noise_uv, receiver_wave, thd_pct, tone)

POWERS_MW = [0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0]
LEVELS_V = [0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45]
DC_STEP = 0.025
DC_SPAN = 0.5
SPECTRUM_CYCLES = 32


def load(path):
    """The driver that a model run wrote (driver.json in its run folder)."""
    data = json.loads(Path(path).read_text())
    return Driver(ramp=Ramp(**data["ramp"]), input=Input(**data["input"]),
                  comparator=Comparator(**data["comparator"]), bridge=Bridge(**data["bridge"]),
                  world=World(**data["world"]), noise=Noise(**data["noise"]))


def power_sweep(driver):
    rows = []
    for milliwatts in POWERS_MW:
        amplitude, amplitudes, _ = tone(driver, milliwatts)
        rows.append((milliwatts, amplitude, thd_pct(amplitudes), 100 * amplitudes[1] / amplitudes[0],
                     100 * amplitudes[2] / amplitudes[0]))
    return rows


def level_sweep(driver, cycles=4):
    rows = []
    for volts in LEVELS_V:
        amplitudes = harmonics(receiver_wave(driver, volts, cycles), cycles)
        power = amplitudes[0] ** 2 / 2 / driver.world.receiver_ohm
        rows.append((volts, 1e3 * power, thd_pct(amplitudes)))
    return rows


def linearity(driver):
    """Duty against DC input, and each point's departure from the straight line through all."""
    volts = np.arange(-DC_SPAN, DC_SPAN + DC_STEP / 2, DC_STEP)
    duties = np.array([duty(driver, value) for value in volts])
    line = np.polyfit(volts, duties, 1)
    return volts, duties, duties - np.polyval(line, volts), line[0]


def spectrum(driver, cycles=SPECTRUM_CYCLES):
    amplitude, _, _ = tone(driver, 0.4)
    wave = receiver_wave(driver, amplitude, cycles)
    amplitudes = np.abs(np.fft.rfft(wave)) * 2 / len(wave)
    frequency = np.arange(len(amplitudes)) * TONE / cycles
    return amplitude, wave, frequency, amplitudes


def decibels(value, reference):
    return 20 * math.log10(max(value, 1e-30) / reference)


def report(source, driver, plots=None):
    print(f"# Model records from {source}\n")
    print("Model, estimate: noise is a seeded sequence sized from .noise at the corner.\n")

    print("## THD against receiver power, 1 kHz\n")
    print("| Receiver power (mW) | Input (mV, differential peak) | THD (%) | HD2 (%) | HD3 (%) |")
    print("|---|---|---|---|---|")
    powers = power_sweep(driver)
    for milliwatts, amplitude, thd, hd2, hd3 in powers:
        print(f"| {milliwatts:.2f} | {1e3 * amplitude:.1f} | {thd:.3f} | {hd2:.3f} | {hd3:.3f} |")

    print("\n## THD against input level, 1 kHz\n")
    print("| Input (mV, differential peak) | Receiver power (mW) | THD (%) |")
    print("|---|---|---|")
    levels = level_sweep(driver)
    for volts, milliwatts, thd in levels:
        print(f"| {1e3 * volts:.0f} | {milliwatts:.3f} | {thd:.3f} |")

    print("\n## Duty against DC input\n")
    volts, duties, departure, slope = linearity(driver)
    print(f"Straight-line slope {slope:.4f} /V; worst departure {100 * np.max(np.abs(departure)):.3f} % of the "
          f"period, at {volts[int(np.argmax(np.abs(departure)))]:+.3f} V.\n")
    print("| Input (V) | Duty | Departure (% of period) |")
    print("|---|---|---|")
    for value, share, error in zip(volts, duties, departure):
        print(f"| {value:+.3f} | {share:.4f} | {100 * error:+.3f} |")

    print(f"\n## Spectrum at 0.4 mW over {SPECTRUM_CYCLES} ms\n")
    amplitude, wave, frequency, amplitudes = spectrum(driver)
    fundamental = amplitudes[SPECTRUM_CYCLES]
    print("| Harmonic | Level (dBc) |")
    print("|---|---|")
    for order in range(2, 11):
        print(f"| {order} | {decibels(amplitudes[SPECTRUM_CYCLES * order], fundamental):.1f} |")
    in_band = noise_uv(wave, SPECTRUM_CYCLES)
    print(f"\nIn-band (20 Hz to 20 kHz) noise and spurs without the harmonics: {in_band:.1f} uV rms, "
          f"{decibels(in_band * 1e-6, fundamental / math.sqrt(2)):.1f} dB below the tone (estimate).")

    if plots:
        plot(Path(plots), powers, levels, (volts, departure), (frequency, amplitudes, fundamental))


def plot(folder, powers, levels, linear, spectral):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as pyplot
    except ImportError:
        print("records: matplotlib is not installed, so no plot is drawn", file=sys.stderr)
        raise
    figure, axes = pyplot.subplots(1, 2, figsize=(8, 3.2))
    axes[0].plot([row[0] for row in powers], [row[2] for row in powers], "o-")
    axes[0].axhline(1.0, color="grey", linestyle=":")
    axes[0].set_xlabel("receiver power (mW)")
    axes[0].set_ylabel("THD at 1 kHz (%)")
    frequency, amplitudes, fundamental = spectral
    keep = (frequency > 0) & (frequency <= 50e3)
    axes[1].plot(frequency[keep] / 1e3, 20 * np.log10(np.maximum(amplitudes[keep], 1e-12) / fundamental), lw=0.7)
    axes[1].set_xlabel("frequency (kHz)")
    axes[1].set_ylabel("receiver (dBc)")
    figure.tight_layout()
    figure.savefig(folder / "model_records.png", dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("driver", help="driver.json written by a model run")
    parser.add_argument("--plots", help="folder for a PNG of THD against power and the spectrum")
    arguments = parser.parse_args()
    try:
        driver = load(arguments.driver)
    except (OSError, KeyError, TypeError, ValueError) as error:
        print(f"records: cannot read {arguments.driver}: {error}", file=sys.stderr)
        return 1
    report(arguments.driver, driver, arguments.plots)
    return 0


if __name__ == "__main__":
    sys.exit(main())
