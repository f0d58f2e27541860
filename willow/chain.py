# ----------------------------------------------------------------------------
# chain.py   trim register to vref through d_cosim
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np

from willow import measure, tester, trim

# ----------------------------------------------------------------------------
# Register and logic pins
# ----------------------------------------------------------------------------

RTL             = Path("rtl/trim_reg.sv")
COMPILED        = "trim_reg.vvp"
TIMESCALE       = "1ns/1ps"
CONTROLS        = ("sclk", "rst_n", "sdi", "sle", "otp_load")
CODE            = tuple(f"otp{k}" for k in range(9, -1, -1))
OUTPUTS         = ("sdo",) + tester.PINS
LOGIC_OHM       = 1e3         # source impedance of every logic input
EDGE_US         = 0.1         # edges of the logic sources
OUTPUT_EDGE_US  = 0.02        # edges of the register's outputs
CLOCK_US        = 1.0         # sclk period, 1 MHz
LOW_FRACTION    = 0.25        # a d pin reads 0 below this share of vddd
HIGH_FRACTION   = 0.75        # and 1 above this one

# ----------------------------------------------------------------------------
# Bench timing, us
# ----------------------------------------------------------------------------

# Every bit steers its stack's current from power-up on, whether set or not,
# so the stacks have charged by 200 us (the tester's b2_0 figure) and the
# first word can follow at 250 us. The readings' own settling check stands.
SLOT_US         = tester.SLOT_US
STEPS_US        = (1.0, 0.5, 0.2, 0.1)   # print steps of the power-up, tried in turn
RELEASE_US      = 245         # rst_n released before the first sdi bit
SHIFT_US        = 250         # first sdi bit
RESET_US        = 5           # second reset, between the sdi and otp loads

VDDD_DELAY_US   = 200         # vddd ramps this long after vdd
RAMP_US         = 10
GOOD_FRACTION   = 0.9         # vddd is good above this share of its final value
POR_DELAY_US    = 10          # rst_n follows vddd good after this delay
BOOT_US         = 230         # otp_load asserted by the boot sequence
BOOT_WORD       = trim.register_word(14, 30)

# Boot and power-on reset dip, us. The settled value is read at 250 us
# because the DAC's slowest stacks charge from power-up for about 200 us
# before vref rests within the tester's resolution.
BOOT_VDDD_US    = 20          # vddd ramp start
BOOT_LOAD_US    = 50          # otp_load asserted
BOOT_STOP_US    = 250
BOOT_LOAD_WORD  = trim.register_word(26, 12)
BAND            = measure.SETTLE_BAND
DIP_US          = BOOT_STOP_US   # supplies start to fall
DIP_HOLD_US     = 50
DIP_EDGE_US     = 1
DIP_VDD         = 0.8         # V, vddd falls to 0 V
RELOAD_US       = 30          # otp_load again after vddd is good
DIP_STOP_US     = 250         # after the return

# The nominal die trims to the reset code, where every d pin stays low, so
# the chain takes the fit's prediction at a word of alternating bits. A
# shift by one place, a reversed word or swapped B1 and B2 each read as
# another word.
CHAIN_WORD      = 0b1010101010


class ChainError(RuntimeError):
    pass

# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def read_wave(path, names):
    columns = measure.read_columns(path, len(names) + 1)
    time_us = columns[0] * 1e6
    if np.any(np.diff(time_us) <= 0):
        raise ChainError(f"{path}: time does not rise on every row")
    return {"time_us": time_us, **dict(zip(names, columns[1:]))}


def value_at(wave, name, time_us):
    time = wave["time_us"]
    if not time[0] <= time_us <= time[-1] + 1e-6:
        raise ChainError(f"{name} is wanted at {time_us:g} us, outside the run's "
                         f"{time[0]:g} to {time[-1]:g} us")
    return float(np.interp(time_us, time, wave[name]))


def settled_vref_mv(wave, time_us, step):
    value = value_at(wave, "vref", time_us) * 1e3
    earlier = value_at(wave, "vref", time_us - tester.CHECK_US) * 1e3
    tester.check_sane(step, value)
    moved = abs(value - earlier)
    if moved > tester.SETTLED_MV:
        raise tester.InsaneReading(
            f"vref at {step} still moved {moved:.3f} mV over {tester.CHECK_US} us")
    return value


