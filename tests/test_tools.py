# ----------------------------------------------------------------------------
# test_tools.py   make targets' input checks and the gm/ID tables
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from willow import sim, sizing, tables


# ---- make sim and make trim arguments --------------------------------------

def test_known_corner_is_read_from_the_limits():
    assert sim.check_corner("slow")["process"] == "ss"


def test_unknown_corner_names_the_known_ones():
    with pytest.raises(sim.UsageError, match="unknown corner 'nokit'.*typ, slow, fast"):
        sim.check_corner("nokit")


@pytest.mark.parametrize("text", ["hot", "126", "-41"])
def test_bad_temperature_is_refused(text):
    with pytest.raises(sim.UsageError, match="TEMP"):
        sim.check_temp(text)


@pytest.mark.parametrize("text", ["0", "-3", "seven", "2.5"])
def test_bad_sample_is_refused(text):
    with pytest.raises(sim.UsageError, match="SAMPLE"):
        sim.check_sample(text)


# ---- tables ----------------------------------------------------------------

def sweep_file(path, rows):
    lines = [" v-sweep ids gm gds cgg cgsol cgdol"]
    lines += [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_table_row_known_answer(tmp_path):
    path = tmp_path / "hv_nmos_n1.data"
    sweep_file(path, [[0.8, 2e-6, 20e-6, 0.1e-6, 8e-15, 1e-15, 1e-15]])
    row = tables.table_rows(tables.read_sweep(path), 1.0)[0]
    assert row[2] == pytest.approx(2e-6 / tables.WIDTH)
    assert row[3] == pytest.approx(10.0)
    assert row[4] == pytest.approx(200.0)
    assert row[5] == pytest.approx(20e-6 / (2 * math.pi * 10e-15))


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "hv_nmos_n1.data"
    path.write_text(" v-sweep ids\n0.8 2e-6\n")
    with pytest.raises(tables.TableError, match="expected 7 columns"):
        tables.read_sweep(path)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(tables.TableError, match="missing"):
        tables.read_sweep(tmp_path / "hv_pmos_p1.data")


def test_current_density_interpolates_in_log_length():
    table = {
        "l_um": np.array([1.0, 1.0, 4.0, 4.0]),
        "gm_id_per_v": np.array([5.0, 20.0, 5.0, 20.0]),
        "id_per_w_a_m": np.array([4.0, 1.0, 1.0, 0.25]),
    }
    assert sizing.current_density(table, 1e-6, 5.0) == pytest.approx(4.0)
    assert sizing.current_density(table, 2e-6, 5.0) == pytest.approx(2.0)
    with pytest.raises(sizing.SizingError, match="outside the table"):
        sizing.current_density(table, 2e-6, 30.0)


def test_tables_round_trip(tmp_path):
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    for kind, devices in tables.LENGTHS.items():
        for device in devices:
            sweep_file(run_dir / f"hv_{kind}_{device}.data",
                       [[0.6, 1e-6, 20e-6, 0.1e-6, 8e-15, 1e-15, 1e-15],
                        [0.8, 4e-6, 40e-6, 0.4e-6, 8e-15, 1e-15, 1e-15]])
    tables.write_tables(run_dir, tmp_path / "tables")
    loaded = tables.load("pmos", tmp_path / "tables")
    assert sorted(set(loaded["l_um"])) == [0.4, 1.0, 2.0, 4.0, 10.0]
    assert loaded["gm_id_per_v"][:2] == pytest.approx([20.0, 10.0])


def test_garbled_table_fails(tmp_path):
    (tmp_path / "hv_nmos.csv").write_text("l_um,vgs_v\n1,0.5\n")
    with pytest.raises(tables.TableError, match="header"):
        tables.load("nmos", tmp_path)
