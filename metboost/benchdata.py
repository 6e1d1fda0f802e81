# ----------------------------------------------------------------------
# metboost/benchdata.py
# Reader for the columns a bench writes with wrdata
# ----------------------------------------------------------------------
"""Tables written by ngspice's wrdata with wr_vecnames and wr_singlescale.

The first line names the columns, every later line holds one time step.
A missing column, a short row or a word that is no number is an error.
"""

import numpy as np

from metboost.measure import MeasureError


def read_table(path, needed):
    """Columns of a wrdata file by name, as float arrays."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header:
        raise MeasureError(f"{path} has no header line")
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two time steps")
    width = len(header)
    for number, row in enumerate(rows, start=2):
        if len(row) != width:
            raise MeasureError(f"{path}:{number} has {len(row)} values, "
                               f"the header names {width}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} holds a value that is no number") \
            from error
    columns = {}
    for name in needed:
        key = name.lower()
        hits = [i for i, label in enumerate(header) if label.lower() == key]
        if not hits:
            raise MeasureError(f"{path} has no column {name}")
        columns[name] = data[:, hits[0]]
    return columns
