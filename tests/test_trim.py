import re
from pathlib import Path

import pytest

from tokdrive import blocks, trim
from tokdrive.session import failures, values


def test_offset_pins_sign_and_magnitude():
    assert trim.offset_pins(0) == 0
    assert trim.offset_pins(5) == 5
    assert trim.offset_pins(-5) == 37
    assert trim.offset_pins(-31) == 63
    with pytest.raises(ValueError):
        trim.offset_pins(32)


def test_solve_known_answer_in_both_orders():
    # 190 kHz at code 8 and 214 kHz at code 24: 1.5 kHz a code, 200 kHz at 14.67
    assert trim.solve(8, 190.0, 24, 214.0, 200.0, 0, 31) == 15
    assert trim.solve(24, 214.0, 8, 190.0, 200.0, 0, 31) == 15


def test_solve_falling_line_and_clamp():
    # duty falls with code: 0.52 at -8 and 0.48 at +8 gives 0.5 at 0
    assert trim.solve(-8, 0.52, 8, 0.48, 0.5, -31, 31) == 0
    assert trim.solve(-8, 0.60, 8, 0.59, 0.5, -31, 31) == 31
    assert trim.solve(-8, 0.40, 8, 0.41, 0.5, -31, 31) == 31
    assert trim.solve(-8, 0.41, 8, 0.40, 0.5, -31, 31) == -31


def test_solve_refuses_flat_readings():
    with pytest.raises(ValueError):
        trim.solve(8, 200.0, 24, 200.0, 200.0, 0, 31)


# PIN LEVELS AND CODE STEPS

def test_pin_levels_match_the_world_deck():
    levels = trim.pin_levels(24, -8, 1.2)  # 11000 and 101000
    assert [levels[f"vf{bit}"] for bit in range(5)] == [0, 0, 0, 1.2, 1.2]
    assert [levels[f"vo{bit}"] for bit in range(6)] == [0, 0, 0, 1.2, 0, 1.2]
    assert trim.pin_levels(1, 1, 1.1)["vf0"] == 1.1 and trim.pin_levels(1, 1, 1.1)["vo0"] == 1.1
    with pytest.raises(ValueError):
        trim.pin_levels(32, 0, 1.2)
    with pytest.raises(ValueError):
        trim.pin_levels(16, -32, 1.2)


def test_a_code_step_rises_over_one_edge_from_the_old_level():
    points = trim.stepped([(0.0, 0.0)], 50e-6, 1.2)
    assert points == [(0.0, 0.0), (50e-6, 0.0), (50e-6 + 10e-9, 1.2)]
    assert trim.pwl_vector(points) == "[ 0 0 5e-05 0 5.001e-05 1.2 ]"
    down = trim.stepped(points, 80e-6, 0.0)
    assert trim.pwl_vector(down) == "[ 0 0 5e-05 0 5.001e-05 1.2 8e-05 1.2 8.001e-05 0 ]"


def test_a_step_must_follow_the_pins_history():
    with pytest.raises(ValueError):
        trim.stepped([(0.0, 0.0), (50e-6, 0.0), (50.01e-6, 1.2)], 40e-6, 0.0)
    with pytest.raises(ValueError):
        trim.stepped([], 1e-6, 1.2)
    with pytest.raises(ValueError):
        trim.pwl_vector([(1e-6, 0.0)])
    with pytest.raises(ValueError):
        trim.pwl_vector([(0.0, 0.0), (2e-6, 0.0), (1e-6, 1.2)])
    with pytest.raises(ValueError):
        trim.pwl_vector([])


def test_a_ramped_pin_rises_from_zero_with_the_cell():
    assert trim.ramped(1.3, 5e-6) == [(0.0, 0.0), (5e-6, 1.3)]
    assert trim.ramped(0.0, 5e-6) == [(0.0, 0.0), (5e-6, 0.0)]
    assert trim.pwl_vector(trim.ramped(1.3, 5e-6)) == "[ 0 0 5e-06 1.3 ]"
    # a code step after the ramp follows it
    assert trim.stepped(trim.ramped(1.3, 5e-6), 8e-6, 0.0)[-2:] == [(8e-6, 1.3), (8e-6 + 10e-9, 0.0)]
    with pytest.raises(ValueError):
        trim.stepped(trim.ramped(1.3, 5e-6), 4e-6, 0.0)
    with pytest.raises(ValueError):
        trim.ramped(1.2, -1e-6)
    with pytest.raises(ValueError):
        trim.ramped(1.2, 0.0)


