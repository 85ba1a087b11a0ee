"""Block runs at the corner that give the model its parameters, and the whole-driver transfer run."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from .model import Bridge, Comparator, Driver, Input, Noise, Ramp, World
from .session import SpiceError, failures, values
from .trim import composed

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
WORLD_CELL = ("vbat", "rbat", "cbat", "vsup")
WORLD_RECEIVER = ("lfp", "rfp", "lfn", "rfn", "crx", "rrx")
RAMP_END = 48e-6
RAMP_STEP = 2e-9  # step limit of the generator run
RAMP_FROM = 20e-6  # past start-up at every corner
RAMP_EDGE = 0.05  # share of a ramp left out of the shape fit at each turning point
INPUT_SPAN = 0.5  # differential volts each way in the V-to-I sweep
INPUT_STEP = 0.05
INPUT_ORDER = 3
NOISE_BAND = ("100", "1g")
READ_FROM = 16e-6  # first transfer reading, as in the transfer bench
STEP_SETTLE = 6e-6  # from the end of the input ramp to the second reading
STEP_RAMP = 1e-6
READ_PERIODS = 6.5  # five whole periods from the first edge, with half a period to spare
CARRIER_SPARE = 0.93  # the driver's carrier may run this much slower than the generator's block run


# READINGS

def reading(found, name):
    """A figure that a run printed; a missing or non-finite one stops the model."""
    if name not in found:
        raise ValueError(f"the block run printed no {name}")
    value = found[name]
    if not math.isfinite(value):
        raise ValueError(f"the block run printed {name} = {value}")
    return value


def table(path, columns):
    """Columns of a wrdata file (scale in the first column of each pair); garbled text stops the model."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"no waveform file {path.name}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path.name} is garbled: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * columns or not np.all(np.isfinite(data)):
        raise ValueError(f"{path.name} holds {data.shape} values, not {columns} finite columns")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def world_lines(root, names):
    """Element lines of the bench world, so that the block runs see its cell and receiver."""
    text = (root / "bench/world.sp").read_text()
    lines = [line for line in text.split("\n") if line.split()[:1] and line.split()[0].lower() in names]
    if len(lines) != len(names):
        raise ValueError(f"bench/world.sp lacks some of {names}")
    return lines


