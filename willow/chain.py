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

def late_schedule():
    otp_edge = BOOT_US + CLOCK_US / 2
    return {
        "changes": {
            "sclk": clock_edges(otp_edge, 2),
            "sdi": [],
            "sle": [],
            "otp_load": [(BOOT_US, 1), (BOOT_US + 2 * CLOCK_US, 0)],
        },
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
# Entry
# ----------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in (["chain"], ["vddd_late"]):
        print("usage: python -m willow.chain chain|vddd_late", file=sys.stderr)
        return 2

    try:
        run = tester.signoff_conditions()
        header, netlist, folder = run["header"], run["netlist"], run["folder"].resolve()
        if argv[0] == "chain":
            run_chain(header, netlist, folder, run["process"], run["vdd"], run["temp"],
                      run["vddd"])
        else:
            run_vddd_late(header, netlist, folder, run["vddd"])
    except (ChainError, tester.SimulationError, measure.MeasureError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    except tester.InsaneReading as exc:
        print(f"no figure: {exc}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
