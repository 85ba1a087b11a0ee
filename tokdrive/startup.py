"""Start-up time from the startup bench's waveform: prints startup_us."""

import os
import sys
from pathlib import Path

from .waveform import WaveformError, read_table, startup_time

ENABLE = 5e-6  # en rises here in bench/startup.sp
TONE = 60e-6  # the tone starts here, so the settled PWM is read before it


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        wave = read_table(folder / "startup.txt", ["time", "v(outp)", "v(vdd)"])
        inside = wave["time"] <= TONE
        time, outp = wave["time"][inside], wave["v(outp)"][inside]
        level = float(wave["v(vdd)"][inside].mean()) / 2
        # In the dead time the filter's current can lift an output past mid-supply and back
        seconds = startup_time(time, outp, level, ENABLE, settled_from=TONE - 40e-6, hysteresis=level / 2)
    except WaveformError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print(f"startup_us = {seconds * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
