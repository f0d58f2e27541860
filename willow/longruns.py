# ----------------------------------------------------------------------------
# longruns.py   corner and mismatch runs kept outside CI
# ----------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from willow.sim import LIMITS, ROOT, figures as read_figures

OUT       = ROOT / "build/longruns"
CONFIG    = "signoff/willow.toml"
CROSSINGS = "benches/crossings.toml"
SUPPLY    = "benches/supply_long.toml"
SAMPLE    = re.compile(r"_sample_(\d+)$")
TEMP      = re.compile(r"^\.temp\s+(\S+)", re.MULTILINE)
VDD       = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)", re.MULTILINE | re.IGNORECASE)
CHOSEN    = re.compile(r"chosen B1 (\d+), B2 (\d+), d\[9:0\] (\S+)")

FIGURES = {
    "ref":     ["vout_mv"],
    "startup": ["vout_mv", "settle_us"],
    "loop":    ["vout_mv", "pm_deg", "crossover_khz"],
    "psrr":    ["vout_mv", "dc_db", "khz_db"],
    "drift":   ["trim_error_pct", "vout_mv", "tc_ppm"],
    "supply_sweep_5ms":  ["ramp_rise_mv", "dc_rise_mv", "rise_mv"],
    "supply_dip_depths": ["fall_peak_mv", "return_peak_mv", "step_peak_mv", "rise_mv"],
    "supply_dip_10us":   ["fall_peak_mv", "return_peak_mv", "step_peak_mv", "rise_mv"],
    "por_dip":           ["dip_rise_mv", "return_us"],
}

CROSSING_CORNERS = ["slow_hot", "slow_cold_high", "fast_cold", "fast_low",
                    "fast_mos_wcs", "slow_mos_bcs"]
CROSSING_BENCHES = ["ref", "startup", "loop", "psrr"]

SUPPLY_CORNERS = ["slow", "fast"]
SUPPLY_BENCHES = ["supply_sweep_5ms", "supply_dip_depths", "supply_dip_10us"]
POR_CORNERS    = ["typ", "slow", "fast"]
SUPPLY_RISE    = {"por_dip": "dip_rise_mv"}     # the other benches print rise_mv


class RunError(Exception):
    pass


@dataclass
class Run:
    config: str
    bench: str
    corner: str
    temp: float | None = None
    samples: int | None = None
    vdd: float | None = None

    @property
    def label(self):
        where = "" if self.temp is None else f"_{self.temp:g}C"
        return f"{self.bench}_{self.corner}{where}"

    def command(self, jobs, out):
        words = ["signoff", "sim", self.config, self.bench, "--corner", self.corner,
                 "-j", str(jobs), "--out", str(out)]
        if self.vdd is not None:
            words += ["--at", f"vdd={self.vdd:g}"]
        if self.temp is not None:
            words += ["--at", f"temp={self.temp:g}"]
        if self.samples is not None:
            words += ["--samples", str(self.samples)]
        return words


@dataclass
class Result:
    run: Run
    folder: str
    sample: int | None
    temp: float | None
    vdd: float | None
    figures: dict
    notes: list = field(default_factory=list)
    code: tuple | None = None

# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def read_folder(run, folder):
    logs = [folder / name for name in ("run.log", "post.log", "command.log")
            if (folder / name).is_file()]
    if not logs:
        raise RunError(f"{folder}: no run.log, post.log or command.log")
    text = "\n".join(path.read_text(errors="replace") for path in logs)

    decks = [folder / name for name in ("run.sp", "header.spice") if (folder / name).is_file()]
    header = decks[0].read_text(errors="replace") if decks else ""
    temp = TEMP.search(header)
    vdd = VDD.search(header)
    sample = SAMPLE.search(folder.name)
    chosen = CHOSEN.search(text)

    # lines that say why a figure is missing
    notes = [line.strip() for line in text.splitlines()
             if line.startswith(("no ", "error", "measure failed", "doAnalyses"))]
    return Result(run=run, folder=folder.name,
                  sample=int(sample.group(1)) if sample else None,
                  temp=float(temp.group(1)) if temp else None,
                  vdd=float(vdd.group(1)) if vdd else None,
                  figures=read_figures(text), notes=notes,
                  code=chosen.groups() if chosen else None)


def collect(run, out):
    bench_dir = out / "spec" / run.bench
    if not bench_dir.is_dir():
        raise RunError(f"{bench_dir}: missing, signoff sim ran no {run.bench} bench")
    results = [read_folder(run, folder) for folder in sorted(bench_dir.iterdir())
               if folder.is_dir()]
    if not results:
        raise RunError(f"{bench_dir}: no run folders")
    return results


