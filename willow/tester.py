# ----------------------------------------------------------------------------
# tester.py   trim and drift benches of willow_ref in ngspice
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from willow import trim
from willow.measure import MeasureError, read_columns

# ----------------------------------------------------------------------------
# Bench conditions
# ----------------------------------------------------------------------------

TRIM_VDD         = 3.3          # V
TRIM_TEMP        = 27           # C
TESTER_OHM       = 3e9          # tester input resistance
TESTER_AMP       = 0.2e-9       # tester input current, sunk from vref as by the resistance
PIN_FARAD        = 2e-12        # vref's pad and probe, taken as the specification's load
DRIVE_OHM        = 1e3          # source impedance of each d pin
DRIVE_FARAD      = 1e-9         # with DRIVE_OHM, 1 us edges
READING_NOISE_MV = trim.READING_NOISE_MV   # rms of one 100 ms reading, 0.1 Hz to 5 Hz
VERIFY_INDEX     = len(trim.STEPS)
SANE_MV          = (400.0, 800.0)
SWEEP_TEMP       = (-40, 125, 15)
SWEEP_FINE       = (-40, 125, 1)     # C, the DC sweep that holds every temperature read
SLOT_US          = 40           # each word, held in one transient
EDGE_US          = 1.0          # source ramp, into the 1 us of DRIVE_OHM and DRIVE_FARAD
AFTER_EDGE_US    = (0.5, 1.0, 2.0)   # breakpoints after each ramp
STEP_US          = 1.0
ATTEMPTS         = ((2.0, 1e-3, 50), (1.0, 1e-4, 7))   # largest step in us, reltol, trtol
CHECK_US         = 10           # a reading may move by SETTLED_MV over this time
SETTLED_MV       = 0.02
TOP              = "netlists/willow_ref.sp"
NODESETS         = "benches/nodesets"
FALLBACK_NODESET = "benches/nodeset.inc"
PINS             = tuple(f"d{k}" for k in range(9, -1, -1))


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
# Starting point
# ----------------------------------------------------------------------------

def nodeset_file(process, vdd, temp, folder=NODESETS):
    """The nominal die's node voltages at the reset word for these conditions,
    or the core's own few nodes where none was made."""
    name = Path(folder) / f"{process}_{vdd:g}V_{temp:g}C.inc"
    return name if name.is_file() else Path(FALLBACK_NODESET)


def nodeset_lines(printed, prefix="xref."):
    """.nodeset lines from ngspice's 'print all' of an operating point: the
    top's nets and the nets of the blocks it instantiates. Device internals
    (names with '#') and the nodes inside the kit's subcircuits are left out."""
    lines = []
    for line in printed:
        found = re.fullmatch(r"(\S+)\s*=\s*(\S+)", line)
        if not found:
            continue
        name, text = found.groups()
        if not name.startswith(prefix) or "#" in name or name.count(".") > 2:
            continue
        try:
            value = float(text)
        except ValueError:
            raise SimulationError(f"{name} is '{text}' in the operating point") from None
        if not np.isfinite(value):
            raise SimulationError(f"{name} is {text} in the operating point")
        lines.append(f".nodeset v({name})={value:.9g}")
    if not lines:
        raise SimulationError("the operating point printed no node of the reference")
    return lines

# ----------------------------------------------------------------------------
# Slotted transients
# ----------------------------------------------------------------------------

