# ----------------------------------------------------------------------------
# test_boot.py   schedule and settling of the boot benches
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from test_chain import level_at as bit_at, rising_edges
from willow import chain, measure, tester, trim

VDD  = 3.3
VDDD = 1.2


def level_at(points, time_us):
    return float(np.interp(time_us, *zip(*points)))




def wave_of(time_us, vref_mv):
    wave = {"time_us": np.asarray(time_us, dtype=float),
            "vref": np.asarray(vref_mv, dtype=float) / 1e3}
    for pin in tester.PINS:
        wave[pin] = np.zeros(wave["time_us"].shape)
    return wave


def step_response(time_us, start_us, final_mv, tau_us):
    """0 mV before start_us, then an exponential towards final_mv."""
    rise = 1 - np.exp(-np.clip(time_us - start_us, 0, None) / tau_us)
    return final_mv * rise

# ---- boot schedule -----------------------------------------------------------

def test_vdd_ramps_to_the_supply_in_10_us():
    schedule = chain.boot_schedule(VDD, VDDD)
    assert level_at(schedule["vdd"], 0) == 0
    assert level_at(schedule["vdd"], 5) == pytest.approx(VDD / 2)
    assert level_at(schedule["vdd"], 10) == pytest.approx(VDD)
    assert schedule["vdd"][-1] == (10, VDD)


def test_vddd_ramps_from_20_us():
    schedule = chain.boot_schedule(VDD, VDDD)
    assert level_at(schedule["vddd"], 20) == 0
    assert level_at(schedule["vddd"], 25) == pytest.approx(VDDD / 2)
    assert level_at(schedule["vddd"], 30) == pytest.approx(VDDD)


def test_otp_load_rises_at_50_us_with_two_sclk_edges():
    changes = chain.boot_schedule(VDD, VDDD)["changes"]
    assert rising_edges(changes["otp_load"]) == [50]
    edges = rising_edges(changes["sclk"])
    assert len(edges) == 2
    assert all(bit_at(changes["otp_load"], edge + chain.EDGE_US) for edge in edges)
    assert not changes["sdi"] and not changes["sle"]


def test_reset_is_released_before_the_load():
    schedule = chain.boot_schedule(VDD, VDDD)
    release = schedule["releases"][0]
    assert release == pytest.approx(20 + 0.9 * 10 + chain.POR_DELAY_US)
    assert release < schedule["loads"][0] == 50


def test_boot_word_is_b1_26_b2_12():
    assert trim.word_codes(chain.BOOT_LOAD_WORD) == (26, 12)


def test_late_schedule_keeps_its_load():
    changes = chain.late_schedule()["changes"]
    assert rising_edges(changes["otp_load"]) == [chain.BOOT_US]
    assert rising_edges(changes["sclk"]) == [chain.BOOT_US + 0.5, chain.BOOT_US + 1.5]

# ---- dip schedule ------------------------------------------------------------

def test_dip_holds_both_supplies_low_for_50_us():
    schedule = chain.dip_schedule(VDD, VDDD)
    dip, back = schedule["dip"], schedule["back"]
    assert back - dip == pytest.approx(chain.DIP_EDGE_US + chain.DIP_HOLD_US)
    assert level_at(schedule["vdd"], dip) == pytest.approx(VDD)
    assert level_at(schedule["vdd"], dip + 1) == pytest.approx(chain.DIP_VDD)
    assert level_at(schedule["vdd"], back) == pytest.approx(chain.DIP_VDD)
    assert level_at(schedule["vdd"], back + 1) == pytest.approx(VDD)
    assert level_at(schedule["vddd"], dip + 1) == 0
    assert level_at(schedule["vddd"], back + 1) == pytest.approx(VDDD)


def test_dip_follows_the_boot_and_loads_again_30_us_after_vddd_is_good():
    schedule = chain.dip_schedule(VDD, VDDD)
    assert schedule["dip"] >= chain.BOOT_STOP_US
    good = schedule["back"] + 0.9 * chain.DIP_EDGE_US
    assert rising_edges(schedule["changes"]["otp_load"]) == \
        pytest.approx([50, good + chain.RELOAD_US])
    assert schedule["releases"][1] == pytest.approx(good + chain.POR_DELAY_US)
    assert len(rising_edges(schedule["changes"]["sclk"])) == 4
    assert schedule["stop"] > schedule["loads"][1] + chain.SLOT_US

