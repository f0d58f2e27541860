# ----------------------------------------------------------------------------
# test_trim.py   trim fit, measurement files and bench figures
# ----------------------------------------------------------------------------

import itertools
from pathlib import Path

import numpy as np
import pytest

from willow import tester, trim

CASES   = Path(__file__).parent / "cases"
UNIT_B1 = np.array([1, 2, 4, 8, 16]) / 128
UNIT_B2 = np.array([1, 2, 4, 8, 16]) / 1024

# Bit weight errors against the stage's own diode at 1 sigma, from the kit's
# mismatch model (bit_match bench, typ, 2 samples of 24 copies, schematic).
# The dies below cover every bit out to COVERED_SIGMA, with either sign.
SIGMA_B1      = np.array([0.80, 1.34, 1.41, 1.93, 1.59]) / 100
SIGMA_B2      = np.array([0.47, 0.76, 1.14, 1.53, 1.83]) / 100
COVERED_SIGMA = 4

# weights of the die in tests/cases
CASE_V0 = 571.3
CASE_B1 = np.array([1.13, 1.84, 4.21, 7.88, 16.09]) / 128
CASE_B2 = np.array([0.91, 2.23, 3.86, 8.35, 15.71]) / 1024

# ----------------------------------------------------------------------------
# Synthetic die
# ----------------------------------------------------------------------------

def die_mv(v0, a0, a, c, b1, b2):
    return v0 * (a0 + trim.BIT_TABLE[b1] @ a) * (1 + trim.BIT_TABLE[b2] @ c)


def die_readings(v0, a0, a, c):
    return np.array([die_mv(v0, a0, a, c, b1, b2) for _, b1, b2 in trim.STEPS])


def case_text(name):
    return (CASES / name).read_text()


def reach_v0(a, c, fraction):
    highest = (0.875 + a.sum()) * (1 + c.sum())
    low, high = 600 / highest * 1.01, 600 / 0.875 * 0.99
    return low + fraction * (high - low)


def kit_dies(seed, count):
    rng = np.random.default_rng(seed)
    for _ in range(count):
        a = UNIT_B1 * (1 + SIGMA_B1 * rng.standard_normal(5))
        c = UNIT_B2 * (1 + SIGMA_B2 * rng.standard_normal(5))
        yield reach_v0(a, c, rng.uniform()), a, c


def trimmed_error(v0, a, c, noise_mv=0.0, rng=None):
    readings = die_readings(v0, 0.875, a, c)
    if noise_mv:
        readings = readings + noise_mv * rng.standard_normal(readings.size)
    weights = trim.fit(np.round(readings, 1))
    b1, b2, predicted = trim.choose(weights)
    trimmed = die_mv(v0, 0.875, a, c, b1, b2)
    return trim.error_pct(trimmed), predicted, trimmed


def worst_error(noise_mv, seed=11, count=300):
    rng = np.random.default_rng(seed + 1000)
    return max(abs(trimmed_error(v0, a, c, noise_mv, rng)[0])
               for v0, a, c in kit_dies(seed, count))

# ----------------------------------------------------------------------------
# Fit and choice
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("v0, a0, a, c", [
    (600.0, 0.875, UNIT_B1, UNIT_B2),
    (CASE_V0, 0.875, CASE_B1, CASE_B2),
    (652.4, 0.91, UNIT_B1 * 1.15, UNIT_B2 * 0.85),
])
def test_fit_recovers_every_weight(v0, a0, a, c):
    weights = trim.fit(die_readings(v0, a0, a, c))

    assert weights.base_mv == pytest.approx(v0 * a0, rel=1e-12)
    np.testing.assert_allclose(weights.b1_mv, v0 * a, rtol=1e-10)
    np.testing.assert_allclose(weights.b2, c, rtol=1e-10)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("seed", range(6))
