# ----------------------------------------------------------------------------
# measure.py   figures that the benches' post scripts compute
# ----------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

import numpy as np

VALID_MV = (540.0, 660.0)
SETTLE_BAND = 0.01
FINAL_WINDOW = 20e-6


class MeasureError(Exception):
    pass


def read_columns(path, count):
    """A wrdata file with a header line and count columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing, the deck did not write it")
    rows = []
    with open(path) as handle:
        header = handle.readline()
        if not header.strip():
            raise MeasureError(f"{path}: empty")
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != count:
                raise MeasureError(f"{path}:{number}: expected {count} columns, found {len(fields)}")
            try:
                rows.append([float(value) for value in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    return np.array(rows).T


def in_operating_state(vout_mv):
    return VALID_MV[0] <= vout_mv <= VALID_MV[1]


# ---- settling --------------------------------------------------------------

def settle_time(time, value, final, band=SETTLE_BAND):
    """First time after which value stays within band·final of final; None if it never does."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal vectors of two points or more")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not decrease")
    outside = np.abs(value - final) > band * abs(final)
    if outside[-1]:
        return None
    if not outside.any():
        return float(time[0])
    last = np.nonzero(outside)[0][-1]
    return float(time[last + 1])


def final_value(time, value, window):
    """Mean of value over the last window of time."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time[-1] - time[0] <= window:
        raise MeasureError(f"the run lasts {time[-1] - time[0]:.3g} s, not more than the {window:.3g} s window")
    return float(value[time >= time[-1] - window].mean())


def startup_report(run_dir):
    time, vref = read_columns(Path(run_dir) / "startup_wave.data", 2)
    final = final_value(time, vref, FINAL_WINDOW)
    final_mv = final * 1000
    lines = [f"vout_mv = {final_mv:.3f}"]
    if not in_operating_state(final_mv):
        lines.append(f"no settling time: the final value, {final_mv:.1f} mV, is outside "
                     f"{VALID_MV[0]:g} to {VALID_MV[1]:g} mV")
        return lines
    settle = settle_time(time, vref, final)
    if settle is None or time[-1] - settle < FINAL_WINDOW:
        lines.append(f"no settling time: vref has not stayed within 1% of {final_mv:.1f} mV "
                     f"for the last {FINAL_WINDOW * 1e6:.0f} us")
        return lines
    lines.append(f"settle_us = {settle * 1e6:.2f}")
    return lines


# ---- noise sources ---------------------------------------------------------

def leaf_sources(totals):
    """The noise generators that no other entry breaks down further."""
    names = list(totals)
    return {name: value for name, value in totals.items()
            if not any(other != name and other.startswith(name + "_") for other in names)}


def read_noise_totals(path):
    """'name = value' lines of ngspice's 'print all' on the noise2 plot."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing, the deck did not write it")
    totals = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, separator, value = line.rpartition("=")
        if not separator:
            raise MeasureError(f"{path}:{number}: no '=' in '{line.strip()}'")
        try:
            value = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        # ngspice names two PSP flicker generators alike; their powers add
        name = name.strip()
        totals[name] = (totals.get(name, 0.0) ** 2 + value ** 2) ** 0.5
    if "onoise_total" not in totals:
        raise MeasureError(f"{path}: no onoise_total")
    return totals


def largest_sources(totals, count=6):
    """Output noise generators, largest first, as (name, uVrms, share of the total power)."""
    prefix = "onoise_total_"
    output = {name[len(prefix):]: value for name, value in totals.items() if name.startswith(prefix)}
    if not output:
        raise MeasureError("no output noise generator in the totals")
    total = totals["onoise_total"]
    ranked = sorted(leaf_sources(output).items(), key=lambda item: item[1], reverse=True)
    return [(name, value * 1e6, (value / total) ** 2) for name, value in ranked[:count]]


def noise_report(run_dir, band="10 Hz to 100 kHz"):
    totals = read_noise_totals(Path(run_dir) / "noise_sources.txt")
    lines = [f"largest output noise sources, {band}:"]
    for name, microvolts, share in largest_sources(totals):
        lines.append(f"  {name:<60} {microvolts:8.2f} uVrms  {share:6.1%}")
    return lines


# ---- DAC bit matching ------------------------------------------------------

