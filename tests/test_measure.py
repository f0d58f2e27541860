# ----------------------------------------------------------------------------
# test_measure.py   settling time and noise ranking
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from willow import measure


# ---- settling --------------------------------------------------------------

def first_order(tau, final=0.6, stop=300e-6, points=30001):
    time = np.linspace(0, stop, points)
    return time, final * (1 - np.exp(-time / tau))


def test_first_order_settles_at_ln100_tau():
    time, value = first_order(10e-6)
    settle = measure.settle_time(time, value, 0.6)
    assert settle == pytest.approx(10e-6 * math.log(100), abs=0.02e-6)


def test_double_tau_doubles_time():
    fast = measure.settle_time(*first_order(5e-6), 0.6)
    slow = measure.settle_time(*first_order(10e-6), 0.6)
    assert slow / fast == pytest.approx(2.0, rel=0.01)


def test_overshoot_counts_the_last_exit():
    time = np.linspace(0, 100e-6, 1001)
    value = np.full_like(time, 0.6)
    value[:100] = 0.0
    value[400:450] = 0.62
    assert measure.settle_time(time, value, 0.6) == pytest.approx(45e-6)


def test_undershoot_and_overshoot_both_count():
    time = np.linspace(0, 100e-6, 1001)
    low = np.full_like(time, 0.6)
    low[500] = 0.58
    high = np.full_like(time, 0.6)
    high[500] = 0.62
    assert measure.settle_time(time, low, 0.6) == measure.settle_time(time, high, 0.6) == pytest.approx(50.1e-6)


def test_never_settled_is_none():
    time, value = first_order(100e-6, stop=100e-6)
    assert measure.settle_time(time, value, 0.6) is None


def write_wave(path, time, value):
    rows = "\n".join(f"{t:.9e} {v:.9e}" for t, v in zip(time, value))
    path.write_text(" time v(vref)\n" + rows + "\n")


def test_startup_figure_from_the_final_value(tmp_path):
    time, value = first_order(10e-6, points=3001)
    write_wave(tmp_path / "startup_wave.data", time, value)
    lines = measure.startup_report(tmp_path)
    assert lines[0].startswith("vout_mv = 600.0")
    name, _, number = lines[1].partition(" = ")
    assert name == "settle_us"
    assert float(number) == pytest.approx(10 * math.log(100), abs=0.2)


def test_wrong_state_gives_no_figure(tmp_path):
    time, value = first_order(10e-6, final=0.3, points=3001)
    write_wave(tmp_path / "startup_wave.data", time, value)
    lines = measure.startup_report(tmp_path)
    assert not any(line.startswith("settle_us") for line in lines)
    assert "outside 540 to 660 mV" in lines[-1]


def test_final_value_is_the_mean_of_the_last_window():
    time = np.linspace(0, 100e-6, 1001)
    value = np.where(time < 90e-6, 0.5, 0.6)
    assert measure.final_value(time, value, 5e-6) == pytest.approx(0.6)
    with pytest.raises(measure.MeasureError, match="window"):
        measure.final_value(time, value, 200e-6)


