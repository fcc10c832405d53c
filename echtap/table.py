"""Tables written by ngspice's wrdata with wr_singlescale and wr_vecnames."""

from pathlib import Path

import numpy as np


class TableError(ValueError):
    pass


def read_table(path, needed=()):
    """Columns of a wrdata file by name, as float arrays."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise TableError(f"{path}: no data rows")
    names = lines[0]
    if any(_is_number(name) for name in names):
        raise TableError(f"{path}: first line is not a header of vector names")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names) or not all(map(_is_number, words)):
            raise TableError(f"{path}: line {number} does not hold {len(names)} numbers")
        rows.append([float(word) for word in words])
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: non-finite values")
    columns = {name.lower(): data[:, index] for index, name in enumerate(names)}
    missing = [name for name in needed if name.lower() not in columns]
    if missing:
        raise TableError(f"{path}: missing columns {', '.join(missing)}")
    return columns


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True
