"""Behavioural model of the two-level PWM driver, with its parameters from block runs at the corner."""

import json
import math
import os
import resource
import sys
import tomllib
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

RECEIVER_MW = 0.4
STRETCH_MW = 1.0
STRETCH_VDD = 1.3
TONE = 1e3
SETTLE_CYCLES = 1  # filter and cell settle well within one cycle of the tone
THD_CYCLES = 4
HARMONICS = 10
GRID = 0.25e-6  # receiver sampling step for the spectrum
TONE_STEPS = 12
TONE_WIDEN = 1.03
TONE_TOLERANCE = 5e-4  # amplitude, so the power lands within 0.1 %
SLOPE_STEP = 0.25  # differential volts, as the transfer run
SLOPE_PERIODS = 20
SEED = 1


# PARAMETERS

@dataclass
class Ramp:
    """Current triangle: turning points, ramp times and the shape of each ramp. A ramp's level, as
    a share of the span, is u + bend u (1 - u) + twist u (1 - u) (2u - 1) at u, its share of time."""
    low: float  # A
    high: float
    rise: float  # s
    fall: float
    bend_rise: float = 0.0
    twist_rise: float = 0.0
    bend_fall: float = 0.0
    twist_fall: float = 0.0

    @property
    def period(self):
        return self.rise + self.fall

    def shape(self, u, rising):
        bend, twist = (self.bend_rise, self.twist_rise) if rising else (self.bend_fall, self.twist_fall)
        return u + bend * u * (1 - u) + twist * u * (1 - u) * (2 * u - 1)

    def level(self, u, rising):
        """Current at a share u of a ramp; the falling ramp runs from high to low."""
        share = self.shape(u, rising)
        return self.low + (self.high - self.low) * (share if rising else 1 - share)

    def slope_ratio(self, rising):
        """Slope near the end of a ramp over that near its start."""
        bend, twist = (self.bend_rise, self.twist_rise) if rising else (self.bend_fall, self.twist_fall)
        return (1 - bend - twist) / (1 + bend - twist)


@dataclass
class Input:
    """iaudio against the differential input: polynomial coefficients, constant term first."""
    coefficients: list  # A, A/V, A/V^2, ...

    def current(self, volts):
        return float(np.polynomial.polynomial.polyval(volts, self.coefficients))

    @property
    def gain(self):
        return self.coefficients[1]


@dataclass
class Comparator:
    """Delay after the triangle crosses the reference, rising and falling, against reference level."""
    levels: list  # A
    up: list  # s
    down: list

    def delay(self, level, rising):
        delays = self.up if rising else self.down
        if len(self.levels) == 1:
            return delays[0]
        fit = np.polyfit(self.levels, delays, min(2, len(self.levels) - 1))
        return float(np.polyval(fit, level))


@dataclass
class Bridge:
    """Each side's transition starts when its first gate turns off and ends when the second turns
    on, timed from the PWM edge; between them the filter current sets the output. Side A (outp)
    rises on a rising PWM edge, side B (outn) on a falling one. Lists hold side A, then side B."""
    ron: float  # ohm, one P and one N device in series
    rise_start: list = field(default_factory=lambda: [0.0, 0.0])  # s
    rise_end: list = field(default_factory=lambda: [0.0, 0.0])
    fall_start: list = field(default_factory=lambda: [0.0, 0.0])
    fall_end: list = field(default_factory=lambda: [0.0, 0.0])


@dataclass
class World:
    """Cell and receiver of the bench world."""
    vdd: float
    cell_ohm: float = 5.0
    cell_farad: float = 10e-6
    quiescent: float = 0.0  # A drawn by the core
    coil_henry: float = 1e-3  # a side
    coil_ohm: float = 31.4  # a side
    receiver_farad: float = 100e-9
    receiver_ohm: float = 700.0


@dataclass
class Noise:
    """rms current at a decision, referred to the comparator input: the comparator alone (the
    Schmitt trigger's comparators) and with the input block ahead of it (the PWM comparator)."""
    carrier: float = 0.0  # A
    pwm: float = 0.0
    seed: int = SEED


@dataclass
class Driver:
    ramp: Ramp
    input: Input
    comparator: Comparator
    bridge: Bridge
    world: World
    noise: Noise = field(default_factory=Noise)


