# ----------------------------------------------------------------------------
# supply_events.py   vref over supply ramps, sweeps, dips and steps, whole top
# ----------------------------------------------------------------------------

"""The supply benches. The die holds one trim word, B1 = 26 and
B2 = 12, on its d pins, driven from DC sources through 1 kOhm, with vddd
held and vref loaded by 2 pF, while vdd moves.

sweep: vdd ramps from 0 V to the corner's supply from all nodes at 0 V and
holds, and a DC sweep takes vdd from the corner's supply down to 0.8 V. The
figure is how far vref rises above its final value, the settled value at
the corner's supply, at any vdd in either part.

dip: from its operating point at the corner's supply, vdd falls to a depth
that depends on the process and later to 0.8 V, each with 1 us edges and
50 us at the bottom, and comes back. The figure is how far vref rises above
its settled value while vdd is held low and from 10 us after vdd is back
on. Each 1 us edge of a dip, with the 10 us after it, is set by the supply
rejection above 100 kHz, so its peak is printed beside the figure, together
with that of a plain step of vdd from 2.7 to 3.6 V in 1 us."""

import argparse
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from willow import tester, trim

WORD          = (26, 12)     # B1, B2, 655 mV at typ
DRIVE_OHM     = 1e3          # source impedance of each d pin
LOAD_FARAD    = 2e-12        # the specification's load on vref

# sweep
RAMP_US       = 1000         # vdd from 0 V to the corner's supply
RAMP_HOLD_US  = 300          # then held, for the end value
SWEEP_LOW_V   = 0.8          # the DC sweep runs from the supply down to this
SWEEP_STEP_V  = 0.01

# dip
DIP_DEPTH_V   = {"tt": 1.64, "ss": 1.93, "ff": 1.56}   # first dip, by process
LOW_DIP_V     = 0.8          # second dip, where the core stops
EDGE_US       = 1            # every edge of vdd
BOTTOM_US     = 50           # vdd held at the bottom of each dip
START_US      = 30           # at the supply, before the first event
RECOVER_US    = 300          # after each return; the DAC's slowest stacks
                             # take up to about 200 us from zero
EDGE_WINDOW_US = 10          # an edge's window runs this long past the edge
STEP_V        = (2.7, 3.6)   # the plain step, from and to
STEP_HOLD_US  = 60           # before and after the step
BACK_MV       = 0.2          # vref settles this near its value before a dip, and
                             # the ramp ends this near the operating point

# settled values
SETTLE_US     = 20           # a settled value moves by under SETTLED_MV over this
SETTLED_MV    = 0.05

# Transients: largest step in us and trtol, tried in turn when one stops.
# The fall-edge peak of the slow dip is 11.59 mV in 0.1 us steps (87 CPU-s),
# 11.83 mV at the first settings here (33 CPU-s) and 12.34 mV with trtol 7.
ATTEMPTS      = ((1.0, 1), (0.2, 1))
# The ramp moves vdd by 3.6 mV/us at the most. At trtol 7 its end agrees
# with the operating point to 0.1 uV, in half the time of trtol 1.
RAMP_ATTEMPTS = ((1.0, 7), (0.2, 1))
SWEEP_STEPS_V = (SWEEP_STEP_V, SWEEP_STEP_V / 2)   # DC sweep steps, tried in turn


class SupplyEventError(RuntimeError):
    pass

# ----------------------------------------------------------------------------
# Schedule of vdd
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Phase:
    """vdd moves to level in edge_us and holds it for hold_us. role is
    'fall' or 'return' for the two halves of a dip, 'step' for the plain
    step, 'ramp' for the power-up and 'level' for anything else."""
    name: str
    level: float
    edge_us: float
    hold_us: float
    role: str = "level"


@dataclass(frozen=True)
class Event:
    phase: Phase
    start_us: float              # the edge starts
    edge_end_us: float           # vdd reaches the level
    end_us: float                # the next event starts, or the transient ends
    from_v: float


def events(first_v, first_hold_us, phases):
    """Every phase with its times, vdd starting at first_v and held there
    for first_hold_us."""
    found, time, level = [], float(first_hold_us), float(first_v)
    for phase in phases:
        if phase.edge_us < 0 or phase.hold_us < 0:
            raise SupplyEventError(f"{phase.name}: negative edge or hold")
        edge_end = time + phase.edge_us
        end = edge_end + phase.hold_us
        found.append(Event(phase, time, edge_end, end, level))
        time, level = end, phase.level
    return found


