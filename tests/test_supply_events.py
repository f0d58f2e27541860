# ----------------------------------------------------------------------------
# test_supply_events.py   stimulus and figures of the supply benches
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from willow import supply_events as se
from willow import tester, trim

VDD = 3.3
VDDD = 1.2
BASE = 655.0
PATHS = se.Paths("/run/header.spice", "/run/cells.spice", Path("/top/willow_ref.sp"),
                 Path("/nodesets/tt_3.3V_27C.inc"))


def pwl_points(text):
    """(time in us, V) of a 'pwl(...)' source."""
    assert text.startswith("pwl(") and text.endswith(")")
    words = text[4:-1].split()
    return [(float(t.rstrip("u")), float(v)) for t, v in zip(words[0::2], words[1::2])]


def source_line(deck, name):
    lines = [line for line in deck.splitlines() if line.split()[:1] == [name]]
    assert len(lines) == 1, name
    return lines[0]


def dip_wave(phases, shape=None, step_us=0.05):
    """vref in mV, flat at BASE over the dip schedule, plus shape(t) in mV."""
    stop = se.stop_us(se.START_US, phases)
    time = np.arange(0, stop + step_us / 2, step_us)
    vref = np.full_like(time, BASE)
    if shape is not None:
        vref += shape(time)
    return time, vref


def bump(centre_us, height_mv, width_us=0.5):
    return lambda t: height_mv * np.exp(-((t - centre_us) / width_us) ** 2)

# ---- schedule of vdd -------------------------------------------------------

def test_dip_schedule_falls_holds_returns_and_steps():
    phases = se.dip_phases(VDD, [1.64, 0.8])
    points = se.vdd_points(VDD, se.START_US, phases)
    t0 = se.START_US
    dip_end = t0 + se.EDGE_US + se.BOTTOM_US + se.EDGE_US + se.RECOVER_US
    assert np.array(points[:5]) == pytest.approx(np.array([
        (0, VDD), (t0, VDD), (t0 + 1, 1.64), (t0 + 51, 1.64), (t0 + 52, VDD)]))
    assert (dip_end, VDD) in points
    assert (dip_end + 1, 0.8) in points
    # down to 2.7 V, then the plain step to 3.6 V in 1 us, each held
    step = 2 * (dip_end - t0) + t0 + se.EDGE_US + se.STEP_HOLD_US
    assert np.array(points[-4:]) == pytest.approx(np.array([
        (step - se.STEP_HOLD_US, 2.7), (step, 2.7), (step + 1, 3.6),
        (step + 1 + se.STEP_HOLD_US, 3.6)]))


@pytest.mark.parametrize("supply, depths, return_us", [
    (3.3, [1.64, 0.8], 1), (2.7, [1.93, 0.8], 1), (3.6, [1.56, 0.8], 1),
    (2.7, [2.2, 1.8, 1.4, 1.0], 1), (3.6, [1.56, 0.8], 10)])
def test_every_schedule_has_rising_times_and_ends_at_its_stop(supply, depths, return_us):
    phases = se.dip_phases(supply, depths, return_us)
    times = [t for t, _ in se.vdd_points(supply, se.START_US, phases)]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert times[-1] == pytest.approx(se.stop_us(se.START_US, phases))


def test_a_phase_without_hold_adds_no_second_point():
    phases = [se.Phase("down", 2.0, 1, 0), se.Phase("up", 3.0, 1, 5)]
    assert se.vdd_points(3.0, 10, phases) == [(0.0, 3.0), (10, 3.0), (11, 2.0), (12, 3.0),
                                              (17, 3.0)]


def test_slow_supply_steps_from_its_own_level():
    phases = se.dip_phases(2.7, [1.93, 0.8])
    assert [p.role for p in phases] == ["fall", "return", "fall", "return", "step"]
    assert phases[-1].level == 3.6


def test_return_edge_can_be_slower():
    phases = se.dip_phases(VDD, [1.64], return_us=10)
    back = se.events(VDD, se.START_US, phases)[1]
    assert back.phase.role == "return"
    assert back.edge_end_us - back.start_us == pytest.approx(10)


