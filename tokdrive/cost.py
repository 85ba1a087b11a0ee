"""Wall time of every bench run that signoff left, and its simulated time where the run prints it."""

import statistics
import sys
from pathlib import Path

from tokdrive.session import values


class CostError(ValueError):
    """A run folder that can't be timed."""


def run_cost(command):
    """(bench, run, wall seconds, simulated us or None) of one run, from its command file and log.

    signoff writes the command file when the run starts and the log until it ends."""
    log = command.with_suffix("")
    if not log.is_file():
        raise CostError(f"{command} has no log {log.name}")
    wall = log.stat().st_mtime - command.stat().st_mtime
    if wall < 0:
        raise CostError(f"{log} is older than its command file")
    simulated = values(log.read_text(errors="replace")).get("simulated_us")
    return command.parent.parent.name, command.parent.name, wall, simulated


def table(build):
    """Every simulation run; a post script's log (post.log) belongs to the run before it."""
    commands = sorted(command for command in Path(build).glob("**/spec/*/*/*.log.cmd")
                      if command.name != "post.log.cmd")
    if not commands:
        raise CostError(f"no bench run under {build}")
    return [run_cost(command) for command in commands]


def summary(rows):
    """Per bench: runs, median and longest wall seconds, median simulated us, and wall seconds per
    simulated ms over the runs that print their simulated time."""
    benches = {}
    for bench, _, wall, simulated in rows:
        benches.setdefault(bench, []).append((wall, simulated))
    lines = ["| Bench | Runs | Median wall s | Longest wall s | Simulated us | Wall s per simulated ms |",
             "|---|---|---|---|---|---|"]
    for bench, runs in sorted(benches.items()):
        walls = [wall for wall, _ in runs]
        timed = [(wall, simulated) for wall, simulated in runs if simulated]
        if timed:
            simulated = f"{statistics.median(s for _, s in timed):.0f}"
            rate = f"{1000 * sum(w for w, _ in timed) / sum(s for _, s in timed):.0f}"
        else:
            simulated = rate = "-"
        lines.append(f"| {bench} | {len(runs)} | {statistics.median(walls):.0f} | {max(walls):.0f} | "
                     f"{simulated} | {rate} |")
    lines.append("")
    lines.append(f"{len(rows)} runs, {sum(wall for _, _, wall, _ in rows):.0f} wall seconds summed.")
    return "\n".join(lines)


if __name__ == "__main__":
    try:
        print(summary(table(sys.argv[1])))
    except (CostError, IndexError) as error:
        print(f"cost: {error or 'usage: python3 -m tokdrive.cost BUILD'}", file=sys.stderr)
        sys.exit(1)
