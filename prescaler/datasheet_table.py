# ----------------------------------------------------------------------
# datasheet_table.py  Parameter table of the datasheet from a run
# ----------------------------------------------------------------------

import argparse
import csv
import fnmatch
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

try:
    import tomllib
except ImportError:
    import tomli as tomllib

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("signoff/prescaler.toml", "signoff/ring_core.toml")
PENDING = "signoff/pending"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "layout", "configured")

# What each bench simulates. The prescaler configuration names the
# extracted ring core as its ring_core cell, so every deck and command
# that holds the ring simulates the drawn core with the other blocks as
# schematics, although signoff's own table calls that "on the schematic".
SOURCES = {
    "lock":        "extracted core",
    "bank":        "extracted core",
    "stability":   "extracted core",
    "startup":     "extracted core",
    "calibration": "model driven by the logic",
    "agreement":   "model against extracted core",
    "yield":       "model",
    "bias":        "schematic",
    "logic":       "RTL in Icarus",
    "flow":        "logic through OpenROAD",
    "core":        "extracted core alone",
}

HEADER = ["Row", "Limit", "Min", "Typ (tt)", "Max", "Unit", "Conditions",
          "Corners", "Source", "Bench", "Status"]


class DatasheetError(RuntimeError):
    pass


@dataclass
class Row:
    name: str
    config: str
    spec: dict
    corners: list
    every_corner: list
    benches: set
    own: bool
    values: list = field(default_factory=list)

    @property
    def bench(self):
        return self.spec["figure"].split(".", 1)[0]

    @property
    def stretch(self):
        return bool(self.spec.get("stretch"))


@dataclass
class Value:
    corner: str
    where: str
    value: float
    unit: str
    netlist: str

    @property
    def sample(self):
        return " sample " in f" {self.where} "


# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise DatasheetError(f"missing configuration {path}")
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} is not valid TOML: {error}")


def read_config(path, root=ROOT):
    """Rows, corners and benches of one configuration and its includes."""
    path = Path(root) / path
    top = read_toml(path)
    parts = []
    includes = top.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        parts.append((read_toml(Path(root) / include), False))
    parts.append((top, True))

    corners = [corner["name"] for part, _ in parts for corner in part.get("corner", [])]
    benches = {bench["name"] for part, _ in parts for bench in part.get("bench", [])}
    if not corners:
        raise DatasheetError(f"{path} and its includes name no corner")

    rows = []
    for part, own in parts:
        for spec in part.get("spec", []):
            if "name" not in spec or "figure" not in spec:
                raise DatasheetError(f"a [[spec]] of {path} has no name or figure")
            rows.append(Row(spec["name"], path.stem, spec, spec.get("corners", corners),
                            corners, benches, own))
    return rows


def read_values(path):
    """Rows of a signoff values.csv, each figure a number."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing values file {path}")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != COLUMNS:
            raise DatasheetError(
                f"{path} has columns {reader.fieldnames}, expected {','.join(COLUMNS)}")
        values = {}
        for line, record in enumerate(reader, start=2):
            if None in record or None in record.values():
                raise DatasheetError(f"{path} line {line} does not have {len(COLUMNS)} fields")
            try:
                value = float(record["value"])
            except ValueError:
                raise DatasheetError(f"{path} line {line}: value {record['value']!r} is not a number")
            if not math.isfinite(value):
                raise DatasheetError(f"{path} line {line}: value {record['value']!r} is not finite")
            if record["netlist"] not in NETLISTS:
                raise DatasheetError(f"{path} line {line}: unknown netlist {record['netlist']!r}")
            where = record["where"].split()
            if not record["row"] or not where:
                raise DatasheetError(f"{path} line {line} has no row or no corner")
            values.setdefault(record["row"], []).append(
                Value(where[0], record["where"], value, record["unit"], record["netlist"]))
    if not values:
        raise DatasheetError(f"{path} holds no figures")
    return values


def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing pending list {path}")
    keys = []
    for line in path.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            keys.append(line.split()[0])
    return keys


def read_stretch_status(path):
    """Status of each row as signoff's table.md printed it, keyed by its about text."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing signoff table {path}, which gives the stretch rows' status")
    status = {}
    for line in path.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if line.lstrip().startswith("|") and len(cells) == 8 and cells[0] != "Row":
            status[cells[0]] = cells[7]
    if not status:
        raise DatasheetError(f"{path} holds no table rows")
    return status


def sibling_table(values_path):
    """signoff leaves table.md beside values.csv; the runs/ copies are ci_table.md."""
    values_path = Path(values_path)
    return values_path.with_name(values_path.name.replace("values.csv", "table.md"))


# ----------------------------------------------------------------------
# Cells of the table
# ----------------------------------------------------------------------

def number(value):
    if value == 0:
        return "0"
    size = abs(value)
    digits = 0 if size >= 100 else 1 if size >= 10 else 2
    return f"{value:.{digits}f}"


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if high is not None:
        return f"≤ {high:g}"
    if low is not None:
        return f"≥ {low:g}"
    raise DatasheetError(f"row {spec['name']} has no min or max")


