import os
import sys

import numpy as np


class MeasurementError(Exception):
    pass


def read_table(path, columns):
    """Read an ngspice wrdata file as a float array with the given number of columns."""
    if not os.path.exists(path):
        raise MeasurementError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise MeasurementError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number: {line.strip()}") from None
    if not rows:
        raise MeasurementError(f"{path}: no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: non-finite value")
    return table


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return folder


def figure(name, value):
    print(f"{name} = {value:.6g}")


def main_wrapper(function):
    try:
        function()
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
