# ----------------------------------------------------------------------------
# test_nodesets.py   starting points kept in benches/nodesets
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from willow import tester

ROOT     = Path(__file__).resolve().parent.parent
NODESETS = sorted((ROOT / tester.NODESETS).glob("*.inc"))
BLOCKS   = {"xcore": "banba_core", "xota": "ota5t", "xstart": "startup", "xdac": "trim_dac"}

# the process, supply and temperature of every bench that starts from one
NEEDED = ["tt_3.3V_27C", "ss_3.3V_27C", "ss_2.7V_-40C", "ff_3.3V_27C", "ff_3.6V_125C"]


def nets(name):
    return set(re.findall(r"[\w#]+", (ROOT / "netlists" / f"{name}.sp").read_text()))


def test_every_condition_has_its_nodeset():
    assert sorted(path.stem for path in NODESETS) == sorted(NEEDED)


# A node renamed in a netlist would leave its nodeset line behind, where
# ngspice ignores it and the operating point falls back to gmin stepping.
@pytest.mark.parametrize("path", NODESETS, ids=lambda path: path.stem)
def test_nodes_are_nets_of_the_netlists(path):
    top = nets("willow_ref")
    shifter = nets("level_shift")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("*")]
    assert len(lines) > 100
    assert "make nodesets" in path.read_text()
    for line in lines:
        found = re.fullmatch(r"\.nodeset v\(xref\.([\w.]+)\)=(\S+)", line)
        assert found, line
        float(found.group(2))
        parts = found.group(1).split(".")
        if len(parts) == 1:
            assert parts[0] in top, line
        elif parts[0].startswith("xls"):
            assert parts[1] in shifter, line
        elif parts[0] in BLOCKS:
            assert parts[1] in nets(BLOCKS[parts[0]]), line
        else:
            assert parts[0] in top, line
