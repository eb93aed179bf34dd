import os
import sys

import numpy as np

from krenca.data import MeasurementError, figure, main_wrapper, read_table, run_folder
from krenca.spectrum import tone_amplitudes

TONE = 1e9
IDLE_WINDOW = (1.58e-6, 1.6e-6)
TONE_WINDOW = (1.61e-6, 1.63e-6)
RELEASE = 500e-9
POWER_DOWN_WINDOW = (300e-9, 500e-9)
FINAL_WINDOW = (2.8e-6, 3.0e-6)
CURRENT_BAND = 0.02
LEVEL_BAND = 0.010


def window_mean(time, values, window):
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"no samples from {window[0]:g} to {window[1]:g} s")
    return values[inside].mean()


def settle_time(time, current, level, release=RELEASE, final_window=FINAL_WINDOW):
    """Time from release until the current stays within 2% and the level within 10 mV of final."""
    if time[-1] < final_window[1] * (1 - 1e-9):
        raise MeasurementError("record ends before the final window")
    final_current = window_mean(time, current, final_window)
    final_level = window_mean(time, level, final_window)
    if final_current <= 0:
        raise MeasurementError("no supply current after release")
    outside = (np.abs(current - final_current) > CURRENT_BAND * final_current) | (
        np.abs(level - final_level) > LEVEL_BAND
    )
    before = time < release
    if not np.any(outside & before):
        raise MeasurementError("already settled before release, so power-down did not act")
    after = np.nonzero(outside & ~before)[0]
    if after.size == 0:
        return 0.0
    if time[after[-1]] > final_window[0]:
        raise MeasurementError("not settled before the final window")
    return time[after[-1]] - release


def tran():
    table = read_table(os.path.join(run_folder(), "tran.dat"), 4)
    time, pad, output, current = table.T
    pad_amplitude, output_amplitude = (tone_amplitudes(time, trace, [TONE], TONE_WINDOW)[0] for trace in (pad, output))
    if pad_amplitude == 0:
        raise MeasurementError("no tone at the pad")
    figure("gain_1g_db", 20 * np.log10(output_amplitude / pad_amplitude))
    figure("idd_ma", 1e3 * window_mean(time, current, IDLE_WINDOW))
    figure("rfout_v", window_mean(time, output, IDLE_WINDOW))


def startup():
    """Power-down current, peak output after release, then the settling time.

    A record that cannot be timed (power-down did not act, or it never settles) still
    gives its power-down current, and prints no settle_ns, so the startup row fails on
    the missing figure while the power-down row is judged.
    """
    table = read_table(os.path.join(run_folder(), "startup.dat"), 3)
    time, output, current = table.T
    figure("idd_pd_ua", 1e6 * window_mean(time, current, POWER_DOWN_WINDOW))
    after = time >= RELEASE
    if not np.any(after):
        raise MeasurementError("record ends before release")
    figure("rfout_peak_v", output[after].max())
    try:
        settle = settle_time(time, current, output)
    except MeasurementError as error:
        print(f"settle_ns not measured: {error}", file=sys.stderr)
        return
    figure("settle_ns", 1e9 * settle)


if __name__ == "__main__":
    benches = {"tran": tran, "startup": startup}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        sys.exit("usage: python3 -m krenca.transient tran|startup")
    main_wrapper(benches[sys.argv[1]])