def pin_word(wave, time_us, vddd):
    word = 0
    for k, pin in enumerate(tester.PINS):
        level = value_at(wave, pin, time_us)
        if level >= HIGH_FRACTION * vddd:
            word |= 1 << (9 - k)
        elif level > LOW_FRACTION * vddd:
            raise ChainError(f"{pin} is at {level:.3f} V at {time_us:g} us, "
                             f"neither low nor high for vddd = {vddd:g} V")
    return word


def largest_pin_v(wave, start_us, stop_us):
    inside = (wave["time_us"] >= start_us) & (wave["time_us"] <= stop_us)
    if not inside.any():
        raise ChainError(f"no time point between {start_us:g} and {stop_us:g} us")
    return max(float(wave[pin][inside].max()) for pin in tester.PINS)


def band_entry_us(wave, settled_mv, start_us=0.0, band=BAND):
    """Time from start_us until vref stays within band of settled_mv, taken
    at the first point after the last one outside."""
    if not (np.isfinite(settled_mv) and settled_mv > 0):
        raise ChainError(f"settled value {settled_mv} mV is not a positive number")
    inside = wave["time_us"] >= start_us
    if inside.sum() < 2:
        raise ChainError(f"fewer than two time points from {start_us:g} us")
    entry = measure.settle_time(wave["time_us"][inside], wave["vref"][inside] * 1e3,
                                settled_mv, band)
    if entry is None:
        raise ChainError(f"vref ends outside {band:.0%} of {settled_mv:.2f} mV")
    return entry - start_us


def end_vref_mv(wave, time_us, step):
    """settled_vref_mv, with a moving or insane value as an error of the bench."""
    try:
        return settled_vref_mv(wave, time_us, step)
    except tester.InsaneReading as exc:
        raise ChainError(str(exc)) from None


def disturbance_mv(wave, start_us, stop_us, reference_us):
    """Largest distance of vref from its value at reference_us, and its time."""
    inside = (wave["time_us"] >= start_us) & (wave["time_us"] <= stop_us)
    if inside.sum() < 2:
        raise ChainError(f"fewer than two time points between {start_us:g} and {stop_us:g} us")
    reference = value_at(wave, "vref", reference_us)
    distance = np.abs(wave["vref"][inside] - reference) * 1e3
    peak = int(np.argmax(distance))
    return float(distance[peak]), float(wave["time_us"][inside][peak])

# ----------------------------------------------------------------------------
# Logic waveforms
# ----------------------------------------------------------------------------

def pwl(changes, level):
    """A pwl of 0 and level with an edge at every (time_us, bit) change."""
    points = [(0.0, 0)]
    for time_us, bit in sorted(changes):
        before = points[-1][1]
        if bit == before:
            continue
        if time_us <= points[-1][0]:
            raise ValueError(f"logic change at {time_us:g} us overlaps the edge before")
        points += [(time_us, before), (time_us + EDGE_US, bit)]
    return "pwl(" + " ".join(f"{t:g}u {bit * level:g}" for t, bit in points) + ")"


def clock_edges(first_us, count):
    """count rising sclk edges, the first at first_us, each held half a period."""
    changes = []
    for k in range(count):
        rise = first_us + k * CLOCK_US
        changes += [(rise, 1), (rise + CLOCK_US / 2, 0)]
    return changes