# RESET STATE AFTER A RAMP

def reset_levels(vdd, **shares):
    levels = {node: share * vdd for node, share in trim.RESET_STATE.items()}
    levels.update({trim.SUPPLY if node == "supply" else f"v(xdut.xblocks.xschmitt.xlatch.{node})": share * vdd
                   for node, share in shares.items()})
    return levels


def test_a_part_in_its_reset_state_has_no_faults():
    assert trim.reset_faults(reset_levels(1.3), 1.3) == []
    # 9 % of the supply off a logic level and 1.5 % off the supply still count as there
    assert trim.reset_faults(reset_levels(1.1, q=0.09, q_n=0.91, supply=0.985), 1.1) == []


def test_a_latch_at_its_midpoint_or_the_wrong_way_round_is_a_fault():
    faults = trim.reset_faults(reset_levels(1.2, q=0.5), 1.2)
    assert faults == ["v(xdut.xblocks.xschmitt.xlatch.q) at 0.6 V for 0 V"]
    swapped = trim.reset_faults(reset_levels(1.2, q=1.0, q_n=0.0), 1.2)
    assert [fault.split()[0] for fault in swapped] == ["v(xdut.xblocks.xschmitt.xlatch.q)",
                                                       "v(xdut.xblocks.xschmitt.xlatch.q_n)"]
    # the same levels read against a supply of twice the size: every high node is half way
    high = [node for node, share in trim.RESET_STATE.items() if share == 1.0]
    assert [fault.split()[0] for fault in trim.reset_faults(reset_levels(1.2), 2.4)] == high


def test_a_supply_short_of_its_level_is_a_fault_where_a_logic_node_would_not_be():
    assert trim.reset_faults(reset_levels(1.2, supply=0.97), 1.2) == ["v(vdd) at 1.16 V for 1.2 V"]
    assert trim.reset_faults(reset_levels(1.2, q_n=0.97), 1.2) == []


def test_a_missing_or_garbled_reset_level_fails():
    levels = reset_levels(1.2)
    del levels["v(xdut.xblocks.xtrigen.vc)"]
    with pytest.raises(ValueError, match="vc"):
        trim.reset_faults(levels, 1.2)
    with pytest.raises(ValueError):
        trim.reset_faults(reset_levels(1.2, q=float("nan")), 1.2)
    with pytest.raises(ValueError):
        trim.reset_faults({}, 1.2)


def test_the_deck_saves_the_reset_nodes_and_ramps_the_audio_inputs_with_the_cell(tmp_path):
    (tmp_path / "ip").mkdir()
    for name in trim.COMPOSED:
        (tmp_path / name).write_text(".subckt a x\n.ends a\n")
    lines = trim.deck(tmp_path, "header.spice", "cells.spice").splitlines()
    saved = next(line for line in lines if line.startswith(".save")).split()[1:]
    assert set(trim.RESET_STATE) <= set(saved) and trim.PWM in saved
    assert "vinp sp 0 pwl(0 0 5e-06 0.6)" in lines and "vinn sn 0 pwl(0 0 5e-06 0.6)" in lines
    assert ".param fcode=16 ocode=0 ton=6e-06 toff=1" in lines


# THE BENCH WORLD

def ramp_branches(text):
    """Element names in the cell_ramp branches of a deck, (ramped, plain), in order."""
    ramped, plain, branch = [], [], None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".if":
            assert branch is None and "cell_ramp" in line
            branch = ramped
        elif words[0] == ".else":
            branch = plain
        elif words[0] == ".endif":
            branch = None
        elif branch is not None and not words[0].startswith(("*", ".")):
            branch.append(words[0])
    assert branch is None
    return ramped, plain


