import pytest

from tokdrive import trim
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


class FakeTester:
    """Readings from a linear part: 10 mV at the receiver less 1 mV a code of otrim, carrier 176 kHz
    plus 1.5 kHz a code of ftrim, and at the held corner the carrier moves up by 8 %."""

    def __init__(self):
        self.vdd, self.temp, self.code = None, None, None

    def set(self, vdd, temp, ftrim, otrim):
        self.vdd, self.temp, self.code = vdd, temp, (ftrim, otrim)

    def offset_and_carrier(self, khz=trim.SLOWEST_KHZ):
        assert (self.vdd, self.temp) == (1.2, 25.0)
        assert khz <= 176.0 + 1.5 * self.code[0]
        return 0.010 + 0.001 * self.code[1], 176.0 + 1.5 * self.code[0]

    def held(self, khz):
        return 0.010 + 0.001 * self.code[1], (176.0 + 1.5 * self.code[0]) * 1.08


def test_sequence_reads_the_carrier_in_the_held_run():
    figures = trim.sequence(FakeTester(), 1.3, 70.0)
    assert figures["ftrim_code"] == 16
    assert figures["otrim_code"] == -10
    assert figures["carrier_test_khz"] == pytest.approx(200.0)
    assert figures["carrier_khz"] == pytest.approx(216.0)
    assert figures["offset_raw_mv"] == pytest.approx(10.0)
    assert figures["offset_mv"] == pytest.approx(0.0, abs=1e-9)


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

    def offset_and_carrier(self, khz=trim.SLOWEST_KHZ):
        self.readings += 1
        return self.raw + self.dac(self.code[1]), 176.0 + 1.5 * self.code[0]

    def held(self, khz):
        return self.raw + self.dac(self.code[1]), 176.0 + 1.5 * self.code[0]


def test_second_solve_mends_an_overshoot_in_either_direction():
    for raw_mv in (-15.0, 15.0):
        tester = BentTester(raw_mv)
        figures = trim.sequence(tester, 1.2, 25.0)
        first = round(-raw_mv / 0.7)
        assert abs(raw_mv * 1e-3 + tester.dac(first)) > 0.004
        assert abs(figures["offset_mv"]) < 2.0  # 7.5 mV after the first solve
        assert figures["otrim_code"] * raw_mv < 0
        assert tester.readings == 4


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
    calls = []
    read = tester.offset_and_carrier
    tester.offset_and_carrier = lambda khz=trim.SLOWEST_KHZ: calls.append(khz) or read(khz)
    trim.sequence(tester, 1.3, 70.0)
    assert len(calls) == 3


def test_transcript_values_and_failures():
    text = "ngspice 3 -> print x\nx = 1.5e-03\ntester_start = 3.5e-05 at= 3.5e-05\nnoise line\n"
    assert values(text) == {"x": 1.5e-3, "tester_start": 3.5e-5}
    assert failures(text) == []
    bad = "meas tran a when v(outp)=0.6 rise=1 failed!\nError: no such vector v(q)\n"
    assert len(failures(bad)) == 2


def test_run_length_holds_the_periods_at_the_slowest_carrier():
    # 25 us settling, then up to one period to the first edge and 5 periods read, at 200 kHz
    assert trim.run_length(25e-6, 5, 200.0) == pytest.approx(25e-6 + 6.2 * 5e-6)
    assert trim.run_length(25e-6, 10, 100.0) > trim.run_length(25e-6, 10, 200.0)
    with pytest.raises(ValueError):
        trim.run_length(25e-6, 5, 0.0)


def test_receiver_dc_sign_and_scale():
    # outp high 0.1 % of the period longer than outn, on 1.2 V: 1.2 mV at the bridge
    assert trim.receiver_dc(0.001, 1.2) * 1e3 == pytest.approx(1.2 * 700 / 762.8, rel=1e-6)
    assert trim.receiver_dc(-0.001, 1.2) < 0
    assert trim.receiver_dc(0.0, 1.2) == 0
    with pytest.raises(ValueError):
        trim.receiver_dc(1.5, 1.2)


def test_operating_point_steps_are_not_failures_but_its_end_is():
    recovered = ("Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
                 "Note: Starting source stepping\nNote: Source stepping completed\n")
    assert failures(recovered) == []
    lost = recovered.replace("Note: Source stepping completed", "Warning: source stepping failed")
    assert failures(lost) == ["Warning: source stepping failed"]


class FlakySession:
    """Answers like ngspice, and stops the first tran with a given error."""

    def __init__(self, error):
        self.error, self.sent = error, []

    def send(self, commands):
        self.sent.append(commands)
        if commands[0].startswith("tran") and self.error:
            error, self.error = self.error, None
            raise trim.SpiceError(error)
        return "tester_duty = 1.0e-03\ntester_supply = 1.2\ntester_khz = 200.0\n"


def test_a_reading_is_tried_once_more_at_a_shorter_step():
    session = FlakySession("doAnalyses: TRAN:  Timestep too small; time = 3.4e-06")
    tester = trim.Tester(session)
    tester.set(1.2, 25.0, 16, 0)
    dc, khz = tester.offset_and_carrier()
    assert khz == pytest.approx(200.0)
    assert dc == pytest.approx(trim.receiver_dc(1e-3, 1.2))
    assert tester.retries == 1
    trans = [batch[0] for batch in session.sent if batch[0].startswith("tran")]
    assert trans[0].endswith(" 0 5n") and trans[1].endswith(" 0 2n")
    assert session.sent[-2] == ["reset", "option temp=25.0"]


def test_other_errors_are_not_retried():
    tester = trim.Tester(FlakySession("Error: no such vector v(outp)"))
    with pytest.raises(trim.SpiceError):
        tester.offset_and_carrier()
