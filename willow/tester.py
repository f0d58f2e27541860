# ----------------------------------------------------------------------------
# tester.py   trim and drift benches of willow_ref in ngspice
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from willow import trim

# ----------------------------------------------------------------------------
# Bench conditions
# ----------------------------------------------------------------------------

TRIM_VDD         = 3.3          # V
TRIM_TEMP        = 27           # C
TESTER_OHM       = 3e9          # tester input resistance
TESTER_AMP       = 0.2e-9       # tester input current, sunk from vref as by the resistance
DRIVE_OHM        = 1e3          # source impedance of each d pin
DRIVE_FARAD      = 1e-9         # with DRIVE_OHM, 1 us edges
READING_NOISE_MV = 0.16         # rms of one 100 ms reading, 0.1 Hz to 5 Hz
VERIFY_INDEX     = len(trim.STEPS)
SANE_MV          = (400.0, 800.0)
SWEEP_TEMP       = (-40, 125, 15)
SWEEP_JOBS       = 4            # sessions that share the drift's sweep
POWER_UP_US      = 400          # the 2 nA stack of b2_0 charges in about 200 us
SLOT_US          = 40           # each later word, held in the same transient
STEPS_US         = (1.0, 0.5, 0.2, 0.1)   # print steps of the power-up, tried in turn
CHECK_US         = 10           # a reading may move by SETTLED_MV over this time
SETTLED_MV       = 0.02
TOP              = "netlists/willow_ref.sp"
PINS             = tuple(f"d{k}" for k in range(9, -1, -1))
OUTPUT_LINES     = 200000


class SimulationError(RuntimeError):
    pass


class InsaneReading(RuntimeError):
    pass

# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

# The noise_tester bench gives 0.135 mV at typ, 0.140 at slow and 0.130 at
# fast (reset code, 3.3 V, 27 C). The readings at B1 = 31 run at a gain up
# to 1.15 times the reset code's, so the slow figure is scaled by that.
def reading_noise_mv(seed, index):
    rng = np.random.default_rng([seed, index])
    return READING_NOISE_MV * rng.standard_normal()


def signoff_seed(text):
    if text is None or not text.strip():
        raise SimulationError("SIGNOFF_SEED is missing, so the reading noise can't be drawn")
    if not text.strip().isdigit():
        raise SimulationError(f"SIGNOFF_SEED is '{text}', not a whole number")
    return int(text)


def check_sane(step, value_mv):
    low, high = SANE_MV
    if not (np.isfinite(value_mv) and low <= value_mv <= high):
        raise InsaneReading(
            f"vref at {step} is {value_mv:.1f} mV, outside {low:.0f} to {high:.0f} mV")
    return value_mv


def pin_levels(b1, b2, vddd):
    word = trim.register_word(b1, b2)
    return {pin: (vddd if word >> (9 - k) & 1 else 0.0) for k, pin in enumerate(PINS)}


def check_output(lines, command):
    failures = ("Transient op failed", "simulation(s) aborted", "simulation aborted",
                "Timestep too small", "no such vector",
                "Can't evaluate", "Unknown")
    for line in lines:
        if line.startswith("Error") or any(text in line for text in failures):
            raise SimulationError(f"ngspice: {line} (after {command!r})")


def printed_value(lines, name, step):
    pattern = re.compile(rf"{re.escape(name)}\s*=\s*(\S+)")
    for line in lines:
        found = pattern.fullmatch(line)
        if found:
            try:
                return float(found.group(1))
            except ValueError:
                raise SimulationError(
                    f"{name} at {step} is '{found.group(1)}', not a number") from None
    raise SimulationError(f"no {name} printed at {step}")


def box_tc_ppm(temps, values):
    temps = np.asarray(temps, dtype=float)
    values = np.asarray(values, dtype=float)
    if temps.ndim != 1 or temps.shape != values.shape or temps.size < 2:
        raise ValueError("box_tc_ppm needs matching temperature and value lists of "
                         "two points or more")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(values))):
        raise ValueError("box_tc_ppm got a value that is not a number")
    span = temps.max() - temps.min()
    mean = values.mean()
    if span <= 0 or mean <= 0:
        raise ValueError("box_tc_ppm needs a temperature span and a positive mean")
    return (values.max() - values.min()) / mean / span * 1e6


# ----------------------------------------------------------------------------
# Deck and ngspice session
# ----------------------------------------------------------------------------