def test_dip_resets_with_power_good_and_releases_before_each_load():
    schedule = chain.dip_schedule(VDD, VDDD)
    rst_n = schedule["changes"]["rst_n"]
    bad = schedule["dip"] + 0.1 * chain.DIP_EDGE_US
    assert [when for when, bit in rst_n if not bit] == pytest.approx([bad + 0.02])
    assert [when for when, bit in rst_n if bit] == pytest.approx(schedule["releases"])
    assert not bit_at(rst_n, schedule["back"])
    for start in rising_edges(schedule["changes"]["otp_load"]):
        assert bit_at(rst_n, start)


def test_boot_takes_rst_n_from_the_power_good_model():
    assert "rst_n" not in chain.boot_schedule(VDD, VDDD)["changes"]

# ---- time to within 1% -------------------------------------------------------

def test_exponential_enters_the_band_after_its_log_of_100_time_constants():
    time = np.linspace(0, 300, 30001)
    vref = step_response(time, 50, 650, 2.0)
    entry = chain.band_entry_us(wave_of(time, vref), 650)
    assert entry == pytest.approx(50 + 2.0 * np.log(100), abs=0.02)


def test_entry_is_counted_from_the_start_given():
    time = np.linspace(0, 300, 30001)
    vref = step_response(time, 50, 650, 2.0)
    assert chain.band_entry_us(wave_of(time, vref), 650, 40) == \
        pytest.approx(10 + 2.0 * np.log(100), abs=0.02)


def test_a_late_excursion_gives_the_later_time():
    time = np.linspace(0, 300, 3001)
    vref = step_response(time, 50, 650, 2.0)
    vref[(time > 150) & (time < 160)] = 640
    assert chain.band_entry_us(wave_of(time, vref), 650) == pytest.approx(160)


def test_an_excursion_inside_the_band_is_no_exit():
    time = np.linspace(0, 300, 3001)
    vref = step_response(time, 50, 650, 2.0)
    vref[(time > 150) & (time < 160)] = 645
    assert chain.band_entry_us(wave_of(time, vref), 650) < 70


def test_waveform_that_never_settles_fails():
    time = np.linspace(0, 300, 3001)
    ringing = 650 + 10 * np.cos(2 * np.pi * time / 6.0)
    with pytest.raises(chain.ChainError, match="outside"):
        chain.band_entry_us(wave_of(time, ringing), 650)
    with pytest.raises(chain.ChainError, match="outside"):
        chain.band_entry_us(wave_of(time, step_response(time, 50, 650, 200.0)), 650)


@pytest.mark.parametrize("settled", [0.0, -650.0, float("nan"), float("inf")])
def test_settled_value_that_is_no_output_fails(settled):
    time = np.linspace(0, 300, 301)
    with pytest.raises(chain.ChainError, match="settled"):
        chain.band_entry_us(wave_of(time, np.full(time.shape, 650.0)), settled)


def test_start_after_the_run_fails():
    time = np.linspace(0, 300, 301)
    with pytest.raises(chain.ChainError, match="time points"):
        chain.band_entry_us(wave_of(time, np.full(time.shape, 650.0)), 650, 400)


def test_time_that_runs_backwards_fails():
    time = np.array([0.0, 10.0, 5.0, 20.0])
    with pytest.raises(measure.MeasureError):
        chain.band_entry_us(wave_of(time, np.full(time.shape, 650.0)), 650)

# ---- settled value -----------------------------------------------------------

def test_settled_value_is_read_at_the_end():
    time = np.linspace(0, 250, 2501)
    vref = 650 + step_response(time, 50, 5, 10.0)
    assert chain.end_vref_mv(wave_of(time, vref), 250, "end") == pytest.approx(655, abs=1e-6)


def test_moving_end_is_an_error():
    time = np.linspace(0, 250, 2501)
    vref = 650 + step_response(time, 50, 5, 100.0)
    with pytest.raises(chain.ChainError, match="moved"):
        chain.end_vref_mv(wave_of(time, vref), 250, "end")


def test_end_outside_the_sane_range_is_an_error():
    time = np.linspace(0, 250, 251)
    with pytest.raises(chain.ChainError, match="outside"):
        chain.end_vref_mv(wave_of(time, np.full(time.shape, 300.0)), 250, "end")