def vdd_points(first_v, first_hold_us, phases):
    """(time in us, V) of the vdd source, from 0 to the end of the last hold."""
    points = [(0.0, float(first_v))]
    for event in events(first_v, first_hold_us, phases):
        if event.phase.level != event.from_v:
            if event.start_us > points[-1][0]:
                points.append((event.start_us, event.from_v))
            points.append((event.edge_end_us, event.phase.level))
        if event.end_us > points[-1][0]:
            points.append((event.end_us, event.phase.level))
    return points


def stop_us(first_hold_us, phases):
    return events(0.0, first_hold_us, phases)[-1].end_us if phases else first_hold_us


def dip_phases(supply, depths, return_us=EDGE_US):
    """A dip to each depth and back, then a plain step of vdd from 2.7 to
    3.6 V, reached from the supply in a 1 us edge where it is not 2.7 V."""
    phases = []
    for number, depth in enumerate(depths, start=1):
        if not 0 < depth < supply:
            raise SupplyEventError(f"dip {number} to {depth:g} V is not below the supply "
                                   f"of {supply:g} V and above 0 V")
        phases += [Phase(f"dip {number} to {depth:g} V", depth, EDGE_US, BOTTOM_US, "fall"),
                   Phase(f"return {number} from {depth:g} V", supply, return_us, RECOVER_US,
                         "return")]
    low, high = STEP_V
    if abs(supply - low) > 1e-9:
        phases.append(Phase(f"to {low:g} V", low, EDGE_US, STEP_HOLD_US))
    phases.append(Phase(f"step to {high:g} V", high, EDGE_US, STEP_HOLD_US, "step"))
    return phases


def ramp_phases(supply, ramp_us):
    return [Phase(f"ramp to {supply:g} V", supply, ramp_us, RAMP_HOLD_US, "ramp")]


def first_depth(process):
    if process not in DIP_DEPTH_V:
        raise SupplyEventError(f"SIGNOFF_PROCESS is '{process}', not one of "
                               f"{', '.join(DIP_DEPTH_V)}, so the dip has no depth")
    return DIP_DEPTH_V[process]

# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def check_wave(time_us, vref_mv, end_us):
    time_us = np.asarray(time_us, dtype=float)
    vref_mv = np.asarray(vref_mv, dtype=float)
    if time_us.ndim != 1 or time_us.shape != vref_mv.shape or time_us.size < 2:
        raise SupplyEventError("time and vref must be equal vectors of two points or more")
    if not (np.all(np.isfinite(time_us)) and np.all(np.isfinite(vref_mv))):
        raise SupplyEventError("the waveform holds a value that is not a number")
    if np.any(np.diff(time_us) <= 0):
        raise SupplyEventError("time does not rise on every point")
    if time_us[-1] < end_us * (1 - 1e-9):
        raise SupplyEventError(f"the transient ends at {time_us[-1]:.2f} us, "
                               f"before {end_us:g} us")
    return time_us, vref_mv


def check_sane(value_mv, name):
    try:
        return tester.check_sane(name, value_mv)
    except tester.InsaneReading as exc:
        raise SupplyEventError(f"{exc}, so the core has not settled") from None


def settled_mv(time_us, vref_mv, end_us, name):
    """vref at end_us, which must have stopped moving over SETTLE_US."""
    if end_us - SETTLE_US < time_us[0] or end_us > time_us[-1] + 1e-6:
        raise SupplyEventError(f"vref at {name} ({end_us:g} us) can't be checked over "
                               f"{SETTLE_US} us inside {time_us[0]:g} to {time_us[-1]:g} us")
    value = float(np.interp(end_us, time_us, vref_mv))
    earlier = float(np.interp(end_us - SETTLE_US, time_us, vref_mv))
    if abs(value - earlier) > SETTLED_MV:
        raise SupplyEventError(f"vref at {name} still moved {value - earlier:+.3f} mV "
                               f"over {SETTLE_US} us")
    return check_sane(value, name)


