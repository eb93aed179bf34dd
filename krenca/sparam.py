import os

import numpy as np

from krenca.data import MeasurementError, figure, main_wrapper, read_table, run_folder


def two_port(forward, reverse):
    """S-parameters from two drives of 1 V EMF behind the reference impedance.

    forward and reverse hold the port voltages (v1, v2) with port 1 and port 2 driven.
    """
    v1_forward, v2_forward = forward
    v1_reverse, v2_reverse = reverse
    s11 = 2 * v1_forward - 1
    s21 = 2 * v2_forward
    s12 = 2 * v1_reverse
    s22 = 2 * v2_reverse - 1
    return s11, s12, s21, s22


def rollett_k(s11, s12, s21, s22):
    delta = s11 * s22 - s12 * s21
    product = np.abs(s12 * s21)
    if np.any(product == 0):
        raise MeasurementError("S12 S21 is zero, K is undefined")
    return (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * product)


def edwards_mu(s11, s12, s21, s22):
    """Edwards-Sinsky mu at port 1; above 1 alone means unconditional stability."""
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def main():
    folder = run_folder()
    waves = []
    for name in ("forward.dat", "reverse.dat"):
        table = read_table(os.path.join(folder, name), 5)
        waves.append((table[:, 0], table[:, 1] + 1j * table[:, 2], table[:, 3] + 1j * table[:, 4]))
    if not np.array_equal(waves[0][0], waves[1][0]):
        raise MeasurementError("forward and reverse sweeps differ in frequency")
    frequency = waves[0][0]
    if frequency.min() > 10e6 * (1 + 1e-6) or frequency.max() < 10e9 * (1 - 1e-6):
        raise MeasurementError("sweep does not cover 10 MHz to 10 GHz")
    s = two_port(waves[0][1:], waves[1][1:])
    k = rollett_k(*s)
    mu = edwards_mu(*s)
    figure("k_min", k.min())
    figure("k_min_at_ghz", frequency[np.argmin(k)] / 1e9)
    figure("mu_min", mu.min())


if __name__ == "__main__":
    main_wrapper(main)
