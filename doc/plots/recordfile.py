"""Reads a CSV of the model records for the plot scripts, refusing anything it cannot read."""

import csv
import math
from pathlib import Path


class RecordError(Exception):
    pass


def read_records(path, columns, numeric, choices=None):
    """Rows of path as dicts; numeric columns become floats, choices maps a column to its allowed words."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no records at {path}")
    lines = list(csv.reader(path.read_text().splitlines()))
    if not lines or lines[0] != columns:
        raise RecordError(f"{path}: the first line is not {','.join(columns)}")
    if len(lines) == 1:
        raise RecordError(f"{path}: no records")

    rows = []
    for line_number, fields in enumerate(lines[1:], start=2):
        where = f"{path} line {line_number}"
        if len(fields) != len(columns):
            raise RecordError(f"{where}: {len(fields)} fields, not {len(columns)}")
        row = dict(zip(columns, (field.strip() for field in fields)))
        for column in numeric:
            try:
                row[column] = float(row[column])
            except ValueError:
                raise RecordError(f"{where}: {column} {row[column]!r} is not a number") from None
            if not math.isfinite(row[column]):
                raise RecordError(f"{where}: {column} is not finite")
        for column, allowed in (choices or {}).items():
            if row[column] not in allowed:
                raise RecordError(f"{where}: {column} {row[column]!r} is none of {', '.join(allowed)}")
        if not row["corner"]:
            raise RecordError(f"{where}: no corner")
        if row["code_min"] > row["code_max"]:
            raise RecordError(f"{where}: code_min is above code_max")
        rows.append(row)
    return rows
