# ----------------------------------------------------------------------------
# datasheet.py   datasheet and its plots from the last signoff run
# ----------------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from willow import results, trim  # noqa: E402
from willow.measure import MeasureError, read_columns  # noqa: E402

BUILD    = Path("build")
RUNS     = {"willow": Path("signoff/willow"), "trim_dac": Path("signoff/trim_dac")}
RECORDS  = Path("model")
SOA      = Path("soa/spec/soa/fast/soa_flags.txt")
DOC      = Path("doc")
CORNERS  = ("typ", "slow", "fast")
COLOURS  = {"typ": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
DPI      = 80

# where each bench's figures come from
SOURCES = {
    "ref": "transistors, extracted DAC",
    "trim": "transistors, extracted DAC",
    "drift": "transistors, extracted DAC",
    "psrr": "transistors, extracted DAC",
    "startup": "transistors, extracted DAC",
    "loop": "transistors, extracted DAC",
    "supply": "transistors, extracted DAC",
    "noise": "transistors, extracted DAC",
    "model": "model against transistors, extracted DAC",
    "logic": "RTL in Icarus",
    "flow": "routed layout, OpenROAD",
    "dac": "extracted DAC alone",
    "chain": "register in d_cosim, transistors, extracted DAC",
    "word_change": "transistors, extracted DAC",
}


# instances of the top, by their names less any index
BLOCKS = {
    "xcore": "banba_core",
    "xota": "ota5t",
    "xstart": "startup",
    "xdac": "trim_dac",
    "xls": "level_shift (10)",
}


class DatasheetError(RuntimeError):
    pass

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_table(path):
    """Rows of signoff's spec/table.md as dictionaries."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: run make check first")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise DatasheetError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise DatasheetError(f"{path}: a row has {len(cells)} cells, not {len(header)}")
        rows.append(dict(zip(header, cells)))
    return rows


def read_record(path):
    """Header lines and columns of a record from make model."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: run make model first")
    lines = path.read_text().splitlines()
    header = [line[2:] for line in lines if line.startswith("# ")]
    body = [line for line in lines if not line.startswith("#")]
    names = body[0].split(",")
    try:
        data = np.array([[float(value) for value in line.split(",")] for line in body[1:]])
    except ValueError:
        raise DatasheetError(f"{path}: a value is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(names) or data.shape[0] < 2:
        raise DatasheetError(f"{path}: garbled columns")
    return header, dict(zip(names, data.T))


def bench_of(limits_rows, name):
    for row in limits_rows:
        if row["name"] == name:
            return row["figure"].split(".")[0]
    raise DatasheetError(f"row {name} is not in the limits")

# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def figure(width=5.6, height=3.2):
    fig, axes = plt.subplots(figsize=(width, height), dpi=DPI)
    axes.grid(True, alpha=0.3)
    return fig, axes


def save(fig, name, source):
    fig.text(0.99, 0.01, source, ha="right", va="bottom", fontsize=6, color="0.4")
    fig.tight_layout()
    path = DOC / name
    fig.savefig(path, dpi=DPI, metadata={"Software": "willow/datasheet.py (make datasheet)"})
    plt.close(fig)
    return path


def plot_temperature(records):
    fig, axes = figure()
    for corner in CORNERS:
        header, data = read_record(records / f"temp_{corner}.csv")
        axes.plot(data["temp_c"], data["trimmed_mv"], color=COLOURS[corner], label=corner)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("vref (mV)")
    axes.legend(title="trimmed at 27 C")
    return save(fig, "datasheet_temperature.png", "model bench, each corner, extracted DAC")


def plot_psrr(run):
    fig, axes = figure()
    for corner in CORNERS:
        try:
            freq, psrr = read_columns(run / "spec" / "psrr" / corner / "psrr_curve.txt", 2)
        except MeasureError as exc:
            raise DatasheetError(str(exc)) from None
        axes.semilogx(freq, psrr, color=COLOURS[corner], label=corner)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.legend()
    return save(fig, "datasheet_psrr.png", "psrr bench, 2 pF load, extracted DAC")


def plot_startup(run):
    fig, axes = figure()
    folders = sorted((run / "spec" / "startup").glob("*_temp_*"))
    if not folders:
        raise DatasheetError(f"{run}/spec/startup holds no runs")
    for folder in folders:
        try:
            time, vref = read_columns(folder / "startup_wave.data", 2)
        except MeasureError as exc:
            raise DatasheetError(str(exc)) from None
        corner, _, temp, *_ = folder.name.split("_")
        style = "-" if temp == "-40" else "--"
        axes.plot(time * 1e6, vref * 1e3, style, color=COLOURS.get(corner, "k"),
                  label=f"{corner}, {temp} C")
    axes.set_xlabel("Time after the start of the vdd ramp (us)")
    axes.set_ylabel("vref (mV)")
    axes.set_xlim(0, 60)
    axes.legend(fontsize=7, ncol=2)
    return save(fig, "datasheet_startup.png", "startup bench, 10 us ramp to 2.7 V, extracted DAC")


def plot_noise(records):
    fig, axes = figure()
    for corner in CORNERS:
        header, data = read_record(records / f"noise_{corner}.csv")
        axes.loglog(data["freq_hz"], data["density_nv_rthz"], color=COLOURS[corner], label=corner)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output noise (nV/rtHz)")
    axes.legend()
    return save(fig, "datasheet_noise.png", "model bench (.noise fit), reset code, 2 pF load")


def plot_codes(records):
    header, data = read_record(records / "code_map_typ.csv")
    grid = np.zeros((trim.FULL + 1, trim.FULL + 1))
    grid[data["b1"].astype(int), data["b2"].astype(int)] = data["vref_mv"]
    fig, (left, right) = plt.subplots(1, 2, figsize=(7.2, 3.2), dpi=DPI)
    image = left.imshow(grid, origin="lower", aspect="auto", cmap="viridis")
    left.set_xlabel("B2")
    left.set_ylabel("B1")
    fig.colorbar(image, ax=left, label="vref (mV)")
    values = np.sort(data["vref_mv"])
    right.plot(values, ".", markersize=1.5)
    right.axhline(trim.TARGET_MV, color="0.5", linewidth=0.8)
    right.set_xlabel("Code, sorted by output")
    right.set_ylabel("vref (mV)")
    right.grid(True, alpha=0.3)
    return save(fig, "datasheet_codes.png", "model bench, typ, extracted DAC")

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def rst_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        for index, cell in enumerate(row):
            lines.append(f"   {'*' if index == 0 else ' '} - {cell if cell != '' else ' '}")
    return "\n".join(lines)


def spread_cells(run, spec):
    """Worst and Where of a row with no limit: its spread over every run, as
    no one run is its worst."""
    found = results.spread(run, spec["name"])
    runs = "dies" if spec.get("samples") else "runs"
    worst = (f"{found['least']:+.2f} to {found['greatest']:+.2f}, σ {found['sigma']:.2f}, "
             f"{found['count']} {runs}")
    return worst, found["where"]


def characteristics(tables, limits, runs):
    rows = []
    missed = []
    for config, table in tables.items():
        specs = {spec["name"]: spec for spec in limits[config]["rows"]}
        for row in table:
            name = limits[config].get(row["Row"])
            bench = bench_of(limits[config]["rows"], name) if name else ""
            status = row["Status"].replace(" on the schematic", "").replace(
                " after extraction", "")
            worst, where = row["Worst"] or "not measured", row["Where"]
            if row["Limit"] == results.NO_LIMIT and name:
                worst, where = spread_cells(runs[config], specs[name])
            where = where.replace("temp=", "").replace(" vdd=", " C, ").replace(
                " sample ", " V, sample ") if where else ""
            if where and "C, " in where and "sample" not in where:
                where += " V"
            source = SOURCES.get(bench, bench)
            rows.append([row["Row"], row["Limit"], worst, row["Unit"], where, source, status])
            if "missed" in status or "not measured" in status or "fail" in status:
                missed.append((row["Row"], worst, row["Unit"], status))
    return rows, missed


def verdicts(runs):
    """Each configuration's verdict, from its run's report."""
    found = {}
    for name, run in runs.items():
        path = run / "report.json"
        try:
            verdict = json.loads(path.read_text()).get("verdict")
        except (OSError, ValueError) as exc:
            raise DatasheetError(f"{path}: can't read the run's verdict ({exc})") from None
        if not verdict:
            raise DatasheetError(f"{path}: no verdict")
        found[name] = f"SIGNOFF {verdict}"
    return found


def limits_index(config):
    index = {"rows": results.config_rows(config)}
    for row in index["rows"]:
        index[row.get("about", row["name"])] = row["name"]
    return index


def soa_summary(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: run make soa first")
    flags = {}
    for line in path.read_text().splitlines()[1:]:
        fields = line.split()
        if len(fields) != 4:
            raise DatasheetError(f"{path}: garbled line '{line}'")
        device, quantity, value, limit = fields
        instance = device.split(".")[2] if device.count(".") >= 3 else device
        block = BLOCKS.get(instance.rstrip("0123456789"), instance)
        entry = flags.setdefault((block, quantity), [0, 0.0, float(limit)])
        entry[0] += 1
        entry[1] = max(entry[1], abs(float(value)))
    devices = {line.split()[0] for line in path.read_text().splitlines()[1:]}
    return flags, len(devices)

# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

PINS = [
    ["vdd", "supply", "2.7 to 3.6 V rail"],
    ["vddd", "supply", "1.2 V core supply of the trim register and the shifters' inputs"],
    ["vss", "ground", ""],
    ["vref", "output", "600 mV after trim, unbuffered, 300 kΩ source, 2 pF load"],
    ["sclk", "input, vddd", "register clock, 50 MHz at most"],
    ["rst_n", "input, vddd", "asynchronous clear of every flop, active low"],
    ["sdi", "input, vddd", "serial data, most significant bit first"],
    ["sle", "input, vddd", "loads the code register from the shift register"],
    ["otp_load", "input, vddd", "loads the code register from otp_code, wins over sle"],
    ["otp_code[9:0]", "input, vddd", "trim word from the chip's OTP"],
    ["sdo", "output, vddd", "readback, the shift register's most significant bit"],
]

REGISTER = [
    ["d[9:5]", "B1 XOR 10000", "stage-1 word, alpha = 0.875 + B1/128"],
    ["d[4:0]", "B2", "stage-2 word, beta = 1 + B2/1024"],
]

TIMING = [
    ["sdi, sle, otp_load", "sampled on rising sclk"],
    ["shift", "on rising sclk while sle and otp_load are low"],
    ["sle high", "d takes the shift register on rising sclk, the shift register holds"],
    ["otp_load high", "d takes otp_code on rising sclk, whatever sle is"],
    ["rst_n low", "d and the shift register clear at once, without sclk"],
    ["sdo", "shift[9], valid after each rising sclk"],
]


def render(run_label, rows, missed, soa, soa_devices, records, plots):
    flags_rows = [[block, quantity, str(count), f"{value:.2f} V", f"{limit:.1f} V"]
                  for (block, quantity), (count, value, limit) in sorted(soa.items())]
    missed_text = "\n".join(
        f"- {name}: {worst} {unit}, {status}" for name, worst, unit, status in missed) \
        or "- none"
    noise_header, _ = read_record(records / "noise_typ.csv")
    totals = next(line for line in noise_header if line.startswith("totals: "))[8:]
    code_header, _ = read_record(records / "code_map_typ.csv")
    span = code_header[-1]

    return f"""\
.. Generated by make datasheet (willow/datasheet.py) from the last signoff run and
.. the model's records. Edit the generator, not this file.

=======================================
willow-trim 600 mV reference, datasheet
=======================================

1. Description
==============

willow-trim is a 600 mV voltage reference for the LDOs and buck controllers of
a power-management chip on IHP SG13G2. It runs from the 3.3 V rail (2.7 to
3.6 V, -40 to 125 C) and is trimmed once on the tester to within ±0.25% of
600 mV with twelve readings. A Banba current-mode core on npn13G2 makes a
temperature-independent current, a two-stage cascaded current-mirror DAC
scales it by A = alpha(B1)·beta(B2), and the current develops vref across a
300 kΩ rppd resistor. A 10-bit serial register on the 1.2 V core holds the
trim word and drives the DAC through level shifters.

.. code-block:: text

   sdi, sclk, sle, otp_load, otp_code --> trim register (1.2 V) --d[9:0]--> level shifters
                                                                                |
   startup --> Banba core + OTA --Icore 2 uA--> DAC stage 1 (alpha) --> stage 2 (beta) --> vref
                                                                                  |
                                                                          Rout 300 kΩ to vss

2. Pins
=======

The macro has the pins in the next table.

{rst_table(["Pin", "Kind", "Function"], PINS, (14, 12, 60))}

3. Electrical characteristics
=============================

The next table gives every row of the specification with its limit and the
worst figure over the corners typ (tt, 3.3 V, 27 C), slow (ss, 2.7 V, -40 C)
and fast (ff, 3.6 V, 125 C), with 20 mismatch samples a corner for the trim
rows and nominal devices for the drift rows. The untrimmed error has no
limit, so its row gives the spread over every trimmed die in place of a
worst figure. The figures come from {run_label}. The reference's blocks are
simulated as schematics with junction areas and wire loads, and the trim DAC
from its extracted layout, so every transistor row names the extracted DAC.

{rst_table(["Parameter", "Limit", "Worst", "Unit", "Where", "Source", "Status"], rows,
           (30, 12, 8, 6, 16, 16, 16))}

Trimmed mismatched dies drift more, because the trim corrects the output and
not its temperature coefficient. Ten such dies at typ drifted 4.3 to
51.9 ppm/C (drift bench, make drift-mismatch on commit ec2b3ae, extracted
DAC), and a mismatched die at the slow corner can exceed 100 ppm/C.

4. Trim
=======

4.1 Procedure
-------------

The tester measures vref at 3.3 V and 27 C with an input resistance of at
least 3 GΩ and an input current of at most 0.2 nA. Its meter must read
600 mV within ±0.06 mV: an offset of at most ±0.03 mV and a gain error of at
most ±50 ppm, because that error passes one to one into the trimmed error.
It takes eleven readings: both words at zero, each bit of B1 alone with
B2 = 31, and each bit of B2 alone with B1 = 31. Each reading is the mean over
a 100 ms aperture, rounded to 0.1 mV. The fit gives the base and every bit's
weight in closed form, predicts all 1024 codes and chooses the one nearest
600 mV, and a twelfth reading at that code verifies it. The die is a miss if
the verify reading is outside ±0.25%, and a suspect miss if it stands further
from the fit's prediction than 3.3 σ of the reading noise carried through the
fit, plus 0.02 mV (0.62 to 1.02 mV over 20000 synthetic dies), which marks
a wrong reading. The chosen word of a die that is met is then written to the
chip's OTP.

4.2 Register map
----------------

The register holds one 10-bit word, whose fields are in the next table. The
word d = 0 is the reset code (B1 = 16, B2 = 0, A = 1.000).

{rst_table(["Bits", "Content", "Meaning"], REGISTER, (10, 16, 40))}

4.3 Timing
----------

The register is clocked by sclk at up to 50 MHz, as the next table describes.
A write is ten sclk cycles of sdi with sle and otp_load low, most significant
bit first, and one cycle with sle high. The word just shifted appears on sdo
ten cycles after it entered, so a second frame reads the first one back.

{rst_table(["Signal", "Behaviour"], TIMING, (20, 60))}

The routed register (86 cells with the flow's buffers) meets 50 MHz with a 5%
derate at the slow and fast library corners, as the table of Sect. 3 shows.

.. image:: trim_reg_layout.png
   :width: 35%

5. Typical curves
=================

Every curve names the bench, corner and netlist that made it.

Output of nominal devices against temperature at the code chosen at 27 C,
from the model fitted at each corner (a mismatched die drifts more, Sect. 3):

.. image:: {plots['temperature'].name}

PSRR with the 2 pF load:

.. image:: {plots['psrr'].name}

Start-up with a 10 µs ramp of vdd to 2.7 V:

.. image:: {plots['startup'].name}

Output noise density at the reset code ({totals}, model at typ):

.. image:: {plots['noise'].name}

The 1024 codes at typ ({span}):

.. image:: {plots['codes'].name}

The drawn trim DAC core:

.. image:: trim_dac_layout.png
   :width: 60%

6. Application notes
====================

6.1 Load
--------

vref has no buffer and a source resistance of about 300 kΩ. The rows of Sect.
3 hold with a 2 pF load, and the load must draw no DC current, because 1 nA
moves vref by 0.3 mV. The tester's input resistance of 3 GΩ and input current
of 0.2 nA pull it down by about 0.12 mV during the readings, so a trimmed die
reads that much higher once the tester is removed. The trim bench takes its
error with the tester removed, so the trimmed error of Sect. 3 holds this
offset.

6.2 Reading noise
-----------------

The output's own flicker noise from 0.1 Hz to 5 Hz is about 0.13 to 0.14 mV
rms, so a single tester reading carries that error. A longer aperture hardly
lowers it, because flicker noise holds the same power in every decade. The
trim's error budget carries 0.16 mV rms a reading.

6.3 Power-up and reset
----------------------

vdd may ramp before vddd. The level shifters hold every bit clear while vddd
is absent, so the DAC starts at B1 = 16, B2 = 0 whatever the register does.
The chip must hold rst_n low until vddd is within its range, because the
register's flops come up unknown and only the reset clears them. With vddd
ramping in 10 µs, 200 µs after vdd, and rst_n released 10 µs after vddd
reaches 90%, vref moved by at most 0.1 mV before the boot load (vddd_late
bench, typ, slow and fast, extracted DAC, run outside CI by make vddd-late).
A faster vddd ramp moves it further, and a 1 µs ramp moves it by more than
0.1 mV.

A trimmed die reaches its own output only at the boot load. When vdd starts
its ramp at 0 µs, vddd must start its ramp by 20 µs and the word must be
loaded from OTP by 50 µs. vref is then within 1% of the trimmed value
within 100 µs of the start of the vdd ramp (boot bench, row boot in Sect. 3,
a word of B1 = 26, B2 = 12).

vref never rises more than 6 mV above its settled value while vdd ramps up
in 1 ms, falls slowly, or is held low in a dip and after it returns (rows
supply_sweep and supply_dip in Sect. 3). A supply edge of 1 µs is met by the
supply rejection above 100 kHz, and the edges of those benches and of the
dips to 2.2 and 1.8 V lift vref by up to 35 mV for a few microseconds. A dip that fires the chip's power-on
reset clears the word, and the boot sequence must load it again.

6.4 Boot from OTP
-----------------

After rst_n is released the code register holds the reset code. The chip must
then raise otp_load and clock sclk at least once while it is high, because
the register loads only on a rising edge of sclk. An idle sclk leaves the
reset code in place. otp_load wins over sle in the same cycle, so a serial
frame can't overwrite the boot load.

7. Safe operating area
======================

At 3.6 V and 125 C many HV MOS see more than 3.0 V between two terminals,
which is the level of the PDK's safe-operating-area flags (VGS_MAX, VDS_MAX,
VGD_MAX and VGB_MAX of 3.0 V, VDB_MAX and VSB_MAX of 1.6 V). The flags were
run at the fast corner at the operating point of the reset code (soa bench,
fast, extracted DAC), and {soa_devices} devices pass at least one of them,
as the next table counts by block.

{rst_table(["Block", "Quantity", "Devices", "Largest", "Flag"], flags_rows,
           (16, 10, 8, 10, 8))}

The design relies on the HV MOS standing the full 3.6 V rail (the 3.3 V
rating with its 10% tolerance) across gate oxide and drain, and on the
drain-to-bulk junctions standing the same. The PDK's flags don't cover that,
so the rating must be confirmed from the foundry's reliability data before
the macro is used at 3.6 V and 125 C.

8. Limits not met
=================

The next list gives every row that the run did not meet, with its figure.

{missed_text}
"""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m willow.datasheet")
    parser.add_argument("--build", type=Path, default=BUILD,
                        help="folder of the signoff runs, the records and the SOA run")
    args = parser.parse_args(argv)
    runs = {name: args.build / run for name, run in RUNS.items()}
    records = args.build / RECORDS
    try:
        tables = {name: read_table(run / "spec" / "table.md") for name, run in runs.items()}
        limits = {name: limits_index(f"signoff/{name}.toml") for name in runs}
        rows, missed = characteristics(tables, limits, runs)
        soa, soa_devices = soa_summary(args.build / SOA)

        # the runs' commit, read before the plots change the work tree
        commits = {results.commit(run) for run in runs.values()}
        verdict = verdicts(runs)
        plots = {
            "temperature": plot_temperature(records),
            "psrr": plot_psrr(runs["willow"]),
            "startup": plot_startup(runs["willow"]),
            "noise": plot_noise(records),
            "codes": plot_codes(records),
        }
        label = (f"the signoff run of commit {', '.join(sorted(commits))} "
                 "(make check), one run a configuration, with the verdicts "
                 + " and ".join(f"{verdict[name]} ({name})" for name in sorted(verdict)))
        text = render(label, rows, missed, soa, soa_devices, records, plots)
    except (DatasheetError, results.ResultsError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    (DOC / "datasheet.rst").write_text(text)
    print(f"wrote {DOC / 'datasheet.rst'} and {len(plots)} plots")
    return 0


if __name__ == "__main__":
    sys.exit(main())
