# ----------------------------------------------------------------------------
# sizing.py   device sizes from the gm/ID tables
# ----------------------------------------------------------------------------
"""Each MOS of the blocks, with the current and gm/ID that its netlist comment
gives, against the width that the typical gm/ID table asks for at its length."""

import re
import sys
from pathlib import Path

import numpy as np

from willow import tables

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["banba_core", "ota5t", "startup", "trim_dac", "level_shift"]
AGREEMENT = 0.35

DEVICE = re.compile(r"^\s*(x\S+)\s.*?\b(sg13_hv_nmos|sg13_hv_pmos)\b(.*)$", re.I)
PARAM = re.compile(r"\b(w|l)\s*=\s*([0-9.]+)\s*([unm]?)", re.I)
CURRENT = re.compile(r"([0-9.]+)\s*(uA|nA)")
GMID = re.compile(r"gm/ID\s*([0-9.]+)", re.I)
SCALE = {"u": 1e-6, "n": 1e-9, "m": 1e-3, "": 1.0}


class SizingError(Exception):
    pass


def parse_value(number, prefix):
    return float(number) * SCALE[prefix.lower()]


def devices(path):
    """(instance, kind, W, L, current, gm/ID, comment) for each MOS line of a netlist."""
    found = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = DEVICE.match(line)
        if not match:
            continue
        instance, model, rest = match.groups()
        body, _, comment = rest.partition("$")
        params = {key.lower(): parse_value(value, prefix) for key, value, prefix in PARAM.findall(body)}
        if "w" not in params or "l" not in params:
            raise SizingError(f"{path.name}:{number}: {instance} has no w or l")
        current = CURRENT.search(comment)
        amps = None
        if current:
            amps = float(current.group(1)) * (1e-6 if current.group(2) == "uA" else 1e-9)
        gmid = GMID.search(comment)
        kind = "nmos" if model.lower().endswith("nmos") else "pmos"
        found.append((instance, kind, params["w"], params["l"], amps,
                      float(gmid.group(1)) if gmid else None, comment.strip()))
    return found


def current_density(table, length, gmid):
    """ID/W in A/m at a gm/ID and length, interpolated in log L between table lengths."""
    lengths = np.unique(table["l_um"])
    length_um = min(max(length * 1e6, lengths[0]), lengths[-1])
    densities = []
    for table_length in lengths:
        rows = table["l_um"] == table_length
        gm_id = table["gm_id_per_v"][rows]
        density = table["id_per_w_a_m"][rows]
        order = np.argsort(gm_id)
        if not gm_id.min() <= gmid <= gm_id.max():
            raise SizingError(f"gm/ID {gmid} is outside the table at L = {table_length} um")
        densities.append(np.interp(gmid, gm_id[order], np.log(density[order])))
    return float(np.exp(np.interp(np.log(length_um), np.log(lengths), densities)))


def report(blocks=BLOCKS):
    loaded = {kind: tables.load(kind) for kind in ("nmos", "pmos")}
    lines = [f"{'block':<12} {'device':<10} {'type':<5} {'W um':>7} {'L um':>6} {'I uA':>7} "
             f"{'gm/ID':>6} {'W table':>8}  note"]
    disagree = 0
    for block in blocks:
        path = ROOT / "netlists" / f"{block}.sp"
        if not path.is_file():
            raise SizingError(f"{path}: missing")
        for instance, kind, width, length, amps, gmid, comment in devices(path):
            table_width = ""
            note = comment
            if amps and gmid:
                wanted = amps / current_density(loaded[kind], length, gmid)
                table_width = f"{wanted * 1e6:8.2f}"
                if abs(width / wanted - 1) > AGREEMENT:
                    note = "DIFFERS: " + comment
                    disagree += 1
            current = f"{amps * 1e6:7.3f}" if amps else "      -"
            gm_id = f"{gmid:6.1f}" if gmid else "     -"
            lines.append(f"{block:<12} {instance:<10} {kind:<5} {width * 1e6:7.2f} {length * 1e6:6.2f} "
                         f"{current} {gm_id} {table_width:>8}  {note}")
    return lines, disagree


def main():
    try:
        lines, disagree = report()
    except (SizingError, tables.TableError) as error:
        sys.exit(f"sizing: {error}")
    print("\n".join(lines))
    print(f"{disagree} devices differ from the table by more than {AGREEMENT:.0%}")


if __name__ == "__main__":
    main()
