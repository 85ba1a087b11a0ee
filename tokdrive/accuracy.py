"""Carrier and idle duty at the simulator settings of the configuration against a tight reference."""

import os
import re
import subprocess
import sys
from pathlib import Path

from tokdrive.session import failures, values

REFERENCE_RELTOL = "1e-4"
REFERENCE_STEP = "0.5n"
LIMIT_PCT = 0.5
FIGURES = {"trigen": "trigen_khz", "idle": "idle_duty"}
MODELS = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

OPTION = re.compile(r"(?im)^\.option\b.*$")
RELTOL = re.compile(r"(?i)\breltol=\S+")
TRAN = re.compile(r"(?im)^(\.?tran)[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)(.*)$")


def reference_deck(text):
    """The deck with reltol and the step limit of the reference; a deck without them is refused."""
    options = OPTION.findall(text)
    if len(options) != 1 or not RELTOL.search(options[0]):
        raise ValueError("the deck has no single .option line with a reltol")
    text = OPTION.sub(lambda match: RELTOL.sub(f"reltol={REFERENCE_RELTOL}", match[0]), text)
    text, count = TRAN.subn(lambda m: f"{m[1]} {m[2]} {m[3]} {m[4]} {REFERENCE_STEP}{m[6]}", text)
    if count != 1:
        raise ValueError(f"the deck has {count} transient lines with a step limit, not one")
    return text


def figure(log, name):
    """The one value printed under name in a run log; a failed run or a missing value is refused."""
    trouble = failures(log)
    if trouble:
        raise ValueError(f"the run failed: {trouble[0]}")
    found = values(log)
    if name not in found:
        raise ValueError(f"the run printed no {name}")
    return found[name]


def deviation_pct(value, reference):
    if reference == 0:
        raise ValueError("a reference of zero gives no relative deviation")
    return 100 * (value - reference) / reference


def run(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text("".join(f"osdi {kit / model}\n" for model in MODELS))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    return log


def main(runs, work):
    """runs: {bench: signoff's run folder at the configuration's settings}."""
    worst = 0.0
    for bench, source in runs.items():
        name = FIGURES[bench]
        value = figure((source / "run.log").read_text(), name)
        folder = work / bench
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cells.spice").write_text((source / "cells.spice").read_text())
        (folder / "run.sp").write_text(reference_deck((source / "run.sp").read_text()))
        reference = figure(run(folder), name)
        deviation = deviation_pct(value, reference)
        worst = max(worst, abs(deviation))
        print(f"{name} = {value:.6g} against {reference:.6g} at reltol={REFERENCE_RELTOL} and a "
              f"{REFERENCE_STEP} step: {deviation:+.3f} %")
    verdict = "within" if worst <= LIMIT_PCT else "outside"
    print(f"worst deviation {worst:.3f} %, {verdict} {LIMIT_PCT} %")
    return 0 if worst <= LIMIT_PCT else 1


if __name__ == "__main__":
    build = Path(sys.argv[1])
    corner = sys.argv[2] if len(sys.argv) > 2 else "typical"
    folders = {bench: build / f"tokdrive.sim.{bench}/spec/{bench}/{corner}" for bench in FIGURES}
    sys.exit(main(folders, build / "accuracy"))
