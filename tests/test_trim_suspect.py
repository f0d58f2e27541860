# ----------------------------------------------------------------------------
# test_trim_suspect.py   meter error and suspect readings of the trim
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from willow import tester, trim
from tests.test_trim import (UNIT_B1, UNIT_B2, covered_dies, die_mv, die_readings,
                             kit_dies, reach_v0)

CASES = Path(__file__).parent / "cases"

# First line of the error budget (README Sect. 4.2): code grid, resolution and
# reading noise through the fit, on dies at 4 sigma of the kit's mismatch
FIT_BUDGET_PCT   = 0.17
METER_BUDGET_PCT = 0.01
GLITCH_MV        = 2.0


def session(v0, a, c, glitch=None, noise_mv=0.0, rng=None, offset_mv=0.0, gain=0.0,
            verify=True):
    """One trim of a synthetic die: its readings through the meter, with noise
    and one glitched step if asked, then the fit, the verify reading and the
    suspect test. Returns the true trimmed error, the verify reading's error
    and the suspect flag."""
    def meter(value_mv):
        return value_mv * (1 + gain) + offset_mv

    values = meter(die_readings(v0, 0.875, a, c))
    if noise_mv:
        values = values + noise_mv * rng.standard_normal(values.size)
    if glitch is not None:
        step, size_mv = glitch
        values[trim.STEP_NAMES.index(step)] += size_mv
    values = np.round(values, 1)

    b1, b2, _ = trim.choose(trim.fit(values))
    true_mv = die_mv(v0, 0.875, a, c, b1, b2)
    if not verify:
        return trim.error_pct(true_mv), None, None, (b1, b2), None
    verify = meter(true_mv) + (noise_mv * rng.standard_normal() if noise_mv else 0.0)
    verify = round(verify, 1)
    _, threshold, glitched = trim.suspect(values, (b1, b2, verify))
    return trim.error_pct(true_mv), trim.error_pct(verify), glitched, (b1, b2), threshold

# ----------------------------------------------------------------------------
# Finding 1: the meter's offset and gain error
# ----------------------------------------------------------------------------

# Without a budget line: an offset on every reading goes about one to one
# into the trimmed error (nominal die, and a die whose core is 1.05 times it).
@pytest.mark.parametrize("v0, offset_mv, error", [
    (600.0, 1.0, -0.150),
    (630.0, 1.0, -0.161),
    (600.0, -1.0, 0.168),
])
def test_meter_offset_goes_into_the_trimmed_error(v0, offset_mv, error):
    assert session(v0, UNIT_B1, UNIT_B2, offset_mv=offset_mv)[0] == pytest.approx(error, abs=5e-4)


def test_meter_budget_line():
    error_mv = trim.METER_OFFSET_MV + trim.METER_GAIN * trim.TARGET_MV
    assert trim.error_pct(trim.TARGET_MV + error_mv) == pytest.approx(METER_BUDGET_PCT)


# Every sign pattern at 4 sigma, seven core voltages, reading noise, and the
# meter at each corner of its offset and gain error
@pytest.mark.parametrize("offset_sign, gain_sign", [(1, 1), (-1, -1), (1, -1), (-1, 1)])
def test_trim_through_a_meter_within_budget(offset_sign, gain_sign):
    rng = np.random.default_rng(3)
    worst = 0.0
    for a, c in covered_dies():
        for fraction in np.linspace(0, 1, 7):
            error = session(reach_v0(a, c, fraction), a, c, noise_mv=trim.READING_NOISE_MV,
                            rng=rng, offset_mv=offset_sign * trim.METER_OFFSET_MV,
                            gain=gain_sign * trim.METER_GAIN, verify=False)[0]
            worst = max(worst, abs(error))

    assert worst <= FIT_BUDGET_PCT + METER_BUDGET_PCT

# ----------------------------------------------------------------------------
# Finding 2: one glitched reading
# ----------------------------------------------------------------------------

def test_glitched_case_is_a_suspect_miss(capsys):
    readings = trim.parse(CASES / "die_glitch_b1_4.txt")
    expected = np.round(die_readings(600.0, 0.875, UNIT_B1, UNIT_B2), 1)
    expected[trim.STEP_NAMES.index("b1_4")] += GLITCH_MV
    np.testing.assert_allclose(readings.values, expected)
    assert readings.verify == (14, 18, round(die_mv(600.0, 0.875, UNIT_B1, UNIT_B2, 14, 18), 1))

    assert trim.main([str(CASES / "die_glitch_b1_4.txt")]) == 1
    output = capsys.readouterr().out
    assert "trimmed error +0.167 %" in output
    assert "verify against prediction +1.04 mV, suspect beyond ±0.98 mV" in output
    assert "verdict: suspect miss" in output


def test_met_case_is_not_suspect(capsys):
    assert trim.main([str(CASES / "die_met.txt")]) == 0
    assert "verify against prediction +0.00 mV" in capsys.readouterr().out