def ideal(vdd=1.2, gain=-8e-6, bend=0.0):
    """A driver with no delays, no noise, no Ron and a stiff cell. Its ramp is straight, or with a
    bend both ramps slow toward the high turning point (bend > 0) as a generator in moderate
    inversion does."""
    return Driver(
        ramp=Ramp(low=2e-6, high=10e-6, rise=2.5e-6, fall=2.5e-6, bend_rise=bend, bend_fall=-bend),
        input=Input([6e-6, gain]),
        comparator=Comparator(levels=[6e-6], up=[0.0], down=[0.0]),
        bridge=Bridge(ron=0.0),
        world=World(vdd=vdd, cell_ohm=1e-3),
    )


# LINEAR ALGEBRA

def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = np.max(np.sum(np.abs(matrix), axis=1))
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0 else 0
    scaled = matrix / 2 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for order in range(1, 16):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def root(function, start, stop, tolerance=1e-13):
    """The time in [start, stop] where an increasing or decreasing function crosses zero."""
    low, high = function(start), function(stop)
    if low == 0:
        return start
    if low * high > 0:
        return None
    for _ in range(200):
        middle = 0.5 * (start + stop)
        value = function(middle)
        if (value > 0) == (high > 0):
            stop, high = middle, value
        else:
            start, low = middle, value
        if stop - start < tolerance:
            break
    return start - low * (stop - start) / (high - low) if high != low else start


# CIRCUIT

class Circuit:
    """Filter current, receiver voltage and cell voltage for a bridge state s = sA - sB.
    State x = [i, vrx, vpin, 1]."""

    def __init__(self, world, ron):
        self.world = world
        henry = 2 * world.coil_henry
        ohm = 2 * world.coil_ohm + ron
        self.matrices = {}
        for state in (-1, 0, 1):
            a = np.zeros((4, 4))
            a[0] = [-ohm / henry, -1 / henry, state / henry, 0]
            a[1] = [1 / world.receiver_farad, -1 / (world.receiver_ohm * world.receiver_farad), 0, 0]
            a[2] = [-state / world.cell_farad, 0, -1 / (world.cell_ohm * world.cell_farad),
                    (world.vdd / world.cell_ohm - world.quiescent) / world.cell_farad]
            self.matrices[state] = a
        self.steps = {state: expm(a * GRID) for state, a in self.matrices.items()}

    def start(self):
        vpin = self.world.vdd - self.world.quiescent * self.world.cell_ohm
        return np.array([0.0, 0.0, vpin, 1.0])

    def advance(self, x, duration, state):
        if duration <= 0:
            return x
        return expm(self.matrices[state] * duration) @ x


