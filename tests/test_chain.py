# ----------------------------------------------------------------------------
# test_chain.py   stimulus and readings of the chain benches
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from willow import chain, tester, trim

VDDD = 1.2


def level_at(changes, time_us):
    level = 0
    for when, bit in sorted(changes):
        if when <= time_us:
            level = bit
    return level


def rising_edges(changes):
    edges, level = [], 0
    for when, bit in sorted(changes):
        if bit and not level:
            edges.append(when)
        level = bit
    return edges


def register_after(schedule, otp_word, stop_us):
    """The register's d at stop_us, sampling every input just after sclk rises."""
    changes = schedule["changes"]
    events = [(when, "clock") for when in rising_edges(changes["sclk"])]
    events += [(when, "reset") for when, bit in changes["rst_n"] if not bit]
    shift = d = 0
    for when, kind in sorted(events):
        if when > stop_us:
            break
        sample = when + chain.EDGE_US / 2
        if kind == "reset" or not level_at(changes["rst_n"], sample):
            shift = d = 0
        elif level_at(changes["otp_load"], sample):
            d = otp_word
        elif level_at(changes["sle"], sample):
            d = shift
        else:
            shift = (shift << 1 | level_at(changes["sdi"], sample)) & 0x3FF
    return d


def wave_of(time_us, vref_mv, word=0):
    wave = {"time_us": np.asarray(time_us, dtype=float),
            "vref": np.asarray(vref_mv, dtype=float) / 1e3}
    for k, pin in enumerate(tester.PINS):
        wave[pin] = np.full(wave["time_us"].shape, VDDD if word >> (9 - k) & 1 else 0.0)
    return wave

# ---- stimulus ----------------------------------------------------------------

@pytest.mark.parametrize("word", [trim.register_word(14, 30), 0b0000000011, 0b1000000000])
def test_sdi_shifts_the_word_msb_first(word):
    schedule = chain.chain_schedule(word)
    assert register_after(schedule, 0, schedule["sdi_read"]) == word


def test_reset_clears_then_otp_loads_the_word():
    word = trim.register_word(12, 5)
    schedule = chain.chain_schedule(word)
    assert register_after(schedule, word, schedule["reset_end"] - 0.1) == 0
    assert register_after(schedule, word, schedule["otp_read"]) == word


def test_otp_load_is_what_sets_the_second_word():
    word = trim.register_word(12, 5)
    schedule = chain.chain_schedule(word)
    assert register_after(schedule, 0, schedule["otp_read"]) == 0


def test_sle_is_high_at_exactly_one_clock_edge():
    changes = chain.chain_schedule(0)["changes"]
    edges = rising_edges(changes["sclk"])
    assert sum(level_at(changes["sle"], edge + 0.01) for edge in edges) == 1
    assert sum(level_at(changes["otp_load"], edge + 0.01) for edge in edges) == 2


def test_boot_sclk_idles_until_otp_load():
    schedule = chain.late_schedule()
    edges = rising_edges(schedule["changes"]["sclk"])
    assert min(edges) > chain.VDDD_DELAY_US + chain.RAMP_US + chain.POR_DELAY_US
    assert all(level_at(schedule["changes"]["otp_load"], edge + 0.01) for edge in edges)


def test_pwl_has_edges_at_the_changes():
    text = chain.pwl([(10, 1), (20, 0)], 1.2)
    assert text == "pwl(0u 0 10u 0 10.1u 1.2 20u 1.2 20.1u 0)"


def test_overlapping_changes_fail():
    with pytest.raises(ValueError):
        chain.pwl([(10, 1), (10.05, 0)], 1.2)

# ---- readings ----------------------------------------------------------------

def test_pin_word_reads_d9_as_the_msb():
    time = [0.0, 1.0]
    assert chain.pin_word(wave_of(time, [600, 600], 0b0000000011), 0.5, VDDD) == 3
    assert chain.pin_word(wave_of(time, [600, 600], 0b1100000000), 0.5, VDDD) == 768


def test_pin_between_levels_fails():
    wave = wave_of([0.0, 1.0], [600, 600])
    wave["d4"][:] = 0.6
    with pytest.raises(chain.ChainError, match="d4"):
        chain.pin_word(wave, 0.5, VDDD)


def test_settled_reading_at_its_time():
    time = np.linspace(0, 100, 1001)
    vref = 600 + 0.001 * time
    assert chain.settled_vref_mv(wave_of(time, vref), 80, "step") == pytest.approx(600.08)


