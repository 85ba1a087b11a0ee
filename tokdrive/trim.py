"""Production trim of idle offset and carrier, run as a tester sequence on one mismatch sample."""

import math
import os
import re
import sys
from pathlib import Path

from .session import Session, SpiceError, values

TEST_VDD = 1.2
TEST_TEMP = 25.0
SUPPLY_ENDS = (1.1, 1.3)  # the nominal part trimmed at the test conditions is also held at these, 25 C
TARGET_KHZ = 200.0
RECEIVER = 700.0 / (700.0 + 2 * 31.4)  # share of the bridge's DC that reaches the receiver
DEFAULT = (16, 0)  # (ftrim, signed otrim); the first reading also gives the raw offset
CODE_B = (24, 8)
RAMP = 5e-6  # the cell's contact brings the pins up from 0 V over this time
ENABLE = RAMP + 1e-6  # en rises here, once the pins are up
SETTLED = 60e-6  # from en to a first reading after a dead cell: the idle DC drifts by 2 to 3 mV
# for about 60 us, while the bias and input-block nodes come down from near vdd
TEST_ENABLE = 2e-6  # en at the test, where the part starts from its operating point
TEST_SETTLED = 25e-6  # from en to the first reading there; an earlier start moves it by the filter's ring
STEP_SETTLED = 5e-6  # from a code step to the start of the next reading
HELD_SETTLED = 48e-6  # from en to a held reading: the outputs' duties carry the filter's start-up ring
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
MAX_STEP = "5n"  # a flip that falls inside one step can stop Newton; the sequence then reruns at RETRY_STEP
RETRY_STEP = "2n"  # one more try of the sequence after 'timestep too small'
END = 1e-3  # the transient's own end, never reached: the tester stops it at each reading
EDGE = 10e-9  # rise and fall time of a code pin
LEAD = 20e-9  # a code step starts this long after the stop, past the last accepted time point
TAIL = 0.2  # periods run past the expected end of a window
EXTENSIONS = 4  # half periods that a window may run on when its last edge is late
COMPOSED = ("ip/schmitt.sp", "ip/hbridge.sp", "ip/tokdrive.sp")
FTRIM_PINS = tuple(f"vf{bit}" for bit in range(5))
OTRIM_PINS = tuple(f"vo{bit}" for bit in range(6))

# RESET STATE
# Levels, as shares of the supply, at which the part must sit when en is about to rise after a ramp:
# the pins up, the latch reset, the generator's capacitor preset, both bridge gates high (P off, N on)
# and both outputs low. A node within DEFINED of the supply from its level counts as there.
SUPPLY = "v(vdd)"
RESET_STATE = {
    SUPPLY: 1.0,
    "v(xdut.xblocks.xschmitt.xlatch.q)": 0.0,
    "v(xdut.xblocks.xschmitt.xlatch.q_n)": 1.0,
    "v(xdut.xblocks.vctrl)": 0.0,
    "v(xdut.xblocks.xtrigen.vc)": 0.0,
    "v(xdut.xblocks.xhbridge.gate_p_a)": 1.0,
    "v(xdut.xblocks.xhbridge.gate_n_a)": 1.0,
    "v(xdut.xblocks.xhbridge.gate_p_b)": 1.0,
    "v(xdut.xblocks.xhbridge.gate_n_b)": 1.0,
    "v(outp)": 0.0,
    "v(outn)": 0.0,
}
DEFINED = 0.1
SUPPLY_DEFINED = 0.02
SAVED = ("v(outp)", "v(outn)", PWM, *RESET_STATE)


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


def pin_levels(ftrim, otrim, vdd):
    """Volts on each code pin's source in bench/world.sp."""
    if not 0 <= ftrim <= 31:
        raise ValueError(f"carrier code {ftrim} is outside 0 to 31")
    word = offset_pins(otrim)
    levels = {pin: vdd * (ftrim >> bit & 1) for bit, pin in enumerate(FTRIM_PINS)}
    levels.update({pin: vdd * (word >> bit & 1) for bit, pin in enumerate(OTRIM_PINS)})
    return levels