def test_depth_by_process():
    assert [se.first_depth(p) for p in ("tt", "ss", "ff")] == [1.64, 1.93, 1.56]
    with pytest.raises(se.SupplyEventError, match="not one of"):
        se.first_depth("sf")


def test_a_dip_must_lie_below_the_supply():
    with pytest.raises(se.SupplyEventError, match="not below the supply"):
        se.dip_phases(2.7, [2.9])

# ---- decks -----------------------------------------------------------------

def test_ramp_deck_starts_from_zero_without_the_nodeset():
    phases = se.ramp_phases(VDD, 1000)
    points = se.vdd_points(0.0, 0.0, phases)
    deck = se.tran_deck("ramp", PATHS, VDD, VDDD, 27, points, 1.0, 7, uic=True)
    assert np.array(pwl_points(source_line(deck, "vvdd").split(None, 3)[3])) == pytest.approx(
        np.array([(0, 0), (1000, VDD), (1000 + se.RAMP_HOLD_US, VDD)]))
    assert "tran 0.1u 1300u 0 1u uic" in deck.splitlines()
    assert str(PATHS.nodeset) not in deck
    assert source_line(deck, "vvddd").split()[3] == f"{VDDD:g}"


def test_dip_deck_starts_from_the_nodeset():
    phases = se.dip_phases(VDD, [1.64, 0.8])
    points = se.vdd_points(VDD, se.START_US, phases)
    deck = se.tran_deck("dip", PATHS, VDD, VDDD, 27, points, 1.0, 7, uic=False)
    assert f".include {PATHS.nodeset}" in deck.splitlines()
    assert not any(line.startswith("tran") and "uic" in line for line in deck.splitlines())
    assert np.array(pwl_points(source_line(deck, "vvdd").split(None, 3)[3])) == pytest.approx(
        np.array(points))


def test_the_word_is_held_on_every_pin_through_1_kohm():
    deck = se.sweep_deck(PATHS, VDD, VDDD, 27, se.SWEEP_LOW_V, se.SWEEP_STEP_V)
    levels = tester.pin_levels(26, 12, VDDD)
    assert trim.register_word(26, 12) == 0b0101001100
    for pin in tester.PINS:
        name, plus, minus, value = source_line(deck, f"v{pin}").split()
        assert (plus, minus, float(value)) == (f"s{pin}", "0", levels[pin])
        assert source_line(deck, f"r{pin}").split()[1:] == [f"s{pin}", pin, "1000"]
    assert "cload vref 0 2e-12" in deck.splitlines()
    assert ".options klu" in deck.splitlines()
    assert "xref vdd vddd 0 vref " + " ".join(tester.PINS) + " willow_ref" in deck.splitlines()


def test_sweep_deck_runs_from_the_supply_down_to_0_8_v():
    deck = se.sweep_deck(PATHS, VDD, VDDD, 27, 0.8, 0.01)
    assert "dc vvdd 3.3 0.795 -0.01" in deck.splitlines()
    assert source_line(deck, "vvdd").split()[3] == "3.3"
    assert f".include {PATHS.nodeset}" in deck.splitlines()

# ---- sweep figures ---------------------------------------------------------

def ramp_wave(bump_mv, at_us, ramp_us=1000.0):
    phases = se.ramp_phases(VDD, ramp_us)
    stop = se.stop_us(0.0, phases)
    time = np.linspace(0, stop, 20001)
    vref = BASE * np.clip(time / (0.6 * ramp_us), 0, 1) + bump(at_us, bump_mv, 30)(time)
    return time, vref, phases


def test_ramp_rise_is_above_the_settled_end_with_its_vdd():
    # vref reaches BASE at 600 us, and the bump sits on it at vdd = 0.8 VDD
    time, vref, phases = ramp_wave(400.0, 800.0)
    found = se.ramp_figures(time, vref, 0.0, phases)
    assert found["final"] == pytest.approx(BASE)
    assert found["rise"] == pytest.approx(400.0, abs=0.1)
    assert found["at_us"] == pytest.approx(800.0, abs=0.2)
    assert found["vdd"] == pytest.approx(VDD * 0.8, abs=0.01)


