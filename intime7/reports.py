import csv
import math
import os
from pathlib import Path


def number(text, column, where, error):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise error(f"{where}: {column} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise error(f"{where}: {column} is {text!r}")
    return value


def read(path, columns, parse, error):
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such report")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != columns:
            raise error(f"{path}: header is {reader.fieldnames}, expected {','.join(columns)}")
        return [parse(row, f"{path} line {reader.line_num}") for row in reader]


def write(path, columns, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    part = path.with_suffix(".part")
    with part.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, columns, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    os.replace(part, path)
    return path