BIT_INPUT_A = 2e-6
BIT_SHARES = {
    "stage1": {"fix": 14 / 16, "b4": 2 / 16, "b3": 1 / 16, "b2": 1 / 32, "b1": 1 / 64, "b0": 1 / 128},
    "stage2": {"fix": 1.0, "b4": 1 / 64, "b3": 1 / 128, "b2": 1 / 256, "b1": 1 / 512, "b0": 1 / 1024},
}
_BRANCH = re.compile(r"v\.xs([12])c([0-9]+)\.v(fix|b[0-4])#branch")


def read_branch_currents(path):
    """Output currents of every copy of each stage, from 'print all' after an op."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing, the deck did not write it")
    currents = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        name, separator, value = line.rpartition("=")
        found = _BRANCH.fullmatch(name.strip())
        if not separator or not found:
            continue
        try:
            value = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        stage, copy, output = found.groups()
        currents.setdefault(f"stage{stage}", {}).setdefault(output, {})[int(copy)] = value
    return currents


def bit_errors(currents):
    """Relative error of every output against its nominal share of the diode's current."""
    errors = {}
    for stage, shares in BIT_SHARES.items():
        outputs = currents.get(stage, {})
        copies = {frozenset(outputs.get(name, {})) for name in shares}
        if len(copies) != 1 or len(next(iter(copies))) < 2:
            raise MeasureError(f"{stage}: every output needs the same copies, two or more")
        for name, share in shares.items():
            values = np.array([outputs[name][copy] for copy in sorted(outputs[name])])
            if not np.all(np.isfinite(values)) or np.any(values <= 0):
                raise MeasureError(f"{stage} {name}: a current is not a positive number")
            errors[f"{stage}_{name}"] = values / (share * BIT_INPUT_A) - 1
    return errors


def bit_match_report(run_dir):
    errors = bit_errors(read_branch_currents(Path(run_dir) / "bit_currents.txt"))
    lines = []
    for name, values in errors.items():
        lines.append(f"{name}_mean_pct = {values.mean() * 100:.4f}")
        lines.append(f"{name}_sigma_pct = {values.std(ddof=1) * 100:.4f}")
    return lines


# ---- safe operating area -----------------------------------------------------

SOA_MARK = "@@soa operating point done"
_SOA_FLAG = re.compile(
    r"OSDI\(debug\) (\S+): \S+: (\w+)=(\S+) has exceeded (\w+)=(\S+)")


def soa_flags(text):
    """The kit's flags at the converged operating point: the last value of
    each device and quantity after the final gmin step, or after the start."""
    if SOA_MARK not in text:
        raise MeasureError("the operating point did not finish")
    text = text[:text.index(SOA_MARK)]
    start = text.rfind("Dynamic gmin stepping completed")
    start = text.rfind("Note: Starting", 0, start) if start < 0 else start
    flags = {}
    for line in text[max(start, 0):].splitlines():
        found = _SOA_FLAG.search(line)
        if not found:
            continue
        device, quantity, value, limit_name, limit = found.groups()
        try:
            flags[(device, quantity)] = (float(value), float(limit))
        except ValueError:
            raise MeasureError(f"not a number in '{line.strip()}'") from None
    return flags


def soa_report(run_dir):
    path = Path(run_dir) / "run.log"
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    flags = soa_flags(path.read_text())
    devices = sorted({device for device, _ in flags})
    lines = ["device                               quantity     value   flag"]
    for (device, quantity), (value, limit) in sorted(flags.items()):
        lines.append(f"{device:36s} {quantity:8s} {value:8.3f} {limit:6.2f}")
    (Path(run_dir) / "soa_flags.txt").write_text("\n".join(lines) + "\n")
    quantities = sorted({quantity for _, quantity in flags})
    report = lines + [f"devices_over = {len(devices)}"]
    for quantity in quantities:
        values = [value for (_, name), (value, _) in flags.items() if name == quantity]
        report.append(f"{quantity.lower()}_count = {len(values)}")
        report.append(f"{quantity.lower()}_max_v = {max(values):.3f}")
    return report


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    reports = {
        "startup":      startup_report,
        "noise":        noise_report,
        "noise_tester": lambda run_dir: noise_report(run_dir, "0.1 Hz to 5 Hz"),
        "bit_match":    bit_match_report,
        "soa":          soa_report,
    }
    if len(argv) != 1 or argv[0] not in reports:
        sys.exit(f"usage: python -m willow.measure {{{','.join(reports)}}}")
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    try:
        lines = reports[argv[0]](run_dir)
    except MeasureError as error:
        sys.exit(f"measure failed: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