def test_ramp_from_below_has_no_rise():
    time, vref, phases = ramp_wave(0.0, 500.0)
    found = se.ramp_figures(time, vref, 0.0, phases)
    assert found["rise"] == 0.0


def test_ramp_still_moving_at_its_end_fails():
    time, vref, phases = ramp_wave(0.0, 500.0)
    vref = vref + 0.01 * np.clip(time - 1000, 0, None)     # 0.2 mV over 20 us
    with pytest.raises(se.SupplyEventError, match="still moved"):
        se.ramp_figures(time, vref, 0.0, phases)


def test_ramp_that_ends_with_the_core_off_fails():
    time, vref, phases = ramp_wave(0.0, 500.0)
    with pytest.raises(se.SupplyEventError, match="has not settled"):
        se.ramp_figures(time, vref * 0.01, 0.0, phases)


def test_sweep_rise_is_above_the_value_at_the_supply():
    vdd = se.sweep_points(VDD, 0.8, 0.01)
    vref = np.where(vdd > 1.2, BASE, 0.0) + 600.0 * np.exp(-((vdd - 1.66) / 0.1) ** 2)
    found = se.sweep_figures(vdd, vref, VDD)
    assert vdd.size == 251 and vdd[-1] == pytest.approx(0.8)
    assert found["final"] == pytest.approx(BASE)
    assert found["rise"] == pytest.approx(600.0, abs=0.1)
    assert found["vdd"] == pytest.approx(1.66)


def test_sweep_that_stopped_early_fails():
    vdd = se.sweep_points(VDD, 0.8, 0.01)[:120]
    with pytest.raises(se.SupplyEventError, match="holds 120 points"):
        se.sweep_figures(vdd, np.full(vdd.shape, BASE), VDD)


def test_finals_of_the_two_parts_must_agree():
    se.check_finals(BASE, BASE + 0.1, VDD)
    with pytest.raises(se.SupplyEventError, match="no one final value"):
        se.check_finals(BASE, BASE - 1.0, VDD)

# ---- dip figures -----------------------------------------------------------

def dip_times(phases):
    plan = se.events(VDD, se.START_US, phases)
    return [(event.start_us, event.edge_end_us, event.end_us) for event in plan]


def test_each_window_takes_its_own_peak():
    phases = se.dip_phases(VDD, [1.64, 0.8])
    times = dip_times(phases)
    (fall1, _, _), (back1, back1_on, _), (fall2, _, _), (back2, back2_on, _) = times[:4]
    step, step_on, _ = times[-1]
    shape = lambda t: (bump(fall1 + 1.5, 12.0)(t)           # on the first fall edge
                       + bump(fall1 + 20, 300.0)(t)         # in the first dip
                       + bump(back1 + 1, 900.0)(t)          # on its return edge
                       + bump(back1_on + 40, 4.0, 5)(t)     # after it
                       + bump(back2_on + 5, 7.0)(t)         # inside the second return window
                       + bump(step + 1.5, 25.0)(t))         # on the plain step
    dips, steps = se.dip_figures(*dip_wave(phases, shape), VDD, se.START_US, phases)
    assert [d.depth for d in dips] == [1.64, 0.8]
    assert dips[0].fall[0] == pytest.approx(12.0, abs=0.01)
    assert dips[0].hold[0] == pytest.approx(300.0, abs=0.01)
    assert dips[0].back[0] == pytest.approx(900.0, abs=0.01)
    assert dips[0].after[0] == pytest.approx(4.0, abs=0.01)
    assert dips[1].fall[0] == 0.0 and dips[1].hold[0] == 0.0 and dips[1].after[0] == 0.0
    assert dips[1].back[0] == pytest.approx(7.0, abs=0.01)
    assert steps[0].peak[0] == pytest.approx(25.0, abs=0.01)
    assert (steps[0].start_v, steps[0].end_v) == (2.7, 3.6)