def test_trim_within_limit_on_mismatched_dies(seed, sign):
    rng = np.random.default_rng(seed)
    spread = 0.15 if seed == 0 else rng.uniform(0, 0.15, size=(2, 5))
    a = UNIT_B1 * (1 + sign * (spread if seed == 0 else spread[0]))
    c = UNIT_B2 * (1 + sign * (spread if seed == 0 else spread[1]))

    # core voltage anywhere inside the die's reach, 1% from its ends
    highest = (0.875 + a.sum()) * (1 + c.sum())
    v0 = rng.uniform(600 / highest * 1.01, 600 / 0.875 * 0.99)

    weights = trim.fit(np.round(die_readings(v0, 0.875, a, c), 1))
    b1, b2, predicted = trim.choose(weights)
    trimmed = die_mv(v0, 0.875, a, c, b1, b2)

    assert abs(trim.error_pct(trimmed)) <= trim.LIMIT_PCT
    assert predicted == pytest.approx(trimmed, rel=5e-4)


def test_trim_within_limit_on_kit_mismatch():
    for v0, a, c in kit_dies(seed=5, count=300):
        error, predicted, trimmed = trimmed_error(v0, a, c)

        assert abs(error) <= trim.LIMIT_PCT
        assert predicted == pytest.approx(trimmed, rel=5e-4)


# every sign pattern of the ten bits at COVERED_SIGMA
def covered_dies():
    for signs in itertools.product((-1, 1), repeat=10):
        signs = np.array(signs)
        yield (UNIT_B1 * (1 + COVERED_SIGMA * SIGMA_B1 * signs[:5]),
               UNIT_B2 * (1 + COVERED_SIGMA * SIGMA_B2 * signs[5:]))


def test_code_grid_within_budget_at_covered_sigma():
    worst = 0.0
    for a, c in covered_dies():
        table = np.sort(np.outer(0.875 + trim.BIT_TABLE @ a, 1 + trim.BIT_TABLE @ c).ravel())
        worst = max(worst, (np.diff(table) / table[1:]).max() / 2 * 100)

    assert worst <= 0.085


# seven core voltages across the die's reach, with and without reading noise
@pytest.mark.parametrize("noise_mv", [0.0, tester.READING_NOISE_MV])
def test_trim_within_limit_at_covered_sigma_any_signs(noise_mv):
    rng = np.random.default_rng(3)
    worst = 0.0
    for a, c in covered_dies():
        for fraction in np.linspace(0, 1, 7):
            error, _, _ = trimmed_error(reach_v0(a, c, fraction), a, c, noise_mv, rng)
            worst = max(worst, abs(error))

    assert worst <= trim.LIMIT_PCT


# Listed miss: this die's bits are within ±15% but of mixed signs, up to
# 11 sigma of the kit's mismatch, far outside COVERED_SIGMA. Alpha jumps 3.8%
# from B1 15 to 16 while beta spans 2.9%, so no code comes within the limit,
# and the trim must print the die as a miss.
MIXED_B1 = np.array([1.05, 1.70, 3.81, 6.85, 18.13]) / 128
MIXED_B2 = np.array([1.12, 2.13, 3.92, 7.72, 14.81]) / 1024


def test_mixed_sign_die_outside_coverage_is_a_miss(capsys):
    table = np.array([[die_mv(591.98, 0.875, MIXED_B1, MIXED_B2, b1, b2)
                       for b2 in range(32)] for b1 in range(32)])
    best = table.flat[np.argmin(np.abs(table - 600))]
    assert trim.error_pct(best) == pytest.approx(0.305, abs=0.001)

    readings = trim.parse(CASES / "die_mixed_signs.txt")
    np.testing.assert_allclose(
        readings.values, np.round(die_readings(591.98, 0.875, MIXED_B1, MIXED_B2), 1))
    assert trim.main([str(CASES / "die_mixed_signs.txt")]) == 1
    output = capsys.readouterr().out
    assert "trimmed error +0.300 %" in output
    assert "verdict: miss" in output