def ramped(level, ramp):
    """A pin's PWL points from time 0: a rise from 0 V with the cell's ramp."""
    if ramp <= 0:
        raise ValueError(f"a ramp of {ramp:g} s")
    return [(0.0, 0.0), (ramp, level)]


def stepped(points, at, level):
    """A pin's PWL points with a step to level that starts at the given time and lasts one edge."""
    if not points:
        raise ValueError("a pin needs its level at time 0 before it can step")
    if at <= points[-1][0]:
        raise ValueError(f"a step at {at:g} s does not follow the pin's last point at {points[-1][0]:g} s")
    return [*points, (at, points[-1][1]), (at + EDGE, level)]


def pwl_vector(points):
    """The alter vector of a PWL source: time and level pairs in brackets."""
    times = [time for time, _ in points]
    if not points or times[0] != 0 or any(b <= a for a, b in zip(times, times[1:])):
        raise ValueError(f"PWL times must start at 0 and rise: {times}")
    return "[ " + " ".join(f"{time:.12g} {level:.6g}" for time, level in points) + " ]"


def first_edges(start, khz):
    """Time by which two rising edges after start have come at the slowest carrier expected."""
    if khz <= 0:
        raise ValueError(f"no window for a carrier of {khz} kHz")
    return start + (2 + TAIL) / (khz * 1e3)


def window_stop(first, period, periods, extension=0):
    """Time by which the window from its first rising edge holds periods whole periods, with the
    tail and any half periods of extension that a late edge has asked for."""
    if period <= 0:
        raise ValueError(f"no window for a period of {period} s")
    return first + (periods + TAIL + extension / 2) * period


def receiver_dc(duty_difference, supply):
    """Volts that reach the receiver from the bridge, given the time outp is high less the time
    outn is high, as a share of the period, and the pin supply over the same periods."""
    if not -1 <= duty_difference <= 1:
        raise ValueError(f"a duty difference of {duty_difference} is not a share of a period")
    return duty_difference * supply * RECEIVER


def reset_faults(levels, vdd):
    """The nodes of RESET_STATE that stand away from their level, each with what was read."""
    faults = []
    for node, share in RESET_STATE.items():
        if node not in levels:
            raise ValueError(f"no level was read for {node}")
        level = levels[node]
        if not math.isfinite(level):
            raise ValueError(f"{node} reads {level}")
        tolerance = SUPPLY_DEFINED if node == SUPPLY else DEFINED
        if abs(level - share * vdd) > tolerance * vdd:
            faults.append(f"{node} at {level:.3g} V for {share * vdd:.3g} V")
    return faults


def stalled(error):
    return "timestep too small" in str(error).lower()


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
        f".param fcode=16 ocode=0 ton={ENABLE:g} toff=1",
        f".save {' '.join(SAVED)}",
        ".if (cell_ramp > 0)",
        f"vinp sp 0 pwl(0 0 {RAMP:g} 0.6)",
        f"vinn sn 0 pwl(0 0 {RAMP:g} 0.6)",
        ".else",
        "vinp sp 0 0.6",
        "vinn sn 0 0.6",
        ".endif",
        "rinp sp inp 1k",
        "rinn sn inn 1k",
        ".end",
    ]) + "\n"