# The nominal die with one reading 2 mV off, no reading noise: the code the
# fit chooses, the trimmed error it leaves and whether the verify reading
# marks the die. Only b1_4 read high is caught; the glitches that go unseen
# leave at most 0.150% on this die.
NOMINAL_GLITCHES = [
    ("base", +1, (13, 25), +0.040, False), ("base", -1, (15, 7), -0.103, False),
    ("b1_0", +1, (15, 7), -0.103, False), ("b1_0", -1, (15, 9), +0.091, False),
    ("b1_1", +1, (15, 7), -0.103, False), ("b1_1", -1, (15, 9), +0.091, False),
    ("b1_2", +1, (15, 7), -0.103, False), ("b1_2", -1, (15, 9), +0.091, False),
    ("b1_3", +1, (15, 7), -0.103, False), ("b1_3", -1, (15, 9), +0.091, False),
    ("b1_4", +1, (14, 18), +0.168, True), ("b1_4", -1, (13, 23), -0.150, False),
    ("b2_0", +1, (16, 0), +0.000, False), ("b2_0", -1, (14, 16), -0.024, False),
    ("b2_1", +1, (14, 17), +0.072, False), ("b2_1", -1, (14, 16), -0.024, False),
    ("b2_2", +1, (14, 17), +0.072, False), ("b2_2", -1, (14, 16), -0.024, False),
    ("b2_3", +1, (14, 17), +0.072, False), ("b2_3", -1, (14, 16), -0.024, False),
    ("b2_4", +1, (15, 9), +0.091, False), ("b2_4", -1, (16, 0), +0.000, False),
]


@pytest.mark.parametrize("step, sign, code, error, caught", NOMINAL_GLITCHES)
def test_glitch_at_each_step_on_the_nominal_die(step, sign, code, error, caught):
    result = session(600.0, UNIT_B1, UNIT_B2, glitch=(step, sign * GLITCH_MV))[:4]
    assert result[3] == code
    assert result[0] == pytest.approx(error, abs=5e-4)
    assert result[2] is caught


# 300 dies drawn from the kit's mismatch, each step glitched by ±2 mV in turn
# (6600 sessions, no reading noise). A die ships when its verify reading is
# within the limit and it is not marked suspect. Recorded: the limit alone
# ships 1410 dies beyond 0.17% and 718 beyond 0.20%; with the suspect test,
# 134 and 8, the worst at 0.252% (verify reading 601.5 mV, rounded onto the
# limit).
def test_glitches_on_kit_dies():
    shipped_before, shipped_after = [], []
    for v0, a, c in kit_dies(seed=5, count=300):
        for step in trim.STEP_NAMES:
            for sign in (1, -1):
                error, verify_error, glitched, _, _ = session(v0, a, c, (step, sign * GLITCH_MV))
                if abs(verify_error) <= trim.LIMIT_PCT:
                    shipped_before.append(abs(error))
                    if not glitched:
                        shipped_after.append(abs(error))
    before, after = np.array(shipped_before), np.array(shipped_after)

    assert (len(before), len(after)) == (6379, 4744)
    assert ((before > 0.17).sum(), (before > 0.20).sum()) == (1410, 718)
    assert ((after > 0.17).sum(), (after > 0.20).sum()) == (134, 8)
    assert after.max() == pytest.approx(0.252, abs=5e-4)


# Dies with reading noise alone: how often a good die is marked suspect.
# Recorded: 16 of 20000, 0.08%, against 0.097% for 3.3 sigma of a normal
# distribution without the departure term, with thresholds from 0.62 to
# 1.02 mV.
def test_false_alarm_rate_on_reading_noise_alone():
    rng = np.random.default_rng(21)
    results = [session(v0, a, c, noise_mv=trim.READING_NOISE_MV, rng=rng)
               for v0, a, c in kit_dies(seed=20, count=20000)]
    thresholds = [result[4] for result in results]

    assert sum(result[2] for result in results) == 16
    assert (min(thresholds), max(thresholds)) == pytest.approx((0.62, 1.02), abs=0.005)

# ----------------------------------------------------------------------------
# The trim bench's session
# ----------------------------------------------------------------------------

class GlitchedDie(tester.Die):
    """The nominal die behind the bench's reading counter, its b1_4 reading
    GLITCH_MV high."""

    def __init__(self):
        self.readings = 0
        self.vdd = self.temp = None

    def run_slots(self, name, slots):
        values = {}
        for word, connected, label in slots:
            if label is None:
                continue
            self.readings += connected
            values[label] = (die_mv(600.0, 0.875, UNIT_B1, UNIT_B2, *word)
                             + (GLITCH_MV if label == "b1_4" else 0.0))
        return values


def test_bench_session_marks_a_glitched_reading(tmp_path, capsys):
    result = tester.trim_sequence(GlitchedDie(), tmp_path, seed=None)

    assert (result["b1"], result["b2"]) == (14, 18)
    assert result["suspect"]
    assert result["residual"] == pytest.approx(1.04, abs=0.005)
    assert result["measurements"] == 12