def missing_figures(result):
    return [name for name in FIGURES[result.run.bench] if name not in result.figures]

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def execute(run, target_dir, jobs):
    out = target_dir / run.label
    command = run.command(jobs, out)
    print("$ " + " ".join(command), flush=True)
    completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = target_dir / f"{run.label}.log"
    log.write_text(completed.stdout + completed.stderr)

    verdicts = [scoped(line, run.corner) for line in completed.stdout.splitlines()
                if line.startswith("row ") or " mismatch: " in line]
    for line in verdicts:
        print("  " + line)
    problems = []
    if completed.returncode != 0 or "SIGNOFF ERROR" in completed.stdout:
        problems.append(f"{run.label}: signoff sim exited with {completed.returncode} "
                        f"(log in {log.relative_to(ROOT)})")
    results = []
    try:
        results = collect(run, out)
    except RunError as error:
        problems.append(f"{run.label}: {error}")
    return " ".join(command), results, verdicts, problems


def check_counts(run, results, temps):
    problems = []
    wanted = (run.samples or 0) * temps
    found = sum(result.sample is not None for result in results)
    if found != wanted:
        problems.append(f"{run.label}: {wanted} mismatch runs expected, {found} found")
    if not any(result.sample is None for result in results):
        problems.append(f"{run.label}: no nominal run")
    return problems


def rows():
    with open(LIMITS, "rb") as handle:
        return {row["name"]: row for row in tomllib.load(handle)["spec"]}


def row_limit(name):
    return rows()[name]


# --corner replaces every row's corners, so a row that the specification
# gives at typical alone is judged at the crossing corners too. Its line is
# kept and marked, and does not count as a miss.
def scoped(line, corner):
    if not line.startswith("row "):
        return line
    row = rows().get(line[4:].split(",")[0])
    if row and "corners" in row and corner not in row["corners"]:
        return f"{line}  [outside the row's corners, {', '.join(row['corners'])}]"
    return line

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def number(value, digits=2):
    return "-" if value is None else f"{value:.{digits}f}"


def format_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    lines = ["  ".join(str(cell).ljust(width) for cell, width in zip(header, widths))]
    lines.append("  ".join("-" * width for width in widths))
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return "\n".join(lines)


def sample_name(result):
    return "nominal" if result.sample is None else str(result.sample)


def ordered(results):
    return sorted(results, key=lambda r: (r.run.corner, r.temp or 0.0,
                                          -1 if r.sample is None else r.sample))

# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------

def startup_mismatch(samples):
    row = row_limit("startup")
    limit = row["max"]
    supply = row["at"]["vdd"]

    # Mismatch runs take the corner's supply, not the row's, so vdd is set too.
    runs = [Run(CONFIG, "startup", corner, temp, samples, supply)
            for corner in ("slow", "fast") for temp in (-40.0, 125.0)]
    return runs, lambda results: startup_table(results, limit, supply)


def startup_table(results, limit, supply):
    rows, misses, problems = [], [], []
    for result in ordered(results):
        settle = result.figures.get("settle_us")
        settled = settle is not None and settle <= limit
        rows.append([result.run.corner, number(result.temp, 0), number(result.vdd, 2),
                     sample_name(result), number(settle), "yes" if settled else "no",
                     number(result.figures.get("vout_mv"), 3)])
        where = f"{result.run.label} sample {sample_name(result)}"
        if result.vdd != supply:
            problems.append(f"{where}: ran at vdd {result.vdd}, not {supply} V")
        if "vout_mv" not in result.figures:
            problems.append(f"{where}: no vout_mv printed; " + " | ".join(result.notes))
        elif settle is None:
            problems.append(f"{where}: no settle_us printed; " + " | ".join(result.notes))
        elif not settled:
            misses.append(f"{where}: settle_us = {settle:.2f}, over {limit:g} us")
    header = ["corner", "temp_C", "vdd_V", "sample", "settle_us",
              f"within_{limit:g}us", "vout_mv"]
    return format_table(header, rows), misses, problems


def crossings():
    runs = [Run(CROSSINGS, bench, corner)
            for corner in CROSSING_CORNERS for bench in CROSSING_BENCHES]
    return runs, crossings_table


def crossings_table(results):
    rows, problems = [], []
    for result in results:
        names = FIGURES[result.run.bench]
        figures = ", ".join(f"{name} {number(result.figures.get(name))}" for name in names)
        rows.append([result.run.corner, result.run.bench, number(result.temp, 0),
                     number(result.vdd, 2), figures])
        missing = missing_figures(result)
        if missing:
            problems.append(f"{result.run.label} ({result.folder}): no {', '.join(missing)} "
                            "printed; " + " | ".join(result.notes))
    header = ["corner", "bench", "temp_C", "vdd_V", "figures"]
    return format_table(header, rows), [], problems


def drift_mismatch(samples):
    return [Run(CONFIG, "drift", "typ", None, samples)], drift_table


