"""The trim procedure against synthetic channels whose answers are known."""

import pytest

from alcitrim import trim
from alcitrim import model_tester

UNIT = 9.524e3


def channel(r_fixed, unit=UNIT, trip=1.6523, c_ratio=2.0):
    """A channel whose R = r_fixed + code x unit (SEARCH = 1), gain = R x Cs/C1."""
    def gain(code):
        return (r_fixed + code * unit) * c_ratio

    def decide_trip(vrefc):
        return int(vrefc < trip)

    def decide_code(code, vrefc):
        out = trip + gain(code) * 200e-9
        return int(out > vrefc)
    return gain, decide_trip, decide_code


def test_trip_found_to_half_a_resolution():
    _, decide_trip, _ = channel(0.9e6, trip=1.6523)
    log = trim.TrimLog()
    trip = trim.find_trip(decide_trip, log=log)
    assert abs(trip - 1.6523) <= trim.TRIP_RESOLUTION / 2
    assert len(log.trip_steps) == 9  # 0.2 V / 2^9 = 0.39 mV


@pytest.mark.parametrize("r_fixed", [0.9e6 * 234 / 260, 0.9e6, 0.9e6 * 286 / 260])
def test_search_ends_on_largest_code_at_or_below_target(r_fixed):
    gain, decide_trip, decide_code = channel(r_fixed)
    log = trim.trim(decide_trip, decide_code)
    target = 2.4e6
    # every code at or below the found one is at or below target, the next is above
    # (up to the trip's half-resolution, 0.25 mV in 0.48 V)
    assert gain(log.code) <= target * (1 + 0.25e-3 / 0.48)
    assert log.code == 63 or gain(log.code + 1) > target * (1 - 0.25e-3 / 0.48)
    assert len(log.sar_steps) == 6


def test_trip_outside_window_fails():
    _, decide_trip, _ = channel(0.9e6, trip=1.80)
    with pytest.raises(trim.TrimError, match="outside"):
        trim.find_trip(decide_trip)


def test_undecided_comparator_fails():
    with pytest.raises(trim.TrimError, match="neither 0 nor 1"):
        trim.find_trip(lambda v: 0.5)


class SyntheticTester(trim.Tester):
    """A channel of known gain: R = r_fixed + code x unit (+ half a unit with SEARCH = 0),
    gain = R x 2, a comparator trip at `trip`; a controller that searches as the RTL does."""

    def __init__(self, r_fixed=0.9e6, trip=1.6523, comp_stuck=None, done_never=False):
        self.r_fixed, self.trip = r_fixed, trip
        self.comp_stuck, self.done_never = comp_stuck, done_never
        self.vrefc, self.pins, self.search, self.current = 1.65, 0, 0, 0.0
        self.select, self.start = 0, 0
        self.state, self.result, self.bit = "idle", 0, 0
        self._comp = 0
        self._reading = 0.0
        self.resets = 0

    def gain(self, code, search):
        return (self.r_fixed + (code + 0.5 * (not search)) * UNIT) * 2.0

    def set_vrefc(self, volts):
        self.vrefc = volts

    def set_code(self, code, search):
        self.pins, self.search = code, search

    def set_reference(self, current_na):
        self.current = current_na * 1e-9

    def set_select(self, controller):
        self.select = controller

    def set_start(self, level):
        self.start = level

    def pulse_reset(self):
        self.resets += 1
        self.state, self.result, self.bit = "idle", 0, 0

    def reading(self):
        return self._reading

    def ladder(self):
        if self.select:
            return self.result, int(self.state == "search")
        return self.pins, self.search

    def frame(self):
        code, search = self.ladder()
        out = self.trip + self.gain(code, search) * self.current
        self._reading = self.gain(code, search) * self.current
        self._comp = int(out > self.vrefc) if self.comp_stuck is None else self.comp_stuck
        # the controller at the frame's last STROBE fall
        if self.state == "idle" and self.start:
            self.state, self.result, self.bit = "search", 32, 32
        elif self.state == "search":
            if self._comp:
                self.result &= ~self.bit
            self.bit >>= 1
            self.result |= self.bit
            if not self.bit and not self.done_never:
                self.state = "done"

    def comp(self):
        return self._comp

    def done(self):
        return int(self.state == "done")

    def code(self):
        return self.result if self.state == "done" else 0