def test_every_source_of_the_world_ramps_and_the_cell_keeps_one_line_each():
    text = (Path(__file__).resolve().parents[1] / "bench/world.sp").read_text()
    ramped, plain = ramp_branches(text)
    assert ramped == plain
    assert {"bibias", "ribias", *trim.FTRIM_PINS, *trim.OTRIM_PINS} == set(plain)
    # the model's block runs copy these lines, so each must stand once, outside the branches
    assert len(blocks.world_lines(Path(__file__).resolve().parents[1], blocks.WORLD_CELL)) == 4
    assert not set(blocks.WORLD_CELL) & set(plain)
    assert ".ic v(vddp)={vdd}" in text.split(".if (cell_ramp > 0)")[1].split(".else")[0]


# WINDOWS

def test_window_arithmetic():
    # two edges after the start at 165 kHz: 2.2 periods of 6.06 us
    assert trim.first_edges(20e-6, 165.0) == pytest.approx(20e-6 + 2.2 / 165e3)
    # 5 periods of 5 us from an edge at 30 us, with the 0.2 period tail, then half periods more
    assert trim.window_stop(30e-6, 5e-6, 5) == pytest.approx(56e-6)
    assert trim.window_stop(30e-6, 5e-6, 5, 2) == pytest.approx(61e-6)
    assert trim.window_stop(30e-6, 5e-6, 10) == pytest.approx(81e-6)
    with pytest.raises(ValueError):
        trim.first_edges(20e-6, 0.0)
    with pytest.raises(ValueError):
        trim.window_stop(30e-6, -5e-6, 5)


def test_receiver_dc_sign_and_scale():
    # outp high 0.1 % of the period longer than outn, on 1.2 V: 1.2 mV at the bridge
    assert trim.receiver_dc(0.001, 1.2) * 1e3 == pytest.approx(1.2 * 700 / 762.8, rel=1e-6)
    assert trim.receiver_dc(-0.001, 1.2) < 0
    assert trim.receiver_dc(0.0, 1.2) == 0
    with pytest.raises(ValueError):
        trim.receiver_dc(1.5, 1.2)


# THE SEQUENCE ON A FAKE TESTER

class FakeTester:
    """Readings from a linear part: 10 mV at the receiver less 1 mV a code of otrim, carrier 176 kHz
    plus 1.5 kHz a code of ftrim, and away from the test conditions the carrier moves up by 8 %."""

    def __init__(self):
        self.vdd, self.temp, self.code = None, None, None
        self.log = []

    def power_up(self, vdd, temp, ftrim, otrim, dead=True):
        self.vdd, self.temp, self.code = vdd, temp, (ftrim, otrim)
        self.log.append(("power_up", vdd, temp, ftrim, otrim))
        self.dead = dead

    def step(self, ftrim, otrim):
        assert self.vdd is not None
        self.code = (ftrim, otrim)
        self.log.append(("step", ftrim, otrim))

    def offset(self):
        return 0.010 + 0.001 * self.code[1]

    def carrier(self):
        return 176.0 + 1.5 * self.code[0]

    def offset_and_carrier(self, khz=trim.SLOWEST_KHZ):
        assert (self.vdd, self.temp) == (1.2, 25.0)
        assert khz <= self.carrier()
        self.log.append(("read", khz))
        return self.offset(), self.carrier()

    def held(self, vdd, temp, khz):
        self.log.append(("held", vdd, temp))
        drift = 1.0 if (vdd, temp) == (1.2, 25.0) else 1.08
        return self.offset(), self.carrier() * drift


def test_sequence_steps_codes_on_one_part_and_holds_them():
    tester = FakeTester()
    figures = trim.sequence(tester, 1.3, 70.0)
    assert figures["ftrim_code"] == 16
    assert figures["otrim_code"] == -10
    assert figures["carrier_test_khz"] == pytest.approx(200.0)
    assert figures["carrier_khz"] == pytest.approx(216.0)
    assert figures["offset_raw_mv"] == pytest.approx(10.0)
    assert figures["offset_mv"] == pytest.approx(0.0, abs=1e-9)
    assert [entry[0] for entry in tester.log] == ["power_up", "read", "step", "read", "step", "read", "held"]
    assert tester.log[0] == ("power_up", 1.2, 25.0, 16, 0)
    assert tester.log[2] == ("step", 24, -8)
    assert tester.log[-1] == ("held", 1.3, 70.0)


