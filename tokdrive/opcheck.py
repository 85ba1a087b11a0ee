"""Operating points of the disabled bench that needed more than plain Newton iteration: prints
disabled_op_stepped and disabled_op_points."""

import os
import re
import sys
from pathlib import Path

# (fcode, ocode) in the order of bench/disabled.sp; ocode is the pin word, sign (32) plus magnitude
POINTS = [(16, 0), (0, 0), (31, 0), (16, 63), (16, 31), (0, 63), (0, 31), (31, 63), (31, 31), (15, 0),
          (16, 15), (16, 16), (16, 47), (16, 48), (12, 34), (24, 40)]

MARKER = re.compile(r"^disabled op point fcode (\d+) ocode (\d+)$")
MARKER_START = "disabled op point"

# ngspice 45 prints one of these whenever plain Newton iteration did not reach the operating point
FALLBACKS = [
    "Note: Starting dynamic gmin stepping",
    "Note: Dynamic gmin stepping completed",
    "Warning: Dynamic gmin stepping failed",
    "Note: Starting true gmin stepping",
    "Note: True gmin stepping completed",
    "Warning: True gmin stepping failed",
    "Note: Starting spice3 gmin stepping",
    "Note: spice3 gmin stepping completed",
    "Warning: spice3 gmin stepping failed",
    "Note: Starting source stepping",
    "Note: Source stepping completed",
    "Warning: source stepping failed",
    "Note: Transient op started",
    "Note: Transient op finished successfully",
    "Error: Transient op failed, timestep too small",
    "Error: Transient op failed, cause unrecorded",
    "Error: The operating point could not be simulated successfully.",
]

PROGRESS = re.compile(r"^Transient operation point converge with \d+ iterations$")

# Loose forms of the same notes, so that a line which names a fallback in any other wording is refused
# rather than passed over
FALLBACK_WORDS = re.compile(r"gmin stepping|source stepping|transient op|operating point could not", re.I)


class LogError(ValueError):
    """The log is missing, garbled or incomplete."""


def points(text):
    """[(fcode, ocode, [fallback notes])] for each point of the log, in order. The notes that ngspice
    prints while solving a point come before that point's marker."""
    found, notes = [], []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line.startswith(MARKER_START):
            match = MARKER.match(line)
            if not match:
                raise LogError(f"line {number}: garbled marker '{line}'")
            found.append((int(match[1]), int(match[2]), notes))
            notes = []
        elif line in FALLBACKS or PROGRESS.match(line):
            notes.append(line)
        elif FALLBACK_WORDS.search(line):
            raise LogError(f"line {number}: unknown operating-point note '{line}'")
    if notes:
        raise LogError(f"the log ends inside a point after '{notes[-1]}'")
    return found


def check(text, expected=POINTS):
    """(stepped, count) of a whole log, which must hold exactly the expected points in order."""
    found = points(text)
    codes = [(fcode, ocode) for fcode, ocode, _ in found]
    if len(codes) != len(expected):
        raise LogError(f"{len(codes)} points in the log, {len(expected)} expected")
    for index, (got, want) in enumerate(zip(codes, expected)):
        if got != want:
            raise LogError(f"point {index} is {got}, {want} expected")
    return sum(1 for *_, notes in found if notes), len(found)


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        if not log.is_file():
            raise LogError(f"{log} is missing")
        stepped, count = check(log.read_text(errors="replace"))
    except LogError as error:
        print(f"opcheck: {error}", file=sys.stderr)
        return 1
    print(f"disabled_op_stepped = {stepped}")
    print(f"disabled_op_points = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
