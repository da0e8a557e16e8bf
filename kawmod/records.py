"""Reading ngspice wrdata records."""

import math
import os


class RecordError(ValueError):
    pass


def read_columns(path, count):
    """Read a wrdata file of `count` vectors as rows of (scale, value, value, ...).

    wrdata repeats the scale (time or frequency) before every vector, so a
    row has 2 * count fields and only the first scale is kept.
    """
    if not os.path.exists(path):
        raise RecordError(f"no record at {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * count:
                raise RecordError(f"{path} line {number}: expected {2 * count} columns, got {len(fields)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise RecordError(f"{path} line {number}: not a number")
            if any(math.isnan(value) for value in values):
                raise RecordError(f"{path} line {number}: nan")
            rows.append([values[0]] + values[1::2])
    if not rows:
        raise RecordError(f"{path}: empty record")
    return rows
