#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# datasheet.py    electrical characteristics table from a sign-off run
# ---------------------------------------------------------------------------
import argparse
import csv
import datetime
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
COLUMNS = ("row", "where", "value", "unit", "netlist")
NETLIST = ("schematic", "layout", "configured")


class DatasheetError(ValueError):
    """An input that is missing, garbled or at odds with the configuration."""


@dataclass
class Row:
    name: str
    figure: str
    unit: str
    about: str
    minimum: float = None
    maximum: float = None
    corners: list = None
    samples: int = 0
    stretch: bool = False
    locked: bool = False


@dataclass
class Line:
    row: Row
    limit: str
    least: float = None
    typical: float = None
    greatest: float = None
    reach: str = ""
    source: str = ""
    status: str = "not run"
    values: list = field(default_factory=list)
    missing: list = field(default_factory=list)


# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------

def load_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not TOML ({error})") from None


def configuration(path, root):
    """Rows, corners and layout cells of a configuration and its includes.

    The locked rows are those of an included file whose name ends in
    .limits.toml, as signoff/halquad.toml includes signoff/halquad.limits.toml.
    """
    rows, corners, layouts = [], [], []
    pending = [Path(path)]
    seen = set()
    while pending:
        current = pending.pop(0)
        if current.resolve() in seen:
            continue
        seen.add(current.resolve())
        data = load_toml(current)
        locked = current.name.endswith(".limits.toml")
        for entry in data.get("spec", []):
            rows.append(spec_row(current, entry, locked))
        corners += [entry["name"] for entry in data.get("corner", []) if "name" in entry]
        if data.get("library", {}).get("layout"):
            layouts += list(data["library"].get("cells", []))
        layouts += [entry["name"] for entry in data.get("cell", []) if entry.get("layout")]
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            pending.append(root / name)

    rows.sort(key=lambda row: not row.locked)
    names = [row.name for row in rows]
    if len(set(names)) != len(names):
        raise DatasheetError(f"{path}: a [[spec]] row is named twice")
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]] in the configuration or its includes")
    return rows, corners, list(dict.fromkeys(layouts))


def spec_row(path, entry, locked):
    try:
        row = Row(name=entry["name"], figure=entry["figure"], unit=entry.get("unit", ""),
                  about=entry.get("about", ""), minimum=entry.get("min"), maximum=entry.get("max"),
                  corners=entry.get("corners"), samples=entry.get("samples", 0),
                  stretch=entry.get("stretch", False), locked=locked)
    except KeyError as error:
        raise DatasheetError(f"{path}: a [[spec]] row has no {error.args[0]}") from None
    if row.minimum is None and row.maximum is None and not row.stretch:
        raise DatasheetError(f"{path}: row {row.name} has no limit")
    return row


def pending_rows(path, name):
    """Rows of the pending list that name a [[spec]] row of this configuration."""
    if path is None:
        return set()
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    found = set()
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        parts = words[0].split(":")
        if len(parts) == 3 and parts[0] == name and parts[1] == "spec":
            found.add(parts[2])
    return found


# ---------------------------------------------------------------------------
# Values
# ---------------------------------------------------------------------------

def corner_of(where):
    """Corner of a values.csv place: 'tt', 'tt sample 3' or 'tt, mean of 30 samples'."""
    return re.split(r"[ ,]", where.strip(), maxsplit=1)[0]


