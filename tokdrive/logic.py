"""The trim register's testbench and reset test in Icarus: prints failures and reset_unknowns."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "trim_reg.sv"]
BENCH = ROOT / "bench" / "trim_reg_tb.sv"
RESET = ROOT / "bench" / "trim_reg_reset.sv"

CYCLES = 20000
SEED = 1
REPORTED = 20  # failure lines that the testbench prints before it only counts
RESET_CHECKS = 11

BENCH_SUMMARY = re.compile(r"logic bench: cycles = (\d+), words = (\d+), strobes in shift = (\d+), "
                           r"strobes between shifts = (\d+), resets in shift = (\d+)")
RESET_SUMMARY = re.compile(r"reset test: checks = (\d+)")
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\d+[munpf]?s\)")


class LogError(ValueError):
    """The simulator's output is missing, garbled or incomplete."""


class SimulationError(RuntimeError):
    """A tool is missing, or a compile or simulation failed."""


def read(text, figure, summary, end, detail):
    """(figure value, summary groups, detail lines) of one simulator output. Every line must be known,
    each of the figure, summary and end lines must appear once, and nothing but $finish may follow
    the end line."""
    value, groups, details, ended = None, None, [], False
    pattern = re.compile(rf"{figure} = (\d+)")
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if not line:
            continue
        if ended:
            if FINISH.fullmatch(line):
                continue
            raise LogError(f"line {number}: '{line}' after the end line")
        if line.startswith(detail):
            details.append(line)
        elif match := pattern.fullmatch(line):
            if value is not None:
                raise LogError(f"line {number}: {figure} printed twice")
            value = int(match[1])
        elif match := summary.fullmatch(line):
            if groups is not None:
                raise LogError(f"line {number}: summary printed twice")
            groups = [int(group) for group in match.groups()]
        elif line == end:
            ended = True
        else:
            raise LogError(f"line {number}: unknown line '{line}'")
    if groups is None:
        raise LogError("no summary line")
    if value is None:
        raise LogError(f"no {figure} line")
    if not ended:
        raise LogError(f"the output ends before '{end}'")
    return value, groups, details


def bench_failures(text, cycles=CYCLES):
    """Failures of the self-checking testbench, which must have run exactly its cycles."""
    failures, groups, details = read(text, "failures", BENCH_SUMMARY, "logic bench: end", "FAIL ")
    if groups[0] != cycles:
        raise LogError(f"the testbench ran {groups[0]} cycles, {cycles} expected")
    if len(details) != min(failures, REPORTED):
        raise LogError(f"{len(details)} failure lines for {failures} failures")
    return failures


def reset_unknowns(text, checks=RESET_CHECKS):
    """Unknown output bits counted by the reset test, which must have made exactly its checks."""
    unknowns, groups, details = read(text, "reset_unknowns", RESET_SUMMARY, "reset test: end", "UNKNOWN ")
    if groups[0] != checks:
        raise LogError(f"the reset test made {groups[0]} checks, {checks} expected")
    if bool(details) != bool(unknowns):
        raise LogError(f"{len(details)} unknown lines for {unknowns} unknown bits")
    return unknowns


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise SimulationError(f"{name} is not on PATH")
    return path


def simulate(top, bench, folder, parameters=None):
    """Compiles the RTL with one testbench in Icarus, runs it, keeps its output in FOLDER/TOP.log and
    returns that output."""
    binary = folder / f"{top}.vvp"
    options = [f"-P{top}.{name}={value}" for name, value in (parameters or {}).items()]
    command = [tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(binary),
               *options, str(bench), *map(str, RTL)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise SimulationError(f"iverilog failed on {bench.name}:\n{compiled.stderr}")
    result = subprocess.run([tool("vvp"), "-n", str(binary)], capture_output=True, text=True)
    (folder / f"{top}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"vvp exited with {result.returncode} on {bench.name}:\n{result.stderr}")
    return result.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    status = 0
    try:
        output = simulate("trim_reg_tb", BENCH, folder, {"CYCLES": CYCLES, "SEED": SEED})
        print(f"failures = {bench_failures(output)}")
    except (SimulationError, LogError) as error:
        print(f"logic: testbench: {error}", file=sys.stderr)
        status = 1
    try:
        output = simulate("trim_reg_reset", RESET, folder)
        print(f"reset_unknowns = {reset_unknowns(output)}")
    except (SimulationError, LogError) as error:
        print(f"logic: reset test: {error}", file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