def chain_schedule(word):
    sdi = []
    for k in range(10):
        sdi.append((SHIFT_US + k * CLOCK_US, word >> (9 - k) & 1))
    sdi.append((SHIFT_US + 10 * CLOCK_US, 0))

    # ten shifts, then the load with sle high
    first_edge = SHIFT_US + CLOCK_US / 2
    sdi_load = first_edge + 10 * CLOCK_US
    sle = [(sdi_load - CLOCK_US / 2, 1), (sdi_load + CLOCK_US / 2, 0)]
    sdi_read = sdi_load + SLOT_US

    # reset, then the boot load with two sclk edges under otp_load
    reset_start = sdi_read + CLOCK_US / 2
    reset_end = reset_start + RESET_US
    otp_load = [(reset_end + CLOCK_US, 1), (reset_end + 3 * CLOCK_US, 0)]
    otp_edge = reset_end + 1.5 * CLOCK_US
    otp_read = otp_edge + SLOT_US

    return {
        "changes": {
            "sclk": clock_edges(first_edge, 11) + clock_edges(otp_edge, 2),
            "rst_n": [(RELEASE_US, 1), (reset_start, 0), (reset_end, 1)],
            "sdi": sdi,
            "sle": sle,
            "otp_load": otp_load,
        },
        "sdi_edge": sdi_load,
        "sdi_read": sdi_read,
        "reset_end": reset_end,
        "otp_edge": otp_edge,
        "otp_read": otp_read,
    }

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def compile_register(folder):
    source = RTL.resolve()
    if not source.is_file():
        raise ChainError(f"{source} not found")
    folder = Path(folder)
    commands = folder / "timescale.cmd"
    output = folder / COMPILED

    # The RTL has no timescale, so Icarus would tick in seconds and the
    # d_cosim shim would never advance it past time 0.
    commands.write_text(f"+timescale+{TIMESCALE}\n")
    try:
        result = subprocess.run(
            ["iverilog", "-g2012", "-s", "trim_reg", "-c", str(commands), "-o", str(output),
             str(source)], capture_output=True, text=True)
    except OSError as exc:
        raise ChainError(f"cannot run iverilog ({exc})") from None
    if result.returncode != 0 or not output.is_file():
        raise ChainError(f"iverilog failed on {source}: {result.stderr.strip()}")
    return output


def register_block(compiled, vddd, changes, otp_word, reset=None):
    """The register in d_cosim, its logic sources and its d pin drivers.
    reset, if given, holds the lines that make rst_n_d in place of a source."""
    threshold = vddd / 2
    driven = [name for name in CONTROLS if not (name == "rst_n" and reset)] + list(CODE)
    lines = ["* logic inputs through 1 kOhm, with 100 ns edges"]
    for name in driven:
        if name in CODE:
            source = f"dc {(otp_word >> int(name[3:]) & 1) * vddd:g}"
        elif changes[name]:
            source = pwl(changes[name], vddd)
        else:
            source = "dc 0"
        lines.append(f"v{name:<9s} s{name:<9s} 0          {source}")
        lines.append(f"r{name:<9s} s{name:<9s} {name:<10s} {LOGIC_OHM:g}")
    if reset:
        lines += ["", "* rst_n from the chip's power-good of vddd", *reset]

    inputs = " ".join(f"{name}_d" for name in CONTROLS + CODE)
    outputs = " ".join(f"{name}_q" for name in OUTPUTS)
    lines += [
        "",
        "* register, one input and one output vector",
        f"alogic  [{' '.join(driven)}] [{' '.join(f'{name}_d' for name in driven)}]  logic_in",
        f"areg    [{inputs}] [{outputs}]  trim_reg",
        f"aout    [{outputs}] [{' '.join(f'{name}_o' for name in OUTPUTS)}]  logic_out",
        f".model logic_in  adc_bridge(in_low={threshold:g} in_high={threshold:g})",
        f".model trim_reg  d_cosim(simulation=\"ivlng\" sim_args=[\"{compiled}\"])",
        f".model logic_out dac_bridge(out_low=0 out_high={vddd:g} out_undef={threshold:g} "
        f"t_rise={OUTPUT_EDGE_US:g}u t_fall={OUTPUT_EDGE_US:g}u)",
        "",
        "* d pins through 1 kOhm, with 1 us edges as on the tester",
    ]
    for pin in tester.PINS:
        lines.append(f"r{pin}   {pin}_o  {pin}  {tester.DRIVE_OHM:g}")
        lines.append(f"c{pin}   {pin}  0  {tester.DRIVE_FARAD:g}")
    return lines


