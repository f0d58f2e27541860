# ----------------------------------------------------------------------------
# test_dac.py   code grid of the trim DAC bench
# ----------------------------------------------------------------------------

import re

import numpy as np
import pytest

from willow import dac, trim
from willow.measure import MeasureError

# ----------------------------------------------------------------------------
# Largest gap
# ----------------------------------------------------------------------------

def test_even_grid_gives_half_step_over_target():
    grid = np.linspace(1.0, 2.0, 11)
    gap = dac.largest_gap_pct(grid, 1.0, 2.0)
    assert gap == pytest.approx(100 * 0.05 / 1.05, rel=1e-9)


def test_double_step_doubles_gap():
    fine = dac.largest_gap_pct(np.linspace(1.0, 1.2, 201), 1.0, 1.2)
    coarse = dac.largest_gap_pct(np.linspace(1.0, 1.2, 101), 1.0, 1.2)
    assert coarse / fine == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_widest_gap_wins_in_either_order(order):
    grid = np.array([1.0, 1.01, 1.02, 1.05, 1.06, 1.07])[::order]
    gap = dac.largest_gap_pct(grid, 1.0, 1.07)
    assert gap == pytest.approx(100 * 0.015 / 1.035, rel=1e-9)


def test_span_ends_between_codes():
    grid = np.array([0.9, 1.0, 1.02, 1.04, 1.06, 1.3])
    # targets stop at 1.15, short of the 1.06 to 1.3 midpoint
    gap = dac.largest_gap_pct(grid, 0.99, 1.15)
    assert gap == pytest.approx(100 * 0.09 / 1.15, rel=1e-9)


def test_targets_below_the_lowest_code():
    gap = dac.largest_gap_pct(np.linspace(1.0, 1.1, 11), 0.9, 1.1)
    assert gap == pytest.approx(100 * 0.1 / 0.9, rel=1e-9)


def test_targets_above_the_highest_code():
    gap = dac.largest_gap_pct(np.linspace(1.0, 1.1, 11), 1.0, 1.3)
    assert gap == pytest.approx(100 * 0.2 / 1.3, rel=1e-9)


@pytest.mark.parametrize("values", [[1.0], [1.0, np.nan, 1.2], []])
def test_garbled_outputs_fail(values):
    with pytest.raises(MeasureError):
        dac.largest_gap_pct(values, 1.0, 1.2)

# ----------------------------------------------------------------------------
# Code order and bit drivers
# ----------------------------------------------------------------------------

def test_gray_order_visits_every_code_once():
    codes = [dac.gray(slot) for slot in range(dac.CODES)]
    assert sorted(codes) == list(range(dac.CODES))
    steps = [bin(a ^ b).count("1") for a, b in zip(codes[:-1], codes[1:])]
    assert set(steps) == {1}


def pwl_points(deck, pin):
    """Times in us and levels of a bit source's pwl in the deck."""
    line = next(text for text in deck.splitlines() if text.startswith(f"v{pin} "))
    pairs = re.search(r"pwl\((.*)\)", line).group(1).split()
    return (np.array([float(text[:-1]) for text in pairs[0::2]]),
            np.array([float(text) for text in pairs[1::2]]))


@pytest.mark.parametrize("first", [0, 96, 1000])
def test_bit_sources_follow_gray_codes(first):
    slots = range(first, min(first + 24, dac.CODES))
    deck = dac.bench_deck("header.spice", "netlist.spice", 3.3, slots)
    ends = dac.slot_ends(len(slots))
    for bit, pin in enumerate(dac.PINS):
        times, levels = pwl_points(deck, pin)
        for slot, end in zip(slots, ends):
            level = np.interp(end, times, levels)
            assert level == pytest.approx(3.3 * (dac.gray(slot) >> bit & 1))


@pytest.mark.parametrize("first", [0, 512])
def test_every_bit_is_set_while_a_part_settles(first):
    deck = dac.bench_deck("header.spice", "netlist.spice", 2.7, range(first, first + 8))
    for pin in dac.PINS:
        times, levels = pwl_points(deck, pin)
        settling = np.linspace(0, dac.SETTLE_US, 9)
        assert np.all(np.interp(settling, times, levels) == 2.7)


def test_vdd_ramps_from_zero_before_the_settling_ends():
    deck = dac.bench_deck("header.spice", "netlist.spice", 2.7, range(0, 8))
    line = next(line for line in deck.splitlines() if line.startswith("vvdd "))
    pairs = re.search(r"pwl\((.*)\)", line).group(1).split()
    points = [(float(t.rstrip("u")) * (1e6 if not t.endswith("u") else 1), float(v))
              for t, v in zip(pairs[0::2], pairs[1::2])]
    assert points[0] == (0.0, 0.0)
    assert points[-1] == (dac.RAMP_US, 2.7)
    assert dac.RAMP_US < dac.SETTLE_US / 10


def test_the_sweep_loosens_reltol_for_its_own_transient():
    deck = dac.bench_deck("header.spice", "netlist.spice", 3.3, range(0, 8))
    lines = deck.splitlines()
    tran = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    assert lines[tran - 1] == "option reltol=0.001 trtol=7"
    assert not any(line.lower().startswith(".option") for line in lines)
    assert lines[tran] == f"tran 0.5u {dac.FIRST_US + 7 * dac.SLOT_US:g}u 0 2u uic"


