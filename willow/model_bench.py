# ----------------------------------------------------------------------------
# model_bench.py   model fitted at a corner, checked on transistors
# ----------------------------------------------------------------------------

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from willow import tester, trim
from willow.model import Model, dac_weights, noise_fit, temp_curve

CODES       = 64
CODE_SEED   = 64
WORD_JOBS   = 4             # sessions that share the fit's words and the codes
SWEEP_TEMPS = (-40, 0, 40, 85, 125)
NOISE_BAND  = (0.1, 1e6)    # Hz, 10 points a decade
NOISE_LOAD  = 2e-12         # F, the application's load on vref
NOISE_TOTAL = ((0.1, 10), (10, 1e5))


def random_codes(count=CODES, seed=CODE_SEED):
    rng = np.random.default_rng(seed)
    flat = rng.choice((trim.FULL + 1) ** 2, size=count, replace=False)
    return [(int(code) >> trim.BITS, int(code) & trim.FULL) for code in flat]


# Each flipping bit costs the transient 25 to 60 time points in its level
# shifter, so the codes are visited along a short path of bit changes.
def visiting_order(codes, start):
    def flips(first, second):
        return bin(trim.register_word(*first) ^ trim.register_word(*second)).count("1")

    left = list(codes)
    order = []
    here = start
    while left:
        here = min(left, key=lambda code: (flips(here, code), code))
        left.remove(here)
        order.append(here)
    return order


def netlist_kind(netlist):
    text = Path(netlist).read_text()
    if "* trim_dac, extracted" in text:
        return "extracted DAC, other blocks schematic"
    if ".subckt trim_dac" in text:
        return "schematic"
    raise tester.SimulationError(f"{netlist} holds no trim_dac")

# ----------------------------------------------------------------------------
# Transistor runs
# ----------------------------------------------------------------------------

# Each run starts from the die's operating point at the reset word and reads
# its words in slots, unloaded, as the trim bench reads its own.
def word_run(die, name, words, first=None):
    reset = (trim.RESET_B1, 0)
    slots = [(reset, False, first)] + [(word, False, word) for word in words]
    return die.run_slots(name, slots)