def deck(header, netlist, supplies, block, load, step_us, stop_us, wave):
    vectors = "v(vref) " + " ".join(f"v({pin})" for pin in tester.PINS)
    lines = [
        "* willow_ref with the trim register in d_cosim",
        f".include {header}",
        f".include {netlist}",
        f".include {Path(tester.TOP).resolve()}",
        "",
        *supplies,
        "",
        *block,
        "",
        *load,
        "",
        "xref vdd vddd 0 vref " + " ".join(tester.PINS) + " willow_ref",
        "",
        # XSPICE devices would cut trtol to 1, so the analog part keeps the
        # tester bench's time-step control.
        ".control",
        "set xtrtol=7",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vectors}",
        f"tran {step_us:g}u {stop_us:g}u uic",
        f"wrdata {wave} {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_deck(folder, name, text_for_step, stop_us):
    """The waveform of one batch run. A transient that stops is run again
    with the tester's next print step."""
    folder = Path(folder)
    names = ["vref", *tester.PINS]
    for attempt, step_us in enumerate(STEPS_US):
        deck_path = folder / f"{name}.sp"
        wave_path = folder / f"{name}_wave.data"
        wave_path.unlink(missing_ok=True)
        deck_path.write_text(text_for_step(step_us, wave_path.name))
        try:
            result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder,
                                    capture_output=True, text=True)
        except OSError as exc:
            raise tester.SimulationError(f"cannot start ngspice ({exc})") from None
        log = result.stdout + result.stderr
        (folder / f"{name}.log").write_text(log)
        try:
            if result.returncode != 0:
                raise tester.SimulationError(f"ngspice exited with {result.returncode}")
            tester.check_output(log.splitlines(), f"tran {step_us:g}u {stop_us:g}u")
            wave = read_wave(wave_path, names)
            if abs(wave["time_us"][-1] - stop_us) > 0.01:
                raise tester.SimulationError(
                    f"the transient stopped at {wave['time_us'][-1]:.2f} us, not {stop_us:g} us")
            return wave
        except (tester.SimulationError, measure.MeasureError) as exc:
            if attempt == len(STEPS_US) - 1:
                raise tester.SimulationError(f"{name}: {exc}, log in {name}.log") from None
            print(f"{name} transient with a {step_us} us step failed ({exc}), run again")

# ----------------------------------------------------------------------------
# Chain bench
# ----------------------------------------------------------------------------

def chain_measure(wave, schedule, word, vddd):
    sdi_word = pin_word(wave, schedule["sdi_read"], vddd)
    reset_word = pin_word(wave, schedule["reset_end"], vddd)
    otp_word = pin_word(wave, schedule["otp_read"], vddd)
    for label, seen, wanted in (("after the sdi load", sdi_word, word),
                                ("at the end of the reset", reset_word, 0),
                                ("after the otp load", otp_word, word)):
        if seen != wanted:
            raise ChainError(f"the d pins hold {trim.format_word(seen)} {label}, "
                             f"not {trim.format_word(wanted)}")
    return (settled_vref_mv(wave, schedule["sdi_read"], "the sdi load"),
            settled_vref_mv(wave, schedule["otp_read"], "the otp load"))


def run_chain(header, netlist, folder, process, vdd, temp, vddd):
    if abs(vdd - tester.TRIM_VDD) > 1e-9 or abs(temp - tester.TRIM_TEMP) > 1e-9:
        raise ChainError(f"the chain compares with a trim at {tester.TRIM_VDD:g} V and "
                         f"{tester.TRIM_TEMP} C, not {vdd:g} V and {temp:g} C "
                         "(run it with --at vdd=3.3 --at temp=27)")
    compiled = compile_register(folder)

    # the die's own trim, without reading noise
    die = tester.Die(header, netlist, folder, process, vdd, temp, vddd)
    result = tester.trim_sequence(die, folder, None)
    tester.print_trim(result)
    word = CHAIN_WORD
    b1, b2 = trim.word_codes(word)
    predicted = float(trim.predict(trim.fit(result["readings"].values))[b1, b2])
    print(f"chain word B1 {b1}, B2 {b2}, d[9:0] {trim.format_word(word)}, "
          f"predicted {predicted:.2f} mV")

    # the same word from sdi and from otp_code, one transient
    schedule = chain_schedule(word)
    supplies = ["vvdd   vdd   0  dc {vdd} pwl(0 0 10u {vdd})", "vvddd  vddd  0  {vddd}"]
    block = register_block(compiled, vddd, schedule["changes"], word)
    load = ["* tester input, as for the trim readings",
            f"rtester  vref  0  {tester.TESTER_OHM:g}",
            f"itester  vref  0  {tester.TESTER_AMP:g}",
            f"cpin     vref  0  {tester.PIN_FARAD:g}"]
    stop_us = schedule["otp_read"]
    wave = run_deck(folder, "chain",
                    lambda step, data: deck(header, netlist, supplies, block, load,
                                            step, stop_us, data), stop_us)
    sdi_mv, otp_mv = chain_measure(wave, schedule, word, vddd)

    print(f"sclk {1 / CLOCK_US:g} MHz, sdi load at {schedule['sdi_edge']:g} us, "
          f"otp load at {schedule['otp_edge']:g} us")
    print(f"word = {word}")
    print(f"predicted_mv = {predicted:.4f}")
    print(f"sdi_vref_mv = {sdi_mv:.4f}")
    print(f"otp_vref_mv = {otp_mv:.4f}")
    print(f"sdi_error_mv = {abs(sdi_mv - predicted):.4f}")
    print(f"otp_error_mv = {abs(otp_mv - predicted):.4f}")
    print(f"sdi load {sdi_mv - predicted:+.4f} mV and otp load {otp_mv - predicted:+.4f} mV "
          "from the trim's prediction")