class Run:
    """One run of the model: the carrier's ramps in turn, a PWM decision on each, and the bridge
    and filter between the edges. The receiver is sampled on a fixed grid."""

    def __init__(self, driver, signal, noisy=True):
        self.driver = driver
        self.signal = signal
        self.circuit = Circuit(driver.world, driver.bridge.ron)
        self.random = np.random.default_rng(driver.noise.seed)
        self.noisy = noisy
        self.time = 0.0
        self.x = self.circuit.start()
        self.sides = [0, 1]  # outp, outn
        self.pwm = 0
        self.high_time = 0.0  # outp high, for the duty
        self.samples = []
        self.next_sample = 0.0

    @property
    def state(self):
        return self.sides[0] - self.sides[1]

    def advance(self, until):
        """Run the filter on to a time, sampling the receiver on the way."""
        if until < self.time:
            until = self.time
        state = self.state
        if self.sides[0]:
            self.high_time += until - self.time
        while self.next_sample <= until:
            if self.next_sample > self.time:
                self.x = self.circuit.advance(self.x, self.next_sample - self.time, state)
                self.time = self.next_sample
            self.samples.append(self.x[1])
            self.next_sample = round(self.next_sample / GRID + 1) * GRID
            while self.next_sample + GRID <= until:
                self.x = self.circuit.steps[state] @ self.x
                self.time = self.next_sample
                self.samples.append(self.x[1])
                self.next_sample = round(self.next_sample / GRID + 1) * GRID
        self.x = self.circuit.advance(self.x, until - self.time, state)
        self.time = until

    def current_at(self, when):
        return self.circuit.advance(self.x, when - self.time, self.state)[0]

    def switch(self, edge, rising):
        """Both sides follow a PWM edge: side A with it, side B against it. A side's output moves
        at the start of its dead time when the filter current pulls it that way, else at the end."""
        bridge = self.driver.bridge
        moves = []
        for side, goes_high in ((0, rising), (1, not rising)):
            start = edge + (bridge.rise_start if goes_high else bridge.fall_start)[side]
            end = edge + (bridge.rise_end if goes_high else bridge.fall_end)[side]
            current = self.current_at(max(start, self.time))
            out = current if side == 0 else -current  # current leaving the side's output
            pulled = (out < 0) if goes_high else (out > 0)
            moves.append((start if pulled else end, side, int(goes_high)))
        for when, side, level in sorted(moves):
            self.advance(when)
            self.sides[side] = level

    def carrier(self, count):
        """count ramps, rising first, each with its PWM decision."""
        ramp, comparator, noise = self.driver.ramp, self.driver.comparator, self.driver.noise
        start = self.time
        for index in range(count):
            rising = index % 2 == 0
            duration = ramp.rise if rising else ramp.fall
            if self.noisy and noise.carrier > 0:
                # the Schmitt comparator that ends this ramp decides with its own noise
                slope = (ramp.high - ramp.low) / duration
                duration += self.random.normal(0.0, noise.carrier) / slope
            offset = self.random.normal(0.0, noise.pwm) if self.noisy and noise.pwm > 0 else 0.0

            def difference(when):
                level = ramp.level((when - start) / duration, rising)
                return level - self.driver.input.current(self.signal(when)) - offset

            crossing = root(difference, start, start + duration)
            if crossing is not None and self.pwm != int(rising):
                reference = self.driver.input.current(self.signal(crossing))
                edge = crossing + comparator.delay(reference, rising)
                self.pwm = int(rising)
                self.switch(max(edge, self.time), rising)
            start += duration
        self.advance(start)


# FIGURES

def receiver_wave(driver, amplitude, cycles, settle=SETTLE_CYCLES, noisy=True):
    """Receiver voltage over whole cycles of a tone of the given differential amplitude (V)."""
    run = Run(driver, lambda when: amplitude * math.sin(2 * math.pi * TONE * when), noisy)
    total = (settle + cycles) / TONE
    ramps = int(math.ceil(total / driver.ramp.period)) * 2 + 2
    run.carrier(ramps)
    first = int(round(settle / TONE / GRID))
    count = int(round(cycles / TONE / GRID))
    wave = np.array(run.samples[first:first + count])
    if len(wave) != count:
        raise ValueError(f"the run sampled {len(wave)} points of {count}")
    return wave


def harmonics(wave, cycles, count=HARMONICS):
    """Amplitudes of the tone and its harmonics over whole cycles."""
    spectrum = np.abs(np.fft.rfft(wave)) * 2 / len(wave)
    return np.array([spectrum[cycles * order] for order in range(1, count + 1)])


def thd_pct(amplitudes):
    return 100 * math.sqrt(float(np.sum(amplitudes[1:] ** 2))) / amplitudes[0]


def tone(driver, milliwatts, cycles=THD_CYCLES, noisy=True):
    """The input amplitude that puts the given power into the receiver, and the receiver's
    harmonics and wave there. The amplitude is bracketed and then bisected, because near clipping
    the receiver's tone grows unevenly with the input and rescaling can run away."""
    target = math.sqrt(2 * milliwatts * 1e-3 * driver.world.receiver_ohm)
    duty_slope = abs(driver.input.gain) / (driver.ramp.high - driver.ramp.low)
    results = {}

    def reached(amplitude):
        wave = receiver_wave(driver, amplitude, cycles, noisy=noisy)
        results[amplitude] = (harmonics(wave, cycles), wave)
        return results[amplitude][0][0]

    guess = target / (2 * driver.world.vdd * duty_slope * 0.9)
    guess *= target / reached(guess)
    low, high = guess, guess
    for _ in range(TONE_STEPS):
        if reached(low) <= target:
            break
        low /= TONE_WIDEN
    for _ in range(TONE_STEPS):
        if reached(high) >= target:
            break
        high *= TONE_WIDEN
    for _ in range(TONE_STEPS):
        if abs(results[low][0][0] / target - 1) < TONE_TOLERANCE or results[high][0][0] < target:
            break
        middle = 0.5 * (low + high)
        if reached(middle) < target:
            low = middle
        else:
            high = middle
    best = min(results, key=lambda amplitude: abs(results[amplitude][0][0] / target - 1))
    return best, *results[best]