@pytest.mark.parametrize("slope", [0.003, -0.003])
def test_moving_reading_is_refused(slope):
    time = np.linspace(0, 100, 1001)
    with pytest.raises(tester.InsaneReading):
        chain.settled_vref_mv(wave_of(time, 600 + slope * time), 80, "step")


def test_reading_outside_the_run_fails():
    wave = wave_of([0.0, 50.0], [600, 600])
    with pytest.raises(chain.ChainError):
        chain.value_at(wave, "vref", 60)


@pytest.mark.parametrize("dip, peak", [(-0.3, 0.2), (-0.2, 0.3)])
def test_disturbance_takes_the_larger_side(dip, peak):
    time = np.linspace(0, 100, 1001)
    vref = np.full(time.shape, 600.0)
    vref[300] += dip
    vref[600] += peak
    size, when = chain.disturbance_mv(wave_of(time, vref), 10, 90, 10)
    assert size == pytest.approx(max(-dip, peak))
    assert when == pytest.approx(30.0 if -dip > peak else 60.0)


def test_disturbance_ignores_what_lies_outside_its_window():
    time = np.linspace(0, 100, 1001)
    vref = np.full(time.shape, 600.0)
    vref[50] += 2.0
    vref[500] += 0.1
    size, _ = chain.disturbance_mv(wave_of(time, vref), 10, 90, 10)
    assert size == pytest.approx(0.1)

# ---- waveform file -----------------------------------------------------------

def write_wave(path, rows):
    names = ["time", "v(vref)", *(f"v({pin})" for pin in tester.PINS)]
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")


def test_wave_file_is_read_in_us(tmp_path):
    row = ["0.6"] + ["0"] * 10
    write_wave(tmp_path / "wave.data", [["0"] + row, ["1e-6"] + row])
    wave = chain.read_wave(tmp_path / "wave.data", ["vref", *tester.PINS])
    assert wave["time_us"][-1] == pytest.approx(1.0)
    assert wave["vref"][0] == pytest.approx(0.6)


@pytest.mark.parametrize("rows", [
    [["0", "0.6"] + ["0"] * 10, ["1e-6", "0.6"] + ["0"] * 9],
    [["0", "0.6"] + ["0"] * 10, ["1e-6", "nan?"] + ["0"] * 10],
    [["1e-6", "0.6"] + ["0"] * 10, ["0", "0.6"] + ["0"] * 10],
])
def test_garbled_wave_file_fails(tmp_path, rows):
    write_wave(tmp_path / "wave.data", rows)
    with pytest.raises((chain.ChainError, chain.measure.MeasureError)):
        chain.read_wave(tmp_path / "wave.data", ["vref", *tester.PINS])


def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(chain.measure.MeasureError):
        chain.read_wave(tmp_path / "wave.data", ["vref", *tester.PINS])

# ---- chain readings ----------------------------------------------------------

def chain_wave(schedule, word, reset_word=0):
    time = np.linspace(0, schedule["otp_read"], 20001)
    wave = wave_of(time, np.full(time.shape, 600.0))
    for k, pin in enumerate(tester.PINS):
        bit = word >> (9 - k) & 1
        reset_bit = reset_word >> (9 - k) & 1
        inside = (time > schedule["sdi_read"] + 1) & (time < schedule["reset_end"] + 1)
        wave[pin] = np.where(inside, VDDD * reset_bit, VDDD * bit)
    return wave


def test_chain_readings_check_every_word():
    word = trim.register_word(14, 30)
    schedule = chain.chain_schedule(word)
    assert chain.chain_measure(chain_wave(schedule, word), schedule, word, VDDD) == \
        pytest.approx((600.0, 600.0))
    with pytest.raises(chain.ChainError, match="reset"):
        chain.chain_measure(chain_wave(schedule, word, reset_word=word), schedule, word, VDDD)
    with pytest.raises(chain.ChainError, match="sdi"):
        chain.chain_measure(chain_wave(schedule, word ^ 1), schedule, word, VDDD)

# ---- register build ----------------------------------------------------------

def test_register_compiles_for_d_cosim(tmp_path):
    compiled = chain.compile_register(tmp_path)
    text = compiled.read_text()
    assert '"trim_reg"' in text
    assert ":vpi_time_precision - 12;" in text


def test_broken_register_source_fails(tmp_path, monkeypatch):
    source = tmp_path / "trim_reg.sv"
    source.write_text("module trim_reg (input logic sclk\nendmodule\n")
    monkeypatch.setattr(chain, "RTL", source)
    with pytest.raises(chain.ChainError, match="iverilog failed"):
        chain.compile_register(tmp_path)
