# ----------------------------------------------------------------------------
# test_word_change.py   stimulus and figures of the word-change bench
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from willow import tester, trim, word_change as wc

VDDD = 1.2


def wave(levels, shape=None, settle_us=0.05, points=2000):
    """vref in mV over the bench's slots: from each edge it settles from the
    last level onto its own with settle_us, plus an optional shape(k, t) in
    mV inside slot k after its edge."""
    time = np.linspace(0, len(levels) * wc.SLOT_US, len(levels) * points + 1)
    vref = np.full_like(time, levels[0])
    for index in range(1, len(levels)):
        inside = time > index * wc.SLOT_US
        t = time[inside] - index * wc.SLOT_US
        vref[inside] = levels[index] + (levels[index - 1] - levels[index]) * np.exp(-t / settle_us)
        if shape is not None:
            vref[inside] += shape(index, t)
    return time, vref


def levels_of_words():
    return [600.0 + 0.5 * index for index in range(len(wc.WORDS))]


def test_words_start_at_reset_and_hold_the_row_edges():
    names = [name for name, _, _ in wc.WORDS]
    assert wc.WORDS[0][1:] == (16, 0)
    assert trim.register_word(16, 0) == 0
    pairs = {(wc.WORDS[k - 1][1:], wc.WORDS[k][1:]) for k in range(1, len(wc.WORDS))}
    assert ((15, 15), (15, 16)) in pairs          # B2 from 15 to 16
    assert ((15, 15), (16, 15)) in pairs          # B1 from 15 to 16
    assert ((16, 0), (15, 31)) in pairs           # boot to a far trimmed word
    assert len(set(names)) == len(names)


def test_pin_sources_have_5_ns_edges_at_each_change():
    pins = [tester.pin_levels(b1, b2, VDDD)["d4"] for _, b1, b2 in wc.WORDS]
    text = wc.pin_pwl(pins)
    points = [tuple(float(v.rstrip("u")) for v in pair)
              for pair in zip(text[4:-1].split()[0::2], text[4:-1].split()[1::2])]
    changes = [k for k in range(1, len(pins)) if pins[k] != pins[k - 1]]
    assert len(points) == 1 + 2 * len(changes)
    for (start, before), (end, after), k in zip(points[1::2], points[2::2], changes):
        assert start == pytest.approx(k * wc.SLOT_US)
        assert end - start == pytest.approx(wc.EDGE_NS * 1e-3)
        assert (before, after) == (pins[k - 1], pins[k])


def test_monotonic_steps_have_no_excursion():
    levels = levels_of_words()
    time, vref = wave(levels, settle_us=0.6)
    settled, found = wc.excursions(time, vref)
    assert settled == pytest.approx(levels)
    assert all(beyond == 0 for _, _, _, beyond in found)


def test_a_dip_below_both_values_is_the_figure():
    levels = levels_of_words()
    # a 3 mV dip 0.5 us after the edge of slot 3, gone within 3 us
    time, vref = wave(levels, lambda k, t: -3.0 * (k == 3) * np.exp(-((t - 0.5) / 0.3) ** 2))
    settled, found = wc.excursions(time, vref)
    name, old, new, beyond = found[2]
    assert name == wc.WORDS[3][0]
    assert (old, new) == pytest.approx((601.0, 601.5))
    # 3 mV below the new value is 2.5 mV below the lower, old one
    assert beyond == pytest.approx(2.5, abs=0.01)
    assert max(item[3] for item in found) == beyond


def test_an_overshoot_counts_from_the_higher_value():
    levels = levels_of_words()
    time, vref = wave(levels, lambda k, t: 2.0 * (k == 5) * np.exp(-((t - 1.0) / 0.3) ** 2))
    _, found = wc.excursions(time, vref)
    assert found[4][3] == pytest.approx(2.0, abs=0.01)


def test_a_slot_that_still_moves_fails():
    levels = levels_of_words()
    time, vref = wave(levels, lambda k, t: 0.2 * (k == 2) * t / wc.SLOT_US)
    with pytest.raises(wc.WordChangeError, match="still moved"):
        wc.excursions(time, vref)


def test_a_short_transient_fails():
    levels = levels_of_words()
    time, vref = wave(levels)
    keep = time < (len(levels) - 1) * wc.SLOT_US
    with pytest.raises(wc.WordChangeError, match="ends at"):
        wc.excursions(time[keep], vref[keep])