# ----------------------------------------------------------------------------
# vddd late
# ----------------------------------------------------------------------------

def otp_loads(starts_us):
    """otp_load high for two sclk periods from each start, with two sclk
    edges under it and sclk idle otherwise."""
    sclk, otp_load = [], []
    for start in starts_us:
        sclk += clock_edges(start + CLOCK_US / 2, 2)
        otp_load += [(start, 1), (start + 2 * CLOCK_US, 0)]
    return {"sclk": sclk, "sdi": [], "sle": [], "otp_load": otp_load}


def late_schedule():
    otp_edge = BOOT_US + CLOCK_US / 2
    return {
        "changes": otp_loads([BOOT_US]),
        "otp_edge": otp_edge,
        "boot_read": otp_edge + SLOT_US,
    }


def power_good(vddd):
    """rst_n from the chip's power-good detector on vddd."""
    good = GOOD_FRACTION * vddd
    return [
        "agood   [vddd]  [vddd_good]  vddd_detect",
        "apor    vddd_good  rst_n_d  por_delay",
        f".model vddd_detect adc_bridge(in_low={good:g} in_high={good:g})",
        f".model por_delay   d_buffer(rise_delay={POR_DELAY_US:g}u fall_delay={OUTPUT_EDGE_US:g}u)",
    ]


def run_vddd_late(header, netlist, folder, vddd):
    compiled = compile_register(folder)
    schedule = late_schedule()
    start = VDDD_DELAY_US
    supplies = ["vvdd   vdd   0  pwl(0 0 10u {vdd})",
                f"vvddd  vddd  0  pwl(0 0 {start:g}u 0 {start + RAMP_US:g}u {{vddd}})"]
    block = register_block(compiled, vddd, schedule["changes"], BOOT_WORD,
                           reset=power_good(vddd))
    load = ["cload vref 0 2p"]
    stop_us = schedule["boot_read"]
    wave = run_deck(folder, "vddd_late",
                    lambda step, data: deck(header, netlist, supplies, block, load,
                                            step, stop_us, data), stop_us)

    boot = schedule["otp_edge"]
    highest = largest_pin_v(wave, 0, boot)
    if highest > LOW_FRACTION * vddd:
        raise ChainError(f"a d pin reached {highest:.3f} V before the boot load")
    seen = pin_word(wave, schedule["boot_read"], vddd)
    if seen != BOOT_WORD:
        raise ChainError(f"the d pins hold {trim.format_word(seen)} after the boot load, "
                         f"not {trim.format_word(BOOT_WORD)}")
    before_mv = settled_vref_mv(wave, start, "the start of the vddd ramp")
    disturb, when = disturbance_mv(wave, start, boot, start)
    boot_mv = settled_vref_mv(wave, schedule["boot_read"], "the boot load")

    print(f"vddd ramps from {start:g} us, boot load of {trim.format_word(BOOT_WORD)} "
          f"at {boot:g} us")
    print(f"largest d pin before the boot load {highest * 1e3:.1f} mV")
    print(f"largest disturbance at {when:.2f} us")
    print(f"vref_before_mv = {before_mv:.4f}")
    print(f"vddd_disturb_mv = {disturb:.5f}")
    print(f"boot_vref_mv = {boot_mv:.4f}")

