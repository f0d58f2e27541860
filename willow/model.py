# ----------------------------------------------------------------------------
# model.py   behavioural model of the willow reference
# ----------------------------------------------------------------------------

import json
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from willow import trim

TEMP_DEGREE    = 3              # polynomial of the reset-code output
RESET          = (trim.RESET_B1, 0)

# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

# Vref(B1, B2, T) = alpha(B1) * beta(B2) * V0(T)
#   alpha(B1) = a0 + sum a_i b1_i     normalised so that alpha(16) = 1
#   beta(B2)  = 1 + sum c_j b2_j
#   V0(T)     = Icore(T) * Rout = V0(T0) * g(T), the reset-code output
#   g(T)      = 1 + sum k_n (T - T0)^n, T0 where the weights are read
#   S(f)      = (W + K / f^gamma) / (1 + (f / fp)^2), output noise in V^2/Hz
@dataclass(frozen=True)
class Model:
    corner: str
    run: str                    # bench, corner and netlist kind of the fit
    ref_temp: float             # T0, C
    vdd: float                  # V
    v0_mv: float                # V0(T0)
    a0: float
    a: tuple                    # a_i, B1 bits 0 to 4
    c: tuple                    # c_j, B2 bits 0 to 4
    temp_coeffs: tuple          # k_1 .. k_n of g(T), per C^n
    white_v2hz: float           # W
    flicker_v2: float           # K, V^2 Hz^(gamma - 1)
    flicker_exp: float          # gamma
    pole_hz: float              # fp

    def alpha(self, b1):
        bits = trim.BIT_TABLE[np.asarray(b1)]
        return self.a0 + bits @ np.asarray(self.a)

    def beta(self, b2):
        bits = trim.BIT_TABLE[np.asarray(b2)]
        return 1 + bits @ np.asarray(self.c)

    def g(self, temp):
        dt = np.asarray(temp, dtype=float) - self.ref_temp
        powers = dt[..., None] ** np.arange(1, len(self.temp_coeffs) + 1)
        return 1 + powers @ np.asarray(self.temp_coeffs)

    def vref_mv(self, b1, b2, temp=None):
        temp = self.ref_temp if temp is None else temp
        return self.alpha(b1) * self.beta(b2) * self.v0_mv * self.g(temp)

    def code_map_mv(self, temp=None):
        temp = self.ref_temp if temp is None else temp
        codes = np.arange(trim.FULL + 1)
        return np.outer(self.alpha(codes), self.beta(codes)) * self.v0_mv * self.g(temp)

    def noise_v2hz(self, freq):
        f = np.asarray(freq, dtype=float)
        flicker = self.flicker_v2 / f ** self.flicker_exp
        return (self.white_v2hz + flicker) / (1 + (f / self.pole_hz) ** 2)

    def noise_uvrms(self, f_low, f_high, points=2000):
        f = np.geomspace(f_low, f_high, points)
        return float(np.sqrt(np.trapezoid(self.noise_v2hz(f), f)) * 1e6)

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=2) + "\n")

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            fields = json.loads(path.read_text())
            for name in ("a", "c", "temp_coeffs"):
                fields[name] = tuple(fields[name])
            model = cls(**fields)
            numbers = np.array([model.ref_temp, model.vdd, model.v0_mv, model.a0, *model.a,
                                *model.c, *model.temp_coeffs, model.white_v2hz,
                                model.flicker_v2, model.flicker_exp, model.pole_hz], dtype=float)
        except (OSError, ValueError, TypeError, KeyError) as exc:
            raise ValueError(f"{path}: not a model file ({exc})") from None
        if len(model.a) != trim.BITS or len(model.c) != trim.BITS \
                or not np.all(np.isfinite(numbers)):
            raise ValueError(f"{path}: a weight is missing or not a number")
        return model

# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

def dac_weights(readings_mv):
    """alpha and beta from the trim's eleven readings, alpha(16) = 1."""
    weights = trim.fit(readings_mv)
    v0 = weights.base_mv + weights.b1_mv[trim.BITS - 1]
    a0 = weights.base_mv / v0
    a = tuple(p / v0 for p in weights.b1_mv)
    return v0, a0, a, tuple(weights.b2)


def temp_curve(temps, reset_mv, reference, degree=TEMP_DEGREE):
    """Coefficients of g(T) from the reset-code output, g(reference) = 1."""
    temps = np.asarray(temps, dtype=float)
    values = np.asarray(reset_mv, dtype=float)
    if temps.shape != values.shape or temps.size < degree + 1:
        raise ValueError(f"a degree-{degree} curve needs {degree + 1} temperatures or more")
    if not np.any(np.isclose(temps, reference)):
        raise ValueError(f"the sweep must hold {reference:g} C")
    anchor = values[np.isclose(temps, reference)].mean()
    dt = temps - reference
    powers = dt[:, None] ** np.arange(1, degree + 1)
    coeffs, *_ = np.linalg.lstsq(powers, values / anchor - 1, rcond=None)
    return tuple(coeffs.tolist())


def noise_fit(freq, v2hz):
    """W, K, gamma and fp from a .noise spectrum, fitted on a log scale."""
    f = np.asarray(freq, dtype=float)
    s = np.asarray(v2hz, dtype=float)
    if f.shape != s.shape or f.size < 4 or np.any(f <= 0) or np.any(s <= 0):
        raise ValueError("the noise fit needs four or more positive points")

    def residual(p):
        w, k, gamma, fp = np.exp(p)
        return np.log((w + k / f**gamma) / (1 + (f / fp) ** 2)) - np.log(s)

    start = np.log([s[np.argmin(np.abs(f - 1e3))], s[0] * f[0], 1.0, f[-1] / 10])
    result = least_squares(residual, start)
    if not result.success:
        raise ValueError(f"the noise fit did not converge ({result.message})")
    w, k, gamma, fp = np.exp(result.x)
    return float(w), float(k), float(gamma), float(fp)