def largest_code_at_or_below(tester, target=2.4e6):
    return max(c for c in range(64) if tester.gain(c, 1) <= target)


@pytest.mark.parametrize("onchip", [False, True])
@pytest.mark.parametrize("r_fixed", [0.9e6 * 234 / 260, 0.9e6, 0.9e6 * 286 / 260])
def test_tester_and_onchip_paths_program_the_searched_code(onchip, r_fixed):
    tester = SyntheticTester(r_fixed=r_fixed)
    log = trim.run(tester, onchip=onchip)
    assert log.code == largest_code_at_or_below(tester)
    assert (tester.pins, tester.search, tester.select) == (log.code, 0, 0)
    # nine trip frames, the reference frame, six decisions (after START on-chip), then two
    # frames at 100 nA for the trimmed gain
    assert log.frames == 9 + 1 + (7 if onchip else 6) + 2
    assert log.gain_ohm == pytest.approx(tester.gain(log.code, 0))
    assert tester.resets == (1 if onchip else 0)


def test_comp_that_never_changes_fails():
    with pytest.raises(trim.TrimError, match="outside"):
        trim.run(SyntheticTester(comp_stuck=1))
    tester = SyntheticTester(r_fixed=2.0e6)
    with pytest.raises(trim.TrimError, match="past the high end"):
        trim.run(tester)


# a part whose right code is 0: R(0) x 2 = 2.3904 MOhm; past the high end; right code 63:
# R(63) x 2 = 2.3904 MOhm; past the low end (design review DR34)
R_CODE_0 = 1.1952e6
R_PAST_HIGH = 1.4e6
R_CODE_63 = 1.2e6 - 63.5 * UNIT
R_PAST_LOW = 0.5e6


@pytest.mark.parametrize("onchip", [False, True])
@pytest.mark.parametrize("r_fixed, code", [(R_CODE_0, 0), (R_CODE_63, 63)])
def test_parts_whose_right_code_is_an_end_code_pass(onchip, r_fixed, code):
    tester = SyntheticTester(r_fixed=r_fixed)
    assert largest_code_at_or_below(tester) == code
    log = trim.run(tester, onchip=onchip)
    assert log.code == code
    assert log.end_step is not None and log.end_step[0] == code
    # the end check is one more frame
    assert log.frames == 9 + 1 + (7 if onchip else 6) + 1 + 2


@pytest.mark.parametrize("onchip", [False, True])
@pytest.mark.parametrize("r_fixed, end", [(R_PAST_HIGH, "high"), (R_PAST_LOW, "low")])
def test_parts_past_either_end_of_the_span_fail(onchip, r_fixed, end):
    with pytest.raises(trim.TrimError, match=f"past the {end} end"):
        trim.run(SyntheticTester(r_fixed=r_fixed), onchip=onchip)


def test_end_check_vrefc_and_verdicts():
    trip = 1.65
    assert trim.end_vrefc(0, trip) == pytest.approx(trip + 0.48)
    assert trim.end_vrefc(63, trip) == pytest.approx(trip + 0.48 * 157.5 / 158.5)
    assert trim.end_vrefc(31, trip) is None
    trim.end_check(0, 0)
    trim.end_check(63, 1)
    with pytest.raises(trim.TrimError, match="high end"):
        trim.end_check(0, 1)
    with pytest.raises(trim.TrimError, match="low end"):
        trim.end_check(63, 0)
    with pytest.raises(trim.TrimError, match="neither 0 nor 1"):
        trim.end_check(63, 0.5)


@pytest.mark.parametrize("gain, ok", [(2.4e6, True), (2.4e6 * 1.0199, True),
                                      (2.4e6 * 0.9801, True), (2.4e6 * 1.0201, False),
                                      (2.4e6 * 0.9799, False), (float("nan"), False)])
def test_trimmed_gain_is_judged_against_two_percent(gain, ok):
    if ok:
        trim.judge_gain(gain)
    else:
        with pytest.raises(trim.TrimError, match="outside"):
            trim.judge_gain(gain)