# ----------------------------------------------------------------------------
# Boot and power-on reset dip
# ----------------------------------------------------------------------------

def boot_schedule(vdd, vddd):
    """Supplies as (time_us, volts) and the register's inputs from power-up
    to the boot load. rst_n comes from the power-good model."""
    vddd_good = BOOT_VDDD_US + GOOD_FRACTION * RAMP_US
    return {
        "vdd": [(0.0, 0.0), (RAMP_US, vdd)],
        "vddd": [(0.0, 0.0), (BOOT_VDDD_US, 0.0), (BOOT_VDDD_US + RAMP_US, vddd)],
        "changes": otp_loads([BOOT_LOAD_US]),
        "releases": [vddd_good + POR_DELAY_US],
        "loads": [BOOT_LOAD_US],
        "stop": BOOT_STOP_US,
    }


def dip_schedule(vdd, vddd):
    """The boot, then both supplies dip and the boot sequence loads again."""
    schedule = boot_schedule(vdd, vddd)
    fall = DIP_US
    low = fall + DIP_EDGE_US
    rise = low + DIP_HOLD_US
    back = rise + DIP_EDGE_US
    schedule["vdd"] += [(fall, vdd), (low, DIP_VDD), (rise, DIP_VDD), (back, vdd)]
    schedule["vddd"] += [(fall, vddd), (low, 0.0), (rise, 0.0), (back, vddd)]

    # power-good falls early on the falling edge and returns late on the rising one
    vddd_bad = fall + (1 - GOOD_FRACTION) * DIP_EDGE_US
    vddd_good = rise + GOOD_FRACTION * DIP_EDGE_US
    reload = vddd_good + RELOAD_US
    schedule["releases"].append(vddd_good + POR_DELAY_US)

    # rst_n is a source with the power-good model's timing. When the model's
    # own edge cleared d, ngspice rejected that time point after Icarus had
    # passed it ('time reversal' in the shim), also with a 2 us fall delay. A
    # source edge holds the time step short where the register switches.
    first, second = schedule["releases"]
    schedule["changes"] = otp_loads([BOOT_LOAD_US, reload])
    reset = vddd_bad + OUTPUT_EDGE_US
    schedule["changes"]["rst_n"] = [(first, 1), (reset, 0), (second, 1)]
    schedule["loads"].append(reload)
    schedule.update(dip=fall, reset=reset, back=rise, stop=rise + DIP_STOP_US)
    return schedule


def supply_lines(schedule):
    return [f"vvdd   vdd   0  {tester.pwl(schedule['vdd'])}",
            f"vvddd  vddd  0  {tester.pwl(schedule['vddd'])}"]


def power_run(header, netlist, folder, name, schedule, word, vddd):
    compiled = compile_register(folder)
    reset = None if "rst_n" in schedule["changes"] else power_good(vddd)
    block = register_block(compiled, vddd, schedule["changes"], word, reset=reset)
    supplies = supply_lines(schedule)
    load = ["cload vref 0 2p"]
    stop_us = schedule["stop"]
    return run_deck(folder, name,
                    lambda step, data: deck(header, netlist, supplies, block, load,
                                            step, stop_us, data), stop_us)


def check_word(wave, time_us, vddd, wanted, label):
    seen = pin_word(wave, time_us, vddd)
    if seen != wanted:
        raise ChainError(f"the d pins hold {trim.format_word(seen)} {label}, "
                         f"not {trim.format_word(wanted)}")


def check_quiet(wave, until_us, vddd):
    highest = largest_pin_v(wave, 0, until_us)
    if highest > LOW_FRACTION * vddd:
        raise ChainError(f"a d pin reached {highest:.3f} V before the boot load")
    return highest


def load_read_us(start_us):
    return start_us + CLOCK_US / 2 + SLOT_US


def end_movement_mv(wave, time_us):
    return (value_at(wave, "vref", time_us)
            - value_at(wave, "vref", time_us - tester.CHECK_US)) * 1e3


def describe_word(word):
    b1, b2 = trim.word_codes(word)
    return f"B1 {b1}, B2 {b2}, d[9:0] {trim.format_word(word)}"


