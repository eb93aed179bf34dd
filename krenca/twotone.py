import os

import numpy as np

from krenca.data import MeasurementError, figure, main_wrapper, read_table, run_folder
from krenca.spectrum import tone_amplitudes

LOWER_TONE = 1.0e9
UPPER_TONE = 1.1e9
LEVELS_DBM = (-45.0, -35.0)
WINDOW = (5e-9, 25e-9)


def products(lower, upper):
    return (lower, upper, 2 * lower - upper, 2 * upper - lower)


def intercept_dbm(level_dbm, fundamental, intermod):
    """Input intercept from one level: Pin + (fundamental - IM3 in dB) / 2."""
    if intermod <= 0 or fundamental <= 0:
        raise MeasurementError("zero tone or intermodulation amplitude")
    return level_dbm + 10 * np.log10(fundamental / intermod)


def analyse(time, output, level_dbm, window=WINDOW):
    lower, upper, low_im3, high_im3 = tone_amplitudes(time, output, products(LOWER_TONE, UPPER_TONE), window)
    low = intercept_dbm(level_dbm, lower, low_im3)
    high = intercept_dbm(level_dbm, upper, high_im3)
    return min(low, high), (low_im3, high_im3)


def floor_amplitude(time, output, window=WINDOW):
    """Largest amplitude at odd multiples of half the tone spacing near the products, where none falls."""
    spacing = UPPER_TONE - LOWER_TONE
    probes = [(k + 0.5) * spacing for k in range(8, 13)]
    fitted = tone_amplitudes(time, output, list(products(LOWER_TONE, UPPER_TONE)) + probes, window)
    return fitted[4:].max()


def main():
    folder = run_folder()
    records = []
    for level in LEVELS_DBM:
        table = read_table(os.path.join(folder, f"twotone_{int(-level)}.dat"), 2)
        records.append((table[:, 0], table[:, 1]))
    iip3_low, im3_low = analyse(*records[0], LEVELS_DBM[0])
    iip3_high, im3_high = analyse(*records[1], LEVELS_DBM[1])
    rise = LEVELS_DBM[1] - LEVELS_DBM[0]
    slopes = [20 * np.log10(b / a) / rise for a, b in zip(im3_low, im3_high)]
    floor = floor_amplitude(*records[0])
    figure("iip3_dbm", iip3_low)
    figure("iip3_at_35_dbm", iip3_high)
    figure("im3_slope_min", min(slopes))
    figure("im3_slope_max", max(slopes))
    figure("im3_floor_margin_db", 20 * np.log10(min(im3_low) / floor))


if __name__ == "__main__":
    main_wrapper(main)
