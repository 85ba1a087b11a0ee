"""Production trim of idle offset and carrier, run as a tester sequence on one mismatch sample.

At 25 C and 1.2 V: read the DC across the receiver and the period at two code pairs, solve each
trim linearly and verify. Where the verify reading still misses by more than a step, solve again
through the raw reading and the verify reading, whose span is wider, and verify once more. Then hold the codes at the corner's supply and temperature and read
the DC across the receiver and the carrier there.
"""

import os
import re
import sys
from pathlib import Path

from .session import Session, SpiceError, values

TEST_VDD = 1.2
TEST_TEMP = 25.0
TARGET_KHZ = 200.0
RECEIVER = 700.0 / (700.0 + 2 * 31.4)  # share of the bridge's DC that reaches the receiver
DEFAULT = (16, 0)  # (ftrim, signed otrim); the first reading also gives the raw offset
CODE_B = (24, 8)
SETTLED = 25e-6  # start-up after en, then the tester reads whole periods
HELD_SETTLED = 50e-6  # the held reading waits out most of the filter's start-up ring
TESTER_PERIODS = 5
HELD_PERIODS = 10
SLOWEST_KHZ = 165.0  # lowest code-16 carrier that the generator is held to
HELD_DRIFT = 0.9  # the held carrier may lie this far below the verify reading
REFINE_MV = 1.0  # verify residue that earns a second solve
REFINE_KHZ = 2.0
VERIFY_MARGIN = 0.95  # the trimmed carrier may miss its target by a step and a curve
PWM = "v(xdut.xblocks.pwm)"  # periods are counted here: in the dead time the filter's current can
# lift an output past any level and back, which would count one edge twice
STEP = "20n"
MAX_STEP = "5n"  # longer steps let a comparator or latch flip fall inside one step, where Newton can fail
RETRY_STEP = "2n"  # one more try of a reading that stopped with 'timestep too small'
COMPOSED = ("ip/schmitt.sp", "ip/hbridge.sp", "ip/tokdrive.sp")


def offset_pins(code):
    """Sign and magnitude on otrim[5:0]: the sign bit set for a negative code."""
    if not -31 <= code <= 31:
        raise ValueError(f"offset code {code} is outside -31 to 31")
    return abs(code) + 32 * (code < 0)


def solve(code_a, reading_a, code_b, reading_b, target, low, high):
    """The code where a straight line through two readings meets target, rounded and clamped."""
    if reading_a == reading_b:
        raise ValueError(f"codes {code_a} and {code_b} read the same, so no trim can be solved")
    code = code_a + (target - reading_a) * (code_b - code_a) / (reading_b - reading_a)
    return min(high, max(low, round(code)))


def run_length(settled, periods, khz):
    """Seconds of simulation that hold the settling time, up to one period before the first rising
    edge, and the periods read, at the slowest carrier expected."""
    if khz <= 0:
        raise ValueError(f"no run length for a carrier of {khz} kHz")
    return settled + (periods + 1.2) / (khz * 1e3)


def receiver_dc(duty_difference, supply):
    """Volts that reach the receiver from the bridge, given the time outp is high less the time
    outn is high, as a share of the period, and the pin supply over the same periods."""
    if not -1 <= duty_difference <= 1:
        raise ValueError(f"a duty difference of {duty_difference} is not a share of a period")
    return duty_difference * supply * RECEIVER


def composed(root):
    """The composed levels' subcircuits alone; the leaf cells come from the signoff netlist."""
    text = []
    for name in COMPOSED:
        body = (root / name).read_text()
        text += re.findall(r"(?ims)^\.subckt\b.*?^\.ends\b[^\n]*", body)
    return "\n".join(text)


def deck(root, header, netlist):
    return "\n".join([
        "* trim session",
        f'.include "{header}"',
        f'.include "{netlist}"',
        composed(root),
        f'.include "{root}/bench/world.sp"',
        f'.include "{root}/bench/dut.sp"',
        ".param fcode=16 ocode=0 ton=2u toff=1",
        f".save v(outp) v(outn) v(vdd) {PWM}",
        "vinp sp 0 0.6",
        "vinn sn 0 0.6",
        "rinp sp inp 1k",
        "rinn sn inn 1k",
        ".end",
    ]) + "\n"


