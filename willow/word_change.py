# ----------------------------------------------------------------------------
# word_change.py   vref across trim word changes on the whole top
# ----------------------------------------------------------------------------

"""The word-change bench. The top starts at the reset word from its operating
point and takes a row of words on its d pins, each held for one slot. Every
pin is driven through 1 kOhm with 5 ns edges, as a register output would
drive it. For each change the bench prints how far vref leaves the span
between its settled values before and after it, and the largest of these is
the figure."""

import sys
from pathlib import Path

import numpy as np

from willow import tester, trim

SLOT_US     = 15           # each word, from its edge to the next
EDGE_NS     = 5            # d pin edges
DRIVE_OHM   = 1e3          # source impedance of each d pin
LOAD_FARAD  = 2e-12        # the specification's load on vref
MAX_STEP_US = 0.1          # resolves the excursions, which last about 1 us
SETTLE_US   = 5            # a settled value moves by under SETTLED_MV over this
SETTLED_MV  = 0.05

# (name, B1, B2). The first word is the reset word, held from the operating
# point. The boot change goes from it to a far trimmed word. The edges from
# 15 to 16 carry into the top bit of a stage and those from 7 to 8 into the
# next, each taken both ways. On all of them but B1 from 15 to 16, whose top
# bit is stored inverted, the d pins move in both directions.
WORDS = (
    ("reset", 16, 0),
    ("boot", 15, 31),
    ("b2_drop", 15, 15),
    ("b2_up", 15, 16),
    ("b2_down", 15, 15),
    ("b1_up", 16, 15),
    ("b1_down", 15, 15),
    ("b1_seven", 7, 15),
    ("b1_carry_up", 8, 15),
    ("b1_carry_down", 7, 15),
    ("b2_seven", 7, 7),
    ("b2_carry_up", 7, 8),
    ("b2_carry_down", 7, 7),
)


class WordChangeError(RuntimeError):
    pass


def pin_pwl(levels):
    """A pin's source over the slots, with EDGE_NS ramps at each change."""
    return tester.pwl(tester.edge_points(levels, SLOT_US, EDGE_NS * 1e-3))


def deck(header, netlist, top, nodeset, vdd, vddd, temp):
    pins = [tester.pin_levels(b1, b2, vddd) for _, b1, b2 in WORDS]
    stop = len(WORDS) * SLOT_US
    lines = tester.deck_head("willow_ref word changes", header, netlist, top, nodeset,
                             vdd, vddd)
    lines += ["", f"* d pins through {DRIVE_OHM:g} Ohm with {EDGE_NS:g} ns edges"]
    sources = {pin: pin_pwl([levels[pin] for levels in pins]) for pin in tester.PINS}
    lines += tester.driven_top(sources, DRIVE_OHM, LOAD_FARAD)
    lines += [
        "",
        ".control",
        f"option temp={temp:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(vref)",
        f"tran 1n {stop:g}u 0 {MAX_STEP_US:g}u",
        "wrdata vref.data v(vref)",
        "echo word_change_done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def settled_mv(time_us, vref_mv, end_us, name):
    """vref at the end of a slot, which must have stopped moving."""
    value = float(np.interp(end_us, time_us, vref_mv))
    earlier = float(np.interp(end_us - SETTLE_US, time_us, vref_mv))
    if abs(value - earlier) > SETTLED_MV:
        raise WordChangeError(f"vref at the end of {name} still moved {value - earlier:+.3f} mV "
                              f"over {SETTLE_US} us")
    return value


def excursions(time_us, vref_mv):
    """Settled value of every word, and for each change how far vref leaves
    the span between the settled values before and after it, in mV."""
    if time_us[-1] < len(WORDS) * SLOT_US * (1 - 1e-9):
        raise WordChangeError(f"the transient ends at {time_us[-1]:.2f} us")
    settled = [settled_mv(time_us, vref_mv, (index + 1) * SLOT_US, name)
               for index, (name, _, _) in enumerate(WORDS)]
    found = []
    for index in range(1, len(WORDS)):
        inside = (time_us >= index * SLOT_US) & (time_us <= (index + 1) * SLOT_US)
        if inside.sum() < 10:
            raise WordChangeError(f"only {inside.sum()} points in slot {WORDS[index][0]}")
        old, new = settled[index - 1], settled[index]
        above = vref_mv[inside].max() - max(old, new)
        below = min(old, new) - vref_mv[inside].min()
        found.append((WORDS[index][0], old, new, max(above, below, 0.0)))
    return settled, found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python -m willow.word_change", file=sys.stderr)
        return 2
    try:
        run = tester.signoff_conditions()
        folder = run["folder"].resolve()
        top = Path(tester.TOP).resolve()
        nodeset = tester.nodeset_file(run["process"], run["vdd"], run["temp"]).resolve()
        text = deck(run["header"], run["netlist"], top, nodeset, run["vdd"], run["vddd"],
                    run["temp"])
        time, vref = tester.run_batch(folder, "word_change", text, "word_change_done")
        settled, found = excursions(time * 1e6, vref * 1e3)
    except (WordChangeError, tester.SimulationError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1

    for (name, b1, b2), value in zip(WORDS, settled):
        print(f"{name:13s} B1 {b1:2d}, B2 {b2:2d}, d[9:0] "
              f"{trim.format_word(trim.register_word(b1, b2))}, settled {value:.3f} mV")
    for name, old, new, beyond in found:
        print(f"{name}_mv = {beyond:.4f}")
    worst = max(found, key=lambda item: item[3])
    print(f"largest excursion at {worst[0]}, from {worst[1]:.3f} to {worst[2]:.3f} mV")
    print(f"excursion_mv = {worst[3]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