def rise_above(time_us, vref_mv, start_us, stop_us, reference_mv):
    """How far vref rises above reference_mv from start_us to stop_us, at
    least 0, and the time of the highest point."""
    inside = (time_us >= start_us) & (time_us <= stop_us)
    if inside.sum() < 2:
        raise SupplyEventError(f"fewer than two time points from {start_us:g} to {stop_us:g} us")
    times, values = time_us[inside], vref_mv[inside]
    peak = int(np.argmax(values))
    return max(float(values[peak]) - reference_mv, 0.0), float(times[peak])


def ramp_figures(time_us, vref_mv, first_hold_us, phases):
    """The settled end value, how far vref rises above it, and the time and
    vdd of the highest point."""
    stop = stop_us(first_hold_us, phases)
    time_us, vref_mv = check_wave(time_us, vref_mv, stop)
    final = settled_mv(time_us, vref_mv, stop, "the end of the ramp's hold")
    rise, at_us = rise_above(time_us, vref_mv, 0.0, stop, final)
    points = np.array(vdd_points(0.0, first_hold_us, phases))
    vdd = float(np.interp(at_us, points[:, 0], points[:, 1]))
    return {"final": final, "rise": rise, "at_us": at_us, "vdd": vdd}


def sweep_figures(vdd_v, vref_mv, supply, low=SWEEP_LOW_V, step=SWEEP_STEP_V):
    """The value at the supply, the first point of a downward sweep, how far
    vref rises above it, and the vdd of the highest point."""
    vdd_v = np.asarray(vdd_v, dtype=float)
    vref_mv = np.asarray(vref_mv, dtype=float)
    expected = sweep_points(supply, low, step)
    if vdd_v.shape != expected.shape or not np.allclose(vdd_v, expected, atol=step * 1e-3):
        raise SupplyEventError(f"the sweep holds {vdd_v.size} points from "
                               f"{vdd_v[0] if vdd_v.size else float('nan'):g} V, not "
                               f"{expected.size} from {supply:g} to {low:g} V")
    if vref_mv.shape != vdd_v.shape or not np.all(np.isfinite(vref_mv)):
        raise SupplyEventError("the sweep's vref is not a number at every point")
    final = check_sane(float(vref_mv[0]), f"the sweep's start at {supply:g} V")
    peak = int(np.argmax(vref_mv))
    return {"final": final, "rise": max(float(vref_mv[peak]) - final, 0.0),
            "vdd": float(vdd_v[peak])}


def sweep_points(supply, low, step):
    count = int(round((supply - low) / step)) + 1
    return supply - step * np.arange(count)


@dataclass(frozen=True)
class Dip:
    depth: float
    before: float                # settled before the fall, mV
    fall: tuple                  # (rise, time), fall edge, until EDGE_WINDOW_US after it
    hold: tuple                  # from there to the return
    back: tuple                  # return edge, until EDGE_WINDOW_US after it
    after: tuple                 # from there to the next event
    settled: float               # at the next event


@dataclass(frozen=True)
class Step:
    start_v: float
    end_v: float
    before: float
    after: float
    peak: tuple                  # above the higher of before and after


def dip_figures(time_us, vref_mv, first_v, first_hold_us, phases):
    """Every dip and step of the schedule, measured from the settled value
    before it."""
    plan = events(first_v, first_hold_us, phases)
    time_us, vref_mv = check_wave(time_us, vref_mv, plan[-1].end_us)
    dips, steps = [], []
    for index, event in enumerate(plan):
        role = event.phase.role
        if role == "fall":
            back = plan[index + 1] if index + 1 < len(plan) else None
            if back is None or back.phase.role != "return":
                raise SupplyEventError(f"{event.phase.name} has no return")
            before = settled_mv(time_us, vref_mv, event.start_us,
                                f"the start of {event.phase.name}")
            held = event.edge_end_us + EDGE_WINDOW_US
            if held >= back.start_us:
                raise SupplyEventError(f"{event.phase.name} holds under {EDGE_WINDOW_US} us")
            window_end = back.edge_end_us + EDGE_WINDOW_US
            if window_end >= back.end_us:
                raise SupplyEventError(f"{back.phase.name} holds under {EDGE_WINDOW_US} us")
            settled = settled_mv(time_us, vref_mv, back.end_us, f"the end of {back.phase.name}")
            if abs(settled - before) > BACK_MV:
                raise SupplyEventError(
                    f"vref settled at {settled:.3f} mV after {event.phase.name}, "
                    f"{settled - before:+.3f} mV from its {before:.3f} mV before it")
            dips.append(Dip(
                depth=event.phase.level, before=before,
                fall=rise_above(time_us, vref_mv, event.start_us, held, before),
                hold=rise_above(time_us, vref_mv, held, back.start_us, before),
                back=rise_above(time_us, vref_mv, back.start_us, window_end, before),
                after=rise_above(time_us, vref_mv, window_end, back.end_us, before),
                settled=settled))
        elif role == "step":
            before = settled_mv(time_us, vref_mv, event.start_us, f"the start of {event.phase.name}")
            after = settled_mv(time_us, vref_mv, event.end_us, f"the end of {event.phase.name}")
            window_end = min(event.edge_end_us + EDGE_WINDOW_US, event.end_us)
            steps.append(Step(event.from_v, event.phase.level, before, after,
                              rise_above(time_us, vref_mv, event.start_us, window_end,
                                         max(before, after))))
    if not dips:
        raise SupplyEventError("the schedule holds no dip")
    return dips, steps

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Paths:
    header: str
    netlist: str
    top: Path
    nodeset: Path