def read_values(path, rows, corners):
    """{row name: [(corner, value, netlist)]}, every line checked."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None

    units = {row.name: row.unit for row in rows}
    lines = [line for line in csv.reader(text.splitlines()) if line]
    if not lines:
        raise DatasheetError(f"{path}: empty file, no header")
    header = [column.strip() for column in lines[0]]
    if header != list(COLUMNS):
        raise DatasheetError(f"{path}:1: header is '{','.join(header)}', not '{','.join(COLUMNS)}'")
    if len(lines) == 1:
        raise DatasheetError(f"{path}: no data lines")

    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields where the header has {len(COLUMNS)}")
        name, where, text_value, unit, netlist = (entry.strip() for entry in fields)
        if name not in units:
            raise DatasheetError(f"{path}:{number}: row '{name}' is not in the configuration")
        corner = corner_of(where)
        if corner not in corners:
            raise DatasheetError(f"{path}:{number}: corner '{corner}' is not in the configuration")
        try:
            value = float(text_value)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value is not a number: '{text_value}'") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value is not finite: '{text_value}'")
        if unit != units[name]:
            raise DatasheetError(f"{path}:{number}: unit '{unit}' where row {name} has '{units[name]}'")
        if netlist not in NETLIST:
            raise DatasheetError(f"{path}:{number}: unknown netlist '{netlist}'")
        values.setdefault(name, []).append((corner, value, netlist))
    return values


# ---------------------------------------------------------------------------
# Table lines
# ---------------------------------------------------------------------------

def limit_text(row):
    words = []
    if row.minimum is not None:
        words.append(f"at least {number(row.minimum)}")
    if row.maximum is not None:
        words.append(f"at most {number(row.maximum)}")
    return ", ".join(words) or "none"


def number(value):
    if value is None:
        return "-"
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def within(row, value):
    return ((row.minimum is None or value >= row.minimum)
            and (row.maximum is None or value <= row.maximum))


def source(row, netlists, layouts):
    if row.figure.split(".")[0] == "model":
        return "model"
    if "schematic" in netlists:
        return "schematic, " + ", ".join(layouts) + " extracted" if layouts else "schematic"
    if "layout" in netlists:
        return "extracted"
    return "configured netlist"


def characteristics(rows, values, corners, layouts, pending=()):
    """One table line a row, in the order of the configuration."""
    table = []
    for row in rows:
        line = Line(row, limit_text(row))
        table.append(line)
        found = values.get(row.name, [])
        if not found:
            continue

        numbers = [value for _, value, _ in found]
        typical = [value for corner, value, _ in found if corner == "tt"]
        line.values = numbers
        line.least = min(numbers)
        line.greatest = max(numbers)
        line.typical = sum(typical) / len(typical) if typical else None
        line.source = source(row, {netlist for _, _, netlist in found}, layouts)

        # corners reached against those the row asks for
        places = {place for place, _, _ in found}
        measured = [corner for corner in corners if corner in places]
        line.missing = [corner for corner in row.corners or corners if corner not in places]
        samples = len(found) // len(measured)
        line.reach = ", ".join(measured) if len(measured) <= 2 else f"{len(measured)} corners"
        if row.samples or samples > 1:
            line.reach += f" x {samples} samples"

        met = all(within(row, value) for value in numbers)
        line.status = "met" if met else "missed"
        if row.stretch:
            line.status += ", stretch"
        elif not met and row.name in pending:
            line.status += ", pending"
        if line.missing:
            line.status += ", partial"
    return table


# ---------------------------------------------------------------------------
# reStructuredText
# ---------------------------------------------------------------------------

def escape(text):
    return re.sub(r"([|*`\\])", r"\\\1", text)


def simple_table(header, body):
    widths = [max(len(str(cells[index])) for cells in [header] + body) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def text(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, text(header), rule] + [text(cells) for cells in body] + [rule]


def render(table, run, values_path, when):
    measured = [line for line in table if line.values]
    lines = [
        f".. generated by tools/datasheet.py from {values_path} ({run}, {when}); do not edit",
        "",
        f"The following table gives every row of the sign-off from `{run}` of {when}.",
        "Minimum and maximum are taken over every corner and mismatch sample that the row",
        "asks for, and typical is the value at tt (the mean of its samples where a row has",
        "mismatch samples). A row that the run did not measure is marked not run.",
        "",
        ".. table:: Electrical characteristics",
        "",
    ]
    header = ["Row", "Limit", "Min", "Typ", "Max", "Unit", "Corners", "Source", "Status"]
    body = [[line.row.name, line.limit, number(line.least), number(line.typical), number(line.greatest),
             line.row.unit or "-", line.reach or "-", line.source or "-", line.status] for line in table]
    lines += ["   " + text for text in simple_table(header, body)]

    partial = [line for line in table if line.values and line.missing]
    if partial:
        lines += ["", "Rows marked partial have no value at some of their corners, as listed below.", ""]
        lines += [f"* {line.row.name}: {', '.join(line.missing)}" for line in partial]

    lines += [
        "",
        "The source column names the netlist of each value. A schematic source means",
        "schematic transistors, and a block named as extracted is simulated from its drawn",
        "layout with capacitance only. Model rows come from the behavioural model.",
        "",
        f"{len(measured)} of {len(table)} rows were measured in this run.",
        "",
        "The rows are defined in the following table.",
        "",
        ".. list-table:: Row definitions",
        "   :header-rows: 1",
        "   :widths: 25 75",
        "",
        "   * - Row",
        "     - Definition",
    ]
    for line in table:
        kind = "specification" if line.row.locked else "own row"
        lines += [f"   * - {line.row.name}", f"     - {escape(line.row.about or line.row.figure)} ({kind})"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(arguments):
    parser = argparse.ArgumentParser(prog="datasheet.py",
                                     description="write the electrical characteristics table")
    parser.add_argument("values", type=Path, help="values.csv of a signoff run")
    parser.add_argument("--config", type=Path, default=Path("signoff/halquad.toml"))
    parser.add_argument("--pending", type=Path, default=None, help="pending list, for the status column")
    parser.add_argument("--root", type=Path, default=ROOT, help="folder that include paths start from")
    parser.add_argument("--run", default="signoff run signoff/halquad.toml", help="command that made the values")
    parser.add_argument("--out", type=Path, default=Path("doc/characteristics.rst"))
    options = parser.parse_args(arguments)

    try:
        rows, corners, layouts = configuration(options.config, options.root)
        name = load_toml(options.config).get("name", options.config.stem)
        values = read_values(options.values, rows, corners)
        table = characteristics(rows, values, corners, layouts, pending_rows(options.pending, name))
    except DatasheetError as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1

    stamp = datetime.datetime.fromtimestamp(options.values.stat().st_mtime, datetime.timezone.utc)
    options.out.write_text(render(table, options.run, options.values, stamp.strftime("%Y-%m-%d")))
    missing = [line.row.name for line in table if not line.values]
    print(f"wrote {options.out}: {len(table) - len(missing)} of {len(table)} rows measured"
          + (f", not run: {', '.join(missing)}" if missing else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
