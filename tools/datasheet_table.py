#!/usr/bin/env python3
"""Datasheet characteristics table"""
import argparse
import csv
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
# rows of each file, and the runs that judge them; the supply benches run on the extraction only
LIMIT_FILES = {
    "signoff/gotempsense.limits.toml": ("extracted", "schematic"),
    "signoff/include/benches.toml": ("extracted", "schematic"),
    "signoff/include/supply.toml": ("extracted",),
}
BEGIN = "<!-- characteristics: written by tools/datasheet_table.py, begin -->"
END = "<!-- characteristics: written by tools/datasheet_table.py, end -->"
SOURCES = {
    "extracted": ("build/signoff/gotempsense/spec/values.csv", "core and amplifier extracted"),
    "schematic": ("build/signoff/gotempsense-schematic/spec/values.csv", "all four blocks schematic"),
}


class TableError(Exception):
    """A table that cannot be written from its runs."""


def read_rows(root):
    rows = []
    for name, runs in LIMIT_FILES.items():
        path = root / name
        if not path.is_file():
            raise TableError(f"{path}: missing")
        rows += [(row, runs) for row in tomllib.loads(path.read_text()).get("spec", [])]
    return rows


def read_values(path):
    """Values of each row from a sign-off run's values.csv, in file order."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path}: missing; run make test")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise TableError(f"{path}: not a values table")
        for line in reader:
            if not line["value"]:
                raise TableError(f"{path}: row {line['row']} at {line['where']} has no value")
            try:
                value = float(line["value"])
            except ValueError:
                raise TableError(f"{path}: row {line['row']} has value {line['value']!r}") from None
            values.setdefault(line["row"], []).append((line["where"], value))
    return values


def typical(entries):
    # the value at tt alone, where a row has one
    plain = [value for where, value in entries if where == "tt"]
    return plain[0] if len(plain) == 1 else None


def margin(row, value):
    # distance to the nearer limit, negative when the limit is missed
    return min(value - row.get("min", float("-inf")), row.get("max", float("inf")) - value)


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return ", ".join(parts)


def number(value):
    return "" if value is None else f"{value:.4g}"


def table(root):
    sources = {name: read_values(root / path) for name, (path, _) in SOURCES.items()}
    lines = ["| Row | Limit | Unit | Netlist | Min | Typ (tt) | Max | Where the worst is | Status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row, runs in read_rows(root):
        for name in runs:
            label = SOURCES[name][1]
            entries = sources[name].get(row["name"])
            if not entries:
                raise TableError(f"row {row['name']} has no value in the {name} run")
            values = [value for _, value in entries]
            low, high = min(values), max(values)
            worst = min(entries, key=lambda entry: margin(row, entry[1]))[0]
            met = all(margin(row, value) >= 0 for value in values)
            status = ("stretch, " if row.get("stretch") else "") + ("met" if met else "missed")
            about = re.sub(r"\s+", " ", row.get("about", row["name"]))
            lines.append(f"| {about} ({row['name']}) | {limit_text(row)} | {row.get('unit', '')} | {label} | "
                         f"{number(low)} | {number(typical(entries))} | {number(high)} | {worst} | {status} |")
    return "\n".join(lines)


def rewrite(path, text):
    document = path.read_text()
    if document.count(BEGIN) != 1 or document.count(END) != 1 or document.index(BEGIN) > document.index(END):
        raise TableError(f"{path}: needs one pair of table markers")
    head, rest = document.split(BEGIN)
    _, tail = rest.split(END)
    path.write_text(f"{head}{BEGIN}\n{text}\n{END}{tail}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--datasheet", default=str(ROOT / "doc/datasheet.md"))
    arguments = parser.parse_args()
    try:
        text = table(ROOT)
        rewrite(pathlib.Path(arguments.datasheet), text)
    except TableError as error:
        sys.exit(f"datasheet_table: {error}")
    print(text)
    print(f"datasheet_table: wrote the characteristics into {arguments.datasheet}")


if __name__ == "__main__":
    main()
