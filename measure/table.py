"""Tables written by ngspice's wrdata with wr_singlescale and wr_vecnames set."""

from pathlib import Path

import numpy as np


class TableError(ValueError):
    pass


def read_table(path, columns=None):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise TableError(f"{path}: no data rows")

    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise TableError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise TableError(f"{path}:{number}: not a number in {' '.join(fields)}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: non-finite value")

    table = {name: data[:, index] for index, name in enumerate(names)}
    for name in columns or []:
        if name not in table:
            raise TableError(f"{path}: no column {name}")
    return table
