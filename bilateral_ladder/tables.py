# ============================================================================
# tables.py    reader for ngspice wrdata tables
# ============================================================================

import math
import os
from pathlib import Path

import numpy as np


class TableError(ValueError):
    pass


def read_table(path, columns, least_rows=2):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise TableError(f"{path}: empty")

    header, rows = lines[0], lines[1:]
    missing = [name for name in columns if name not in header]
    if missing:
        raise TableError(f"{path}: no column {', '.join(missing)} in header {' '.join(header)}")

    values = []
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise TableError(f"{path}:{number}: {len(row)} fields, the header has {len(header)}")
        try:
            parsed = [float(word) for word in row]
        except ValueError:
            raise TableError(f"{path}:{number}: not a number in '{' '.join(row)}'") from None
        if not all(map(math.isfinite, parsed)):
            raise TableError(f"{path}:{number}: value is not finite")
        values.append(parsed)
    if len(values) < least_rows:
        raise TableError(f"{path}: {len(values)} rows, at least {least_rows} needed")

    array = np.array(values)
    return {name: array[:, header.index(name)] for name in columns}


def read_record(name, columns, least_rows=100):
    """A waveform record that a bench wrote into its run folder ($SIGNOFF_DIR)."""
    return read_table(Path(os.environ.get("SIGNOFF_DIR", ".")) / name, columns, least_rows)
