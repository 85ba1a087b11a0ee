"""An ngspice process driven through a pipe, one command batch at a time."""

import re
import subprocess
from pathlib import Path

VALUE = re.compile(r"^\s*(?:ngspice \d+ -> )?([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(?:at=.*)?$")
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|Timestep too small|"
                     r"no such command|Unable to open|^Undefined parameter|failed!?\s*$|measure .* failed", re.M)
END = "@@batch-done@@"


class SpiceError(RuntimeError):
    """ngspice reported an error, a measure found nothing, or the process died."""


def values(text):
    """{name: value} of the 'name = number' lines of a transcript; a later value wins."""
    found = {}
    for line in text.split("\n"):
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


HOMOTOPY = re.compile(r"gmin stepping failed")  # an operating-point step that source stepping may still finish


def failures(text):
    return [line.strip() for line in text.split("\n") if FAILURE.search(line) and not HOMOTOPY.search(line)]


class Session:
    """One ngspice run on one deck, kept open so that a mismatch sample holds across every step."""

    def __init__(self, deck, log):
        deck = Path(deck)
        self.log = open(log, "w")
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=deck.parent, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.send([])

    def send(self, commands):
        """Run commands and return the transcript; any ngspice error raises SpiceError."""
        for command in [*commands, f"echo {END}"]:
            self.process.stdin.write(command + "\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            if line.strip().endswith(END) and "echo" not in line:
                break
            lines.append(line)
        else:
            raise SpiceError("ngspice ended before the batch finished")
        text = "".join(lines)
        self.log.write(text)
        self.log.flush()
        if found := failures(text):
            raise SpiceError("; ".join(found[:3]))
        return text

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait(60)
        self.log.close()