class BentTester(FakeTester):
    """A part whose offset DAC steps 0.7 mV near zero and 1.3 mV beyond eight codes, so a line
    through codes 0 and 8 overshoots a raw offset of -15 mV."""

    def __init__(self, raw_mv):
        super().__init__()
        self.raw = raw_mv * 1e-3
        self.readings = 0

    def dac(self, code):
        near = max(-8, min(8, code))
        return 0.0007 * near + 0.0013 * (code - near)

    def offset(self):
        return self.raw + self.dac(self.code[1])

    def offset_and_carrier(self, khz=trim.SLOWEST_KHZ):
        self.readings += 1
        return super().offset_and_carrier(khz)

    def held(self, vdd, temp, khz):
        return self.offset(), self.carrier()


def test_second_solve_mends_an_overshoot_in_either_direction():
    for raw_mv in (-15.0, 15.0):
        tester = BentTester(raw_mv)
        figures = trim.sequence(tester, 1.2, 25.0)
        first = round(-raw_mv / 0.7)
        assert abs(raw_mv * 1e-3 + tester.dac(first)) > 0.004
        assert abs(figures["offset_mv"]) < 2.0  # 7.5 mV after the first solve
        assert figures["otrim_code"] * raw_mv < 0
        assert tester.readings == 4
        assert [entry[0] for entry in tester.log].count("step") == 3


class SignedTester(BentTester):
    """A DAC that steps 0.6 mV a code above zero and 1.0 mV below."""

    def dac(self, code):
        return 0.0006 * code if code > 0 else 0.0010 * code


def test_second_point_lies_on_the_side_that_the_code_takes():
    for raw_mv, code in ((15.0, -15), (-10.0, 17)):
        tester = SignedTester(raw_mv)
        figures = trim.sequence(tester, 1.2, 25.0)
        assert figures["otrim_code"] == code
        assert abs(figures["offset_mv"]) < 0.5
        assert tester.readings == 3


def test_no_second_solve_when_the_first_verify_holds():
    tester = FakeTester()
    trim.sequence(tester, 1.3, 70.0)
    assert [entry[0] for entry in tester.log].count("read") == 3


# THE TESTER ON A FAKE NGSPICE

class FakeSpice:
    """Answers the tester like ngspice on a part whose PWM rises every period from 10 us after en. The
    period follows the codes on the pins (176 kHz plus 1.5 kHz a code of ftrim, 8 % up away from
    1.2 V), and the duty gives 10 mV at the receiver less 1 mV a code of otrim. stall names the
    transient runs (counted from 1, tran or resume) that stop with 'timestep too small'. At en every
    node sits at its reset level, less any shares of the supply given in stuck."""

    def __init__(self, stall=(), edges_until=1.0, stuck=None):
        self.stall, self.edges_until, self.stuck = set(stall), edges_until, stuck or {}
        self.sent, self.trans, self.runs, self.started = [], [], 0, []
        self.params = {"vdd": 1.2, "fcode": 16, "ocode": 0, "cell_ramp": 0.0, "ton": 6e-6}
        self.found = {}

    def period(self):
        khz = 176.0 + 1.5 * self.codes[0]
        return 1 / (khz * 1e3 * (1.0 if self.params["vdd"] == 1.2 else 1.08))

    def run_to(self, until):
        self.runs += 1
        if self.runs in self.stall:
            raise trim.SpiceError(f"doAnalyses: TRAN:  Timestep too small; time = {self.time:.4g}")
        while self.edges[-1] + self.period() <= min(until, self.edges_until):
            self.edges.append(self.edges[-1] + self.period())
        self.time = until

    def start(self):
        word = self.params["ocode"]
        self.codes = [self.params["fcode"], -(word & 31) if word & 32 else word & 31]
        self.edges, self.time = [self.params["ton"] + 10e-6], 0.0

    def alter(self, command):
        pin, vector = re.match(r"alter @(v[fo]\d|vsup)\[pwl\] = \[ (.*) \]$", command).groups()
        numbers = [float(number) for number in vector.split()]
        if pin == "vsup":
            self.supply = numbers
            return
        bit = int(pin[2])
        high = numbers[-1] > self.params["vdd"] / 2
        if pin.startswith("vf"):
            self.codes[0] = self.codes[0] & ~(1 << bit) | high << bit
        else:
            word = abs(self.codes[1]) + 32 * (self.codes[1] < 0)
            word = word & ~(1 << bit) | high << bit
            self.codes[1] = -(word & 31) if word & 32 else word & 31

    def send(self, commands):
        self.sent.append(list(commands))
        lines = []
        for command in commands:
            if match := re.match(r"alterparam (\w+)=(\S+)", command):
                self.params[match[1]] = int(match[2]) if match[1].endswith("code") else float(match[2])
            elif command == "reset":
                self.start()
            elif command.startswith("alter @"):
                self.alter(command)
            elif match := re.match(r"stop when time > (\S+)", command):
                self.stop = float(match[1])
            elif command.startswith("tran"):
                self.trans.append(command)
                self.started.append(self.runs + 1)
                self.run_to(self.stop)
            elif command == "resume":
                self.run_to(self.stop)
            elif match := re.match(r"meas tran (\w+) when \S+ rise=(\d+) td=(\S+)", command):
                after = [edge for edge in self.edges if edge > float(match[3])]
                rise = int(match[2])
                if len(after) < rise:
                    raise trim.SpiceError(f"Error: measure  {match[1]}  when(WHEN) : out of interval")
                self.found[match[1]] = after[rise - 1]
            elif match := re.match(r"meas tran (\w+) find (\S+) at=(\S+)$", command):
                assert float(match[3]) <= self.time
                share = trim.RESET_STATE[match[2]] - self.stuck.get(match[2], 0.0)
                self.found[match[1]] = share * self.params["vdd"]
            elif match := re.match(r"meas tran (\w+)_duty avg", command):
                dc = 0.010 + 0.001 * self.codes[1]
                self.found[f"{match[1]}_duty"] = dc / (self.params["vdd"] * trim.RECEIVER)
            elif match := re.match(r"meas tran (\w+)_supply avg", command):
                self.found[f"{match[1]}_supply"] = self.params["vdd"]
            elif match := re.match(r"print (\w+)$", command):
                lines.append(f"{match[1]} = {self.found[match[1]]:.10e}")
        return "\n".join(lines) + "\n"