# Slot = (word, tester connected, label). A transient runs from the die's own
# operating point at the first slot's word and holds each slot SLOT_US. The
# output is read at the end of every labelled slot.
#
# The corners after each edge are breakpoints, which restart the time step
# small where the shifters flip. With a 5 us largest step, about one run in
# three stopped there with 'timestep too small', with or without them, so
# the step is held to 2 us.
def edge_points(levels, slot_us, edge_us, after_us=()):
    """(time in us, level) of a source that holds levels[k] from slot k on,
    with a ramp of edge_us at each change and breakpoints after_us after it."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            start = index * slot_us
            points += [(start, levels[index - 1]), (start + edge_us, levels[index])]
            points += [(start + edge_us + after, levels[index]) for after in after_us]
    return points


def pwl(points):
    return "pwl(" + " ".join(f"{time:g}u {level:g}" for time, level in points) + ")"


def schedule_pwl(levels):
    points = edge_points(levels, SLOT_US, EDGE_US, AFTER_EDGE_US)
    points.append((len(levels) * SLOT_US + EDGE_US, levels[-1]))
    return pwl(points)


def deck_head(title, header, netlist, top, nodeset, vdd, vddd):
    return [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {top}",
        f".include {nodeset}",
        "",
        f"vvdd   vdd   0  {vdd:g}",
        f"vvddd  vddd  0  {vddd:g}",
    ]


def driven_top(sources, drive_ohm, load_farad):
    """Each d pin from its source through drive_ohm, the top, and vref's load."""
    lines = []
    for pin in PINS:
        lines.append(f"v{pin}   s{pin}  0  {sources[pin]}")
        lines.append(f"r{pin}   s{pin}  {pin}  {drive_ohm:g}")
    return lines + [
        "",
        "xref vdd vddd 0 vref " + " ".join(PINS) + " willow_ref",
        f"cload vref 0 {load_farad:g}",
    ]