def duty(driver, volts, periods=SLOPE_PERIODS, settle=40):
    """Share of time that outp is high at a DC input, over whole periods after settling."""
    run = Run(driver, lambda when: volts, noisy=False)
    run.carrier(2 * settle)
    before, began = run.high_time, run.time
    run.carrier(2 * periods)
    return (run.high_time - before) / (run.time - began)


def duty_slope(driver, step=SLOPE_STEP):
    return (duty(driver, step) - duty(driver, -step)) / (2 * step)


def noise_uv(wave, cycles, band=20e3):
    """rms of the receiver's in-band spectrum without the tone and its harmonics (an estimate)."""
    spectrum = np.abs(np.fft.rfft(wave)) * 2 / len(wave)
    bins = np.arange(len(spectrum))
    keep = (bins > 0) & (bins * TONE / cycles <= band) & (bins % cycles != 0)
    return 1e6 * math.sqrt(float(np.sum(spectrum[keep] ** 2)) / 2)


# BENCH

def corner_vdd(root, corner):
    """The supply that the specification gives a corner."""
    limits = tomllib.loads((root / "signoff/tokdrive.limits.toml").read_text())
    for entry in limits["corner"]:
        if entry["name"] == corner:
            return float(entry["vdd"])
    raise ValueError(f"no corner {corner} in the limits")


class Clock:
    """CPU seconds of the simulator runs, one entry a run."""

    def __init__(self):
        self.runs = {}

    def time(self, name, function, *arguments):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            return function(*arguments)
        finally:
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            self.runs[name] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def main():
    from . import blocks
    from .session import SpiceError

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model: the signoff environment is incomplete: {error}", file=sys.stderr)
        return 2
    root = Path.cwd()
    clock = Clock()
    figures = {}
    try:
        # The supply row at 1.3 V needs the stretch figure alone, so a run away from the corner's
        # own supply skips the whole-driver transfer run.
        own_supply = math.isclose(vdd, corner_vdd(root, corner), abs_tol=1e-6)
        runner = blocks.Runner(root, folder, header, netlist, vdd, clock)
        driver, readings = runner.driver()
        figures.update(readings)
        (folder / "driver.json").write_text(json.dumps(asdict(driver), indent=1))

        if own_supply:
            amplitude, amplitudes, wave = tone(driver, RECEIVER_MW)
            figures["thd_pct"] = thd_pct(amplitudes)
            figures["receiver_mw"] = 1e3 * amplitudes[0] ** 2 / 2 / driver.world.receiver_ohm
            figures["tone_mv"] = amplitude * 1e3
            figures["noise_uv"] = noise_uv(wave, THD_CYCLES)
            figures["hd2_pct"] = 100 * amplitudes[1] / amplitudes[0]
            figures["hd3_pct"] = 100 * amplitudes[2] / amplitudes[0]
            model_slope = duty_slope(driver)
            figures["model_slope"] = model_slope
            transistor_slope = runner.transfer(driver)
            figures["duty_slope"] = transistor_slope
            figures["slope_error_pct"] = 100 * (model_slope / transistor_slope - 1)
        if math.isclose(vdd, STRETCH_VDD, abs_tol=1e-6):
            _, amplitudes, _ = tone(driver, STRETCH_MW)
            figures["thd_1mw_pct"] = thd_pct(amplitudes)
            figures["stretch_mw"] = 1e3 * amplitudes[0] ** 2 / 2 / driver.world.receiver_ohm
    except (SpiceError, ValueError, KeyError, OSError) as error:
        print_figures(figures)
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, seconds in clock.runs.items():
        figures[f"cpu_{name}_s"] = seconds
    print("model: the noise figures are estimates from .noise at the corner, injected as a seeded "
          "sequence, because ngspice has no periodic noise analysis")
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