def bench_deck(header, netlist, top):
    lines = [
        "* willow_ref tester bench",
        f".include {header}",
        f".include {netlist}",
        f".include {top}",
        "",
        "* supplies; vdd ramps in 10 us, since every reading starts from power-up",
        "vvdd   vdd   0  dc {vdd} pwl(0 0 10u {vdd})",
        "vvddd  vddd  0  {vddd}",
        "",
        "* register word through 1 kOhm, with 1 us edges",
    ]
    for pin in PINS:
        lines.append(f"v{pin}   s{pin}  0  0")
        lines.append(f"r{pin}   s{pin}  {pin}  {DRIVE_OHM:g}")
        lines.append(f"c{pin}   {pin}  0  {DRIVE_FARAD:g}")
    lines += [
        "",
        "* tester input, removed for the trimmed figure",
        f"rtester  vref  0  {TESTER_OHM:g}",
        f"itester  vref  0  {TESTER_AMP:g}",
        "",
        "xref vdd vddd 0 vref " + " ".join(PINS) + " willow_ref",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


class Spice:
    _prompt = re.compile(r"^ngspice \d+ -> ")

    def __init__(self, deck, folder, vddd):
        self.deck = deck
        self.folder = Path(folder)
        self.vddd = vddd
        self.marks = 0
        self.readings = 0
        self.word = (trim.RESET_B1, 0)
        self.tester = True
        self.end_us = None
        self.first_step = 0
        self.log = open(self.folder / "ngspice.log", "w")
        try:
            self.process = subprocess.Popen(
                ["ngspice", "-p", str(deck)], cwd=self.folder, text=True,
                stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        except OSError as exc:
            raise SimulationError(f"cannot start ngspice ({exc})") from None
        self.send(["set numdgt=12", "set wr_singlescale", "set wr_vecnames"])

    def send(self, commands):
        self.marks += 1
        mark = f"@@done {self.marks}"
        try:
            self.process.stdin.write("\n".join(commands + [f"echo {mark}"]) + "\n")
            self.process.stdin.flush()
        except OSError:
            raise SimulationError("ngspice stopped reading commands") from None

        output = []
        for _ in range(OUTPUT_LINES):
            raw = self.process.stdout.readline()
            if not raw:
                raise SimulationError("ngspice ended before the commands were done")
            self.log.write(raw)
            line = self._prompt.sub("", raw.rstrip("\n")).strip()
            if line == mark:
                break
            output.append(line)
        else:
            raise SimulationError(f"ngspice wrote over {OUTPUT_LINES} lines")

        check_output(output, commands[-1])
        return output

    def set_word(self, b1, b2):
        levels = pin_levels(b1, b2, self.vddd)
        self.send([f"alter v{pin} dc = {level:g}" for pin, level in levels.items()])
        self.word = (b1, b2)

    def set_tester(self, connected):
        ohm = TESTER_OHM if connected else 1e18
        amp = TESTER_AMP if connected else 0.0
        self.send([f"alter rtester = {ohm:g}", f"alter itester dc = {amp:g}"])
        self.tester = connected

    def set_conditions(self, vdd, temp):
        # The supply is changed through its parameter, which the ramp uses too.
        # reset keeps the sample's mismatch but restores every altered source
        # and option, so the word and the tester are set again.
        self.send([f"alterparam vdd = {vdd:g}", "reset", f"option temp={temp:g}"])
        self.end_us = None
        self.set_tester(self.tester)
        self.set_word(*self.word)

    def vref_mv(self, step):
        self.readings += 1
        return self.settled_vref_mv(step)

    def power_up_at(self, b1, b2):
        self.set_word(b1, b2)
        self.end_us = POWER_UP_US
        self.power_up()

    # Newton and gmin stepping fail on some trim words, where the npn13G2
    # self-heating node goes to NaN. The readings are therefore taken like the
    # tester's own: one transient from power-up, paused at the end of each word's
    # slot. On the word compared, the end of a power-up agreed with a
    # converged operating point to 1 uV.
    def settled_vref_mv(self, step):
        if self.end_us is None:
            self.end_us = POWER_UP_US
            self.power_up()
        else:
            self.end_us += SLOT_US
            self.send(["delete all", f"stop when time = {self.end_us}u", "resume"])
        output = self.send([
            "let last = length(v(vref)) - 1",
            "let vref_mv = v(vref)[last] * 1e3",
            "let end_us = time[last] * 1e6",
            f"meas tran earlier_v find v(vref) at={self.end_us - CHECK_US}u",
            "let settle_mv = abs(vref_mv - earlier_v * 1e3)",
            "print vref_mv settle_mv end_us",
        ])
        end_us = printed_value(output, "end_us", step)
        if abs(end_us - self.end_us) > 0.01:
            raise SimulationError(f"the transient stopped at {end_us:.2f} us, not {self.end_us} us")
        value = check_sane(step, printed_value(output, "vref_mv", step))
        moved = printed_value(output, "settle_mv", step)
        if moved > SETTLED_MV:
            raise InsaneReading(f"vref at {step} still moved {moved:.3f} mV over {CHECK_US} us")
        return value

    # The power-up transient now and then stops at its first point with the
    # npn13G2 self-heating node at NaN. A smaller print step moves the first
    # time points, so the start is tried again with each step in turn.
    def power_up(self):
        steps = STEPS_US[self.first_step:] + STEPS_US[:self.first_step]
        for attempt, step_us in enumerate(steps):
            try:
                self.send(["delete all", "save v(vref)", f"stop when time = {self.end_us}u",
                           f"tran {step_us}u {20 * POWER_UP_US}u uic"])
                return
            except SimulationError:
                if attempt == len(steps) - 1:
                    raise
                print(f"power-up transient with a {step_us} us step stopped, run again")

    def sweep_temp_mv(self, temps):
        values = []
        for temp in temps:
            self.send([f"option temp={temp:g}"])
            self.end_us = None
            values.append(self.vref_mv(f"{temp:g} C"))
        return values

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except OSError:
            pass
        self.process.wait()
        self.log.close()

# ----------------------------------------------------------------------------
# Trim on the simulated die
# ----------------------------------------------------------------------------

# A transient that stops at a word change can't be resumed, so the whole trim
# is run again from power-up, starting with the next print step.
def tester_trim(spice, folder, seed):
    for attempt in range(len(STEPS_US)):
        spice.first_step = attempt
        try:
            return trim_sequence(spice, folder, seed)
        except SimulationError:
            if attempt == len(STEPS_US) - 1:
                raise
            print(f"the transient stopped at a word change; trim run again from power-up "
                  f"with a {STEPS_US[attempt + 1]} us step")


def tester_reading(spice, seed, index, step):
    noise = 0.0 if seed is None else reading_noise_mv(seed, index)
    return round(spice.vref_mv(step) + noise, 1)


def trim_sequence(spice, folder, seed):
    spice.set_conditions(TRIM_VDD, TRIM_TEMP)
    spice.set_tester(True)
    spice.power_up_at(trim.RESET_B1, 0)
    first = spice.readings
    noise = "none" if seed is None else f"{READING_NOISE_MV} mV rms, seed {seed}"
    comments = ["willow_ref die, simulated tester readings", f"reading noise {noise}"]

    # eleven readings and the fit
    readings = []
    for index, (step, b1, b2) in enumerate(trim.STEPS):
        spice.set_word(b1, b2)
        readings.append(tester_reading(spice, seed, index, step))
    file = Path(folder) / "trim_readings.txt"
    trim.write(file, readings, comments=comments)
    weights = trim.fit(trim.parse(file).values)
    b1, b2, predicted = trim.choose(weights)

    # verify reading
    spice.set_word(b1, b2)
    verify = tester_reading(spice, seed, VERIFY_INDEX, trim.VERIFY)
    trim.write(file, readings, (b1, b2, verify), comments=comments)
    parsed = trim.parse(file)
    measurements = spice.readings - first

    # The bench's own look at the die's true output, without the tester and
    # without reading noise. No tester takes it, so it is left out of the count.
    spice.set_tester(False)
    vout = spice.vref_mv("the chosen code, unloaded")
    return {
        "untrimmed": float(trim.predict(weights)[trim.RESET_B1, 0]),
        "readings": parsed,
        "b1": b1,
        "b2": b2,
        "predicted": predicted,
        "verify": verify,
        "vout": vout,
        "measurements": measurements,
    }


def print_trim(result):
    print("tester readings, mV")
    for (step, b1, b2), value in zip(trim.STEPS, result["readings"].values):
        print(f"  {step:<8s} {b1:2d} {b2:2d} {value:7.1f}")
    print(f"  {trim.VERIFY:<8s} {result['b1']:2d} {result['b2']:2d} {result['verify']:7.1f}")
    word = trim.register_word(result["b1"], result["b2"])
    print(f"chosen B1 {result['b1']}, B2 {result['b2']}, d[9:0] {trim.format_word(word)}, "
          f"predicted {result['predicted']:.2f} mV")

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
             "SIGNOFF_VDDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff, missing " + ", ".join(missing))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        vddd = float(os.environ["SIGNOFF_VDDD"])
    except ValueError:
        raise SimulationError("SIGNOFF_VDD or SIGNOFF_VDDD is not a number") from None
    folder = Path(os.environ["SIGNOFF_DIR"])
    top = Path(TOP).resolve()
    if not top.is_file():
        raise SimulationError(f"top netlist {top} not found")
    deck = folder / "tester.sp"
    deck.write_text(bench_deck(os.environ["SIGNOFF_HEADER"],
                               os.environ["SIGNOFF_NETLIST"], top))
    return deck, folder, vdd, vddd


def run_trim(spice, folder, seed_text):
    seed = signoff_seed(seed_text)
    result = tester_trim(spice, folder, seed)
    untrimmed = result["untrimmed"]
    print_trim(result)
    print(f"untrimmed output {untrimmed:.2f} mV, predicted by the fit at B1 {trim.RESET_B1}, B2 0")
    error = trim.error_pct(result["vout"])
    print(f"measurements = {result['measurements']}")
    print(f"code = {trim.register_word(result['b1'], result['b2'])}")
    print(f"untrimmed_pct = {trim.error_pct(untrimmed):.4f}")
    print(f"verify_mv = {result['verify']:.1f}")
    print(f"vout_mv = {result['vout']:.4f}")
    print(f"error_pct = {abs(error):.4f}")
    if abs(error) <= trim.LIMIT_PCT:
        print(f"verdict: met, trimmed error {error:+.4f} % within ±{trim.LIMIT_PCT} %")
    else:
        print(f"verdict: miss, trimmed error {error:+.4f} % outside ±{trim.LIMIT_PCT} %")


def sweep_share(deck, folder, vddd, vdd, word, temps):
    """The unloaded output at the chosen word over some of the sweep's
    temperatures, in a session of its own."""
    folder.mkdir(exist_ok=True)
    spice = Spice(deck, folder, vddd)
    try:
        spice.word = word
        spice.tester = False
        spice.set_conditions(vdd, temps[0])
        return spice.sweep_temp_mv(temps)
    finally:
        spice.close()


# A drift run has nominal devices and no seed. Its trim then reads without
# noise, which moves the chosen code by a step at most and the drift not at all.
def run_drift(spice, folder, vdd, seed_text):
    seed = signoff_seed(seed_text) if seed_text else None
    if seed is None:
        print("nominal devices: trim readings taken without reading noise")
    result = tester_trim(spice, folder, seed)
    print_trim(result)
    print(f"trim_error_pct = {abs(trim.error_pct(result['vout'])):.4f}")

    # The sweep's power-ups take most of a drift run, so SWEEP_JOBS more
    # ngspice sessions of the same deck and seed share its temperatures,
    # while this one reads the output at the trim's temperature.
    start, stop, step = SWEEP_TEMP
    temps = np.arange(start, stop + 1, step, dtype=float)
    shares = [temps[k::SWEEP_JOBS] for k in range(SWEEP_JOBS)]
    with ThreadPoolExecutor(max_workers=SWEEP_JOBS) as pool:
        futures = [pool.submit(sweep_share, Path(spice.deck).resolve(),
                               Path(folder).resolve() / f"sweep_{k}",
                               spice.vddd, vdd, spice.word, share)
                   for k, share in enumerate(shares)]
        spice.set_conditions(vdd, TRIM_TEMP)
        vout = spice.vref_mv(f"{TRIM_TEMP} C, {vdd:g} V")
        values = np.empty(temps.size)
        for k, future in enumerate(futures):
            values[k::SWEEP_JOBS] = future.result()
    tc = box_tc_ppm(temps, values)
    print(f"drift over {temps.min():g} to {temps.max():g} C at {vdd:g} V, "
          "box method on the mean of the sweep")
    print(f"vmin_mv = {values.min():.4f}")
    print(f"vmax_mv = {values.max():.4f}")
    print(f"vout_mv = {vout:.4f}")
    print(f"tc_ppm = {tc:.3f}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in (["trim"], ["drift"]):
        print("usage: python -m willow.tester trim|drift", file=sys.stderr)
        return 2

    spice = None
    try:
        deck, folder, vdd, vddd = environment()
        seed_text = os.environ.get("SIGNOFF_SEED")
        spice = Spice(deck, folder, vddd)
        if argv[0] == "trim":
            run_trim(spice, folder, seed_text)
        else:
            run_drift(spice, folder, vdd, seed_text)
    except SimulationError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    except InsaneReading as exc:
        print(f"no figure from this die: {exc}, so the core has not settled")
        return 1
    finally:
        if spice is not None:
            spice.close()
    return 0


if __name__ == "__main__":
    sys.exit(main())
