"""Datasheet plots from a signoff run folder: trim over the samples, the triangle at each corner, and
the model's duty against DC input."""

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

from .records import linearity, load

CORNERS = ("typical", "slow_cold", "fast_hot")
SAMPLE = re.compile(r"sample (\d+)")
TRIANGLE_FROM = 20e-6  # the ramp run's settled part, as the model reads it
TRIANGLE_SPAN = 15e-6


def samples(values, row):
    """{sample: value} of one row's mismatch samples in values.csv."""
    found = {}
    for entry in values:
        if entry["row"] == row:
            match = SAMPLE.search(entry["where"])
            if match:
                found[int(match[1])] = float(entry["value"])
    if not found:
        raise ValueError(f"values.csv holds no mismatch sample of row {row}")
    return found


def triangle(path):
    """Time from the first rising crossing of the mid level, and the triangle current, of a ramp run."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 2:
        raise ValueError(f"{path} is not a table of time and current")
    time, current = data[:, 0], data[:, 1]
    keep = time >= TRIANGLE_FROM
    time, current = time[keep], current[keep]
    middle = (current.max() + current.min()) / 2
    rising = np.nonzero((current[:-1] < middle) & (current[1:] >= middle))[0]
    if len(rising) == 0:
        raise ValueError(f"{path}: the triangle never rises through its middle")
    start = time[rising[0]]
    window = (time >= start) & (time <= start + TRIANGLE_SPAN)
    return time[window] - start, current[window]


def draw(spec, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    with open(spec / "values.csv") as handle:
        values = list(csv.DictReader(handle))

    # TRIM OVER THE SAMPLES
    raw, trimmed, carrier = (samples(values, row) for row in
                             ("offset_untrimmed", "offset_trimmed", "carrier_trimmed"))
    order = sorted(trimmed)
    figure, axes = pyplot.subplots(1, 2, figsize=(8, 3.0))
    axes[0].plot(order, [raw[n] for n in order], "s", label="before trim")
    axes[0].plot(order, [trimmed[n] for n in order], "o", label="after trim")
    for limit in (-4, 4):
        axes[0].axhline(limit, color="gray", ls=":")
    axes[0].set_xlabel("mismatch sample")
    axes[0].set_ylabel("DC across receiver (mV)")
    axes[0].legend(fontsize=8)
    axes[1].plot(order, [carrier[n] for n in order], "o")
    for limit in (190, 210):
        axes[1].axhline(limit, color="gray", ls=":")
    axes[1].set_xlabel("mismatch sample")
    axes[1].set_ylabel("carrier after trim (kHz)")
    figure.tight_layout()
    figure.savefig(out / "datasheet_trim.png", dpi=90)

    # TRIANGLE AT EACH CORNER
    figure, axis = pyplot.subplots(figsize=(5, 3.0))
    for corner in CORNERS:
        time, current = triangle(spec / "model" / corner / "ramp.txt")
        axis.plot(time * 1e6, current * 1e6, label=corner)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("triangle current (uA)")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "datasheet_triangle.png", dpi=90)

    # DUTY AGAINST DC INPUT
    figure, axes = pyplot.subplots(1, 2, figsize=(8, 3.0))
    for corner in CORNERS:
        volts, duties, departure, _ = linearity(load(spec / "model" / corner / "driver.json"))
        axes[0].plot(volts, duties, label=corner)
        axes[1].plot(volts, 100 * departure, label=corner)
    axes[0].set_xlabel("differential input (V)")
    axes[0].set_ylabel("duty of outp")
    axes[1].set_xlabel("differential input (V)")
    axes[1].set_ylabel("departure from a line (% of period)")
    axes[0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "datasheet_duty.png", dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="spec folder of a signoff run, such as build/signoff/tokdrive/spec")
    parser.add_argument("out", help="folder for the PNG files")
    arguments = parser.parse_args()
    try:
        draw(Path(arguments.spec), Path(arguments.out))
    except (OSError, ValueError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