# Reading noise of the trim bench, seeded, through the fit
def test_trim_within_limit_with_reading_noise():
    assert worst_error(tester.READING_NOISE_MV) <= trim.LIMIT_PCT


# Listed miss: at 0.5 mV rms the same dies are no longer held within the
# limit. The worst error grows about in proportion to the reading noise.
def test_reading_noise_growth_to_a_miss():
    rounding = worst_error(0.0)
    nominal = worst_error(tester.READING_NOISE_MV)
    large = worst_error(0.5)

    assert rounding < nominal < large
    assert large > trim.LIMIT_PCT


def test_choose_known_code():
    v0 = 600 / ((0.875 + 20 / 128) * (1 + 7 / 1024))
    weights = trim.fit(die_readings(v0, 0.875, UNIT_B1, UNIT_B2))

    b1, b2, predicted = trim.choose(weights)

    assert (b1, b2) == (20, 7)
    assert predicted == pytest.approx(600.0, abs=1e-9)
    assert trim.predict(weights).shape == (32, 32)


def test_error_pct_sign():
    assert trim.error_pct(601.5) == pytest.approx(0.25)
    assert trim.error_pct(597.0) == pytest.approx(-0.5)

# ----------------------------------------------------------------------------
# Register word
# ----------------------------------------------------------------------------

def test_reset_word_is_unity_code():
    assert trim.register_word(16, 0) == 0
    assert trim.word_codes(0) == (16, 0)


def test_word_both_ways():
    assert trim.register_word(5, 19) == 0b1010110011
    assert trim.format_word(0b1010110011) == "1010110011 (0x2b3)"
    assert trim.word_codes(0x2b3) == (5, 19)


def test_word_out_of_range():
    with pytest.raises(ValueError, match="must lie in 0 to 31"):
        trim.register_word(32, 0)
    with pytest.raises(ValueError, match="outside 10 bits"):
        trim.word_codes(1024)

# ----------------------------------------------------------------------------
# Measurement files
# ----------------------------------------------------------------------------

def test_case_die_met(capsys):
    readings = trim.parse(CASES / "die_met.txt")
    np.testing.assert_allclose(
        readings.values, np.round(die_readings(CASE_V0, 0.875, CASE_B1, CASE_B2), 1))
    assert readings.verify == (22, 2, 600.0)

    assert trim.main([str(CASES / "die_met.txt")]) == 0
    output = capsys.readouterr().out
    assert "0011000010 (0x0c2)" in output
    assert "verdict: met" in output


def test_case_die_miss(capsys):
    assert trim.main([str(CASES / "die_miss.txt")]) == 1
    output = capsys.readouterr().out
    assert "trimmed error +0.350 %" in output
    assert "verdict: miss" in output
    assert not any(line.startswith(("Error", "error:")) for line in output.splitlines())


def test_case_die_open(capsys):
    assert trim.main([str(CASES / "die_open.txt")]) == 0
    assert "still to be taken" in capsys.readouterr().out


def test_garbled_file_fails(capsys):
    with pytest.raises(trim.MeasurementError,
                       match=r"garbled.txt line 22: value '64l.3' is not a number"):
        trim.parse(CASES / "garbled.txt")
    assert trim.main([str(CASES / "garbled.txt")]) == 2
    assert "is not a number" in capsys.readouterr().err


def test_missing_reading_fails():
    with pytest.raises(trim.MeasurementError,
                       match=r"line 18: expected step b1_3, found b1_4"):
        trim.parse(CASES / "missing_reading.txt")


def test_missing_file_fails():
    with pytest.raises(trim.MeasurementError, match="cannot read"):
        trim.parse(CASES / "no_such_file.txt")


