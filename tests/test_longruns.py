# ----------------------------------------------------------------------------
# test_longruns.py   run folders and tables of the long runs
# ----------------------------------------------------------------------------

import pytest

from willow import longruns


def run_folder(path, name, log, post=None, header=".temp -40.0\n.param vdd=2.7\n"):
    folder = path / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)
    if post is not None:
        (folder / "post.log").write_text(post)
    (folder / "run.sp").write_text("* run at ss, 2.7 V, -40 C\n" + header)
    return folder


# ---- run folders -----------------------------------------------------------

def test_sample_folder_known_answer(tmp_path):
    run = longruns.Run(longruns.CONFIG, "startup", "slow", -40.0, 2, 2.7)
    folder = run_folder(tmp_path, "slow_temp_-40.0_sample_7", "No. of Data Rows : 3559\n",
                        "vout_mv = 595.008\nsettle_us = 21.13\n")
    result = longruns.read_folder(run, folder)
    assert result.sample == 7
    assert result.temp == -40.0
    assert result.vdd == 2.7
    assert result.figures == {"vout_mv": 595.008, "settle_us": 21.13}
    assert longruns.missing_figures(result) == []


def test_nominal_folder_has_no_sample(tmp_path):
    run = longruns.Run(longruns.CONFIG, "ref", "fast_low")
    folder = run_folder(tmp_path, "fast_low", "vout_mv = 596.75\n")
    assert longruns.read_folder(run, folder).sample is None


def test_stopped_transient_lacks_its_figures(tmp_path):
    run = longruns.Run(longruns.CONFIG, "startup", "fast", -40.0, 2, 2.7)
    log = ("doAnalyses: TRAN:  Timestep too small; time = 2.97e-06\n"
           "tran simulation(s) aborted\n")
    result = longruns.read_folder(run, run_folder(tmp_path, "fast_temp_-40.0_vdd_2.7", log))
    assert longruns.missing_figures(result) == ["vout_mv", "settle_us"]
    assert any("Timestep too small" in note for note in result.notes)


def test_folder_without_logs_fails(tmp_path):
    run = longruns.Run(longruns.CONFIG, "ref", "slow_hot")
    (tmp_path / "slow_hot").mkdir()
    with pytest.raises(longruns.RunError, match="no run.log, post.log or command.log"):
        longruns.read_folder(run, tmp_path / "slow_hot")


def test_drift_code_is_read(tmp_path):
    run = longruns.Run(longruns.CONFIG, "drift", "typ", None, 10)
    log = ("chosen B1 14, B2 9, d[9:0] 11110 01001, predicted 600.01 mV\n"
           "trim_error_pct = 0.0123\nvout_mv = 600.0740\ntc_ppm = 8.215\n")
    folder = tmp_path / "typ_sample_3"
    folder.mkdir()
    (folder / "command.log").write_text(log)
    (folder / "header.spice").write_text("* typ\n.temp 27\n.param vdd=3.3\n")
    result = longruns.read_folder(run, folder)
    assert result.code == ("14", "9", "11110")
    assert result.figures["tc_ppm"] == 8.215
    assert result.vdd == 3.3


# ---- tables ----------------------------------------------------------------

def result(sample, settle, vdd=2.7):
    run = longruns.Run(longruns.CONFIG, "startup", "slow", -40.0, 2, 2.7)
    figures = {"vout_mv": 600.0}
    if settle is not None:
        figures["settle_us"] = settle
    return longruns.Result(run=run, folder="f", sample=sample, temp=-40.0, vdd=vdd,
                           figures=figures)


def test_startup_table_counts_a_late_sample_as_a_miss():
    _, misses, problems = longruns.startup_table([result(1, 21.0), result(2, 120.0)], 100, 2.7)
    assert problems == []
    assert len(misses) == 1 and "sample 2" in misses[0]


def test_startup_table_refuses_a_missing_figure_and_a_wrong_supply():
    _, misses, problems = longruns.startup_table([result(2, None), result(1, 21.0, 3.6)], 100, 2.7)
    assert misses == []
    assert any("no settle_us" in line for line in problems)
    assert any("vdd 3.6" in line for line in problems)


def test_startup_table_lists_samples_in_order():
    table, _, _ = longruns.startup_table([result(2, 22.0), result(None, 21.0), result(1, 21.5)],
                                         100, 2.7)
    samples = [line.split()[3] for line in table.splitlines()[2:]]
    assert samples == ["nominal", "1", "2"]


# ---- supply long runs ------------------------------------------------------

def supply_result(bench, sample, figures):
    run = longruns.Run(longruns.SUPPLY, bench, "slow", None, 5)
    return longruns.Result(run=run, folder="f", sample=sample, temp=-40.0, vdd=2.7,
                           figures=figures)


def test_supply_limits_come_from_the_rows_of_supply_long():
    limits = longruns.supply_limits()
    assert set(limits) == set(longruns.SUPPLY_BENCHES) | {"por_dip"}
    assert all(limit == 6 for limit in limits.values())


def test_supply_limits_refuse_a_configuration_without_the_rows(tmp_path):
    config = tmp_path / "supply.toml"
    config.write_text('include = "signoff/willow.toml"\n')
    with pytest.raises(longruns.RunError, match="no row with a max"):
        longruns.supply_limits(config)


def test_supply_table_judges_every_die_and_refuses_a_missing_figure():
    limits = {bench: 6 for bench in longruns.SUPPLY_BENCHES + ["por_dip"]}
    dip = {"fall_peak_mv": 11.8, "return_peak_mv": 18.0, "step_peak_mv": 19.6}
    results = [
        supply_result("supply_sweep_5ms", None,
                      {"ramp_rise_mv": 0.0, "dc_rise_mv": 0.0, "rise_mv": 0.0}),
        supply_result("supply_dip_10us", 1, {**dip, "rise_mv": 12.3}),
        supply_result("supply_dip_depths", 2, dip),
        supply_result("por_dip", None, {"dip_rise_mv": 0.4, "return_us": 34.7}),
    ]
    table, misses, problems = longruns.supply_table(results, limits)
    assert len(misses) == 1 and "supply_dip_10us_slow sample 1" in misses[0]
    assert len(problems) == 1 and "no rise_mv" in problems[0]
    benches = [line.split()[1] for line in table.splitlines()[2:]]
    assert benches == ["supply_sweep_5ms", "supply_dip_depths", "supply_dip_10us", "por_dip"]