def slots_deck(header, netlist, top, nodeset, slots, vdd, temp, vddd, max_step_us, reltol,
               trtol):
    pins = [pin_levels(b1, b2, vddd) for (b1, b2), _, _ in slots]
    tester = [1.0 if connected else 0.0 for _, connected, _ in slots]
    stop = len(slots) * SLOT_US
    lines = deck_head("willow_ref tester bench, slotted transient", header, netlist, top,
                      nodeset, vdd, vddd)
    lines += ["", "* register word through 1 kOhm, with 1 us edges"]
    for pin in PINS:
        lines.append(f"v{pin}   s{pin}  0  {schedule_pwl([levels[pin] for levels in pins])}")
        lines.append(f"r{pin}   s{pin}  {pin}  {DRIVE_OHM:g}")
        lines.append(f"c{pin}   {pin}  0  {DRIVE_FARAD:g}")
    lines += [
        "",
        "* tester input, 3 GOhm and 0.2 nA while connected, and the pin's 2 pF",
        f"vtester  tester  0  {schedule_pwl(tester)}",
        f"btester  vref  0  i = v(tester) * (v(vref) / {TESTER_OHM:g} + {TESTER_AMP:g})",
        f"cpin     vref  0  {PIN_FARAD:g}",
        "",
        "xref vdd vddd 0 vref " + " ".join(PINS) + " willow_ref",
        "",
        ".control",
        f"option temp={temp:g} reltol={reltol:g} trtol={trtol:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(vref)",
        f"tran {STEP_US:g}u {stop:g}u 0 {max_step_us:g}u",
        "wrdata vref.data v(vref)",
        "echo slots_done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def static_deck(title, header, netlist, top, nodeset, word, vdd, vddd, control):
    """The top with its d pins held at one word, unloaded."""
    levels = pin_levels(*word, vddd)
    lines = deck_head(title, header, netlist, top, nodeset, vdd, vddd)
    lines += [f"v{pin}   {pin}  0  {levels[pin]:g}" for pin in PINS]
    lines += ["xref vdd vddd 0 vref " + " ".join(PINS) + " willow_ref", "", ".control"]
    lines += control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_deck(header, netlist, top, nodeset, word, vdd, vddd, temps):
    first, last, step = temps
    return static_deck("willow_ref output over temperature, unloaded", header, netlist, top,
                       nodeset, word, vdd, vddd, [
                           "set wr_singlescale",
                           "set wr_vecnames",
                           "save v(vref)",
                           # half a step past the end, so that rounding keeps the last point
                           f"dc temp {first:g} {last + step / 2:g} {step:g}",
                           "wrdata vref.data v(vref)",
                           "echo sweep_done",
                       ])


def run_ngspice(folder, name, text, done):
    """The printed lines of one batch run of the deck, which echoes done at
    its end."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                capture_output=True, text=True)
    except OSError as exc:
        raise SimulationError(f"cannot start ngspice ({exc})") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    printed = [line.strip() for line in log.splitlines()]
    try:
        check_output(printed, f"{name}.sp")
    except SimulationError as exc:
        raise SimulationError(f"{exc}, see {folder / (name + '.log')}") from None
    if result.returncode != 0 or done not in log:
        raise SimulationError(f"ngspice stopped in {name}.sp, see {folder / (name + '.log')}")
    return printed


def run_batch(folder, name, text, done):
    """The columns of vref.data, which the deck writes."""
    data = Path(folder) / "vref.data"
    data.unlink(missing_ok=True)
    run_ngspice(folder, name, text, done)
    try:
        return read_columns(data, 2)
    except MeasureError as exc:
        raise SimulationError(str(exc)) from None


def slot_values(time, vref, count):
    """vref at the end of each slot and CHECK_US before it, in mV."""
    ends = SLOT_US * np.arange(1, count + 1) * 1e-6
    if time[-1] < ends[-1] * (1 - 1e-9):
        raise SimulationError(f"the transient ends at {time[-1] * 1e6:.2f} us, "
                              f"before the last slot at {ends[-1] * 1e6:g} us")
    final = np.interp(ends, time, vref) * 1e3
    earlier = np.interp(ends - CHECK_US * 1e-6, time, vref) * 1e3
    return final, earlier


class Die:
    """One die of the run, at the conditions given, simulated in slotted
    transients from its own operating point. Each run is a fresh ngspice of
    the same netlist and seed, so every run sees the same mismatch."""

    def __init__(self, header, netlist, folder, process, vdd, temp, vddd):
        self.header = header
        self.netlist = netlist
        self.folder = Path(folder)
        self.top = Path(TOP).resolve()
        if not self.top.is_file():
            raise SimulationError(f"top netlist {self.top} not found")
        self.process = process
        self.vdd = vdd
        self.temp = temp
        self.vddd = vddd
        self.readings = 0

    def at(self, vdd, temp):
        self.vdd = vdd
        self.temp = temp
        return self

    def nodeset(self):
        return nodeset_file(self.process, self.vdd, self.temp).resolve()

    def run_slots(self, name, slots):
        """Settled vref in mV at every labelled slot, by label. A transient
        that stops is run again with the next settings."""
        for attempt, (max_step_us, reltol, trtol) in enumerate(ATTEMPTS):
            text = slots_deck(self.header, self.netlist, self.top, self.nodeset(), slots,
                              self.vdd, self.temp, self.vddd, max_step_us, reltol, trtol)
            try:
                time, vref = run_batch(self.folder / name, f"slots_{attempt}", text,
                                       "slots_done")
                break
            except SimulationError:
                if attempt == len(ATTEMPTS) - 1:
                    raise
                # the simulator's own words would void the run, so they stay
                # in the run's log
                following = ATTEMPTS[attempt + 1]
                log = self.folder / name / f"slots_{attempt}.log"
                print(f"{name}: the transient stopped, see {log}; run again with a "
                      f"{following[0]:g} us largest step, reltol {following[1]:g} and "
                      f"trtol {following[2]:g}")

        final, earlier = slot_values(time, vref, len(slots))
        values = {}
        for (word, connected, label), value, before in zip(slots, final, earlier):
            if label is None:
                continue
            check_sane(label, value)
            moved = abs(value - before)
            if moved > SETTLED_MV:
                raise InsaneReading(f"vref at {label} still moved {moved:.3f} mV "
                                    f"over {CHECK_US} us")
            if connected:
                self.readings += 1
            values[label] = value
        return values

    def sweep_temp_mv(self, name, word, temps=SWEEP_FINE):
        """Unloaded vref over temperature at one word, a DC sweep. It starts
        from the end nearer the nodeset's temperature and runs towards the
        other."""
        low, high, step = temps
        if abs(self.temp - high) < abs(self.temp - low):
            temps = (high, low, -step)
        text = sweep_deck(self.header, self.netlist, self.top, self.nodeset(), word,
                          self.vdd, self.vddd, temps)
        temp, vref = run_batch(self.folder / name, "sweep", text, "sweep_done")
        first, last, step = temps
        expected = np.arange(first, last + step / 2, step)
        if temp.size != expected.size or not np.allclose(temp, expected):
            raise SimulationError(f"the sweep in {name} holds {temp.size} temperatures, "
                                  f"not {expected.size} from {first:g} to {last:g} C")
        values = vref * 1e3
        for t, value in zip(temp, values):
            check_sane(f"{t:g} C", value)
        return temp, values

# ----------------------------------------------------------------------------
# Trim on the simulated die
# ----------------------------------------------------------------------------

def tester_reading(value_mv, seed, index):
    noise = 0.0 if seed is None else reading_noise_mv(seed, index)
    return round(value_mv + noise, 1)


# Each transient starts at the reset word, where the nodeset holds the die's
# operating point, so the first slot of each is not read. The verify word is
# known only after the fit, so it has a transient of its own.
def trim_sequence(die, folder, seed):
    die.at(TRIM_VDD, TRIM_TEMP)
    first = die.readings
    reset = (trim.RESET_B1, 0)
    noise = "none" if seed is None else f"{READING_NOISE_MV} mV rms, seed {seed}"
    comments = ["willow_ref die, simulated tester readings", f"reading noise {noise}"]

    # eleven readings and the fit
    slots = [(reset, True, None)] + [((b1, b2), True, step) for step, b1, b2 in trim.STEPS]
    values = die.run_slots("readings", slots)
    readings = [tester_reading(values[step], seed, index)
                for index, (step, _, _) in enumerate(trim.STEPS)]
    file = Path(folder) / "trim_readings.txt"
    trim.write(file, readings, comments=comments)
    weights = trim.fit(trim.parse(file).values)
    b1, b2, predicted = trim.choose(weights)

    # The verify reading, then the bench's own look at the die's true output,
    # without the tester and without reading noise. No tester takes that
    # one, so it is left out of the count.
    unloaded = "the chosen code, unloaded"
    values = die.run_slots("verify", [(reset, True, None), ((b1, b2), True, trim.VERIFY),
                                      ((b1, b2), False, unloaded)])
    verify = tester_reading(values[trim.VERIFY], seed, VERIFY_INDEX)
    trim.write(file, readings, (b1, b2, verify), comments=comments)
    parsed = trim.parse(file)
    residual, threshold, glitched = trim.suspect(parsed.values, parsed.verify)
    return {
        "untrimmed": float(trim.predict(weights)[trim.RESET_B1, 0]),
        "readings": parsed,
        "b1": b1,
        "b2": b2,
        "predicted": predicted,
        "verify": verify,
        "vout": values[unloaded],
        "residual": residual,
        "threshold": threshold,
        "suspect": glitched,
        "measurements": die.readings - first,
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

def signoff_conditions():
    """The run's folder and conditions, as signoff sets them."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
             "SIGNOFF_VDDD", "SIGNOFF_TEMP", "SIGNOFF_PROCESS")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff, missing " + ", ".join(missing))
    try:
        vdd, vddd, temp = (float(os.environ[name])
                           for name in ("SIGNOFF_VDD", "SIGNOFF_VDDD", "SIGNOFF_TEMP"))
    except ValueError:
        raise SimulationError("SIGNOFF_VDD, SIGNOFF_VDDD or SIGNOFF_TEMP is not a number") from None
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "process": os.environ["SIGNOFF_PROCESS"],
        "vdd": vdd,
        "vddd": vddd,
        "temp": temp,
    }