def noise_deck(header, netlist, top, nodeset, vdd, vddd):
    lines = [
        "* willow_ref output noise for the model",
        f".include {header}",
        f".include {netlist}",
        f".include {top}",
        f".include {nodeset}",
        "",
        f"vvdd   vdd   0  dc {vdd:g} ac 1",
        f"vvddd  vddd  0  {vddd:g}",
        f"cload  vref  0  {NOISE_LOAD:g}",
        "xref vdd vddd 0 vref " + " ".join(tester.PINS) + " willow_ref",
    ]
    lines += [f"v{pin}  {pin}  0  0" for pin in tester.PINS]
    start, stop = NOISE_BAND
    lines += [
        "",
        ".control",
        "op",
        "print v(vref)",
        f"noise v(vref) vvdd dec 10 {start:g} {stop:g}",
        "setplot noise1",
        "wrdata noise.txt onoise_spectrum",
        "echo noise_done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def noise_run(die, folder):
    text = noise_deck(die.header, die.netlist, die.top, die.nodeset(), die.vdd, die.vddd)
    printed = tester.run_ngspice(folder, "noise", text, "noise_done")
    vref = tester.printed_value(printed, "v(vref)", "the noise run's operating point")
    if not (folder / "noise.txt").is_file():
        raise tester.SimulationError(f"the noise run wrote no spectrum, see {folder / 'noise.log'}")
    tester.check_sane("the noise run's operating point", vref * 1e3)
    data = np.loadtxt(folder / "noise.txt", ndmin=2)
    if data.shape[1] < 2 or data.shape[0] < 10:
        raise tester.SimulationError(f"{folder / 'noise.txt'} holds no spectrum")
    return data[:, 0], data[:, 1] ** 2

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def run_model(corner):
    die, run = tester.signoff_die()
    temp = run["temp"]
    vdd = run["vdd"]
    kind = netlist_kind(die.netlist)
    folder = run["folder"].resolve()
    print(f"starting point: {die.nodeset()}")

    # The fit's words and the codes are shared evenly by WORD_JOBS runs, and
    # the temperature curve is a DC sweep at the reset word beside them.
    fit_words = [(b1, b2) for _, b1, b2 in trim.STEPS]
    codes = visiting_order(random_codes(), fit_words[-1])
    per_run = -(-(len(fit_words) + len(codes)) // WORD_JOBS)
    cuts = [0] + [per_run * k - len(fit_words) for k in range(1, WORD_JOBS)] + [len(codes)]
    shares = [codes[start:stop] for start, stop in zip(cuts[:-1], cuts[1:])]
    reset = (trim.RESET_B1, 0)

    with ThreadPoolExecutor(max_workers=WORD_JOBS + 2) as pool:
        words = [pool.submit(word_run, die, f"words_{k}", (fit_words if k == 0 else []) + share,
                             "reset" if k == 0 else None)
                 for k, share in enumerate(shares)]
        sweep = pool.submit(die.sweep_temp_mv, "sweep", reset)
        noise = pool.submit(noise_run, die, folder / "noise")
        values = [future.result() for future in words]
        reset_mv = values[0]["reset"]
        readings = [values[0][word] for word in fit_words]
        code_mv = {code: values[k][code] for k, share in enumerate(shares) for code in share}
        sweep_temps, sweep_values = sweep.result()
        freq, v2hz = noise.result()

    others = [t for t in SWEEP_TEMPS if not np.isclose(t, temp)]
    sweep_mv = list(tester.pick(sweep_temps, sweep_values, others))
    sweep_order = others
    v0, a0, a, c = dac_weights(readings)
    temps_all = np.array([temp] + sweep_order)
    reset_all = np.array([reset_mv] + sweep_mv)
    coeffs = temp_curve(temps_all, reset_all, reference=temp)
    white, flicker, gamma, pole = noise_fit(freq, v2hz)
    model = Model(corner=corner,
                  run=f"model bench, {corner}, {kind}",
                  ref_temp=temp, vdd=vdd, v0_mv=v0, a0=a0, a=a, c=c,
                  temp_coeffs=coeffs, white_v2hz=white, flicker_v2=flicker,
                  flicker_exp=gamma, pole_hz=pole)
    model.save(folder / "model.json")

    # report
    print(f"model fitted at {corner}: {vdd:g} V, {temp:g} C, {kind}")
    print(f"  V0       {v0:10.4f} mV  (reset code, from the weights)")
    print(f"  a0       {a0:10.6f}")
    for i, value in enumerate(a):
        print(f"  a_{i}      {value:10.6f}")
    for j, value in enumerate(c):
        print(f"  c_{j}      {value:10.6f}")
    print("  g(T) = 1 + " + " + ".join(f"{k:.4e} dT^{n}" for n, k in enumerate(coeffs, 1)))
    curve = model.vref_mv(*zip(*[(trim.RESET_B1, 0)] * len(temps_all)), temps_all)
    for t, sim, fit in sorted(zip(temps_all, reset_all, curve)):
        print(f"  reset code at {t:6.1f} C  {sim:9.4f} mV  model {fit:9.4f} mV")
    print(f"  noise W {white:.3e} V^2/Hz, K {flicker:.3e}, gamma {gamma:.3f}, fp {pole:.3e} Hz")
    simulated = {}
    for low, high in NOISE_TOTAL:
        band = (freq >= low) & (freq <= high)
        simulated[(low, high)] = float(np.sqrt(np.trapezoid(v2hz[band], freq[band])) * 1e6)
        print(f"  noise {low:g} Hz to {high:g} Hz: .noise {simulated[(low, high)]:.2f} uVrms, "
              f"model {model.noise_uvrms(low, high):.2f} uVrms")

    errors = {code: model.vref_mv(*code) - value for code, value in code_mv.items()}
    worst = max(errors, key=lambda code: abs(errors[code]))
    print(f"{len(codes)} codes on transistors (seed {CODE_SEED}), model minus transistors")
    print(f"  worst B1 {worst[0]}, B2 {worst[1]}: transistors {code_mv[worst]:.4f} mV, "
          f"model {model.vref_mv(*worst):.4f} mV")
    rms = float(np.sqrt(np.mean(np.square(list(errors.values())))))
    print(f"rms_err_mv = {rms:.4f}")
    print(f"max_err_mv = {abs(errors[worst]):.4f}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python -m willow.model_bench", file=sys.stderr)
        return 2
    try:
        run_model(os.environ.get("SIGNOFF_CORNER", "unnamed corner"))
    except (tester.SimulationError, ValueError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    except tester.InsaneReading as exc:
        print(f"no figure: {exc}, so the core has not settled")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