class Tester:
    """A tester on one running part: codes step on the part's pins while the transient runs on."""

    def __init__(self, session):
        self.session = session
        self.max_step = MAX_STEP
        self.retries = 0
        self.simulated = 0.0
        self.readings = 0
        self.running = False
        self.time = 0.0
        self.checks = 0
        self.dead = True

    def power_up(self, vdd, temp, ftrim, otrim, dead=True):
        """Supply, temperature and codes from time 0. From a dead cell (dead) the part ramps up with
        no operating point and is checked in its reset state at en; otherwise it starts from its
        operating point with en low, as at the test, where that point converges at every corner and
        its first reading comes 41 us of simulation sooner. The temperature option goes after the
        reset, because a reset restores the deck's own temperature. vsup is altered after the reset,
        which rebuilds it as a plain 0 V source."""
        ramp, enable = (RAMP, ENABLE) if dead else (0, TEST_ENABLE)
        self.session.send([f"alterparam vdd={vdd}", f"alterparam fcode={ftrim}",
                           f"alterparam ocode={offset_pins(otrim)}", f"alterparam cell_ramp={ramp:g}",
                           f"alterparam ton={enable:g}", "reset", f"option temp={temp}"])
        self.vdd, self.temp, self.codes, self.dead = vdd, temp, (ftrim, otrim), dead
        levels = pin_levels(ftrim, otrim, vdd)
        self.simulated += self.time
        self.running, self.time, self.last = False, 0.0, None
        if dead:
            self.pins = {pin: ramped(level, RAMP) for pin, level in levels.items()}
            self.alters = [f"alter @vsup[pwl] = {pwl_vector([(0.0, vdd), (RAMP, 0.0)])}"]
            self.ready = ENABLE + SETTLED
            self.check_reset()
        else:
            self.pins = {pin: [(0.0, level)] for pin, level in levels.items()}
            self.alters = []
            self.ready = TEST_ENABLE + TEST_SETTLED

    def step(self, ftrim, otrim):
        """New codes on the running part; the next reading waits for them to settle."""
        at = self.time + LEAD
        old = pin_levels(*self.codes, self.vdd)
        for pin, level in pin_levels(ftrim, otrim, self.vdd).items():
            if level != old[pin]:
                self.pins[pin] = stepped(self.pins[pin], at, level)
                self.alters.append(f"alter @{pin}[pwl] = {pwl_vector(self.pins[pin])}")
                self.ready = at + STEP_SETTLED
        self.codes = (ftrim, otrim)

    def offset_and_carrier(self, khz=SLOWEST_KHZ):
        """DC that reaches the receiver and the carrier over 5 whole periods at the codes set; khz is
        the slowest carrier expected."""
        return self.read(max(self.ready, self.time), TESTER_PERIODS, khz)

    def held(self, vdd, temp, khz):
        """DC that reaches the receiver and the carrier over 10 whole periods at the corner's supply
        and temperature, with the codes held. At the test conditions the part runs on from the last
        reading's final edge; elsewhere it powers up again at the new conditions."""
        if self.running and (vdd, temp) == (self.vdd, self.temp):
            edge, period = self.last
            start = edge - period / 4
        else:
            self.power_up(vdd, temp, *self.codes)
            start = ENABLE + HELD_SETTLED
        return self.read(start, HELD_PERIODS, khz * HELD_DRIFT)

    def check_reset(self):
        """Runs the part up to en and refuses it unless every node of RESET_STATE sits at its level."""
        self.advance(ENABLE)
        self.checks += 1
        names = {node: f"reset{self.checks}_{index}" for index, node in enumerate(RESET_STATE)}
        at = f"at={ENABLE:.12g}"
        text = self.session.send([*(f"meas tran {name} find {node} {at}" for node, name in names.items()),
                                  *(f"print {name}" for name in names.values())])
        found = values(text)
        levels = {node: found[name] for node, name in names.items() if name in found}
        faults = reset_faults(levels, self.vdd)
        if faults:
            raise SpiceError(f"the part did not power up to its reset state at {ENABLE:.3g} s: "
                             + "; ".join(faults))

    def slow_down(self):
        """The shorter step for a second attempt of the whole sequence."""
        self.max_step = RETRY_STEP
        self.retries += 1
        self.running = False

    def advance(self, until):
        """Run the part on to the given time, applying the code steps that wait."""
        if until <= self.time:
            return
        stop = f"stop when time > {until:.12g}"
        if self.running:
            self.session.send(["delete all", *self.alters, stop, "resume"])
        else:
            start = f"tran {STEP} {END:g} 0 {self.max_step}" + (" uic" if self.dead else "")
            self.session.send(["delete all", *self.alters, stop, start])
        self.alters, self.running, self.time = [], True, until

    def edge(self, name, rise, after):
        """Time of a rising PWM edge after a given time, or None where the run holds too few."""
        try:
            text = self.session.send([f"meas tran {name} when {PWM}={self.vdd / 2:.6g} rise={rise} "
                                      f"td={after:.12g}", f"print {name}"])
        except SpiceError as error:
            if "out of interval" in str(error):
                return None
            raise
        return values(text)[name]

    def read(self, start, periods, khz):
        """The receiver's DC from the two outputs' duties, which the filter's ringing moves far less
        than it moves the bridge's average voltage (through the devices' Ron), and the carrier."""
        self.readings += 1
        name = f"r{self.readings}"
        self.advance(first_edges(start, khz))
        first = self.edge(f"{name}_first", 1, start)
        second = self.edge(f"{name}_second", 2, start)
        if first is None or second is None:
            raise SpiceError(f"reading {name}: no whole PWM period after {start:.4g} s")

        # WINDOW
        for extension in range(EXTENSIONS + 1):
            self.advance(window_stop(first, second - first, periods, extension))
            stop = self.edge(f"{name}_stop", periods + 1, start)
            if stop is not None:
                break
        else:
            raise SpiceError(f"reading {name}: fewer than {periods} periods by {self.time:.4g} s")

        # DUTY AND SUPPLY
        half = f"{self.vdd / 2:.6g}"
        span = f"from={first:.12g} to={stop:.12g}"
        found = values(self.session.send([
            f"let {name}_both = (v(outp) gt {half}) - (v(outn) gt {half})",
            f"meas tran {name}_duty avg {name}_both {span}",
            f"meas tran {name}_supply avg v(vdd) {span}",
            f"print {name}_duty",
            f"print {name}_supply",
        ]))
        self.last = (stop, (stop - first) / periods)
        return receiver_dc(found[f"{name}_duty"], found[f"{name}_supply"]), periods / (stop - first) / 1e3