@pytest.mark.parametrize("old, new, message", [
    ("b2_3     31  8   644.1", "b2_2     31  4   641.3", r"line 23: step b2_2 is repeated"),
    ("b1_2      4 31", "b1_2      4 30", r"step b1_2 is taken at b1 4 and b2 31, found 4 30"),
    ("499.9", "-499.9", r"value -499.9 mV is not positive"),
    ("499.9", "0.0", r"value 0.0 mV is not positive"),
    ("499.9", "499.90", r"must be in mV with one decimal"),
    ("499.9", "5e2", r"must be in mV with one decimal"),
    ("base      0  0   499.9", "base      0  0", r"found 3 fields"),
    ("base      0", "bias      0", r"unknown step 'bias', expected base"),
    ("verify   22  2", "verify   22 32", r"code 32 is outside 0 to 31"),
    ("verify   22  2", "verify   22 x2", r"code 'x2' is not a whole number"),
    ("verify   22  2   600.0", "verify   22  2   600.0\nverify   22  2   600.0",
     r"extra line after the verify reading"),
    ("b2_4     31 16   648.7\nverify   22  2   600.0\n", "",
     r"die: step b2_4 is missing after line 23"),
])
def test_bad_line_fails(old, new, message):
    text = case_text("die_met.txt")
    assert old in text
    with pytest.raises(trim.MeasurementError, match=message):
        trim.parse_text(text.replace(old, new), "die")


def test_empty_file_fails():
    with pytest.raises(trim.MeasurementError, match="step base is missing"):
        trim.parse_text("# no readings\n", "empty")


def test_verify_at_other_code_fails():
    text = case_text("die_met.txt").replace("verify   22  2", "verify   21  2")
    with pytest.raises(trim.MeasurementError, match="taken at B1 21, B2 2"):
        trim.report(trim.parse_text(text, "die"))


def test_write_then_parse(tmp_path):
    values = np.round(die_readings(CASE_V0, 0.875, CASE_B1, CASE_B2), 1)
    trim.write(tmp_path / "die.txt", values, (22, 2, 600.04), comments=["round trip"])

    readings = trim.parse(tmp_path / "die.txt")

    np.testing.assert_array_equal(readings.values, values)
    assert readings.verify == (22, 2, 600.0)


def test_fit_refuses_bad_readings():
    with pytest.raises(ValueError, match="expected 11 readings"):
        trim.fit(np.full(10, 600.0))
    with pytest.raises(ValueError, match="positive number"):
        trim.fit(np.r_[np.full(10, 600.0), np.nan])

# ----------------------------------------------------------------------------
# Bench measurements
# ----------------------------------------------------------------------------

def test_box_tc_known_curves():
    assert tester.box_tc_ppm([-40, 42.5, 125], [594, 600, 597]) == pytest.approx(60.9106137)
    assert tester.box_tc_ppm([125, 42.5, -40], [597, 600, 594]) == pytest.approx(60.9106137)

    temps = np.arange(-40, 126, 5.0)
    rising = 600 * (1 + 50e-6 * (temps - 27))
    falling = 600 * (1 - 50e-6 * (temps - 27))
    assert tester.box_tc_ppm(temps, rising) == pytest.approx(49.96128, rel=1e-6)
    assert tester.box_tc_ppm(temps, falling) == pytest.approx(50.03878, rel=1e-6)


@pytest.mark.parametrize("temps, values", [
    ([-40, 125], [600.0]),
    ([27], [600.0]),
    ([-40, 125], [600.0, np.nan]),
    ([27, 27], [600.0, 601.0]),
])
def test_box_tc_refuses_bad_input(temps, values):
    with pytest.raises(ValueError):
        tester.box_tc_ppm(temps, values)


def test_sanity_window():
    assert tester.check_sane("base", 600.0) == 600.0
    for value in (399.9, 800.1, np.nan):
        with pytest.raises(tester.InsaneReading, match="outside 400 to 800 mV"):
            tester.check_sane("base", value)