def test_missing_done_fails():
    with pytest.raises(trim.TrimError, match="DONE did not come"):
        trim.run(SyntheticTester(done_never=True), onchip=True)


def test_garbled_done_and_code_fail():
    tester = SyntheticTester()
    tester.done = lambda: 2
    with pytest.raises(trim.TrimError, match="DONE"):
        trim.run(tester, onchip=True)
    tester = SyntheticTester()
    tester.code = lambda: 64
    with pytest.raises(trim.TrimError, match="no 6-bit code"):
        trim.run(tester, onchip=True)


@pytest.mark.parametrize("onchip", [False, True])
def test_model_channel_is_trimmed_to_its_expected_code(onchip, tmp_path):
    # ladder 4 % low and a 1.5 mV trip offset: R(code, 1) x 2 <= 2.4 MOhm up to code 35
    params = tmp_path / "params.txt"
    params.write_text("r_fixed_ohm 864000\nout_offset_int_v 0.0015\n")
    with model_tester.ModelTester(params=str(params), workdir=str(tmp_path)) as tester:
        log = trim.run(tester, onchip=onchip)
        reading = tester.reading()
    expected = max(c for c in range(64) if (864e3 + c * UNIT) * 2 <= 2.4e6)
    assert expected == 35
    assert log.code == expected
    assert abs(log.trip - 1.6515) <= trim.TRIP_RESOLUTION / 2
    # the reading carries the integrate phase's offset less the reset phase's
    assert reading == pytest.approx((864e3 + 35.5 * UNIT) * 2 * 100e-9 + 0.0015, rel=1e-9)


def test_model_tester_rejects_a_garbled_parameter_file(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("r_fixed_ohm nine hundred\n")
    with pytest.raises(model_tester.TesterError):
        model_tester.ModelTester(params=str(params), workdir=str(tmp_path))
    with pytest.raises(model_tester.TesterError, match="no parameter file"):
        model_tester.ModelTester(params=str(tmp_path / "missing.txt"))


@pytest.mark.parametrize("onchip", [False, True])
@pytest.mark.parametrize("r_fixed, code", [(R_PAST_HIGH, None), (R_CODE_0, 0),
                                           (R_PAST_LOW, None), (R_CODE_63, 63)])
def test_model_parts_at_and_past_the_span_ends(onchip, r_fixed, code, tmp_path, capsys):
    params = tmp_path / "params.txt"
    params.write_text(f"r_fixed_ohm {r_fixed!r}\n")
    argv = ["--params", str(params)] + (["--onchip"] if onchip else [])
    status = trim.main(argv)
    out, err = capsys.readouterr()
    if code is None:
        assert status == 1 and "past the" in err
    else:
        assert status == 0 and f"trimmed code {code}," in out


def test_trimmed_gain_outside_two_percent_exits_non_zero(tmp_path, capsys):
    # the reset phase 50 mV high: the search is sound, the reading 21 % low
    params = tmp_path / "params.txt"
    params.write_text("out_offset_reset_v 0.05\n")
    assert trim.main(["--params", str(params)]) == 1
    assert "lies outside 2.4 MOhm +- 2 %" in capsys.readouterr().err


@pytest.mark.parametrize("text", [b"", b"\n# nothing but a comment\n",
                                  bytes(range(256)) * 8, b"r_fixed_ohm 9e5 extra\n"])
def test_trim_script_rejects_an_empty_or_garbled_parameter_file(text, tmp_path, capsys):
    params = tmp_path / "params.txt"
    params.write_bytes(text)
    assert trim.main(["--params", str(params)]) == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and err[0].startswith("trim failed:")


def test_vcm_sets_the_model_vcm(capsys):
    assert trim.main(["--vcm", "1.70"]) == 0
    out = capsys.readouterr().out
    trip = next(line for line in out.splitlines() if line.startswith("trip "))
    # the model's trip sits at its own VCM: within the bisection's half interval of 1.70 V
    assert abs(float(trip.split()[1])) <= 0.5


def test_missing_icarus_fails_in_one_line(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("ALCITRIM_ICARUS", str(tmp_path))
    assert trim.main([]) == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "iverilog" in err[0]