def test_tester_trims_a_running_part_in_one_transient():
    spice = FakeSpice()
    tester = trim.Tester(spice)
    figures = trim.trim_part(tester, 1.2, 25.0)
    assert (figures["ftrim_code"], figures["otrim_code"]) == (16, -10)
    assert figures["carrier_test_khz"] == pytest.approx(200.0)
    assert figures["carrier_khz"] == pytest.approx(200.0)
    assert figures["offset_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["retries"] == 0
    assert spice.trans == [f"tran {trim.STEP} 0.001 0 {trim.MAX_STEP}"]
    assert sum(batch.count("reset") for batch in spice.sent) == 1

    # at the test the part starts from its operating point with en at 2 us, and is read 25 us later
    assert spice.sent[0] == ["alterparam vdd=1.2", "alterparam fcode=16", "alterparam ocode=0",
                             "alterparam cell_ramp=0", "alterparam ton=2e-06", "reset", "option temp=25.0"]
    assert spice.sent[1][0] == "delete all" and spice.sent[1][-1] == spice.trans[0]
    assert not any(command.startswith("alter @") for command in spice.sent[1])
    assert tester.checks == 0
    assert 27e-6 < spice.found["r1_first"] <= 27e-6 + 1 / 200e3

    # the held reading starts on the verify reading's last edge
    verify_stop, held_first = spice.found["r3_stop"], spice.found["r4_first"]
    assert held_first == pytest.approx(verify_stop)
    assert spice.found["r4_stop"] - held_first == pytest.approx(10 / 200e3)
    assert tester.time < held_first + 11 / 200e3


def test_code_steps_are_alters_of_the_pins_that_change():
    spice = FakeSpice()
    tester = trim.Tester(spice)
    trim.trim_part(tester, 1.2, 25.0)
    alters = [command for batch in spice.sent for command in batch if command.startswith("alter @")]
    # (16, 0) to (24, -8) sets vf3, vo3 and the sign; (24, -8) to (16, -10) clears vf3 and sets vo1
    assert [command.split("[")[0] for command in alters] == [
        "alter @vf3", "alter @vo3", "alter @vo5", "alter @vf3", "alter @vo1"]
    first = float(alters[0].split()[6])
    assert first == pytest.approx(spice.found["r1_stop"], abs=2e-6)
    assert alters[0] == f"alter @vf3[pwl] = [ 0 0 {first:.12g} 0 {first + 10e-9:.12g} 1.2 ]"
    assert alters[3].rstrip(" ]").endswith(" 0") and alters[4].rstrip(" ]").endswith(" 1.2")
    second = spice.found["r2_first"]
    assert second >= first + trim.STEP_SETTLED


def test_the_held_run_at_a_corner_powers_up_from_a_dead_cell():
    spice = FakeSpice()
    tester = trim.Tester(spice)
    figures = trim.trim_part(tester, 1.3, 70.0)
    assert spice.trans == [f"tran {trim.STEP} 0.001 0 {trim.MAX_STEP}", f"tran {trim.STEP} 0.001 0 {trim.MAX_STEP} uic"]

    # the trimmed codes (16, -10) come up with the cell, en 1 us after the 5 us ramp, and no step follows
    restart = next(batch for batch in spice.sent[1:] if "reset" in batch)
    assert restart == ["alterparam vdd=1.3", "alterparam fcode=16", "alterparam ocode=42",
                       "alterparam cell_ramp=5e-06", "alterparam ton=6e-06", "reset", "option temp=70.0"]
    later = [command for batch in spice.sent[spice.sent.index(restart):] for command in batch]
    assert [command for command in later if command.startswith("alter @")] == [
        "alter @vsup[pwl] = [ 0 1.3 5e-06 0 ]"]
    assert later.index("alter @vsup[pwl] = [ 0 1.3 5e-06 0 ]") < later.index(spice.trans[1])
    assert tester.pins["vo1"] == [(0.0, 0.0), (5e-6, 1.3)] and tester.pins["vo2"] == [(0.0, 0.0), (5e-6, 0.0)]

    # the reset state is read at en, before the transient goes past it
    checks = [command for command in later if command.startswith("meas tran reset")]
    assert len(checks) == len(trim.RESET_STATE)
    assert all(command.endswith(" at=6e-06") for command in checks)
    assert spice.found["r4_first"] > 6e-6 + trim.HELD_SETTLED
    assert spice.found["r4_first"] < 6e-6 + trim.HELD_SETTLED + 1 / 216e3
    assert figures["carrier_khz"] == pytest.approx(216.0)
    assert figures["carrier_test_khz"] == pytest.approx(200.0)


def test_the_supply_ends_each_power_up_again():
    spice = FakeSpice()
    tester = trim.Tester(spice)
    figures = trim.trim_part(tester, 1.2, 25.0, (1.1, 1.3))
    restarts = [batch for batch in spice.sent[1:] if "reset" in batch]
    assert [batch[0] for batch in restarts] == ["alterparam vdd=1.1", "alterparam vdd=1.3"]
    assert all("alterparam cell_ramp=5e-06" in batch for batch in restarts)
    assert len(spice.trans) == 3
    assert figures["carrier_supply_khz"] == pytest.approx([216.0, 216.0])
    # the held reading at the test conditions runs on, so it needs no reset check
    assert spice.found["r4_first"] == pytest.approx(spice.found["r3_stop"])
    assert tester.checks == 2


def test_a_part_that_did_not_power_up_fails_loudly():
    for node in ("v(xdut.xblocks.xschmitt.xlatch.q)", "v(xdut.xblocks.xtrigen.vc)", "v(vdd)"):
        spice = FakeSpice(stuck={node: -0.5 if trim.RESET_STATE[node] == 0 else 0.5})
        tester = trim.Tester(spice)
        with pytest.raises(trim.SpiceError, match="did not power up") as error:
            trim.trim_part(tester, 1.3, 70.0)
        assert node in str(error.value)
        assert tester.retries == 0
        assert "r3_stop" in spice.found and "r4_first" not in spice.found


def test_a_held_part_that_did_not_power_up_fails_its_held_reading():
    class Stuck(FakeSpice):
        def send(self, commands):
            if "alterparam vdd=1.3" in commands:
                self.stuck = {"v(outn)": -0.5}
            return super().send(commands)

    spice = Stuck()
    with pytest.raises(trim.SpiceError, match=r"did not power up .* v\(outn\)"):
        trim.trim_part(trim.Tester(spice), 1.3, 70.0)
    assert "r3_stop" in spice.found and "r4_first" not in spice.found


def test_a_reset_level_that_ngspice_did_not_print_fails():
    class Silent(FakeSpice):
        def send(self, commands):
            text = super().send(commands)
            return "\n".join(line for line in text.split("\n") if not line.startswith("reset1_3 "))

    with pytest.raises(ValueError, match="vctrl"):
        trim.trim_part(trim.Tester(Silent()), 1.3, 70.0)


def test_a_stalled_sequence_runs_once_more_from_its_start_at_a_shorter_step():
    spice = FakeSpice(stall=[3])
    tester = trim.Tester(spice)
    figures = trim.trim_part(tester, 1.2, 25.0)
    assert figures["retries"] == 1
    assert [tran.split()[4] for tran in spice.trans] == [trim.MAX_STEP, "2n"]
    assert (figures["ftrim_code"], figures["otrim_code"]) == (16, -10)
    retry = spice.sent.index(next(batch for batch in spice.sent if batch[-1].endswith(" 0 2n")))
    assert spice.sent[retry - 1] == ["alterparam vdd=1.2", "alterparam fcode=16", "alterparam ocode=0",
                                     "alterparam cell_ramp=0", "alterparam ton=2e-06", "reset", "option temp=25.0"]


def test_a_stall_in_a_held_run_that_powers_up_retries_that_run_alone():
    clean = FakeSpice()
    trim.trim_part(trim.Tester(clean), 1.3, 70.0)
    spice = FakeSpice(stall=[clean.started[1] + 1])
    tester = trim.Tester(spice)
    figures = trim.trim_part(tester, 1.3, 70.0)
    assert figures["retries"] == 1
    assert [tran.split()[4] for tran in spice.trans] == [trim.MAX_STEP] * 2 + [trim.RETRY_STEP]
    restarts = [batch for batch in spice.sent if "reset" in batch]
    assert [batch[0] for batch in restarts] == ["alterparam vdd=1.2", "alterparam vdd=1.3", "alterparam vdd=1.3"]
    assert restarts[2] == restarts[1]
    assert figures["carrier_khz"] == pytest.approx(216.0)
    assert (figures["ftrim_code"], figures["otrim_code"]) == (16, -10)


def test_a_stall_at_a_supply_end_retries_that_end_alone_and_keeps_the_shorter_step():
    clean = FakeSpice()
    trim.trim_part(trim.Tester(clean), 1.2, 25.0, (1.1, 1.3))
    spice = FakeSpice(stall=[clean.started[1] + 1])
    figures = trim.trim_part(trim.Tester(spice), 1.2, 25.0, (1.1, 1.3))
    assert figures["retries"] == 1
    restarts = [batch[0] for batch in spice.sent if "reset" in batch]
    assert restarts == ["alterparam vdd=1.2", "alterparam vdd=1.1", "alterparam vdd=1.1", "alterparam vdd=1.3"]
    assert [tran.split()[4] for tran in spice.trans] == [trim.MAX_STEP] * 2 + [trim.RETRY_STEP] * 2
    assert figures["carrier_supply_khz"] == pytest.approx([216.0, 216.0])


def test_a_stall_in_the_held_run_at_the_test_conditions_restarts_the_whole_sequence():
    clean = FakeSpice()
    trim.trim_part(trim.Tester(clean), 1.2, 25.0)
    spice = FakeSpice(stall=[clean.runs])
    figures = trim.trim_part(trim.Tester(spice), 1.2, 25.0)
    assert figures["retries"] == 1
    assert [tran.split()[4] for tran in spice.trans] == [trim.MAX_STEP, trim.RETRY_STEP]
    restarts = [batch[0] for batch in spice.sent if "reset" in batch]
    assert restarts == ["alterparam vdd=1.2", "alterparam vdd=1.2"]
    assert figures["carrier_khz"] == pytest.approx(200.0)


def test_a_second_stall_stops_the_session():
    tester = trim.Tester(FakeSpice(stall=[2, 5]))
    with pytest.raises(trim.SpiceError):
        trim.trim_part(tester, 1.2, 25.0)
    assert tester.retries == 1


def test_other_errors_are_not_retried():
    class Broken(FakeSpice):
        def send(self, commands):
            if any(command.startswith("meas") for command in commands):
                raise trim.SpiceError("Error: no such vector v(outp)")
            return super().send(commands)

    tester = trim.Tester(Broken())
    with pytest.raises(trim.SpiceError):
        trim.trim_part(tester, 1.2, 25.0)
    assert tester.retries == 0


def test_a_part_that_stops_switching_fails_its_reading():
    tester = trim.Tester(FakeSpice(edges_until=115e-6))
    with pytest.raises(trim.SpiceError, match="fewer than 5 periods"):
        trim.trim_part(tester, 1.2, 25.0)


# TRANSCRIPTS

def test_transcript_values_and_failures():
    text = "ngspice 3 -> print x\nx = 1.5e-03\ntester_start = 3.5e-05 at= 3.5e-05\nnoise line\n"
    assert values(text) == {"x": 1.5e-3, "tester_start": 3.5e-5}
    assert failures(text) == []
    bad = "meas tran a when v(outp)=0.6 rise=1 failed!\nError: no such vector v(q)\n"
    assert len(failures(bad)) == 2


def test_operating_point_steps_are_not_failures_but_its_end_is():
    recovered = ("Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
                 "Note: Starting source stepping\nNote: Source stepping completed\n")
    assert failures(recovered) == []
    lost = recovered.replace("Note: Source stepping completed", "Warning: source stepping failed")
    assert failures(lost) == ["Warning: source stepping failed"]


# SUPPLY ENDS

class SupplyTester(FakeTester):
    """Away from 1.2 V the offset moves -60 mV a volt and the carrier +30 kHz a volt."""

    def held(self, vdd, temp, khz):
        self.log.append(("held", vdd, temp))
        return self.offset() - 0.060 * (vdd - 1.2), self.carrier() + 30.0 * (vdd - 1.2)


def test_the_nominal_session_holds_its_codes_at_both_supply_ends_in_order():
    tester = SupplyTester()
    figures = trim.sequence(tester, 1.2, 25.0, (1.1, 1.3))
    assert [entry for entry in tester.log if entry[0] == "held"] == [
        ("held", 1.2, 25.0), ("held", 1.1, 25.0), ("held", 1.3, 25.0)]
    assert figures["offset_supply_mv"] == pytest.approx([6.0, -6.0], abs=1e-9)
    assert figures["carrier_supply_khz"] == pytest.approx([197.0, 203.0])
    assert figures["offset_mv"] == pytest.approx(0.0, abs=1e-9)
    # the order of the ends is kept, not sorted
    tester = SupplyTester()
    figures = trim.sequence(tester, 1.2, 25.0, (1.3, 1.1))
    assert figures["offset_supply_mv"] == pytest.approx([-6.0, 6.0], abs=1e-9)


def test_only_the_nominal_part_at_the_test_conditions_holds_at_the_supply_ends():
    assert trim.ends_for("", 1.2, 25.0) == (1.1, 1.3)
    assert trim.ends_for("3", 1.2, 25.0) == ()
    assert trim.ends_for("", 1.1, 0.0) == ()
    assert trim.ends_for("", 1.2, 70.0) == ()
    assert trim.ends_for("", 1.3, 25.0) == ()


def test_report_prints_each_supply_end_under_the_judged_name_and_its_own():
    figures = {"offset_mv": 0.25, "offset_supply_mv": [6.5, -5.5], "carrier_supply_khz": [195.5, 202.5]}
    assert trim.report(figures, (1.1, 1.3)).splitlines() == [
        "offset_mv = 0.25",
        "offset_supply_mv = 6.5", "offset_at_1v1_mv = 6.5",
        "offset_supply_mv = -5.5", "offset_at_1v3_mv = -5.5",
        "carrier_supply_khz = 195.5", "carrier_at_1v1_khz = 195.5",
        "carrier_supply_khz = 202.5", "carrier_at_1v3_khz = 202.5",
    ]
    # a session with no supply ends prints none of their names
    assert trim.report({"offset_mv": 0.25, "offset_supply_mv": []}, ()) == "offset_mv = 0.25\n"


def test_report_refuses_a_count_that_does_not_match_the_ends():
    with pytest.raises(ValueError):
        trim.report({"offset_supply_mv": [6.5]}, (1.1, 1.3))
    with pytest.raises(ValueError):
        trim.report({"offset_supply_mv": [6.5, 1.0]}, ())