def test_printed_value():
    lines = ["Doing analysis at TEMP = 27.000000", "vref_mv = 5.859696045591e+02"]
    assert tester.printed_value(lines, "vref_mv", "base") == pytest.approx(585.9696045591)
    with pytest.raises(tester.SimulationError, match="no vref_mv printed at base"):
        tester.printed_value(lines[:1], "vref_mv", "base")
    with pytest.raises(tester.SimulationError, match="not a number"):
        tester.printed_value(["vref_mv = nan(x)"], "vref_mv", "base")


def test_failed_operating_point_is_caught():
    tester.check_output(["Note: Starting dynamic gmin stepping", "No. of Data Rows : 1"], "op")
    tester.check_output(["Note: Transient op started",
                         "Note: Transient op finished successfully"], "op")
    for line in ("Note: Transient op failed", "Error: no such vector vref"):
        with pytest.raises(tester.SimulationError, match="ngspice"):
            tester.check_output(["Warning: source stepping failed", line], "op")


def test_pin_levels():
    assert set(tester.pin_levels(16, 0, 1.2).values()) == {0.0}
    levels = tester.pin_levels(5, 19, 1.2)
    assert "".join("1" if levels[pin] else "0" for pin in tester.PINS) == "1010110011"
    assert levels["d9"] == 1.2


def test_slots_deck():
    slots = [((16, 0), True, None), ((5, 19), True, "base"), ((5, 19), False, "unloaded")]
    deck = tester.slots_deck("/h/header.spice", "/h/cells.spice", "/p/netlists/willow_ref.sp",
                             "/p/benches/nodesets/tt_3.3V_27C.inc", slots, 3.3, 27, 1.2, 2.0, 1e-3,
                             50)
    lines = deck.splitlines()

    assert lines[0].startswith("*")
    assert ".include /h/header.spice" in lines
    assert ".include /p/benches/nodesets/tt_3.3V_27C.inc" in lines
    assert "xref vdd vddd 0 vref d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 willow_ref" in lines
    assert "vvdd   vdd   0  3.3" in lines
    assert "rd0   sd0  d0  1000" in lines
    assert "cd0   d0  0  1e-09" in lines
    assert "option temp=27 reltol=0.001 trtol=50" in lines
    assert "tran 1u 120u 0 2u" in lines
    assert lines[-1] == ".end"

    # d9 rises for B1 = 5, d2 stays low, the tester lets go for the last slot
    assert "vd9   sd9  0  pwl(0u 0 40u 0 41u 1.2 41.5u 1.2 42u 1.2 43u 1.2 121u 1.2)" in lines
    assert "vd2   sd2  0  pwl(0u 0 121u 0)" in lines
    assert "vtester  tester  0  pwl(0u 1 80u 1 81u 0 81.5u 0 82u 0 83u 0 121u 0)" in lines
    assert any(line.startswith("btester  vref  0  i = v(tester) * (v(vref) / 3e+09 + 2e-10)")
               for line in lines)


def test_slot_values_read_each_end():
    time = np.linspace(0, 120e-6, 1201)
    vref = 0.5 + 1e-3 * np.floor(time / 40e-6 + 1e-9)
    final, earlier = tester.slot_values(time, vref, 3)
    assert final == pytest.approx([501.0, 502.0, 503.0])
    assert earlier == pytest.approx([500.0, 501.0, 502.0])


def test_short_transient_fails():
    time = np.linspace(0, 100e-6, 101)
    with pytest.raises(tester.SimulationError, match="before the last slot"):
        tester.slot_values(time, np.full(101, 0.6), 3)


def test_nodeset_lines_keep_the_reference_nodes():
    printed = ["xref.va = 6.234450e-01", "vref = 6.001e-01", "xref.xcore.xq1a.s1 = 2.5e-10",
               "n.xref.xcore.xma1.nsg13_hv_pmos#bi = 3.3", "xref.xdac.k2_0 = 6.3e-06",
               "xref.xcore.xr0.dt = 0", "Doing analysis at TEMP = 27"]
    assert tester.nodeset_lines(printed) == [".nodeset v(xref.va)=0.623445",
                                             ".nodeset v(xref.xdac.k2_0)=6.3e-06"]
    with pytest.raises(tester.SimulationError, match="not a number|is nan"):
        tester.nodeset_lines(["xref.va = nan"])
    with pytest.raises(tester.SimulationError, match="no node"):
        tester.nodeset_lines(["vref = 0.6"])