def signoff_die():
    run = signoff_conditions()
    die = Die(run["header"], run["netlist"], run["folder"], run["process"],
              run["vdd"], run["temp"], run["vddd"])
    return die, run


def run_trim(die, folder, seed_text):
    seed = signoff_seed(seed_text)
    result = trim_sequence(die, folder, seed)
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
    print(f"verify_residual_mv = {result['residual']:.3f}")
    print(f"suspect_threshold_mv = {result['threshold']:.3f}")
    print(f"suspect_ratio = {abs(result['residual']) / result['threshold']:.3f}")
    if abs(error) > trim.LIMIT_PCT:
        print(f"verdict: miss, trimmed error {error:+.4f} % outside ±{trim.LIMIT_PCT} %")
    elif result["suspect"]:
        print(f"verdict: suspect miss, the verify reading stands {result['residual']:+.3f} mV "
              f"from the prediction, beyond ±{result['threshold']:.3f} mV")
    else:
        print(f"verdict: met, trimmed error {error:+.4f} % within ±{trim.LIMIT_PCT} %")


def pick(temps, values, wanted):
    """values at the wanted temperatures of a sweep."""
    picked = []
    for t in wanted:
        hits = np.flatnonzero(np.isclose(temps, t))
        if hits.size != 1:
            raise SimulationError(f"the sweep holds no point at {t:g} C")
        picked.append(values[hits[0]])
    return np.array(picked)