def run_boot(header, netlist, folder, vdd, vddd):
    schedule = boot_schedule(vdd, vddd)
    word = BOOT_LOAD_WORD
    wave = power_run(header, netlist, folder, "boot", schedule, word, vddd)

    load = schedule["loads"][0]
    stop = schedule["stop"]
    highest = check_quiet(wave, load, vddd)
    check_word(wave, load_read_us(load), vddd, word, "after the boot load")
    check_word(wave, stop, vddd, word, "at the end of the run")
    settled = end_vref_mv(wave, stop, "the end of the run")
    boot = band_entry_us(wave, settled)

    print(f"vdd ramps from 0 us, vddd from {BOOT_VDDD_US:g} us, rst_n released at "
          f"{schedule['releases'][0]:g} us, otp_load at {load:g} us")
    print(f"boot word {describe_word(word)}")
    print(f"largest d pin before the boot load {highest * 1e3:.1f} mV")
    print(f"vref moved {end_movement_mv(wave, stop):+.4f} mV over the last "
          f"{tester.CHECK_US} us to {stop:g} us")
    print(f"word = {word}")
    print(f"settled_mv = {settled:.4f}")
    print(f"boot_us = {boot:.2f}")


def run_por_dip(header, netlist, folder, vdd, vddd):
    schedule = dip_schedule(vdd, vddd)
    word = BOOT_LOAD_WORD
    wave = power_run(header, netlist, folder, "por_dip", schedule, word, vddd)

    # the word before the dip, cleared by the reset and loaded again
    boot, reload = schedule["loads"]
    dip, back, stop = schedule["dip"], schedule["back"], schedule["stop"]
    check_quiet(wave, boot, vddd)
    check_word(wave, load_read_us(boot), vddd, word, "after the boot load")
    check_word(wave, dip, vddd, word, "when the dip starts")
    check_word(wave, reload, vddd, 0, "before the second load")
    check_word(wave, load_read_us(reload), vddd, word, "after the second load")
    check_word(wave, stop, vddd, word, "at the end of the run")

    settled = end_vref_mv(wave, dip, "the start of the dip")
    final = end_vref_mv(wave, stop, "the end of the run")
    after = wave["time_us"] >= dip
    peak = int(np.argmax(wave["vref"][after]))
    rise = wave["vref"][after][peak] * 1e3 - settled
    returned = band_entry_us(wave, settled, back)

    print(f"boot word {describe_word(word)}, loaded at {boot:g} us")
    print(f"vdd to {DIP_VDD:g} V and vddd to 0 V from {dip:g} us, back from {back:g} us, "
          f"{DIP_EDGE_US:g} us edges")
    print(f"rst_n falls at {schedule['reset']:g} us and is released at "
          f"{schedule['releases'][1]:g} us, otp_load again at {reload:g} us")
    print(f"highest vref from the dip on at {wave['time_us'][after][peak]:.2f} us")
    print(f"vref at the end {final - settled:+.4f} mV from its value before the dip")
    print(f"word = {word}")
    print(f"settled_mv = {settled:.4f}")
    print(f"final_mv = {final:.4f}")
    print(f"dip_rise_mv = {rise:.4f}")
    print(f"return_us = {returned:.2f}")

# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    modes = ("chain", "vddd_late", "boot", "por_dip")
    if len(argv) != 1 or argv[0] not in modes:
        print(f"usage: python -m willow.chain {'|'.join(modes)}", file=sys.stderr)
        return 2

    try:
        run = tester.signoff_conditions()
        header, netlist, folder = run["header"], run["netlist"], run["folder"].resolve()
        if argv[0] == "chain":
            run_chain(header, netlist, folder, run["process"], run["vdd"], run["temp"],
                      run["vddd"])
        elif argv[0] == "vddd_late":
            run_vddd_late(header, netlist, folder, run["vddd"])
        elif argv[0] == "boot":
            run_boot(header, netlist, folder, run["vdd"], run["vddd"])
        else:
            run_por_dip(header, netlist, folder, run["vdd"], run["vddd"])
    except (ChainError, tester.SimulationError, measure.MeasureError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    except tester.InsaneReading as exc:
        print(f"no figure: {exc}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