class Tester:
    def __init__(self, session):
        self.session = session
        self.vdd, self.temp = TEST_VDD, TEST_TEMP
        self.retries = 0

    def set(self, vdd, temp, ftrim, otrim):
        """Supply, temperature and codes for the next reading. The temperature option goes after the
        reset, because a reset restores the deck's own temperature."""
        self.vdd, self.temp = vdd, temp
        self.session.send([f"alterparam vdd={vdd}", f"alterparam fcode={ftrim}",
                           f"alterparam ocode={offset_pins(otrim)}", "reset", f"option temp={temp}"])

    def offset_and_carrier(self, khz=SLOWEST_KHZ):
        """DC that reaches the receiver and the carrier over 5 whole periods, at the conditions set;
        khz is the slowest carrier expected, which sets the run's length."""
        return self.read(SETTLED, TESTER_PERIODS, khz, "tester")

    def held(self, khz):
        """DC that reaches the receiver and the carrier over 10 whole periods."""
        return self.read(HELD_SETTLED, HELD_PERIODS, khz * HELD_DRIFT, "held")

    def read(self, settled, periods, khz, name):
        """The receiver's DC from the two outputs' duties, which the filter's ringing after start-up
        moves far less than it moves the bridge's average voltage (through the devices' Ron)."""
        try:
            text = self.session.send(self.reading(name, settled, periods, khz, MAX_STEP))
        except SpiceError as error:
            if "timestep too small" not in str(error).lower():
                raise
            self.retries += 1
            self.session.send(["reset", f"option temp={self.temp}"])
            text = self.session.send(self.reading(name, settled, periods, khz, RETRY_STEP))
        found = values(text)
        return receiver_dc(found[f"{name}_duty"], found[f"{name}_supply"]), found[f"{name}_khz"]

    def reading(self, name, settled, periods, khz, max_step):
        half = f"{self.vdd / 2:.6g}"
        start = f"{settled * 1e6:g}u"
        return [
            f"tran {STEP} {run_length(settled, periods, khz) * 1e6:.4g}u 0 {max_step}",
            f"meas tran {name}_start when {PWM}={half} rise=1 td={start}",
            f"meas tran {name}_stop when {PWM}={half} rise={periods + 1} td={start}",
            f"let {name}_both = (v(outp) gt {half}) - (v(outn) gt {half})",
            f"meas tran {name}_duty avg {name}_both from=$&{name}_start to=$&{name}_stop",
            f"meas tran {name}_supply avg v(vdd) from=$&{name}_start to=$&{name}_stop",
            f"let {name}_khz = {periods}/({name}_stop-{name}_start)/1000",
            f"print {name}_duty",
            f"print {name}_supply",
            f"print {name}_khz",
        ]


def sequence(tester, vdd, temp):
    """The tester steps, then the held run. Returns the figures to print."""
    tester.set(TEST_VDD, TEST_TEMP, *DEFAULT)
    dc_raw, khz_raw = tester.offset_and_carrier()
    # The second point lies on the side that the offset code will take: a positive code raises
    # the offset, and the DAC's two signs step by different amounts.
    code_b = (CODE_B[0], -CODE_B[1] if dc_raw > 0 else CODE_B[1])
    tester.set(TEST_VDD, TEST_TEMP, *code_b)
    dc_b, khz_b = tester.offset_and_carrier(khz_raw)
    ftrim = solve(DEFAULT[0], khz_raw, code_b[0], khz_b, TARGET_KHZ, 0, 31)
    otrim = solve(DEFAULT[1], dc_raw, code_b[1], dc_b, 0.0, -31, 31)

    slowest = VERIFY_MARGIN * min(khz_raw, khz_b, TARGET_KHZ)
    tester.set(TEST_VDD, TEST_TEMP, ftrim, otrim)
    dc_test, khz_test = tester.offset_and_carrier(slowest)

    # SECOND SOLVE
    # The first line is drawn through readings eight codes apart, each taken while the filter still
    # rings, so a large raw offset can be overshot; the verify reading lies across the target.
    refined = (ftrim, otrim)
    if abs(khz_test - TARGET_KHZ) > REFINE_KHZ and ftrim != DEFAULT[0]:
        refined = (solve(DEFAULT[0], khz_raw, ftrim, khz_test, TARGET_KHZ, 0, 31), refined[1])
    if abs(dc_test) * 1e3 > REFINE_MV and otrim != DEFAULT[1]:
        refined = (refined[0], solve(DEFAULT[1], dc_raw, otrim, dc_test, 0.0, -31, 31))
    if refined != (ftrim, otrim):
        ftrim, otrim = refined
        tester.set(TEST_VDD, TEST_TEMP, ftrim, otrim)
        dc_test, khz_test = tester.offset_and_carrier(slowest)

    tester.set(vdd, temp, ftrim, otrim)
    dc_held, khz_held = tester.held(khz_test)
    return {
        "offset_raw_mv": dc_raw * 1e3,
        "carrier_raw_khz": khz_raw,
        "offset_test_mv": dc_test * 1e3,
        "carrier_test_khz": khz_test,
        "ftrim_code": ftrim,
        "otrim_code": otrim,
        "offset_mv": dc_held * 1e3,
        "carrier_khz": khz_held,
    }


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"trim: the signoff environment is incomplete: {error}", file=sys.stderr)
        return 2
    root = Path.cwd()
    path = folder / "trim.sp"
    path.write_text(deck(root, header, netlist))
    session = Session(path, folder / "trim.log")
    try:
        tester = Tester(session)
        figures = sequence(tester, vdd, temp)
        figures["retries"] = tester.retries
    except (SpiceError, KeyError, ValueError) as error:
        print(f"trim: the sequence stopped: {error!r}; see {folder / 'trim.log'}", file=sys.stderr)
        return 1
    finally:
        session.close()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