def trim_codes(tester):
    """The tester steps on one running part at the test conditions. Returns the raw and verify
    readings and the codes, which the tester then holds."""
    tester.power_up(TEST_VDD, TEST_TEMP, *DEFAULT, dead=False)
    dc_raw, khz_raw = tester.offset_and_carrier()
    # The second point lies on the side that the offset code will take: a positive code raises
    # the offset, and the DAC's two signs step by different amounts.
    code_b = (CODE_B[0], -CODE_B[1] if dc_raw > 0 else CODE_B[1])
    tester.step(*code_b)
    dc_b, khz_b = tester.offset_and_carrier(khz_raw)
    ftrim = solve(DEFAULT[0], khz_raw, code_b[0], khz_b, TARGET_KHZ, 0, 31)
    otrim = solve(DEFAULT[1], dc_raw, code_b[1], dc_b, 0.0, -31, 31)

    slowest = VERIFY_MARGIN * min(khz_raw, khz_b, TARGET_KHZ)
    tester.step(ftrim, otrim)
    dc_test, khz_test = tester.offset_and_carrier(slowest)

    # SECOND SOLVE
    # The first line is drawn through readings eight codes apart, so a large raw offset can be
    # overshot; the verify reading then lies across the target.
    refined = (ftrim, otrim)
    if abs(khz_test - TARGET_KHZ) > REFINE_KHZ and ftrim != DEFAULT[0]:
        refined = (solve(DEFAULT[0], khz_raw, ftrim, khz_test, TARGET_KHZ, 0, 31), refined[1])
    if abs(dc_test) * 1e3 > REFINE_MV and otrim != DEFAULT[1]:
        refined = (refined[0], solve(DEFAULT[1], dc_raw, otrim, dc_test, 0.0, -31, 31))
    if refined != (ftrim, otrim):
        ftrim, otrim = refined
        tester.step(ftrim, otrim)
        dc_test, khz_test = tester.offset_and_carrier(slowest)

    return {
        "offset_raw_mv": dc_raw * 1e3,
        "carrier_raw_khz": khz_raw,
        "offset_test_mv": dc_test * 1e3,
        "carrier_test_khz": khz_test,
        "ftrim_code": ftrim,
        "otrim_code": otrim,
    }