def drift_table(results):
    rows, problems = [], []
    for result in ordered(results):
        b1, b2, word = result.code or ("-", "-", "-")
        rows.append([result.run.corner, sample_name(result), b1, b2, word,
                     number(result.figures.get("trim_error_pct"), 4),
                     number(result.figures.get("vout_mv"), 3),
                     number(result.figures.get("tc_ppm"), 3)])
        missing = missing_figures(result)
        if missing or result.code is None:
            missing += [] if result.code else ["chosen code"]
            problems.append(f"{result.run.label} sample {sample_name(result)}: no "
                            f"{', '.join(missing)} printed; " + " | ".join(result.notes))
    header = ["corner", "sample", "B1", "B2", "d[9:0]", "trim_error_pct",
              "vout_27C_mv", "tc_ppm"]
    return format_table(header, rows), [], problems


# The supply benches' variants of benches/supply_long.toml, each judged on
# every die by the max of its row there.
def supply_limits(config=SUPPLY):
    with open(ROOT / config, "rb") as handle:
        specs = {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
    benches = SUPPLY_BENCHES + list(SUPPLY_RISE)
    missing = [bench for bench in benches if "max" not in specs.get(bench, {})]
    if missing:
        raise RunError(f"{config}: no row with a max for {', '.join(missing)}")
    return {bench: specs[bench]["max"] for bench in benches}


def supply_long(samples):
    limits = supply_limits()
    runs = [Run(SUPPLY, bench, corner, None, samples)
            for corner in SUPPLY_CORNERS for bench in SUPPLY_BENCHES]
    runs += [Run(SUPPLY, "por_dip", corner) for corner in POR_CORNERS]
    return runs, lambda results: supply_table(results, limits)


def supply_table(results, limits):
    rows, misses, problems = [], [], []
    columns = ["rise_mv", "ramp_rise_mv", "dc_rise_mv", "fall_peak_mv", "return_peak_mv",
               "step_peak_mv", "return_us"]
    order = SUPPLY_BENCHES + list(SUPPLY_RISE)
    for result in sorted(ordered(results), key=lambda r: order.index(r.run.bench)):
        bench = result.run.bench
        rise_name = SUPPLY_RISE.get(bench, "rise_mv")
        figures = {**result.figures, "rise_mv": result.figures.get(rise_name)}
        rows.append([result.run.corner, bench, sample_name(result)]
                    + [number(figures.get(name), 3) for name in columns])
        where = f"{result.run.label} sample {sample_name(result)}"
        missing = missing_figures(result)
        rise = figures["rise_mv"]
        if missing:
            problems.append(f"{where}: no {', '.join(missing)} printed; " + " | ".join(result.notes))
        elif rise > limits[bench]:
            misses.append(f"{where}: rise_mv = {rise:.3f}, over {limits[bench]:g} mV")
    header = ["corner", "bench", "sample"] + columns
    return format_table(header, rows), misses, problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="willow.longruns")
    parser.add_argument("target", choices=["startup-mismatch", "crossings", "drift-mismatch",
                                           "supply-long"])
    parser.add_argument("--samples", type=int)
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)

    if arguments.target == "startup-mismatch":
        runs, tabulate = startup_mismatch(arguments.samples or 20)
    elif arguments.target == "crossings":
        runs, tabulate = crossings()
    elif arguments.target == "supply-long":
        try:
            runs, tabulate = supply_long(arguments.samples or 5)
        except (OSError, RunError) as error:
            print(f"{arguments.target}: {error}", file=sys.stderr)
            return 1
    else:
        runs, tabulate = drift_mismatch(arguments.samples or 10)

    target_dir = OUT / arguments.target
    target_dir.mkdir(parents=True, exist_ok=True)
    commands, results, verdicts, problems = [], [], [], []
    for run in runs:
        command, run_results, run_verdicts, run_problems = execute(run, target_dir, arguments.jobs)
        temps = len({result.temp for result in run_results}) or 1
        if not run_problems and run.samples:
            run_problems += check_counts(run, run_results, temps)
        commands.append(command)
        results += run_results
        verdicts += run_verdicts
        problems += run_problems

    table, misses, table_problems = tabulate(results)
    problems += table_problems
    missed_rows = [line for line in verdicts if line.startswith("row ")
                   and " met " not in line and "[outside the row's corners" not in line]

    report = ["commands:"] + ["  " + command for command in commands]
    report += ["", table, "", "signoff rows:"] + ["  " + line for line in verdicts]
    for title, lines in (("misses", misses + missed_rows), ("failures", problems)):
        report += ["", f"{title}: {len(lines)}"] + ["  " + line for line in lines]
    text = "\n".join(report) + "\n"
    (OUT / f"{arguments.target}.txt").write_text(text)
    print()
    print(text, end="")

    if problems or misses or missed_rows:
        print(f"{arguments.target}: FAILED, {len(problems)} failures and "
              f"{len(misses) + len(missed_rows)} misses", file=sys.stderr)
        return 1
    print(f"{arguments.target}: every run gave its figures, no miss")
    return 0


if __name__ == "__main__":
    sys.exit(main())
