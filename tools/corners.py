#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# corners.py    corner grid and mismatch table for make corners
# ---------------------------------------------------------------------------
import argparse
import csv
import datetime
import math
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from metrics import DataError  # noqa: E402

CROSS_BENCH    = "cross"
MISMATCH_BENCH = "quad"
VALUE_COLUMNS  = ("row", "where", "value", "unit")
TROUBLE        = re.compile(r"error|failed|timed? ?out|void|no convergence|timestep too small", re.IGNORECASE)
SAMPLE         = re.compile(r"^(?P<corner>\S+) sample (?P<number>\d+)$")


# ---------------------------------------------------------------------------
# Limits and corners
# ---------------------------------------------------------------------------

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise DataError(path, f"cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise DataError(path, f"not TOML ({error})") from None


def bench_limits(path, bench, sampled):
    """Rows of one bench from the limits file, in file order: name to (max, unit, figure)."""
    limits = {}
    for spec in read_toml(path).get("spec", []):
        if not str(spec.get("figure", "")).startswith(bench + "."):
            continue
        if bool(spec.get("samples")) != sampled or spec.get("stretch"):
            continue
        if "max" not in spec or "min" in spec:
            raise DataError(path, f"row {spec.get('name')} is not a lone max")
        limits[spec["name"]] = (float(spec["max"]), spec.get("unit", ""), spec["figure"].split(".", 1)[1])
    if not limits:
        raise DataError(path, f"no {'sampled ' if sampled else ''}rows of bench {bench}")
    return limits


def grid_corners(path):
    corners = {}
    for corner in read_toml(path).get("corner", []):
        try:
            corners[corner["name"]] = (corner["process"], float(corner["vdd"]), float(corner["temp"]))
        except (KeyError, TypeError, ValueError):
            raise DataError(path, f"corner {corner.get('name')} lacks process, vdd or temp") from None
    return corners


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------

def read_values(path):
    """values.csv of one run: {(row, where): value}."""
    try:
        text = Path(path).read_text()
    except OSError:
        raise DataError(path, "missing") from None

    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header is None or any(column not in header for column in VALUE_COLUMNS):
        raise DataError(path, "no header with row, where, value and unit", 1)

    values = {}
    for number, fields in enumerate(reader, start=2):
        if not fields:
            continue
        if len(fields) != len(header):
            raise DataError(path, f"{len(fields)} fields where the header has {len(header)}", number)
        entry = dict(zip(header, fields))
        key = (entry["row"], entry["where"])
        if key in values:
            raise DataError(path, f"row {key[0]} at {key[1]} twice", number)
        try:
            values[key] = float(entry["value"])
        except ValueError:
            raise DataError(path, f"value {entry['value']!r} is not a number", number) from None
    return values


def run_times(path):
    """(wall, cpu) seconds from a /usr/bin/time file, None where absent."""
    try:
        text = Path(path).read_text()
    except OSError:
        return None, None
    found = re.search(r"wall ([\d.]+) s, user ([\d.]+) s, system ([\d.]+) s", text)
    if not found:
        return None, None
    wall, user, system = (float(group) for group in found.groups())
    return wall, user + system


def trouble(log):
    """First line of a log that says why a run failed, else its last line."""
    try:
        lines = [line.strip() for line in Path(log).read_text(errors="replace").splitlines() if line.strip()]
    except OSError:
        return "no log"
    for line in lines:
        if TROUBLE.search(line) and not line.startswith("row "):
            return line
    return lines[-1] if lines else "empty log"


def operating_points(folder):
    """(started, by gmin stepping) over every ngspice log of a run."""
    started = completed = 0
    for log in Path(folder).glob("spec/*/*/run.log"):
        text = log.read_text(errors="replace")
        started += text.count("Starting dynamic gmin stepping")
        completed += text.count("Dynamic gmin stepping completed")
    return started, completed


# ---------------------------------------------------------------------------
# Cross runs
# ---------------------------------------------------------------------------

def cross_run(folder, corner, limits):
    """Figures of one cross run and its failures, each a reason."""
    run = Path(folder) / corner
    wall, cpu = run_times(f"{run}.time")
    record = {"corner": corner, "figures": {}, "failures": [], "wall": wall, "cpu": cpu,
              "points": operating_points(run)}

    try:
        values = read_values(run / "spec" / "values.csv")
    except DataError as error:
        reason = trouble(f"{run}.log") if error.reason == "missing" else str(error)
        record["failures"].append(f"no figures: {reason}")
        return record

    for row, (limit, unit, figure) in limits.items():
        value = values.get((row, corner))
        if value is None:
            record["failures"].append(f"{row}: no figure ({trouble(f'{run}.log')})")
        elif not math.isfinite(value):
            record["failures"].append(f"{row}: {value} {unit}")
            record["figures"][row] = value
        else:
            record["figures"][row] = value
            if value > limit:
                record["failures"].append(f"{row}: {value:.4g} {unit} (at most {limit:g})")
    return record


# ---------------------------------------------------------------------------
# Mismatch run
# ---------------------------------------------------------------------------

def mismatch_run(folder, name, corner, limits, nominal_limits, samples):
    run = Path(folder) / name
    wall, cpu = run_times(f"{run}.time")
    record = {"name": name, "corner": corner, "samples": {}, "nominal": {}, "failures": [],
              "wall": wall, "cpu": cpu}

    try:
        values = read_values(run / "spec" / "values.csv")
    except DataError as error:
        reason = trouble(f"{run}.log") if error.reason == "missing" else str(error)
        record["failures"].append(f"no figures: {reason}")
        return record

    for (row, where), value in values.items():
        found = SAMPLE.match(where)
        if row in limits and found and found["corner"] == corner:
            record["samples"].setdefault(int(found["number"]), {})[row] = value
        elif row in nominal_limits and where == corner:
            record["nominal"][row] = value

    for number in range(1, samples + 1):
        figures = record["samples"].get(number, {})
        for row, (limit, unit, figure) in limits.items():
            value = figures.get(row)
            if value is None:
                log = run / "spec" / MISMATCH_BENCH / f"{corner}_sample_{number}" / "run.log"
                record["failures"].append(f"sample {number} {row}: no figure ({trouble(log)})")
            elif not math.isfinite(value) or value > limit:
                record["failures"].append(f"sample {number} {row}: {value:.4g} {unit} (at most {limit:g})")
    for row, (limit, unit, figure) in nominal_limits.items():
        value = record["nominal"].get(row)
        if value is None:
            record["failures"].append(f"{row} without mismatch: no figure")
        elif not math.isfinite(value) or value > limit:
            record["failures"].append(f"{row} without mismatch: {value:.4g} {unit} (at most {limit:g})")
    return record


def worst_sample(record, row):
    """(value, sample) of the largest figure of a row, NaN taken as worst."""
    found = [(figures[row], number) for number, figures in sorted(record["samples"].items()) if row in figures]
    if not found:
        return None, None
    for value, number in found:
        if math.isnan(value):
            return value, number
    return max(found, key=lambda pair: pair[0])


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def seconds(value):
    return "-" if value is None else f"{value:.0f}"


def mark(value, limit):
    if value is None:
        return "-"
    return f"{value:.3f}" + ("" if math.isfinite(value) and value <= limit else " *")


def report(args, corners, limits, records, mismatch, mismatch_limits):
    today = datetime.datetime.now(datetime.timezone.utc).date().isoformat()
    lines = [
        f"# make corners, {today}",
        f"# cross: signoff sim {args.config} cross --corner NAME --samples 0 -j 1 --out {args.folder}/NAME, "
        f"at {len(records)} corners",
        f"# {MISMATCH_BENCH}: signoff sim {args.config} {MISMATCH_BENCH} --corner {args.mismatch_corner} "
        f"--samples {args.samples} -j 1 --out {args.folder}/{args.mismatch}",
        "# Transistor level: hq_buf, hq_vm, hq_dac and hq_bias are schematic, and hq_core is the drawn "
        "layout extracted with capacitance only. No figure here comes from the model.",
        f"# Limits are those of {args.limits}.",
        "",
        "Beam A is held at states 5 and 21 while beam B steps through 32 states, and each figure is the "
        "worse hold. A figure over its limit is marked *. The op_points column counts the operating "
        "points reached by gmin stepping against those started; any others came from the transient "
        "operating point.",
        "",
    ]

    columns = ["corner", "process", "vcc_v", "temp_c", *(figure for limit, unit, figure in limits.values()),
               "op_points", "wall_s", "cpu_s", "status"]
    table = [columns, ["limit", "", "", "", *(f"{limit:g}" for limit, unit, figure in limits.values()),
                       "", "", "", ""]]
    for record in records:
        process, vdd, temp = corners[record["corner"]]
        started, completed = record["points"]
        table.append([
            record["corner"], process, f"{vdd:g}", f"{temp:g}",
            *(mark(record["figures"].get(row), limit) for row, (limit, unit, figure) in limits.items()),
            f"{completed}/{started}", seconds(record["wall"]), seconds(record["cpu"]),
            "fail" if record["failures"] else "pass",
        ])

    worst = ["worst", "", "", ""]
    for row, (limit, unit, figure) in limits.items():
        found = [(record["figures"][row], record["corner"]) for record in records if row in record["figures"]]
        nan = [pair for pair in found if math.isnan(pair[0])]
        value, corner = (nan or [max(found, key=lambda pair: pair[0])])[0] if found else (None, "-")
        worst.append(f"{mark(value, limit)} {corner}")
    table.append(worst + ["", "", "", ""])
    lines += align(table)

    lines += ["", f"Quad bench with {args.samples} fixed-seed mismatch samples at {args.mismatch_corner} "
              f"(wall {seconds(mismatch['wall'])} s, cpu {seconds(mismatch['cpu'])} s):", ""]
    summary = [["row", "figure", "limit", "worst", "sample", "outside", "without_mismatch"]]
    for row, (limit, unit, figure) in mismatch_limits.items():
        value, number = worst_sample(mismatch, row)
        outside = sum(1 for figures in mismatch["samples"].values()
                      if row in figures and not figures[row] <= limit)
        nominal = next((mark(value, limit) for name, value in mismatch["nominal"].items()
                        if name.startswith(row)), "-")
        summary.append([row, figure, f"{limit:g}", mark(value, limit), "-" if number is None else str(number),
                        f"{outside} of {len(mismatch['samples'])}", nominal])
    lines += align(summary)

    lines += [""]
    samples = [["sample", *(figure for limit, unit, figure in mismatch_limits.values()), "status"]]
    for number in range(1, args.samples + 1):
        figures = mismatch["samples"].get(number, {})
        marks = [mark(figures.get(row), limit) for row, (limit, unit, figure) in mismatch_limits.items()]
        failed = any(not (figures.get(row, math.nan) <= limit) for row, (limit, unit, figure) in mismatch_limits.items())
        samples.append([str(number), *marks, "fail" if failed else "pass"])
    lines += align(samples)

    failures = [f"cross {record['corner']}: {reason}" for record in records for reason in record["failures"]]
    failures += [f"{MISMATCH_BENCH} {args.mismatch_corner} mismatch: {reason}" for reason in mismatch["failures"]]
    lines += ["", f"Failures: {len(failures)}"]
    lines += [f"  {failure}" for failure in failures]
    return "\n".join(lines) + "\n", failures


def align(table):
    widths = [max(len(row[column]) for row in table) for column in range(len(table[0]))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in table]


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(arguments):
    parser = argparse.ArgumentParser(description="Tabulate the runs of make corners.")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--folder", default="build/corners")
    parser.add_argument("--config", default="benches/corners.toml")
    parser.add_argument("--limits", default="signoff/halquad.limits.toml")
    parser.add_argument("--nominal", default="signoff/halquad.toml")
    parser.add_argument("--mismatch", default="tt.quad")
    parser.add_argument("--mismatch-corner", default="tt")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(arguments)

    try:
        corners = grid_corners(args.config)
        unknown = [corner for corner in args.corners if corner not in corners]
        if unknown:
            raise DataError(args.config, f"no corner {', '.join(unknown)}")
        limits = bench_limits(args.limits, CROSS_BENCH, sampled=False)
        mismatch_limits = bench_limits(args.limits, MISMATCH_BENCH, sampled=True)
        nominal_limits = bench_limits(args.nominal, MISMATCH_BENCH, sampled=False)
    except DataError as error:
        print(f"corners.py: {error}", file=sys.stderr)
        return 2

    records = [cross_run(args.folder, corner, limits) for corner in args.corners]
    mismatch = mismatch_run(args.folder, args.mismatch, args.mismatch_corner, mismatch_limits,
                            nominal_limits, args.samples)
    text, failures = report(args, corners, limits, records, mismatch, mismatch_limits)
    Path(args.out).write_text(text)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