def head(title, paths, vdd, vddd, source=None, nodeset=True):
    """tester.deck_head with the d pins held at WORD through DRIVE_OHM, the
    top and its load. source replaces vdd's DC value, and nodeset=False
    leaves the nodeset out (a transient from all nodes at 0 V)."""
    lines = tester.deck_head(title, paths.header, paths.netlist, paths.top, paths.nodeset,
                             vdd, vddd)
    if not nodeset:
        lines.remove(f".include {paths.nodeset}")
    if source is not None:
        supply = [k for k, line in enumerate(lines) if line.split()[:1] == ["vvdd"]]
        if len(supply) != 1:
            raise SupplyEventError("tester.deck_head gave no single vvdd line")
        lines[supply[0]] = f"vvdd   vdd   0  {source}"
    # KLU takes the DC sweep in 30 CPU-s where Sparse takes 51 (slow), with
    # vref within 4 uV of it, and the transients about 15% faster
    lines += ["", ".options klu"]
    levels = tester.pin_levels(*WORD, vddd)
    lines += ["", f"* d pins held at B1 {WORD[0]}, B2 {WORD[1]} through {DRIVE_OHM:g} Ohm"]
    sources = {pin: f"{level:g}" for pin, level in levels.items()}
    return lines + tester.driven_top(sources, DRIVE_OHM, LOAD_FARAD)