def listed(values, scale, unit):
    values = values if isinstance(values, list) else [values]
    return ", ".join(f"{value * scale:g}" for value in values) + f" {unit}"


def conditions(spec):
    at = spec.get("at", {})
    parts = []
    if "fin" in at:
        parts.append("fin " + listed(at["fin"], 1e-9, "GHz"))
    if "fcal" in at:
        parts.append("code found at " + listed(at["fcal"], 1e-9, "GHz"))
    if "tcal" in at:
        parts.append("search at " + listed(at["tcal"], 1, "C"))
    if "amp" in at:
        parts.append(listed(at["amp"], 1e3, "mV"))
    return ", ".join(parts)


def corner_text(row):
    # Mismatch samples are drawn at the typical corner unless the row names its own.
    if row.spec.get("samples"):
        corners = row.spec.get("corners", ["tt"])
        return f"{', '.join(corners)}, {row.spec['samples']} samples"
    if list(row.corners) == list(row.every_corner):
        return f"all {len(row.every_corner)}"
    return ", ".join(row.corners)


def typical(row):
    nominal = [v.value for v in row.values if v.corner == "tt" and not v.sample]
    if not nominal:
        return ""
    if len(nominal) == 1:
        return number(nominal[0])
    return f"{number(min(nominal))} to {number(max(nominal))}"


def source(row):
    if row.bench not in SOURCES:
        raise DatasheetError(f"row {row.name}: no source is known for bench {row.bench}")
    netlists = {v.netlist for v in row.values}
    if "layout" in netlists and row.bench != "core":
        raise DatasheetError(f"row {row.name}: bench {row.bench} gave figures from a layout")
    return SOURCES[row.bench]


def status(row, pending, stretch_status):
    if row.bench not in row.benches:
        return "not built yet"
    key = f"{row.config}:spec:{row.name}"
    if any(fnmatch.fnmatchcase(key, pattern) for pattern in pending):
        return "not met (signoff/pending)" if row.values else "not met, no figure (signoff/pending)"
    if row.stretch:
        about = row.spec.get("about", "")
        if about not in stretch_status:
            raise DatasheetError(f"stretch row {row.name} is not in signoff's table")
        printed = stretch_status[about]
        for word in ("not measured", "missed", "met"):
            if printed.startswith(word):
                return f"{word} (stretch)"
        raise DatasheetError(f"stretch row {row.name} has an unread status {printed!r}")
    if not row.values:
        raise DatasheetError(f"row {row.name} has no figure and is not in {PENDING}")
    return "met"


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

def table(values_paths, configs=CONFIGS, pending_path=PENDING, signoff_tables=None, root=ROOT):
    """Markdown rows of every configuration's [[spec]] rows, from one or more values.csv."""
    if isinstance(values_paths, (str, Path)):
        values_paths = [values_paths]
    if isinstance(signoff_tables, (str, Path)):
        signoff_tables = [signoff_tables]
    values = {}
    for path in values_paths:
        for name, found in read_values(path).items():
            if name in values:
                raise DatasheetError(f"row {name} is in more than one values file")
            values[name] = found
    pending = read_pending(Path(root) / pending_path)
    rows = [row for config in configs for row in read_config(config, root)]

    names = [row.name for row in rows]
    unknown = sorted(set(values) - set(names))
    if unknown:
        raise DatasheetError(f"the values hold rows that no configuration has: {', '.join(unknown)}")
    stretch_status = {}
    if any(row.stretch for row in rows):
        for path in signoff_tables or [sibling_table(path) for path in values_paths]:
            stretch_status.update(read_stretch_status(path))

    lines = ["| " + " | ".join(HEADER) + " |", "|" + "---|" * len(HEADER)]
    for row in rows:
        row.values = values.get(row.name, [])
        figures = [v.value for v in row.values]
        units = {v.unit for v in row.values if v.unit}
        unit = row.spec.get("unit", "") or (units.pop() if len(units) == 1 else "")
        cells = [
            f"`{row.name}`" + (" (stretch)" if row.stretch else "") + (" (own row)" if row.own else ""),
            limit_text(row.spec),
            number(min(figures)) if figures else "",
            typical(row),
            number(max(figures)) if figures else "",
            unit,
            conditions(row.spec),
            corner_text(row),
            source(row),
            row.bench,
            status(row, pending, stretch_status),
        ]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m prescaler.datasheet_table")
    parser.add_argument("values", nargs="+", help="values.csv of a signoff run, one for each configuration or joined")
    parser.add_argument("--table", action="append",
                        help="signoff's table.md of the same run (default: beside each values file)")
    parser.add_argument("--pending", default=PENDING)
    parser.add_argument("--config", action="append", help="configuration (default: both in signoff/)")
    args = parser.parse_args(argv)
    try:
        print(table(args.values, args.config or CONFIGS, args.pending, args.table))
    except DatasheetError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