def test_a_settled_part_passes():
    time = np.linspace(0, dac.FIRST_US, 200) * 1e-6
    dac.check_settled(time, 0.6 - 0.1 * np.exp(-time / 20e-6))


def test_a_part_still_charging_is_refused():
    # the b2_0 stack charging at slow: its 0.6 mV comes in over 130 us
    time = np.linspace(0, dac.FIRST_US, 200) * 1e-6
    out = 0.6 - 0.6e-3 * np.exp(-time / 130e-6)
    with pytest.raises(dac.NotSettled, match="still moved"):
        dac.check_settled(time, out)


def test_parts_cover_every_code_once():
    covered = [dac.gray(slot) for first in range(0, dac.CODES, dac.PART)
               for slot in range(first, min(first + dac.PART, dac.CODES))]
    assert sorted(covered) == list(range(dac.CODES))


def test_code_index_matches_pin_order():
    assert dac.code_index(trim.RESET_B1, 0) == 1 << dac.PINS.index("b1_4")
    assert dac.code_index(0, 1) == 1 << dac.PINS.index("b2_0")


def test_slot_values_read_each_end():
    ends = dac.slot_ends(4) * 1e-6
    time = np.sort(np.concatenate(([0.0], ends, ends[:-1] + 1e-6)))
    value = np.interp(time, ends, [1.0, 2.0, 3.0, 4.0])
    np.testing.assert_allclose(dac.slot_values(time, value, 4), [1.0, 2.0, 3.0, 4.0])


def test_slot_values_fail_without_a_point_at_an_end():
    ends = dac.slot_ends(4) * 1e-6
    time = np.array([0.0, ends[0], ends[1] + 2e-6, ends[2], ends[3]])
    with pytest.raises(dac.BenchError, match="slot 1"):
        dac.slot_values(time, np.ones(5), 4)


def test_short_transient_fails():
    ends = dac.slot_ends(4) * 1e-6
    time = np.array([0.0, ends[0], ends[1], ends[2]])
    with pytest.raises(dac.BenchError, match="before the last slot"):
        dac.slot_values(time, np.ones(4), 4)

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def ideal_outputs(reset_mv=600.0):
    b1 = np.arange(dac.CODES) >> trim.BITS
    b2 = np.arange(dac.CODES) & trim.FULL
    return reset_mv * (0.875 + b1 / 128) * (1 + b2 / 1024)


def test_report_of_an_ideal_dac(capsys):
    dac.report(ideal_outputs())
    figures = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert float(figures["reset_mv"]) == pytest.approx(600.0)
    # half a step of beta over the target, 1/2048 at most
    assert 0.04 < float(figures["gap_pct"]) < 100 / 2048


def test_report_refuses_a_dead_output():
    outputs = ideal_outputs()
    outputs[5] = 2.0
    with pytest.raises(dac.BenchError, match="outside"):
        dac.report(outputs)

# ----------------------------------------------------------------------------
# Parts run side by side
# ----------------------------------------------------------------------------

def test_parts_fill_every_code(tmp_path, monkeypatch):
    def fake(folder, deck_text, count):
        first = int(folder.name[5:])
        return np.array([0.5 + 1e-4 * dac.gray(slot)
                         for slot in range(first, first + count)])
    monkeypatch.setattr(dac, "simulate", fake)
    outputs = dac.run(tmp_path, "h", "n", 3.3, jobs=3)
    np.testing.assert_allclose(outputs, 1e3 * (0.5 + 1e-4 * np.arange(dac.CODES)))


def test_a_part_that_never_runs_fails_the_sweep(tmp_path, monkeypatch, capsys):
    def fake(folder, deck_text, count):
        if folder.name == "part_0256":
            raise dac.BenchError("ngspice stopped")
        return np.full(count, 0.6)
    monkeypatch.setattr(dac, "simulate", fake)
    with pytest.raises(dac.BenchError, match="ngspice stopped"):
        dac.run(tmp_path, "h", "n", 3.3, jobs=2)
    retries = capsys.readouterr().out
    assert retries.count("slots 256 to 383 stopped early") == len(dac.ATTEMPTS) - 1


def test_each_retry_tightens_the_step_or_the_truncation_error(tmp_path, monkeypatch):
    steps = []

    def fake(folder, deck_text, count):
        steps.append((re.search(r"^tran \S+ \S+ 0 (\S+) uic$", deck_text, re.M).group(1),
                      re.search(r"^option .*trtol=(\S+)$", deck_text, re.M).group(1)))
        raise dac.BenchError("ngspice stopped")
    monkeypatch.setattr(dac, "simulate", fake)
    with pytest.raises(dac.BenchError):
        dac.run_part(tmp_path, "h", "n", 3.3, range(0, 8))
    assert steps == [("2u", "7"), ("2u", "1"), ("1u", "1"), ("0.5u", "1")]


def test_a_part_not_settled_is_not_run_again(tmp_path, monkeypatch, capsys):
    def fake(folder, deck_text, count):
        raise dac.NotSettled("out with every bit set still moved")
    monkeypatch.setattr(dac, "simulate", fake)
    with pytest.raises(dac.NotSettled):
        dac.run(tmp_path, "h", "n", 3.3, jobs=1)
    assert "stopped early" not in capsys.readouterr().out
