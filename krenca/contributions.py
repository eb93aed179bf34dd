import re
import sys

import numpy as np

from krenca.data import MeasurementError, main_wrapper

SUFFIXES = ("_thermal", "_1overf", "_shot")


def device_totals(names):
    """Columns that hold one device's whole contribution, with the device's family name."""
    families = {}
    for column, name in enumerate(names):
        if name.startswith("onoise.m."):
            body = name[len("onoise.m."):]
            match = re.fullmatch(r"(.+)\.msky130_fd_pr__\w+", body)
            if not match:
                continue
            device = match.group(1)
        elif name.startswith("onoise_r.") and not name.endswith(SUFFIXES):
            device = name[len("onoise_r."):]
        elif name.startswith("onoise_") and not name.endswith(SUFFIXES) and name != "onoise_spectrum":
            device = name[len("onoise_"):]
        else:
            continue
        family = re.sub(r"\[\d+\]", "", device)
        families.setdefault(family, []).append(column)
    return families


def ranking(header, row, count=10):
    names = header.split()
    values = np.array([float(field) for field in row.split()])
    if len(names) != len(values):
        raise MeasurementError("header and row differ in length")
    total = values[names.index("onoise_spectrum")] ** 2
    families = device_totals(names)
    powers = {family: float(np.sum(values[columns] ** 2)) for family, columns in families.items()}
    if abs(sum(powers.values()) - total) > 0.05 * total:
        raise MeasurementError("device contributions do not add up to the output noise")
    order = sorted(powers, key=powers.get, reverse=True)
    return values[0], [(family, powers[family] / total) for family in order[:count]]


def main():
    path = sys.argv[1]
    with open(path) as handle:
        header = handle.readline()
        rows = [line for line in handle if line.strip()]
    if not rows:
        raise MeasurementError(f"{path}: no data")
    for row in rows:
        frequency, shares = ranking(header, row)
        print(f"{frequency / 1e9:.2f} GHz, share of the output noise power")
        for family, share in shares:
            print(f"  {family:40s} {100 * share:5.1f} %")


if __name__ == "__main__":
    main_wrapper(main)