# A drift run has nominal devices and no seed. Its trim then reads without
# noise, which moves the chosen code by a step at most and the drift not at all.
def run_drift(die, folder, vdd, temp, seed_text):
    seed = signoff_seed(seed_text) if seed_text else None
    if seed is None:
        print("nominal devices: trim readings taken without reading noise")
    result = trim_sequence(die, folder, seed)
    print_trim(result)
    print(f"trim_error_pct = {abs(trim.error_pct(result['vout'])):.4f}")

    # The output at the chosen word comes from a DC sweep at the corner's own
    # supply, from the end of the range nearer the corner's temperature.
    die.at(vdd, temp)
    fine_temps, fine_mv = die.sweep_temp_mv("sweep", (result["b1"], result["b2"]), SWEEP_FINE)
    start, stop, step = SWEEP_TEMP
    temps = np.arange(start, stop + 1, step, dtype=float)
    values = pick(fine_temps, fine_mv, temps)
    vout = pick(fine_temps, fine_mv, [TRIM_TEMP])[0]
    tc = box_tc_ppm(temps, values)
    print(f"drift over {temps.min():g} to {temps.max():g} C at {vdd:g} V, "
          "box method on the mean of the sweep")
    for t, value in zip(temps, values):
        print(f"  {t:6.1f} C  {value:9.4f} mV")
    print(f"vmin_mv = {values.min():.4f}")
    print(f"vmax_mv = {values.max():.4f}")
    print(f"vout_mv = {vout:.4f}")
    print(f"tc_ppm = {tc:.3f}")


# The nominal die's operating point at the reset word, written as a nodeset
# for the other benches at the same conditions (make nodesets).
def run_nodeset(die, folder):
    text = static_deck("willow_ref operating point at the reset word", die.header,
                       die.netlist, die.top, Path(FALLBACK_NODESET).resolve(),
                       (trim.RESET_B1, 0), die.vdd, die.vddd, ["op", "print all", "echo op_done"])
    printed = run_ngspice(folder, "op", text, "op_done")
    vref = check_sane("the reset word", printed_value(printed, "vref", "the reset word") * 1e3)
    body = nodeset_lines(printed)
    name = f"{die.process}_{die.vdd:g}V_{die.temp:g}C.inc"
    text = [
        "* " + "-" * 76,
        f"* {name}   nodeset of willow_ref, {die.process}, {die.vdd:g} V, {die.temp:g} C",
        "* " + "-" * 76,
        "* Generated by make nodesets (willow/tester.py nodeset) from the nominal",
        f"* die's operating point at the reset word, vref {vref:.4f} mV. A starting",
        "* guess for Newton only.",
    ] + body
    (Path(folder) / name).write_text("\n".join(text) + "\n")
    print(f"nodes = {len(body)}")
    print(f"vout_mv = {vref:.4f}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in (["trim"], ["drift"], ["nodeset"]):
        print("usage: python -m willow.tester trim|drift|nodeset", file=sys.stderr)
        return 2

    try:
        die, run = signoff_die()
        seed_text = os.environ.get("SIGNOFF_SEED")
        print(f"starting point: {die.nodeset()}")
        if argv[0] == "trim":
            run_trim(die, run["folder"], seed_text)
        elif argv[0] == "drift":
            run_drift(die, run["folder"], run["vdd"], run["temp"], seed_text)
        else:
            run_nodeset(die, run["folder"])
    except SimulationError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    except InsaneReading as exc:
        print(f"no figure from this die: {exc}, so the core has not settled")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
