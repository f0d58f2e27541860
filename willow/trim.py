# ----------------------------------------------------------------------------
# trim.py   tester trim of the willow reference
# ----------------------------------------------------------------------------

import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# ----------------------------------------------------------------------------
# Trim constants
# ----------------------------------------------------------------------------

TARGET_MV  = 600.0
LIMIT_PCT  = 0.25
BITS       = 5
FULL       = 2**BITS - 1
RESET_B1   = 16
VERIFY     = "verify"

# The tester (README Sect. 4.1 and 4.2). A reading is the mean of vref over
# 100 ms, rounded to RESOLUTION_MV, and carries the output's noise from
# 0.1 Hz to 5 Hz (noise_tester bench). Every reading goes through the same
# meter, whose error at 600 mV passes one to one into the trimmed error.
READING_NOISE_MV = 0.16     # rms of one reading
RESOLUTION_MV    = 0.1
METER_OFFSET_MV  = 0.03     # largest offset of the meter
METER_GAIN       = 50e-6    # largest gain error of the meter, 0.03 mV at 600 mV

# A verify reading further than SUSPECT_K sigma of the reading noise, carried
# through the fit to the prediction, plus DEPARTURE_MV from the fit's
# prediction marks the die as a suspect miss (README Sect. 4.4). Of 20000
# synthetic dies with reading noise alone, 16 are marked.
SUSPECT_K    = 3.3
DEPARTURE_MV = 0.02         # transistors against the fit's product form; the
                            # model bench's worst over 64 codes is 0.0034 mV

# tester steps in file order: name, B1, B2
STEPS = (
    (("base", 0, 0),)
    + tuple((f"b1_{i}", 1 << i, FULL) for i in range(BITS))
    + tuple((f"b2_{j}", FULL, 1 << j) for j in range(BITS))
)
STEP_NAMES = tuple(name for name, _, _ in STEPS)

BIT_TABLE = (np.arange(2**BITS)[:, None] >> np.arange(BITS)) & 1

_CODE  = re.compile(r"[0-9]+")
_VALUE = re.compile(r"[0-9]+\.[0-9]")


class MeasurementError(ValueError):
    pass


@dataclass(frozen=True)
class Readings:
    values: tuple               # mV, in the order of STEPS
    verify: tuple | None        # (B1, B2, mV), or None before the verify reading


@dataclass(frozen=True)
class Weights:
    base_mv: float              # p0 = V0 a0
    b1_mv: tuple                # p_i = V0 a_i
    b2: tuple                   # c_j

# ----------------------------------------------------------------------------
# Measurement file
# ----------------------------------------------------------------------------

