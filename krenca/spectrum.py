import numpy as np

from krenca.data import MeasurementError


def tone_phasors(time, signal, frequencies, window, drift_order=2):
    """Complex amplitude P of each frequency, signal = Re(P exp(j 2 pi f t)), over a coherent
    window of a uniformly sampled record.

    The tones are fitted together with a polynomial, because the board's dc block and
    the bias filters still drift slowly after the tones start, and a drift leaks into
    every line of a plain transform.
    """
    start, stop = window
    inside = (time >= start - 1e-15) & (time < stop - 1e-15)
    samples = np.count_nonzero(inside)
    if samples < 16:
        raise MeasurementError("fewer than 16 samples in the window")
    step = np.diff(time[inside])
    if np.ptp(step) > 1e-6 * step.mean():
        raise MeasurementError("record is not uniformly sampled")
    span = samples * step.mean()
    if abs(span - (stop - start)) > 0.5 * step.mean():
        raise MeasurementError("record does not fill the window")
    for frequency in frequencies:
        cycles = frequency * span
        if abs(cycles - round(cycles)) > 1e-6:
            raise MeasurementError(f"{frequency:g} Hz is not coherent with the window")
    t = time[inside]
    centred = (t - t.mean()) / span
    columns = [centred**order for order in range(drift_order + 1)]
    for frequency in frequencies:
        columns += [np.cos(2 * np.pi * frequency * t), np.sin(2 * np.pi * frequency * t)]
    coefficients = np.linalg.lstsq(np.column_stack(columns), signal[inside], rcond=None)[0]
    pairs = coefficients[drift_order + 1:].reshape(-1, 2)
    return pairs[:, 0] - 1j * pairs[:, 1]


def tone_amplitudes(time, signal, frequencies, window, drift_order=2):
    """Peak amplitude of each frequency over a coherent window (see tone_phasors)."""
    return np.abs(tone_phasors(time, signal, frequencies, window, drift_order))
