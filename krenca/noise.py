import os

import numpy as np

from krenca.data import MeasurementError, figure, main_wrapper, read_table, run_folder

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0


def noise_factor(input_noise, source_ohms=50.0):
    """Noise factor from the circuit's own noise referred to the source EMF (V/sqrt(Hz)).

    The source resistor must be noiseless in the simulation, so its 4kTR at 290 K is
    added here by definition.
    """
    input_noise = np.asarray(input_noise, dtype=float)
    if source_ohms <= 0:
        raise MeasurementError("source resistance must be positive")
    if np.any(input_noise < 0):
        raise MeasurementError("negative noise density")
    return 1.0 + input_noise**2 / (4 * BOLTZMANN * REFERENCE_KELVIN * source_ohms)


def noise_figure_db(input_noise, source_ohms=50.0):
    return 10 * np.log10(noise_factor(input_noise, source_ohms))


def value_at(frequency, values, target, tolerance=1e-6):
    """Value at a frequency that must lie on the sweep."""
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > tolerance * target:
        raise MeasurementError(f"no point at {target:g} Hz in the sweep")
    return values[index]


def residual_db(output_response, stage_response):
    """Residual of the matching device's drain noise: output over stage output, in dB."""
    output_response = np.abs(np.asarray(output_response, dtype=complex))
    stage_response = np.abs(np.asarray(stage_response, dtype=complex))
    if np.any(stage_response == 0):
        raise MeasurementError("zero response at the stage output")
    return 20 * np.log10(output_response / stage_response)


def main():
    folder = run_folder()
    noise = read_table(os.path.join(folder, "noise.dat"), 2)
    frequency, input_noise = noise[:, 0], noise[:, 1]
    if frequency.min() > 0.3e9 * (1 + 1e-6) or frequency.max() < 1.5e9 * (1 - 1e-6):
        raise MeasurementError("noise sweep does not cover 0.3 to 1.5 GHz")
    nf = noise_figure_db(input_noise)
    figure("nf_max_db", nf.max())
    figure("nf_1g_db", value_at(frequency, nf, 1e9))
    figure("nf_0p3g_db", value_at(frequency, nf, 0.3e9))
    figure("nf_1p5g_db", value_at(frequency, nf, 1.5e9))

    probe = read_table(os.path.join(folder, "probe.dat"), 5)
    frequency = probe[:, 0]
    output = probe[:, 1] + 1j * probe[:, 2]
    stage = probe[:, 3] + 1j * probe[:, 4]
    figure("cancel_db", value_at(frequency, residual_db(output, stage), 1e9))


if __name__ == "__main__":
    main_wrapper(main)