def parse(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise MeasurementError(f"{path}: cannot read ({exc})") from None
    return parse_text(text, str(path))


def parse_text(text, source="<text>"):
    values = []
    verify = None
    last = 0

    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        where = f"{source} line {number}"
        fields = line.split()
        if len(fields) != 4:
            raise MeasurementError(
                f"{where}: expected 'step b1 b2 value_mv', found {len(fields)} fields")
        step, b1_text, b2_text, value_text = fields

        # step order
        index = len(values) + (verify is not None)
        expected = STEP_NAMES[index] if index < len(STEPS) else VERIFY
        if index > len(STEPS):
            raise MeasurementError(f"{where}: extra line after the verify reading")
        if step != expected:
            if step in STEP_NAMES[:index]:
                raise MeasurementError(f"{where}: step {step} is repeated")
            if step in STEP_NAMES or step == VERIFY:
                raise MeasurementError(
                    f"{where}: expected step {expected}, found {step} "
                    "(a step is missing or out of order)")
            raise MeasurementError(f"{where}: unknown step '{step}', expected {expected}")

        # code
        b1 = _code(b1_text, where)
        b2 = _code(b2_text, where)
        if step != VERIFY:
            _, want_b1, want_b2 = STEPS[index]
            if (b1, b2) != (want_b1, want_b2):
                raise MeasurementError(
                    f"{where}: step {step} is taken at b1 {want_b1} and b2 {want_b2}, "
                    f"found {b1} {b2}")

        # value
        value = _value(value_text, where)
        if step == VERIFY:
            verify = (b1, b2, value)
        else:
            values.append(value)
        last = number

    if len(values) < len(STEPS):
        after = f" after line {last}" if last else ""
        raise MeasurementError(
            f"{source}: step {STEP_NAMES[len(values)]} is missing{after}")
    return Readings(tuple(values), verify)


def _code(text, where):
    if not _CODE.fullmatch(text):
        raise MeasurementError(f"{where}: code '{text}' is not a whole number")
    code = int(text)
    if code > FULL:
        raise MeasurementError(f"{where}: code {code} is outside 0 to {FULL}")
    return code


def _value(text, where):
    try:
        value = float(text)
    except ValueError:
        value = float("nan")
    if not np.isfinite(value):
        raise MeasurementError(f"{where}: value '{text}' is not a number")
    if value <= 0:
        raise MeasurementError(f"{where}: value {text} mV is not positive")
    if not _VALUE.fullmatch(text):
        raise MeasurementError(
            f"{where}: value '{text}' must be in mV with one decimal (0.1 mV)")
    return value


def write(path, values, verify=None, comments=()):
    if len(values) != len(STEPS):
        raise ValueError(f"expected {len(STEPS)} readings, got {len(values)}")
    lines = [f"# {text}" for text in comments]
    for (step, b1, b2), value in zip(STEPS, values):
        lines.append(f"{step:<8s} {b1:2d} {b2:2d} {value:7.1f}")
    if verify is not None:
        b1, b2, value = verify
        lines.append(f"{VERIFY:<8s} {b1:2d} {b2:2d} {value:7.1f}")
    Path(path).write_text("\n".join(lines) + "\n")

# ----------------------------------------------------------------------------
# Fit, prediction and choice
# ----------------------------------------------------------------------------

def fit(values):
    v = np.asarray(values, dtype=float)
    if v.shape != (len(STEPS),):
        raise ValueError(f"expected {len(STEPS)} readings, got shape {v.shape}")
    if not np.all(np.isfinite(v)) or np.any(v <= 0):
        raise ValueError("every reading must be a positive number")

    base = v[0]
    alone1 = v[1:1 + BITS]          # (p0 + p_i)(1 + C)
    alone2 = v[1 + BITS:]           # (p0 + P)(1 + c_j)
    r = alone1.sum()
    q = alone2.sum()

    # With x = 1 + C, r = (5 p0 + P) x and q = (p0 + P)(x + 4).  Eliminating P
    # gives 4 p0 x^2 + (q - r + 16 p0) x - 4 r = 0, whose positive root is taken
    # in the form that avoids cancellation.
    b = q - r + 16 * base
    x = 8 * r / (b + np.sqrt(b * b + 64 * base * r))

    p = alone1 / x - base
    c = alone2 / (base + p.sum()) - 1
    return Weights(float(base), tuple(p.tolist()), tuple(c.tolist()))


def predict(weights):
    alpha = weights.base_mv + BIT_TABLE @ np.asarray(weights.b1_mv)
    beta = 1 + BIT_TABLE @ np.asarray(weights.b2)
    return np.outer(alpha, beta)


def predict_code(weights, b1, b2):
    alpha = weights.base_mv + BIT_TABLE[b1] @ np.asarray(weights.b1_mv)
    beta = 1 + BIT_TABLE[b2] @ np.asarray(weights.b2)
    return float(alpha * beta)


def choose(weights, target_mv=TARGET_MV):
    table = predict(weights)
    b1, b2 = np.unravel_index(np.argmin(np.abs(table - target_mv)), table.shape)
    return int(b1), int(b2), float(table[b1, b2])


def error_pct(value_mv, target_mv=TARGET_MV):
    return (value_mv - target_mv) / target_mv * 100

# ----------------------------------------------------------------------------
# Suspect readings
# ----------------------------------------------------------------------------

# sigma_r = sqrt(noise^2 + resolution^2 / 12), for one reading
def reading_sigma_mv():
    return float(np.hypot(READING_NOISE_MV, RESOLUTION_MV / np.sqrt(12)))


# dP(b1, b2) / dv_k for each of the eleven readings v_k, by central differences
def prediction_gradient(values, b1, b2, step_mv=1e-3):
    v = np.asarray(values, dtype=float)
    gradient = np.empty(v.size)
    for k in range(v.size):
        up, down = v.copy(), v.copy()
        up[k] += step_mv
        down[k] -= step_mv
        rise = predict_code(fit(up), b1, b2) - predict_code(fit(down), b1, b2)
        gradient[k] = rise / (2 * step_mv)
    return gradient


# The verify reading less the prediction at its code has the verify reading's
# own noise and the prediction's, sigma_r * sqrt(1 + sum_k (dP/dv_k)^2).
def residual_sigma_mv(values, b1, b2):
    gradient = prediction_gradient(values, b1, b2)
    return reading_sigma_mv() * float(np.sqrt(1 + gradient @ gradient))


def suspect_threshold_mv(values, b1, b2):
    return SUSPECT_K * residual_sigma_mv(values, b1, b2) + DEPARTURE_MV


def suspect(values, verify):
    """The verify reading's distance from the prediction at its code, the
    threshold there, and whether the distance is over it."""
    b1, b2, measured = verify
    residual = measured - predict_code(fit(values), b1, b2)
    threshold = suspect_threshold_mv(values, b1, b2)
    return residual, threshold, bool(abs(residual) > threshold)

# ----------------------------------------------------------------------------
# Register word
# ----------------------------------------------------------------------------

def register_word(b1, b2):
    if not (0 <= b1 <= FULL and 0 <= b2 <= FULL):
        raise ValueError(f"B1 {b1} and B2 {b2} must lie in 0 to {FULL}")
    return ((b1 ^ RESET_B1) << BITS) | b2


def word_codes(word):
    if not 0 <= word < 1 << 2 * BITS:
        raise ValueError(f"register word {word} is outside 10 bits")
    return (word >> BITS) ^ RESET_B1, word & FULL


def format_word(word):
    return f"{word:010b} (0x{word:03x})"

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report(readings):
    weights = fit(readings.values)
    b1, b2, predicted = choose(weights)
    word = register_word(b1, b2)

    lines = ["fitted weights (V0 a0, V0 a_i in mV, c_j)"]
    lines.append(f"  base    {weights.base_mv:10.4f}")
    for i, p in enumerate(weights.b1_mv):
        lines.append(f"  b1_{i}    {p:10.4f}")
    for j, c in enumerate(weights.b2):
        lines.append(f"  b2_{j}    {c:10.6f}")
    lines.append("chosen code")
    lines.append(f"  B1         {b1:7d}")
    lines.append(f"  B2         {b2:7d}")
    lines.append(f"  d[9:0]     {format_word(word)}")
    lines.append(f"  predicted  {predicted:9.2f} mV")

    if readings.verify is None:
        lines.append(f"verdict: open, the verify reading at d[9:0] {format_word(word)} "
                     "is still to be taken")
        return lines, 0

    verify_b1, verify_b2, measured = readings.verify
    if (verify_b1, verify_b2) != (b1, b2):
        raise MeasurementError(
            f"the verify reading was taken at B1 {verify_b1}, B2 {verify_b2}, "
            f"but the fit chooses B1 {b1}, B2 {b2}")
    error = error_pct(measured)
    residual, threshold, glitched = suspect(readings.values, readings.verify)
    lines.append(f"verify reading {measured:.1f} mV, trimmed error {error:+.3f} %")
    lines.append(f"verify against prediction {round(residual, 2) + 0.0:+.2f} mV, suspect beyond "
                 f"±{threshold:.2f} mV")
    if abs(error) > LIMIT_PCT:
        lines.append(f"verdict: miss, outside ±{LIMIT_PCT} %")
        return lines, 1
    if glitched:
        lines.append(f"verdict: suspect miss, the verify reading stands {abs(residual):.2f} mV "
                     f"from the fit's prediction, beyond {threshold:.2f} mV, so a reading "
                     "may be wrong")
        return lines, 1
    lines.append(f"verdict: met, within ±{LIMIT_PCT} %")
    return lines, 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m willow.trim FILE", file=sys.stderr)
        return 2
    try:
        lines, status = report(parse(argv[0]))
    except MeasurementError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return status


if __name__ == "__main__":
    sys.exit(main())
