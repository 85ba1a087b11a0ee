"""Count of whole-driver runs that finished, from the run folders that signoff sim leaves."""

import re
import sys
from pathlib import Path

from tokdrive.session import failures, values

LAST_FIGURE = {"transfer": "carrier_khz", "startup": "ring_mv"}
STOPPED_AT = re.compile(r"(?i)timestep too small.*?time\s*=\s*([-+\d.eE]+)")


def outcome(log, bench):
    """('finished', None) or ('stopped', reason) for one run's log."""
    trouble = failures(log)
    if trouble:
        stop = STOPPED_AT.search(log)
        return "stopped", f"at {float(stop[1]) * 1e6:.1f} us" if stop else trouble[0]
    if LAST_FIGURE[bench] not in values(log):
        return "stopped", f"no {LAST_FIGURE[bench]} printed"
    return "finished", None


def table(build):
    rows = []
    for bench in LAST_FIGURE:
        folders = sorted(build.glob(f"**/spec/{bench}/*/run.log"))
        if not folders:
            raise FileNotFoundError(f"no run of the {bench} bench under {build}")
        for log in folders:
            state, reason = outcome(log.read_text(errors="replace"), bench)
            rows.append((bench, log.parent.name, state, reason or ""))
    return rows


def report(rows):
    finished = sum(state == "finished" for _, _, state, _ in rows)
    lines = ["| Bench | Run | Outcome |", "|---|---|---|"]
    lines += [f"| {bench} | {run} | {state} {reason}".rstrip() + " |" for bench, run, state, reason in rows]
    lines += ["", f"{finished} of {len(rows)} runs finished."]
    return "\n".join(lines), finished == len(rows)


if __name__ == "__main__":
    text, complete = report(table(Path(sys.argv[1])))
    print(text)
    sys.exit(0 if complete else 1)
