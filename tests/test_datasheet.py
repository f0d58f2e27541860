# ----------------------------------------------------------------------------
# test_datasheet.py   model records and the datasheet's inputs
# ----------------------------------------------------------------------------

import pytest

from willow import datasheet, records
from tests.test_model import make_model

TABLE = """\
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply current | at most 25 | 13.8 | uA | typ | 13.8 | 13.8 | met on the schematic |
"""


def test_table_rows(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    rows = datasheet.read_table(path)
    assert rows == [{"Row": "Supply current", "Limit": "at most 25", "Worst": "13.8",
                     "Unit": "uA", "Where": "typ", "Least": "13.8", "Greatest": "13.8",
                     "Status": "met on the schematic"}]


@pytest.mark.parametrize("text", ["", TABLE.replace("| met on the schematic |", "|")])
def test_table_garbled_or_missing(tmp_path, text):
    path = tmp_path / "table.md"
    if text:
        path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_table(path)


def test_records_round_trip(tmp_path):
    model = make_model(corner="slow", ref_temp=-40.0, vdd=2.7)
    records.temp_curve(model, tmp_path, "synthetic run")
    header, data = datasheet.read_record(tmp_path / "temp_slow.csv")
    assert any("synthetic run" in line for line in header)
    assert data["temp_c"][0] == -40
    assert data["reset_mv"][0] == pytest.approx(model.vref_mv(16, 0), abs=1e-4)


def test_code_map_has_every_code(tmp_path):
    records.code_map(make_model(), tmp_path, "synthetic run")
    header, data = datasheet.read_record(tmp_path / "code_map_typ.csv")
    assert len(data["vref_mv"]) == 1024
    assert sorted(set(data["word"])) == list(range(1024))


def test_record_garbled(tmp_path):
    path = tmp_path / "noise_typ.csv"
    path.write_text("# header\nfreq_hz,density_nv_rthz\n1,2\n10,x\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_record(path)


def test_models_missing(tmp_path):
    with pytest.raises(records.RecordError, match="signoff sim"):
        records.load_models(tmp_path)


def test_soa_summary_groups_the_shifters(tmp_path):
    path = tmp_path / "soa_flags.txt"
    path.write_text(
        "device quantity value flag\n"
        "n.xref.xls3.xpu.nsg13_hv_pmos Vgs 3.600 3.00\n"
        "n.xref.xls7.xpu.nsg13_hv_pmos Vgs 3.400 3.00\n"
        "n.xref.xdac.x0.nsg13_hv_nmos Vdb 3.600 1.60\n")
    flags, devices = datasheet.soa_summary(path)
    assert devices == 3
    assert flags[("level_shift (10)", "Vgs")] == [2, 3.6, 3.0]
    assert flags[("trim_dac", "Vdb")] == [1, 3.6, 1.6]


def test_verdicts_read_from_each_report(tmp_path):
    (tmp_path / "willow").mkdir()
    (tmp_path / "willow" / "report.json").write_text('{"verdict": "PASS"}')
    (tmp_path / "trim_dac").mkdir()
    (tmp_path / "trim_dac" / "report.json").write_text('{"verdict": "OPEN"}')
    assert datasheet.verdicts({"willow": tmp_path / "willow", "trim_dac": tmp_path / "trim_dac"}) \
        == {"willow": "SIGNOFF PASS", "trim_dac": "SIGNOFF OPEN"}


@pytest.mark.parametrize("text", [None, "{}", "not json"])
def test_verdict_missing_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "report.json").write_text(text)
    with pytest.raises(datasheet.DatasheetError, match="verdict"):
        datasheet.verdicts({"willow": tmp_path})


def test_a_row_without_a_limit_gives_its_spread(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "untrimmed_spread,typ temp=27 vdd=3.3 sample 1,1.5412,%,layout\n"
        "untrimmed_spread,typ temp=27 vdd=3.3 sample 2,-5.8581,%,layout\n"
        "untrimmed_spread,fast temp=27 vdd=3.3 sample 1,4.2544,%,layout\n")
    table = {"willow": [{"Row": "Untrimmed error at the reset code, reported",
                         "Limit": "no limit", "Worst": "1.5412", "Unit": "%",
                         "Where": "typ temp=27 vdd=3.3 sample 1", "Least": "-5.8581",
                         "Greatest": "4.2544", "Status": "measured on the schematic (stretch)"}]}
    spec = {"name": "untrimmed_spread", "figure": "trim.untrimmed_pct", "samples": 20,
            "about": "Untrimmed error at the reset code, reported"}
    limits = {"willow": {"rows": [spec], spec["about"]: spec["name"]}}
    rows, missed = datasheet.characteristics(table, limits, {"willow": tmp_path})
    assert rows[0][2] == "-5.86 to +4.25, σ 5.23, 3 dies"
    assert rows[0][4] == "typ, fast 27 C, 3.3 V"
    assert missed == []