def held_alone(tester, vdd, temp, khz):
    """A held reading that powers the part up on its own, run once more at the shorter step if it
    stalls, since it needs nothing from the runs before it but the codes."""
    try:
        return tester.held(vdd, temp, khz)
    except SpiceError as error:
        if not stalled(error) or tester.retries:
            raise
        tester.slow_down()
        return tester.held(vdd, temp, khz)


def sequence(tester, vdd, temp, supply_ends=()):
    """The trim, then the held reading, then a held reading at each of supply_ends at the test
    temperature. Returns the figures to print; those of the supply ends are lists in their order.
    The held reading at the test conditions runs on from the trim, so a stall there goes back to the
    start (trim_part); the others power up on their own and are retried alone."""
    figures = trim_codes(tester)
    khz_test = figures["carrier_test_khz"]
    if (vdd, temp) == (TEST_VDD, TEST_TEMP):
        dc_held, khz_held = tester.held(vdd, temp, khz_test)
    else:
        dc_held, khz_held = held_alone(tester, vdd, temp, khz_test)
    ends = [held_alone(tester, end, TEST_TEMP, khz_test) for end in supply_ends]
    return {
        **figures,
        "offset_mv": dc_held * 1e3,
        "carrier_khz": khz_held,
        "offset_supply_mv": [dc * 1e3 for dc, _ in ends],
        "carrier_supply_khz": [khz for _, khz in ends],
    }


def trim_part(tester, vdd, temp, supply_ends=()):
    """The sequence, run once more from its start at the shorter step if the transient stalls."""
    try:
        figures = sequence(tester, vdd, temp, supply_ends)
    except SpiceError as error:
        if not stalled(error):
            raise
        tester.slow_down()
        figures = sequence(tester, vdd, temp, supply_ends)
    figures["retries"] = tester.retries
    return figures


def ends_for(seed, vdd, temp):
    """The supply ends that a session holds its codes at besides its own corner: one session of the
    nominal part at the test conditions gives the supply's share of the drift, so the trim at 1.2 V
    runs once for both ends. A mismatch sample (a seed) or another corner holds none."""
    return SUPPLY_ENDS if not seed and (vdd, temp) == (TEST_VDD, TEST_TEMP) else ()


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
        seed = os.environ["SIGNOFF_SEED"]
    except (KeyError, ValueError) as error:
        print(f"trim: the signoff environment is incomplete: {error}", file=sys.stderr)
        return 2
    supply_ends = ends_for(seed, vdd, temp)
    root = Path.cwd()
    path = folder / "trim.sp"
    path.write_text(deck(root, header, netlist))
    session = Session(path, folder / "trim.log")
    try:
        tester = Tester(session)
        figures = trim_part(tester, vdd, temp, supply_ends)
        figures["simulated_us"] = (tester.simulated + tester.time) * 1e6
    except (SpiceError, KeyError, ValueError) as error:
        print(f"trim: the sequence stopped: {error!r}; see {folder / 'trim.log'}", file=sys.stderr)
        return 1
    finally:
        session.close()
    print(report(figures, supply_ends), end="")
    return 0


def report(figures, supply_ends):
    """The figures as 'name = number' lines. Each supply end's figures print under the shared name
    that its row judges, and once more under a name that carries the supply."""
    lines = []
    for name, value in figures.items():
        if isinstance(value, list):
            if len(value) != len(supply_ends):
                raise ValueError(f"{name} holds {len(value)} values for {len(supply_ends)} supply ends")
            for end, each in zip(supply_ends, value):
                lines.append(f"{name} = {each:.6g}")
                label = f"at_{end:.1f}".replace(".", "v")
                lines.append(f"{name.replace('supply', label)} = {each:.6g}")
        else:
            lines.append(f"{name} = {value:.6g}")
    return "".join(line + "\n" for line in lines)


if __name__ == "__main__":
    sys.exit(main())