def tran_deck(title, paths, vdd, vddd, temp, points, max_step_us, trtol, uic):
    stop = points[-1][0]
    lines = head(title, paths, vdd, vddd, tester.pwl(points), nodeset=not uic)
    lines += [
        "",
        ".control",
        f"option temp={temp:g} trtol={trtol:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(vref)",
        f"tran 0.1u {stop:g}u 0 {max_step_us:g}u" + (" uic" if uic else ""),
        "wrdata vref.data v(vref)",
        "echo supply_done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sweep_deck(paths, vdd, vddd, temp, low, step):
    lines = head("willow_ref, DC sweep of vdd downward", paths, vdd, vddd)
    lines += [
        "",
        ".control",
        f"option temp={temp:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(vref)",
        # half a step past the end, so that rounding keeps the last point
        f"dc vvdd {vdd:g} {low - step / 2:g} {-step:g}",
        "wrdata vref.data v(vref)",
        "echo supply_done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_tran(folder, name, deck_for, stop, attempts=ATTEMPTS):
    """(time in us, vref in mV) of a transient. One that stops is run again
    with the next of attempts."""
    for attempt, (max_step_us, trtol) in enumerate(attempts):
        try:
            time, vref = tester.run_batch(folder, f"{name}_{attempt}",
                                          deck_for(max_step_us, trtol), "supply_done")
            if time[-1] * 1e6 < stop * (1 - 1e-9):
                raise tester.SimulationError(f"the transient ends at {time[-1] * 1e6:.2f} us, "
                                             f"not {stop:g} us")
            return time * 1e6, vref * 1e3
        except tester.SimulationError:
            if attempt == len(attempts) - 1:
                raise
            # the simulator's own words would void the run, so they stay in its log
            following = attempts[attempt + 1]
            print(f"{name}: the transient stopped, see {Path(folder) / f'{name}_{attempt}.log'}; "
                  f"run again with a {following[0]:g} us largest step and trtol {following[1]:g}")


def run_sweep(folder, paths, vdd, vddd, temp):
    for attempt, step in enumerate(SWEEP_STEPS_V):
        try:
            sweep, vref = tester.run_batch(folder, f"sweep_{attempt}",
                                           sweep_deck(paths, vdd, vddd, temp, SWEEP_LOW_V, step),
                                           "supply_done")
            return sweep_figures(sweep, vref * 1e3, vdd, SWEEP_LOW_V, step)
        except tester.SimulationError:
            if attempt == len(SWEEP_STEPS_V) - 1:
                raise
            print(f"sweep: the DC sweep stopped, see {Path(folder) / f'sweep_{attempt}.log'}; "
                  f"run again in {SWEEP_STEPS_V[attempt + 1] * 1e3:g} mV steps")


def check_finals(ramp_mv, sweep_mv, supply):
    """The ramp's end and the sweep's operating point are the one settled
    value at the supply, so they must agree."""
    if abs(ramp_mv - sweep_mv) > BACK_MV:
        raise SupplyEventError(f"the ramp settles at {ramp_mv:.3f} mV and the operating point "
                               f"at {supply:g} V is {sweep_mv:.3f} mV, {ramp_mv - sweep_mv:+.3f} mV "
                               "apart, so there is no one final value")


def bench_sweep(run, paths, ramp_us):
    vdd, vddd, temp, folder = run["vdd"], run["vddd"], run["temp"], run["folder"]
    phases = ramp_phases(vdd, ramp_us)
    points = vdd_points(0.0, 0.0, phases)
    cpu = [child_cpu_s()]
    time, vref = run_tran(
        folder, "ramp",
        lambda step, trtol: tran_deck("willow_ref, vdd ramp from all nodes at 0 V", paths, vdd,
                                      vddd, temp, points, step, trtol, uic=True),
        points[-1][0], RAMP_ATTEMPTS)
    ramp = ramp_figures(time, vref, 0.0, phases)
    cpu.append(child_cpu_s())
    sweep = run_sweep(folder, paths, vdd, vddd, temp)
    cpu.append(child_cpu_s())
    check_finals(ramp["final"], sweep["final"], vdd)

    print(f"ramp of vdd from 0 to {vdd:g} V in {ramp_us:g} us, held {RAMP_HOLD_US} us, "
          f"vddd and the word present from the start: settled at {ramp['final']:.3f} mV, "
          f"highest {ramp['rise']:.3f} mV above it at {ramp['at_us']:.1f} us, "
          f"vdd {ramp['vdd']:.3f} V")
    print(f"DC sweep of vdd from {vdd:g} down to {SWEEP_LOW_V:g} V: {sweep['final']:.3f} mV at "
          f"{vdd:g} V, highest {sweep['rise']:.3f} mV above it at vdd {sweep['vdd']:.3f} V")
    print(f"ngspice took {cpu[1] - cpu[0]:.1f} CPU-s for the ramp and "
          f"{cpu[2] - cpu[1]:.1f} CPU-s for the DC sweep")
    print(f"ramp_final_mv = {ramp['final']:.4f}")
    print(f"ramp_rise_mv = {ramp['rise']:.4f}")
    print(f"ramp_peak_vdd = {ramp['vdd']:.3f}")
    print(f"dc_final_mv = {sweep['final']:.4f}")
    print(f"dc_rise_mv = {sweep['rise']:.4f}")
    print(f"dc_peak_vdd = {sweep['vdd']:.3f}")
    print(f"rise_mv = {max(ramp['rise'], sweep['rise']):.4f}")


def bench_dip(run, paths, depths, return_us):
    vdd, vddd, temp, folder = run["vdd"], run["vddd"], run["temp"], run["folder"]
    phases = dip_phases(vdd, depths, return_us)
    points = vdd_points(vdd, START_US, phases)
    cpu = child_cpu_s()
    time, vref = run_tran(
        folder, "dip",
        lambda step, trtol: tran_deck("willow_ref, vdd dips and a step", paths, vdd, vddd,
                                      temp, points, step, trtol, uic=False),
        points[-1][0])
    cpu = child_cpu_s() - cpu
    dips, steps = dip_figures(time, vref, vdd, START_US, phases)

    for number, dip in enumerate(dips, start=1):
        print(f"dip {number} from {vdd:g} to {dip.depth:g} V, {EDGE_US:g} us edges, "
              f"{BOTTOM_US} us at the bottom, {return_us:g} us return: from {dip.before:.3f} mV, "
              f"rises {dip.fall[0]:.3f} mV on the fall ({dip.fall[1]:.1f} us), "
              f"{dip.hold[0]:.3f} mV while held ({dip.hold[1]:.1f} us), "
              f"{dip.back[0]:.3f} mV on the return ({dip.back[1]:.1f} us), "
              f"{dip.after[0]:.3f} mV after it ({dip.after[1]:.1f} us), "
              f"settles back at {dip.settled:.3f} mV")
    for step in steps:
        print(f"step of vdd from {step.start_v:g} to {step.end_v:g} V in {EDGE_US:g} us: "
              f"settled {step.before:.3f} mV before and {step.after:.3f} mV after, highest "
              f"{step.peak[0]:.3f} mV above the higher at {step.peak[1]:.1f} us")
    print(f"ngspice took {cpu:.1f} CPU-s for the transient")
    for number, dip in enumerate(dips, start=1):
        print(f"dip{number}_fall_mv = {dip.fall[0]:.4f}")
        print(f"dip{number}_hold_mv = {dip.hold[0]:.4f}")
        print(f"dip{number}_after_mv = {dip.after[0]:.4f}")
        print(f"dip{number}_return_mv = {dip.back[0]:.4f}")
    print(f"fall_peak_mv = {max(dip.fall[0] for dip in dips):.4f}")
    print(f"return_peak_mv = {max(dip.back[0] for dip in dips):.4f}")
    if steps:
        print(f"step_peak_mv = {max(step.peak[0] for step in steps):.4f}")
    print(f"rise_mv = {max(max(dip.hold[0], dip.after[0]) for dip in dips):.4f}")


def depth_list(text):
    try:
        depths = [float(item) for item in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a list of depths in V, "
                                         "such as 2.2,1.8") from None
    if not depths or not all(np.isfinite(depths)) or min(depths) <= 0:
        raise argparse.ArgumentTypeError(f"'{text}' holds a depth that is not above 0 V")
    return depths


def positive_us(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a time in us") from None
    if not (np.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"'{text}' is not a time above 0 us")
    return value


def parse(argv):
    parser = argparse.ArgumentParser(prog="python -m willow.supply_events")
    benches = parser.add_subparsers(dest="bench", required=True)
    sweep = benches.add_parser("sweep", help="vdd ramp from 0 V and DC sweep downward")
    sweep.add_argument("--ramp-us", type=positive_us, default=RAMP_US,
                       help=f"ramp time from 0 V to the supply (default {RAMP_US})")
    dip = benches.add_parser("dip", help="vdd dips and a plain step")
    dip.add_argument("--depths", type=depth_list,
                     help=f"dip depths in V, in order (default the process's depth, "
                          f"then {LOW_DIP_V:g})")
    dip.add_argument("--return-us", type=positive_us, default=EDGE_US,
                     help=f"return edge of each dip (default {EDGE_US})")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse(sys.argv[1:] if argv is None else argv)
    try:
        run = tester.signoff_conditions()
        paths = Paths(run["header"], run["netlist"], Path(tester.TOP).resolve(),
                      tester.nodeset_file(run["process"], run["vdd"], run["temp"]).resolve())
        if not paths.top.is_file():
            raise SupplyEventError(f"top netlist {paths.top} not found")
        b1, b2 = WORD
        print(f"word B1 {b1}, B2 {b2}, d[9:0] {trim.format_word(trim.register_word(b1, b2))}, "
              f"vdd {run['vdd']:g} V, vddd {run['vddd']:g} V, {run['temp']:g} C, "
              f"{run['process']}, starting point {paths.nodeset}")
        if arguments.bench == "sweep":
            bench_sweep(run, paths, arguments.ramp_us)
        else:
            depths = arguments.depths or [first_depth(run["process"]), LOW_DIP_V]
            bench_dip(run, paths, depths, arguments.return_us)
    except (SupplyEventError, tester.SimulationError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