def test_a_dip_below_the_value_gives_no_figure_below_zero():
    phases = se.dip_phases(VDD, [1.64, 0.8])
    fall = dip_times(phases)[0][0]
    sag = lambda t: (t > fall) * bump(fall + 10, -600.0, 20)(t)
    dips, _ = se.dip_figures(*dip_wave(phases, sag), VDD, se.START_US, phases)
    assert all(min(d.fall[0], d.hold[0], d.back[0], d.after[0]) >= 0 for d in dips)
    assert dips[0].hold[0] == 0.0


def test_a_step_counts_from_the_higher_settled_value():
    phases = se.dip_phases(VDD, [1.64])
    step, _, end = dip_times(phases)[-1]
    # 2 mV higher after the step, with a 10 mV peak over the old value
    shape = lambda t: 2.0 * (t > step + 5) + bump(step + 1.5, 10.0)(t)
    _, steps = se.dip_figures(*dip_wave(phases, shape), VDD, se.START_US, phases)
    assert steps[0].after - steps[0].before == pytest.approx(2.0, abs=0.01)
    assert steps[0].peak[0] == pytest.approx(8.0, abs=0.01)


def test_a_die_that_does_not_come_back_fails():
    phases = se.dip_phases(VDD, [1.64, 0.8])
    back2 = dip_times(phases)[3][0]
    with pytest.raises(se.SupplyEventError, match="settled at .* after dip 2"):
        se.dip_figures(*dip_wave(phases, lambda t: -1.0 * (t > back2)), VDD, se.START_US,
                       phases)


def test_a_recovery_still_moving_fails():
    phases = se.dip_phases(VDD, [1.64, 0.8])
    _, back_on, end = dip_times(phases)[1]
    tail = lambda t: 5.0 * np.exp(-np.clip(t - back_on, 0, None) / 150.0) * (t > back_on)
    with pytest.raises(se.SupplyEventError, match="still moved"):
        se.dip_figures(*dip_wave(phases, tail), VDD, se.START_US, phases)


def test_a_short_dip_transient_fails():
    phases = se.dip_phases(VDD, [1.64, 0.8])
    time, vref = dip_wave(phases)
    keep = time < time[-1] - 100
    with pytest.raises(se.SupplyEventError, match="ends at"):
        se.dip_figures(time[keep], vref[keep], VDD, se.START_US, phases)


def test_bad_waveforms_fail_clearly():
    phases = se.dip_phases(VDD, [1.64, 0.8])
    time, vref = dip_wave(phases)
    with pytest.raises(se.SupplyEventError, match="equal vectors"):
        se.dip_figures(time, vref[:-1], VDD, se.START_US, phases)
    broken = vref.copy()
    broken[100] = np.nan
    with pytest.raises(se.SupplyEventError, match="not a number"):
        se.dip_figures(time, broken, VDD, se.START_US, phases)
    with pytest.raises(se.SupplyEventError, match="does not rise"):
        se.dip_figures(time[::-1], vref[::-1], VDD, se.START_US, phases)

# ---- command line ----------------------------------------------------------

def test_command_line_variants():
    assert se.parse(["sweep"]).ramp_us == se.RAMP_US
    assert se.parse(["sweep", "--ramp-us", "5000"]).ramp_us == 5000
    dip = se.parse(["dip", "--depths", "2.2,1.8,1.4,1.0", "--return-us", "10"])
    assert (dip.depths, dip.return_us) == ([2.2, 1.8, 1.4, 1.0], 10)
    assert se.parse(["dip"]).depths is None


@pytest.mark.parametrize("words", [["dip", "--depths", "2.2,x"], ["dip", "--depths", "-1"],
                                   ["sweep", "--ramp-us", "0"], ["ramp"], []])
def test_bad_command_lines_are_refused(words):
    with pytest.raises(SystemExit):
        se.parse(words)


def test_outside_signoff_the_bench_fails_with_an_error_line(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert se.main(["dip"]) == 1
    printed = capsys.readouterr()
    assert printed.err.startswith("error: not run by signoff")
    assert "rise_mv" not in printed.out
