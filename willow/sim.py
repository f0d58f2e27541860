# ----------------------------------------------------------------------------
# sim.py   one corner of the reference, or one trimmed die
# ----------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/willow.toml"
LIMITS = ROOT / "signoff/willow.limits.toml"
TEMP_RANGE = (-40.0, 125.0)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class UsageError(Exception):
    pass


def corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def check_corner(name):
    known = corners()
    if name not in known:
        raise UsageError(f"unknown corner '{name}'; the corners are {', '.join(known)}")
    return known[name]


def check_temp(text):
    try:
        temp = float(text)
    except ValueError:
        raise UsageError(f"TEMP must be a number in C, not '{text}'") from None
    if not TEMP_RANGE[0] <= temp <= TEMP_RANGE[1]:
        raise UsageError(f"TEMP {temp:g} C is outside the rated {TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g} C")
    return temp


def check_sample(text):
    if not text.isdigit() or int(text) < 1:
        raise UsageError(f"SAMPLE must be a whole number from 1, not '{text}'")
    return int(text)


def run_signoff(arguments):
    command = ["signoff", "sim", CONFIG] + arguments
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or "SIGNOFF ERROR" in result.stdout:
        sys.stdout.write(result.stdout)
        sys.stderr.write(result.stderr)
        raise RuntimeError("signoff sim failed: " + " ".join(command))
    return result.stdout


def figures(log):
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


# ---- make sim --------------------------------------------------------------

NODES = [
    ("vout_mv", "vref, reset code", "mV"),
    ("idd_ua", "supply current from vdd", "uA"),
    ("iddd_na", "supply current from vddd", "nA"),
    ("va_mv", "core va (Q1)", "mV"),
    ("vb_mv", "core vb", "mV"),
    ("ctl_mv", "OTA output, ctl", "mV"),
    ("pg_mv", "PMOS mirror gate, pg", "mV"),
    ("pc_mv", "PMOS cascode gate, pc", "mV"),
    ("icore_mv", "DAC input, icore", "mV"),
]


def simulate(corner_name, temp):
    corner = check_corner(corner_name)
    run_signoff(["supply", "--corner", corner_name, "--at", f"temp={temp:g}"])
    run_dir = ROOT / f"build/signoff/willow.sim.supply/spec/supply"
    logs = sorted(run_dir.glob("*/run.log"))
    if len(logs) != 1:
        raise RuntimeError(f"expected one run under {run_dir}, found {len(logs)}")
    values = figures(logs[0].read_text())
    print(f"willow-trim at {corner_name} ({corner['process']}, {corner['vdd']} V, {temp:g} C), schematic")
    missing = []
    for name, label, unit in NODES:
        if name in values:
            print(f"  {label:<28} {values[name]:10.2f} {unit}")
        else:
            missing.append(name)
    if missing:
        raise RuntimeError(f"the supply bench printed no {', '.join(missing)}; see {logs[0]}")


# ---- make trim -------------------------------------------------------------

def trim(corner_name, sample):
    check_corner(corner_name)
    run_signoff(["trim", "--corner", corner_name, "--samples", str(max(sample, 2))])
    run_dir = ROOT / "build/signoff/willow.sim.trim/spec/trim"
    logs = sorted(run_dir.glob(f"{corner_name}_*_sample_{sample}/command.log"))
    if len(logs) != 1:
        raise RuntimeError(f"expected one run of sample {sample} under {run_dir}, found {len(logs)}")
    print(f"die: mismatch sample {sample} at {corner_name}, schematic")
    sys.stdout.write(logs[0].read_text())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="willow.sim")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--temp", default="27")
    parser.add_argument("--trim", action="store_true")
    parser.add_argument("--sample", default="1")
    arguments = parser.parse_args(argv)
    try:
        if arguments.trim:
            trim(arguments.corner, check_sample(arguments.sample))
        else:
            simulate(arguments.corner, check_temp(arguments.temp))
    except UsageError as error:
        sys.exit(f"make: {error}")
    except RuntimeError as error:
        sys.exit(f"make: {error}")


if __name__ == "__main__":
    main()