def test_garbled_wave_fails(tmp_path):
    (tmp_path / "startup_wave.data").write_text(" time v(vref)\n0.0 0.0\n1e-6 nan?\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.startup_report(tmp_path)


def test_missing_wave_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.startup_report(tmp_path)


# ---- noise sources ---------------------------------------------------------

TOTALS = """\
inoise_total = 1.0e-05
onoise_total = 5.0e-05
onoise_total_n.xa.nr1 = 3.0e-05
onoise_total_n.xa.nr1_body thermal noise = 3.0e-05
onoise_total_n.xb.nsg13_hv_nmos = 4.0e-05
onoise_total_n.xb.nsg13_hv_nmos_flicker = 1.0e-05
onoise_total_n.xb.nsg13_hv_nmos_idid = 3.8e-05
"""


def test_largest_first_in_both_orders(tmp_path):
    for text in (TOTALS, "\n".join(reversed(TOTALS.splitlines()))):
        path = tmp_path / "noise_sources.txt"
        path.write_text(text)
        ranked = measure.largest_sources(measure.read_noise_totals(path))
        assert [name for name, _, _ in ranked] == [
            "n.xb.nsg13_hv_nmos_idid", "n.xa.nr1_body thermal noise", "n.xb.nsg13_hv_nmos_flicker"]
        assert ranked[0][1] == pytest.approx(38.0)
        assert ranked[1][2] == pytest.approx(0.36)


def test_totals_without_output_fail(tmp_path):
    path = tmp_path / "noise_sources.txt"
    path.write_text("inoise_total = 1.0e-05\n")
    with pytest.raises(measure.MeasureError, match="no onoise_total"):
        measure.read_noise_totals(path)


def test_garbled_totals_fail(tmp_path):
    path = tmp_path / "noise_sources.txt"
    path.write_text("onoise_total = 5.0e-05\nonoise_total_x 1e-6\n")
    with pytest.raises(measure.MeasureError, match="no '='"):
        measure.read_noise_totals(path)


def test_generators_of_one_name_add_in_power(tmp_path):
    path = tmp_path / "noise_sources.txt"
    path.write_text("onoise_total = 5.0e-05\nonoise_total_n.x_flicker = 3.0e-05\n"
                    "onoise_total_n.x_flicker = 4.0e-05\n")
    assert measure.read_noise_totals(path)["onoise_total_n.x_flicker"] == pytest.approx(5.0e-05)


# ---- DAC bit matching ------------------------------------------------------

def branch_lines(errors):
    """'print all' lines for two copies of each stage, with the given errors by output."""
    lines = ["v(xs1c01.g) = 7.2e-01", "e.xs1c01.ehold#branch = -2.2e-06"]
    for stage, shares in measure.BIT_SHARES.items():
        for name, share in shares.items():
            for copy, sign in ((1, 1), (2, -1)):
                error = sign * errors.get(f"{stage}_{name}", 0.0)
                current = share * measure.BIT_INPUT_A * (1 + error)
                lines.append(f"v.xs{stage[-1]}c{copy:02d}.v{name}#branch = {current:.9e}")
    return "\n".join(lines) + "\n"


def test_bit_errors_known_answer(tmp_path):
    (tmp_path / "bit_currents.txt").write_text(
        branch_lines({"stage1_b3": 0.01, "stage2_b0": 0.03}))

    errors = measure.bit_errors(measure.read_branch_currents(tmp_path / "bit_currents.txt"))
    np.testing.assert_allclose(errors["stage1_b3"], [0.01, -0.01], atol=1e-9)
    np.testing.assert_allclose(errors["stage2_b0"], [0.03, -0.03], atol=1e-9)
    np.testing.assert_allclose(errors["stage1_fix"], [0.0, 0.0], atol=1e-9)

    lines = measure.bit_match_report(tmp_path)
    assert "stage1_b3_sigma_pct = 1.4142" in lines
    assert "stage2_b0_sigma_pct = 4.2426" in lines
    assert "stage1_b3_mean_pct = 0.0000" in lines


def test_bit_errors_catch_a_doubled_share(tmp_path):
    text = branch_lines({}).replace("v.xs2c01.vb0#branch = 1.953125000e-09",
                                    "v.xs2c01.vb0#branch = 3.906250000e-09")
    (tmp_path / "bit_currents.txt").write_text(text)
    errors = measure.bit_errors(measure.read_branch_currents(tmp_path / "bit_currents.txt"))
    assert errors["stage2_b0"][0] == pytest.approx(1.0)


def test_bit_currents_missing_output_fails(tmp_path):
    text = "\n".join(line for line in branch_lines({}).splitlines() if ".vb2#" not in line
                     or "xs1c02" not in line)
    (tmp_path / "bit_currents.txt").write_text(text)
    with pytest.raises(measure.MeasureError, match="stage1: every output needs the same copies"):
        measure.bit_errors(measure.read_branch_currents(tmp_path / "bit_currents.txt"))


def test_bit_currents_garbled_or_missing_fail(tmp_path):
    path = tmp_path / "bit_currents.txt"
    path.write_text(branch_lines({}).replace("v.xs1c01.vb4#branch = ", "v.xs1c01.vb4#branch = x"))
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_branch_currents(path)
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.read_branch_currents(tmp_path / "none.txt")


def test_noise_band_is_named(tmp_path):
    (tmp_path / "noise_sources.txt").write_text(TOTALS)
    assert measure.noise_report(tmp_path, "0.1 Hz to 5 Hz")[0] == \
        "largest output noise sources, 0.1 Hz to 5 Hz:"

# ---- safe operating area ---------------------------------------------------

SOA_LOG = """\
OSDI(debug) n.xref.xa.nsg13_hv_nmos: PSP103VA: Vds=2.1 has exceeded Vds_max=3
Note: Starting dynamic gmin stepping
OSDI(debug) n.xref.xb.nsg13_hv_pmos: PSP103VA: Vgs=3.4 has exceeded Vgs_max=3
Note: Dynamic gmin stepping completed
OSDI(debug) n.xref.xc.nsg13_hv_nmos: PSP103VA: Vds=3.31 has exceeded Vds_max=3
OSDI(debug) n.xref.xc.nsg13_hv_nmos: PSP103VA: Vdb=3.6 has exceeded Vdb_max=1.6
OSDI(debug) n.xref.xc.nsg13_hv_nmos: PSP103VA: Vds=3.3 has exceeded Vds_max=3
@@soa operating point done
OSDI(debug) n.xref.xd.nsg13_hv_nmos: PSP103VA: Vds=3.5 has exceeded Vds_max=3
"""


def test_soa_flags_from_the_final_iterations():
    flags = measure.soa_flags(SOA_LOG)
    assert flags == {("n.xref.xc.nsg13_hv_nmos", "Vds"): (3.3, 3.0),
                     ("n.xref.xc.nsg13_hv_nmos", "Vdb"): (3.6, 1.6)}


def test_soa_flags_without_gmin_stepping():
    log = ("OSDI(debug) n.xe: PSP103VA: Vgs=3.2 has exceeded Vgs_max=3\n"
           "@@soa operating point done\n")
    assert measure.soa_flags(log) == {("n.xe", "Vgs"): (3.2, 3.0)}


def test_soa_flags_need_the_operating_point():
    with pytest.raises(measure.MeasureError):
        measure.soa_flags(SOA_LOG.replace("@@soa operating point done", ""))


def test_soa_flags_refuse_a_garbled_value():
    with pytest.raises(measure.MeasureError):
        measure.soa_flags("OSDI(debug) n.xe: PSP103VA: Vgs=3.x2 has exceeded Vgs_max=3\n"
                  "@@soa operating point done\n")
