# ----------------------------------------------------------------------------
# test_model.py   model equations, fits and model file
# ----------------------------------------------------------------------------

import json

import numpy as np
import pytest

from willow import trim
from willow.model import Model, dac_weights, noise_fit, temp_curve
from willow.model_bench import random_codes, visiting_order

A0 = 0.8727
A  = (0.0081, 0.0159, 0.0322, 0.0641, 0.1273)
C  = (0.00098, 0.00201, 0.00389, 0.00802, 0.01588)
V0 = 601.3


def make_model(**changes):
    fields = dict(corner="typ", run="synthetic", ref_temp=27.0, vdd=3.3, v0_mv=V0,
                  a0=A0, a=A, c=C, temp_coeffs=(2e-6, -3e-7, 1e-9),
                  white_v2hz=4e-14, flicker_v2=3e-11, flicker_exp=1.0, pole_hz=2e4)
    fields.update(changes)
    return Model(**fields)


def readings(model):
    return [float(model.vref_mv(b1, b2)) for _, b1, b2 in trim.STEPS]

# ----------------------------------------------------------------------------
# Equations
# ----------------------------------------------------------------------------

def test_reset_code_gives_v0():
    model = make_model(a0=1 - A[4])
    assert model.vref_mv(trim.RESET_B1, 0) == pytest.approx(V0)


def test_product_of_both_stages():
    model = make_model()
    alpha = A0 + A[0] + A[3]
    beta = 1 + C[1] + C[4]
    assert model.vref_mv(0b01001, 0b10010) == pytest.approx(V0 * alpha * beta)
    assert model.vref_mv(0b10010, 0b01001) != pytest.approx(V0 * alpha * beta)


def test_code_map_rows_are_b1():
    model = make_model()
    table = model.code_map_mv()
    assert table.shape == (32, 32)
    assert table[7, 19] == pytest.approx(model.vref_mv(7, 19))
    assert table[19, 7] == pytest.approx(model.vref_mv(19, 7))


def test_temperature_scales_every_code():
    model = make_model()
    dt = 100.0
    g = 1 + 2e-6 * dt - 3e-7 * dt**2 + 1e-9 * dt**3
    assert model.vref_mv(5, 9, 127.0) == pytest.approx(model.vref_mv(5, 9) * g)
    assert model.g(27.0) == pytest.approx(1.0)


def test_noise_density_and_totals():
    model = make_model(flicker_v2=0.0, pole_hz=1e12)
    assert model.noise_v2hz(1e3) == pytest.approx(4e-14)
    assert model.noise_uvrms(10, 1e5) == pytest.approx(np.sqrt(4e-14 * (1e5 - 10)) * 1e6,
                                                       rel=1e-3)
    flicker = make_model(white_v2hz=0.0, pole_hz=1e12)
    assert flicker.noise_uvrms(0.1, 10) == pytest.approx(
        np.sqrt(3e-11 * np.log(100)) * 1e6, rel=1e-3)

# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

def test_weights_from_eleven_readings():
    model = make_model(a0=1 - A[4])
    v0, a0, a, c = dac_weights(readings(model))
    assert v0 == pytest.approx(V0, rel=1e-9)
    assert a0 == pytest.approx(1 - A[4], rel=1e-9)
    assert a == pytest.approx(A, rel=1e-7)
    assert c == pytest.approx(C, rel=1e-7)


def test_weights_catch_a_halved_bit():
    halved = make_model(a0=1 - A[4], a=(A[0], A[1], A[2] / 2, A[3], A[4]))
    _, _, a, _ = dac_weights(readings(halved))
    assert a[2] == pytest.approx(A[2] / 2, rel=1e-7)
    assert a[1] == pytest.approx(A[1], rel=1e-7)


def test_temperature_curve_recovered():
    temps = np.array([27, -40, 0, 40, 85, 125], dtype=float)
    coeffs = (5e-6, -2e-7, 4e-10)
    dt = temps - 27
    values = 600 * (1 + coeffs[0] * dt + coeffs[1] * dt**2 + coeffs[2] * dt**3)
    assert temp_curve(temps, values, reference=27) == pytest.approx(coeffs, rel=1e-6)


def test_temperature_curve_at_another_reference():
    temps = np.array([-40, 0, 40, 85, 125], dtype=float)
    values = 600 * (1 + 1e-5 * (temps + 40))
    coeffs = temp_curve(temps, values, reference=-40)
    assert coeffs[0] == pytest.approx(1e-5, rel=1e-6)


@pytest.mark.parametrize("temps, values", [
    ([27, 40, 85], [600, 600.1, 600.2]),             # too few for a cubic
    ([-40, 0, 40, 85, 125], [1, 2, 3, 4, 5]),         # no reference point
])
def test_temperature_curve_refuses(temps, values):
    with pytest.raises(ValueError):
        temp_curve(temps, values, reference=27)


def test_noise_fit_recovered():
    freq = np.geomspace(0.1, 1e6, 71)
    model = make_model(flicker_exp=1.13)
    white, flicker, gamma, pole = noise_fit(freq, model.noise_v2hz(freq))
    assert white == pytest.approx(4e-14, rel=1e-3)
    assert flicker == pytest.approx(3e-11, rel=1e-3)
    assert gamma == pytest.approx(1.13, rel=1e-3)
    assert pole == pytest.approx(2e4, rel=1e-3)


def test_noise_fit_refuses_empty_spectrum():
    with pytest.raises(ValueError):
        noise_fit([1, 10, 100, 1000], [1e-12, 0, 1e-12, 1e-12])

# ----------------------------------------------------------------------------
# Model file and codes
# ----------------------------------------------------------------------------

def test_model_file_round_trip(tmp_path):
    model = make_model()
    model.save(tmp_path / "model.json")
    assert Model.load(tmp_path / "model.json") == model


@pytest.mark.parametrize("change", [
    lambda fields: fields.pop("c"),
    lambda fields: fields.update(a=[0.1, 0.2]),
    lambda fields: fields.update(v0_mv="nan"),
    lambda fields: fields.update(extra=1),
])
def test_model_file_refused(tmp_path, change):
    fields = json.loads(json.dumps(make_model().__dict__))
    change(fields)
    path = tmp_path / "model.json"
    path.write_text(json.dumps(fields))
    with pytest.raises(ValueError):
        Model.load(path)


def test_garbled_model_file(tmp_path):
    path = tmp_path / "model.json"
    path.write_text("{ not json")
    with pytest.raises(ValueError):
        Model.load(path)


def test_random_codes_fixed_and_spread():
    codes = random_codes()
    assert codes == random_codes()
    assert len(set(codes)) == 64
    assert all(0 <= b1 <= 31 and 0 <= b2 <= 31 for b1, b2 in codes)
    assert len({b1 for b1, _ in codes}) > 16 and len({b2 for _, b2 in codes}) > 16


def test_visiting_order_keeps_every_code():
    codes = random_codes()
    order = visiting_order(codes, (31, 16))
    assert sorted(order) == sorted(codes)


def test_visiting_order_takes_the_nearest_word():
    # words 1000000000, 1000000001, 0111111111 from the reset code
    order = visiting_order([(15, 31), (16, 1), (16, 0)], (16, 0))
    assert order == [(16, 0), (16, 1), (15, 31)]