def test_nodeset_file_falls_back(tmp_path):
    (tmp_path / "tt_3.3V_27C.inc").write_text(".nodeset v(xref.va)=0.62\n")
    assert tester.nodeset_file("tt", 3.3, 27.0, tmp_path) == tmp_path / "tt_3.3V_27C.inc"
    assert tester.nodeset_file("ss", 3.3, 27.0, tmp_path) == Path(tester.FALLBACK_NODESET)


def test_sweep_picks_each_temperature():
    temps = np.arange(-40, 126, 1.0)
    values = 600 + temps / 100
    assert tester.pick(temps, values, [-40, 27, 125]) == pytest.approx([599.6, 600.27, 601.25])
    with pytest.raises(tester.SimulationError, match="no point at 26.5 C"):
        tester.pick(temps, values, [26.5])

# ----------------------------------------------------------------------------
# Tester session
# ----------------------------------------------------------------------------

class FakeDie(tester.Die):
    """A synthetic die behind the bench's own reading counter."""

    def __init__(self):
        self.readings = 0
        self.vdd = self.temp = None
        self.taken = []

    def run_slots(self, name, slots):
        values = {}
        for word, connected, label in slots:
            if label is None:
                continue
            self.taken.append((label, connected))
            self.readings += connected
            values[label] = die_mv(CASE_V0, 0.875, CASE_B1, CASE_B2, *word)
        return values


def test_measurements_count_every_reading(tmp_path):
    die = FakeDie()

    result = tester.trim_sequence(die, tmp_path, seed=3)

    loaded = [step for step, connected in die.taken if connected]
    assert result["measurements"] == len(loaded) == 12
    assert loaded == list(trim.STEP_NAMES) + [trim.VERIFY]
    assert die.taken[-1] == ("the chosen code, unloaded", False)
    assert len(die.taken) == 13
    assert (die.vdd, die.temp) == (tester.TRIM_VDD, tester.TRIM_TEMP)

    # the untrimmed figure is the fit's, from noisy readings
    assert result["untrimmed"] == pytest.approx(
        die_mv(CASE_V0, 0.875, CASE_B1, CASE_B2, trim.RESET_B1, 0), rel=2e-3)


def test_reading_noise_is_seeded_and_sized():
    assert tester.reading_noise_mv(7, 3) == tester.reading_noise_mv(7, 3)
    assert tester.reading_noise_mv(7, 3) != tester.reading_noise_mv(7, 4)
    assert tester.reading_noise_mv(7, 3) != tester.reading_noise_mv(8, 3)

    draws = np.array([tester.reading_noise_mv(7, index) for index in range(20000)])
    assert draws.std() == pytest.approx(tester.READING_NOISE_MV, rel=0.03)
    assert abs(draws.mean()) < 0.03 * tester.READING_NOISE_MV


def test_noisy_readings_repeat(tmp_path):
    first = tester.trim_sequence(FakeDie(), tmp_path, seed=3)["readings"]
    again = tester.trim_sequence(FakeDie(), tmp_path, seed=3)["readings"]
    other = tester.trim_sequence(FakeDie(), tmp_path, seed=4)["readings"]

    assert first == again
    assert first.values != other.values


@pytest.mark.parametrize("text, message", [
    (None, "SIGNOFF_SEED is missing"),
    ("", "SIGNOFF_SEED is missing"),
    ("seven", "not a whole number"),
    ("-3", "not a whole number"),
    ("1.5", "not a whole number"),
])
def test_bad_seed_fails(text, message):
    with pytest.raises(tester.SimulationError, match=message):
        tester.signoff_seed(text)


def test_seed_read():
    assert tester.signoff_seed("12") == 12
