# ----------------------------------------------------------------------------
# test_results.py   README results table from a sign-off run
# ----------------------------------------------------------------------------

import json
import subprocess

import pytest

from willow import results

LIMITS = '''
[[spec]]
name   = "reference_typical"
figure = "ref.vout_mv"
min    = 594
about  = "Output at the reset code, typical corner"

[[spec]]
name   = "trimmed_error"
figure = "trim.error_pct"
max    = 0.25
about  = "Trimmed error against 600 mV, magnitude"

[[spec]]
name    = "untrimmed_spread"
figure  = "trim.untrimmed_pct"
stretch = true
samples = 2
about   = "Untrimmed error at the reset code, reported"
'''

CONFIG = '''
include = "signoff/willow.limits.toml"

[[spec]]
name   = "chain_sdi_error"
figure = "chain.sdi_error_mv"
max    = 0.3
about  = "Output with the word shifted in on sdi"
'''

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output at the reset code, typical corner | at least 594 | 600.12 | mV | typ | 600.12 | 600.12 | met |
| Trimmed error against 600 mV, magnitude | at most 0.25 | 0.1 | % | typ | 0.0 | 0.1 | met |
| Output with the word shifted in on sdi | at most 0.3 | 0.02 | mV | typ | 0.02 | 0.02 | met |
"""

# the cells that the run gave each bench, as signoff writes them
CELLS = {
    "ref": "* The cells of bench ref\n* trim_dac, extracted by Magic\n.subckt trim_dac a b\n.ends\n"
           "* banba_core\n.subckt banba_core a b\n.ends\n",
    "trim": "* The cells of bench trim\n* trim_dac, extracted by Magic\n.subckt trim_dac a b\n"
            ".ends\n",
    "chain": "* The cells of bench chain\n",
}


def project(tmp_path, table=TABLE, cells=CELLS):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "willow.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "willow.toml").write_text(CONFIG)
    run = tmp_path / "build" / "signoff" / "willow"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "table.md").write_text(table)
    for bench, text in cells.items():
        for run_name in ("typ", "slow"):
            (run / "spec" / bench / run_name).mkdir(parents=True)
            (run / "spec" / bench / run_name / "cells.spice").write_text(text)
    (run / "report.json").write_text(json.dumps({
        "name": "willow", "version": "1.6c", "verdict": "OPEN",
        "inputs": {"netlists/banba_core.sp": "0", "build/gds/trim_dac.gds": "0"}}))
    (tmp_path / ".gitignore").write_text("build/\n")
    for command in (["init", "-q"], ["add", "-A"],
                    ["-c", "user.name=t", "-c", "user.email=t@t", "commit", "-qm", "t"]):
        subprocess.run(["git", "-C", str(tmp_path), *command], check=True)
    return run


def test_section_names_bench_commit_and_netlists(tmp_path):
    run = project(tmp_path)
    head = subprocess.run(["git", "-C", str(tmp_path), "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True, check=True).stdout.strip()
    text = results.section(run, root=tmp_path)
    assert f"on commit {head}," in text
    assert "extracted netlist of trim_dac and schematic netlists of banba_core" in text
    lines = text.splitlines()
    assert lines[2].startswith("| Row | Bench | Extracted | Limit |")
    assert "| Output at the reset code, typical corner | ref | trim_dac | at least 594 |" in text
    assert "| Trimmed error against 600 mV, magnitude | trim | trim_dac | at most 0.25 |" in text
    assert "| Output with the word shifted in on sdi | chain | no netlist | at most 0.3 |" in text
    assert lines[-1].startswith("Status is signoff's own wording")


def test_all_schematic_bench_is_none(tmp_path):
    run = project(tmp_path, cells=dict(CELLS, ref="* The cells of bench ref\n"
                                                  ".subckt banba_core a b\n.ends\n"))
    assert "| ref | none | at least 594 |" in results.section(run, root=tmp_path)


def test_bench_without_cells_fails(tmp_path):
    run = project(tmp_path, cells={"ref": CELLS["ref"], "chain": CELLS["chain"]})
    with pytest.raises(results.ResultsError, match="trim: no cells.spice"):
        results.section(run, root=tmp_path)


def test_bench_runs_with_different_netlists_fail(tmp_path):
    run = project(tmp_path)
    (run / "spec" / "trim" / "slow" / "cells.spice").write_text(
        "* The cells of bench trim\n.subckt trim_dac a b\n.ends\n")
    with pytest.raises(results.ResultsError, match="different netlists"):
        results.section(run, root=tmp_path)


def test_changes_not_committed_are_said(tmp_path):
    run = project(tmp_path)
    (tmp_path / "signoff" / "willow.limits.toml").write_text(LIMITS + "\n# changed\n")
    assert "with changes not committed" in results.section(run, root=tmp_path)


def test_a_row_without_its_spec_fails(tmp_path):
    run = project(tmp_path, TABLE + "| Supply current | at most 25 | 13.8 | uA | typ | 13.8 | 13.8 | met |\n")
    with pytest.raises(results.ResultsError, match="Supply current"):
        results.section(run, root=tmp_path)


def test_a_run_outside_git_fails(tmp_path):
    run = project(tmp_path)
    subprocess.run(["rm", "-rf", str(tmp_path / ".git")], check=True)
    with pytest.raises(results.ResultsError, match="commit"):
        results.section(run, root=tmp_path)


# a row with no limit, and the values behind it as signoff writes them
SPREAD_ROW = ("| Untrimmed error at the reset code, reported | no limit | 1.5 | % | "
              "typ temp=27 vdd=3.3 sample 1 | -3 | 1.5 | measured (stretch) |\n")
VALUES = """row,where,value,unit,netlist
trimmed_error,typ temp=27 vdd=3.3 sample 1,0.1,%,layout
untrimmed_spread,typ temp=27 vdd=3.3 sample 1,1.5,%,layout
untrimmed_spread,typ temp=27 vdd=3.3 sample 2,-3.0,%,layout
untrimmed_spread,slow temp=27 vdd=3.3 sample 1,0.5,%,layout
untrimmed_spread,slow temp=27 vdd=3.3 sample 2,1.0,%,layout
"""


def test_a_row_without_a_limit_gives_its_spread(tmp_path):
    run = project(tmp_path, TABLE + SPREAD_ROW)
    (run / "spec" / "values.csv").write_text(VALUES)
    found = results.spread(run, "untrimmed_spread")
    assert (found["least"], found["greatest"], found["count"]) == (-3.0, 1.5, 4)
    assert found["sigma"] == pytest.approx(2.0412, abs=1e-4)
    text = results.section(run, root=tmp_path)
    assert ("| Untrimmed error at the reset code, reported | trim | trim_dac | no limit | "
            "σ 2.041 over 4 runs | % | typ, slow temp=27 vdd=3.3 | -3 | 1.5 |") in text


@pytest.mark.parametrize("values", [None, VALUES.replace("-3.0", "x"),
                                    VALUES.replace("slow temp=27", "slow temp=125"),
                                    "row,where,value,unit,netlist\n"])
def test_a_spread_that_cant_be_read_fails(tmp_path, values):
    run = project(tmp_path, TABLE + SPREAD_ROW)
    if values is not None:
        (run / "spec" / "values.csv").write_text(values)
    with pytest.raises(results.ResultsError, match="values.csv"):
        results.section(run, root=tmp_path)