SCALE = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)(meg|[kmunpf])?", text.lower())
    if not match:
        raise ValueError(f"{text} is not a SPICE number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def world(root, vdd):
    """The cell and receiver values of the bench world."""
    found = {}
    for line in world_lines(root, WORLD_CELL[1:3] + WORLD_RECEIVER):
        name, _, _, value = line.split()[:4]
        found[name.lower()] = spice_number(value)
    if found["lfp"] != found["lfn"] or found["rfp"] != found["rfn"]:
        raise ValueError("the model takes the two sides of the filter as equal")
    return World(vdd=vdd, cell_ohm=found["rbat"], cell_farad=found["cbat"], coil_henry=found["lfp"],
                 coil_ohm=found["rfp"], receiver_farad=found["crx"], receiver_ohm=found["rrx"])


# SHAPES

def ramp_shape(time, current):
    """Turning points, ramp times, and bend and twist of each ramp, averaged over whole ramps."""
    middle = 0.5 * (current.max() + current.min())
    above = current > middle
    ups = np.flatnonzero(~above[:-1] & above[1:])
    downs = np.flatnonzero(above[:-1] & ~above[1:])
    if len(ups) < 3 or len(downs) < 3:
        raise ValueError("the generator run holds fewer than three whole periods")
    peaks, valleys = [], []
    for up in ups:
        later = downs[downs > up]
        if len(later):
            peaks.append(up + int(np.argmax(current[up:later[0]])))
    for down in downs:
        later = ups[ups > down]
        if len(later):
            valleys.append(down + int(np.argmin(current[down:later[0]])))
    turns = sorted([(index, True) for index in peaks] + [(index, False) for index in valleys])
    low = float(np.mean(current[valleys]))
    high = float(np.mean(current[peaks]))
    fits = {True: [], False: []}
    times = {True: [], False: []}
    for (start, _), (stop, top) in zip(turns, turns[1:]):
        rising = top  # a ramp that ends on a peak rises
        u = (time[start:stop + 1] - time[start]) / (time[stop] - time[start])
        level = (current[start:stop + 1] - current[start]) / (current[stop] - current[start])
        keep = (u > RAMP_EDGE) & (u < 1 - RAMP_EDGE)
        basis = np.column_stack([u * (1 - u), u * (1 - u) * (2 * u - 1)])[keep]
        coefficients, *_ = np.linalg.lstsq(basis, (level - u)[keep], rcond=None)
        fits[rising].append(coefficients)
        times[rising].append(time[stop] - time[start])
    if not fits[True] or not fits[False]:
        raise ValueError("the generator run holds no whole rising and falling ramp")
    rise, fall = np.mean(fits[True], axis=0), np.mean(fits[False], axis=0)
    return Ramp(low=low, high=high, rise=float(np.mean(times[True])), fall=float(np.mean(times[False])),
                bend_rise=float(rise[0]), twist_rise=float(rise[1]),
                bend_fall=float(fall[0]), twist_fall=float(fall[1]))


def input_fit(volts, current, order=INPUT_ORDER):
    """Polynomial of iaudio against the differential input, and its worst departure from a line
    as a share of the current over the span."""
    if len(volts) <= order or np.ptp(volts) == 0:
        raise ValueError("the V-to-I sweep holds too few points")
    coefficients = np.polynomial.polynomial.polyfit(volts, current, order)
    line = np.polynomial.polynomial.polyfit(volts, current, 1)
    departure = current - np.polynomial.polynomial.polyval(volts, line)
    swing = abs(line[1]) * np.ptp(volts)
    return [float(value) for value in coefficients], float(np.max(np.abs(departure)) / swing)


NOISE_LINE = re.compile(r"^\s*onoise_total_(\S.*?)\s*=\s*([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)\s*$")


def noise_groups(text, groups):
    """Integrated output noise (V rms) of each group of devices from noise2's listing. A device's
    own total is dropped where its parts (thermal, flicker, ...) are listed after it."""
    entries = [(match[1], float(match[2])) for match in map(NOISE_LINE.match, text.split("\n")) if match]
    names = {name for name, _ in entries}
    totals = {name for name in names if any(other.startswith(name + "_") for other in names)}
    power = {}
    for name, value in entries:
        if name in totals:
            continue
        group = next((label for label, pattern in groups if re.search(pattern, name)), "other")
        power[group] = power.get(group, 0.0) + value * value
    if not power:
        raise ValueError("the noise run listed no device")
    return {group: math.sqrt(value) for group, value in power.items()}


def dead_time(bridge):
    """Longest dead time of either side on either edge."""
    return max(end - start for ends, starts in ((bridge.rise_end, bridge.rise_start), (bridge.fall_end, bridge.fall_start))
               for end, start in zip(ends, starts))


# RUNS

class Runner:
    """Writes and runs the decks in the run folder; each run's CPU time goes to the clock."""

    def __init__(self, root, folder, header, netlist, vdd, clock):
        self.root, self.folder, self.vdd, self.clock = Path(root), Path(folder), vdd, clock
        self.top = "\n".join([f'.include "{header}"', f'.include "{netlist}"', composed(self.root)])
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        (self.folder / ".spiceinit").write_text("".join(f"osdi {kit / name}\n" for name in OSDI))

    def run(self, name, body):
        path = self.folder / f"{name}.sp"
        path.write_text(f"* model block run: {name}\n{self.top}\n{body}\n.end\n")

        def simulate():
            environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder))
            done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, env=environment,
                                  capture_output=True, text=True)
            return done.stdout + done.stderr, done.returncode

        text, code = self.clock.time(name, simulate)
        (self.folder / f"{name}.log").write_text(text)
        if code != 0 or failures(text):
            raise SpiceError(f"{name} run failed: " + "; ".join(failures(text)[:3] or [f"exit {code}"]))
        return text

    # GENERATOR

    def ramp(self):
        body = "\n".join([
            *world_lines(self.root, WORLD_CELL),
            "bibias bat ibias i = 1u*(temper+273.15)/298.15",
            "ribias bat ibias 100meg",
            "ven sen 0 pwl(0 0 2u 0 2.01u {vdd})",
            "ren sen en 1k",
            # code 16 on the carrier pins through 1 kohm
            "vhigh sh 0 {vdd}",
            "rf4 sh f4 1k",
            *[f"rf{bit} 0 f{bit} 1k" for bit in range(4)],
            "xbias vdd 0 en ibias vbp vbpc ib_tg ib_in itun imin imax irf iro bias",
            "xdacf vdd 0 irf 0 f0 f1 f2 f3 f4 itun itun trimdac",
            "xtrigen vdd 0 en ib_tg vbp vbpc itun vctrl itri_a itri_b itri_c trigen",
            "xschmitt vdd 0 en itri_a itri_b imin imax vctrl schmitt",
            "vitri itri_c itri_pwm 0",
            "bimid bat imid i = 6u*(temper+273.15)/298.15",
            "rimid bat imid 100meg",
            "xpwm vdd 0 itri_pwm imid pwm icomp",
            "cpwm pwm 0 5f",
            ".control",
            "set num_threads=1",
            "set wr_singlescale=0",
            "save i(vitri) i(vsup)",
            f"tran 10n {RAMP_END:g} 0 {RAMP_STEP:g}",
            f"meas tran quiescent avg i(vsup) from={RAMP_FROM:g} to={RAMP_END:g}",
            'echo "quiescent = $&quiescent"',
            "linearize i(vitri)",
            "wrdata ramp.txt i(vitri)",
            "quit",
            ".endc",
        ])
        text = self.run("ramp", body)
        time, (current,) = table(self.folder / "ramp.txt", 1)
        keep = time >= RAMP_FROM
        return ramp_shape(time[keep], current[keep]), reading(values(text), "quiescent")

    # COMPARATOR

    def comparator(self):
        deck = (self.root / "bench/icomp.sp").read_text().split("\n")[1:]
        body = "\n".join(line for line in deck if not re.match(r"\s*\.(include|lib|end\b)|\s*\.param vdd=", line))
        found = values(self.run("icomp", body))
        levels = [2e-6, 6e-6, 10e-6]
        up = [reading(found, f"d_up_{level}_ns") * 1e-9 for level in (2, 6, 10)]
        down = [reading(found, f"d_dn_{level}_ns") * 1e-9 for level in (2, 6, 10)]
        return Comparator(levels=levels, up=up, down=down)

    # INPUT BLOCK

    def input(self):
        steps = int(round(2 * INPUT_SPAN / INPUT_STEP))
        body = "\n".join([
            "vbat bat 0 {vdd}",
            "rbat bat vdd 5",
            "bibias vdd ibias i = 1u*(temper+273.15)/298.15",
            "ribias vdd ibias 100meg",
            "ven sen 0 {vdd}",
            "ren sen en 1k",
            *[f"ro{bit} 0 otrim{bit} 1k" for bit in range(6)],
            "xbias vdd 0 en ibias vbp vbpc ib_tg ib_in itun imin imax irf iro bias",
            "xdaco vdd 0 iro otrim5 otrim0 otrim1 otrim2 otrim3 otrim4 osp osn trimdac",
            "xinblock vdd 0 inp inn ib_in osp osn iaudio inblock",
            "viaudio iaudio iref 0",
            "xpwm vdd 0 itri iref pwm icomp",
            "iitri vdd itri dc 6u ac 1",
            "cpwm pwm 0 5f",
            # differential input about 0.6 V through the bench's 1 kohm sources
            "vd d 0 0",
            "vcm cm 0 0.6",
            "einp sp cm d 0 0.5",
            "einn sn cm d 0 -0.5",
            "rinp sp inp 1k",
            "rinn sn inn 1k",
            ".control",
            "set num_threads=1",
            f"dc vd {-INPUT_SPAN:g} {INPUT_SPAN:g} {INPUT_STEP:g}",
            "wrdata vtoi.txt i(viaudio)",
            # the PWM comparator balanced at zero input for the noise run
            f"let balance = i(viaudio)[{steps // 2}]",
            "alter @iitri[dc] = $&balance",
            # the balanced comparator's operating point needs more Newton iterations than the default
            "option itl1=1000 itl2=1000",
            "op",
            f"noise v(xpwm.amp) iitri dec 10 {NOISE_BAND[0]} {NOISE_BAND[1]} 1",
            "setplot noise1",
            "wrdata noise.txt onoise_spectrum inoise_spectrum",
            "setplot noise2",
            "print all",
            "quit",
            ".endc",
        ])
        text = self.run("input", body)
        volts, (current,) = table(self.folder / "vtoi.txt", 1)
        if len(volts) != steps + 1:
            raise ValueError(f"the V-to-I sweep holds {len(volts)} points, not {steps + 1}")
        coefficients, nonlinearity = input_fit(volts, current)

        # NOISE
        frequency, (output, referred) = table(self.folder / "noise.txt", 2)
        transimpedance = output[0] / referred[0]
        groups = noise_groups(text, [("resistors", r"xinblock\.xcore\.xr[pn]\b"), ("comparator", r"xpwm\."),
                                     ("input", r"xinblock\.|xbias\.|xdaco\.")])
        for group in ("resistors", "comparator"):
            if groups.get(group, 0.0) <= 0:
                raise ValueError(f"the noise run gives the {group} no noise")
        if not transimpedance > 0:
            raise ValueError(f"the noise run gives a transimpedance of {transimpedance} ohm")
        total = math.sqrt(sum(value ** 2 for value in groups.values())) / transimpedance
        readings = {
            "vtoi_gain_ua_per_v": coefficients[1] * 1e6,
            "vtoi_mid_ua": coefficients[0] * 1e6,
            "vtoi_nonlinearity_pct": 100 * nonlinearity,
            "noise_comparator_na": groups["comparator"] / transimpedance * 1e9,
            "noise_resistors_na": groups["resistors"] / transimpedance * 1e9,
            "noise_total_na": total * 1e9,
            "noise_density_pa": float(np.interp(1e3, frequency, referred)) * 1e12,
        }
        noise = Noise(carrier=groups["comparator"] / transimpedance, pwm=total)
        return Input(coefficients), noise, readings

    # BRIDGE

    def bridge(self):
        period = 5e-6
        body = "\n".join([
            *world_lines(self.root, WORLD_CELL + WORLD_RECEIVER),
            "ven sen 0 {vdd}",
            "ren sen en 1k",
            f"vpwm spwm 0 pulse(0 {{vdd}} 1u 1n 1n {period / 2 - 1e-9:g} {period:g})",
            "rpwm spwm pwm 100",
            "xhb vdd 0 en pwm outp outn hbridge",
            ".control",
            "set num_threads=1",
            "op",
            # pwm low: outn high and outp low, the current runs from outn to outp
            "let load = (v(rxn) - v(rxp))/700",
            "let ron = (v(vdd) - v(outn) + v(outp))/load",
            'echo "ron_ohm = $&ron"',
            "save v(vdd) v(pwm) v(xhb.gate_p_a) v(xhb.gate_n_a) v(xhb.gate_p_b) v(xhb.gate_n_b)",
            f"tran 0.1n {1e-6 + 2.6 * period:g} 0 0.5n",
            "let half = 0.5*v(vdd)[0]",
            f"meas tran up when v(pwm)=$&half rise=1 td={1e-6 + period - 0.5e-6:g}",
            "meas tran down when v(pwm)=$&half fall=1 td=$&up",
            "meas tran na_off when v(xhb.gate_n_a)=$&half fall=1 td=$&up",
            "meas tran pa_on when v(xhb.gate_p_a)=$&half fall=1 td=$&up",
            "meas tran pb_off when v(xhb.gate_p_b)=$&half rise=1 td=$&up",
            "meas tran nb_on when v(xhb.gate_n_b)=$&half rise=1 td=$&up",
            "meas tran pa_off when v(xhb.gate_p_a)=$&half rise=1 td=$&down",
            "meas tran na_on when v(xhb.gate_n_a)=$&half rise=1 td=$&down",
            "meas tran nb_off when v(xhb.gate_n_b)=$&half fall=1 td=$&down",
            "meas tran pb_on when v(xhb.gate_p_b)=$&half fall=1 td=$&down",
            "quit",
            ".endc",
        ])
        found = values(self.run("bridge", body))
        at = {name: reading(found, name) for name in ("up", "down", "na_off", "pa_on", "pb_off", "nb_on",
                                                      "pa_off", "na_on", "nb_off", "pb_on")}
        bridge = Bridge(
            ron=reading(found, "ron_ohm"),
            rise_start=[at["na_off"] - at["up"], at["nb_off"] - at["down"]],
            rise_end=[at["pa_on"] - at["up"], at["pb_on"] - at["down"]],
            fall_start=[at["pa_off"] - at["down"], at["pb_off"] - at["up"]],
            fall_end=[at["na_on"] - at["down"], at["nb_on"] - at["up"]],
        )
        for name in ("rise_start", "rise_end", "fall_start", "fall_end"):
            if any(not 0 < value < 100e-9 for value in getattr(bridge, name)):
                raise ValueError(f"bridge {name} reads {getattr(bridge, name)} s")
        if not 0 < bridge.ron < 100:
            raise ValueError(f"bridge Ron reads {bridge.ron} ohm")
        return bridge

    # DRIVER

    def driver(self):
        ramp, quiescent = self.ramp()
        comparator = self.comparator()
        source, noise, readings = self.input()
        bridge = self.bridge()
        load = world(self.root, self.vdd)
        load.quiescent = quiescent
        driver = Driver(ramp=ramp, input=source, comparator=comparator, bridge=bridge, world=load, noise=noise)
        readings.update({
            "block_carrier_khz": 1e-3 / ramp.period,
            "itri_lo_ua": ramp.low * 1e6,
            "itri_hi_ua": ramp.high * 1e6,
            "ramp_ratio_rise": ramp.slope_ratio(True),
            "ramp_ratio_fall": ramp.slope_ratio(False),
            "ron_ohm": bridge.ron,
            "dead_ns": 1e9 * dead_time(bridge),
        })
        return driver, readings

    # WHOLE DRIVER

    def transfer(self, driver):
        """Duty slope of the whole driver from two DC steps, -0.25 and +0.25 V, five whole periods
        each on the PWM node, as the transfer bench reads it."""
        period = driver.ramp.period / CARRIER_SPARE
        step = READ_FROM + READ_PERIODS * period
        second = step + STEP_RAMP + STEP_SETTLE
        end = second + READ_PERIODS * period
        pwm = "v(xdut.xblocks.pwm)"
        body = "\n".join([
            f'.include "{self.root}/bench/world.sp"',
            f'.include "{self.root}/bench/dut.sp"',
            ".param fcode=16 ocode=0 ton=2u toff=1",
            f"vinp sp 0 pwl(0 0.475 {step:.9g} 0.475 {step + STEP_RAMP:.9g} 0.725)",
            f"vinn sn 0 pwl(0 0.725 {step:.9g} 0.725 {step + STEP_RAMP:.9g} 0.475)",
            "rinp sp inp 1k",
            "rinn sn inn 1k",
            ".control",
            "set num_threads=1",
            f"save v(outp) {pwm} v(bat)",
            f"tran 20n {end:.9g} 0 5n",
            "let half = 0.5*v(bat)[0]",
            "let duty = v(outp) gt half",
            f"meas tran start1 when {pwm}=$&half rise=1 td={READ_FROM:.9g}",
            f"meas tran stop1 when {pwm}=$&half rise=6 td={READ_FROM:.9g}",
            "meas tran duty_neg avg duty from=$&start1 to=$&stop1",
            f"meas tran start2 when {pwm}=$&half rise=1 td={second:.9g}",
            f"meas tran stop2 when {pwm}=$&half rise=6 td={second:.9g}",
            "meas tran duty_pos avg duty from=$&start2 to=$&stop2",
            "let duty_slope = (duty_pos - duty_neg)/0.5",
            "let carrier_khz = 5/(stop2 - start2)/1000",
            'echo "duty_slope = $&duty_slope"',
            'echo "carrier_khz = $&carrier_khz"',
            "quit",
            ".endc",
        ])
        found = values(self.run("transfer", body))
        self.transfer_khz = reading(found, "carrier_khz")
        self.transfer_us = end * 1e6
        return reading(found, "duty_slope")
