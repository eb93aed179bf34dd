import numpy as np
import pytest

from krenca import sparam
from krenca.data import MeasurementError


def test_waves_of_a_thru_and_an_open():
    s11, s12, s21, s22 = sparam.two_port((np.array([0.5]), np.array([0.5])), (np.array([0.5]), np.array([0.5])))
    assert (s11[0], s21[0], s12[0], s22[0]) == (0, 1, 1, 0)
    s11, _, _, _ = sparam.two_port((np.array([1.0]), np.array([0.0])), (np.array([0.0]), np.array([0.5])))
    assert s11[0] == 1


def test_matched_six_db_attenuator():
    s = (np.array([0.0]), np.array([0.5]), np.array([0.5]), np.array([0.0]))
    assert sparam.rollett_k(*s)[0] == pytest.approx(2.125)
    assert sparam.edwards_mu(*s)[0] == pytest.approx(4.0)


def test_potentially_unstable_amplifier():
    s = (np.array([0.9]), np.array([0.2]), np.array([5.0]), np.array([0.5]))
    k = sparam.rollett_k(*s)[0]
    delta = 0.9 * 0.5 - 0.2 * 5.0
    assert k == pytest.approx((1 - 0.81 - 0.25 + delta**2) / 2.0)
    assert k < 1
    assert sparam.edwards_mu(*s)[0] < 1


def test_unilateral_has_no_k():
    with pytest.raises(MeasurementError):
        sparam.rollett_k(np.array([0.1]), np.array([0.0]), np.array([3.0]), np.array([0.1]))


def write(folder, name, frequency, v1, v2):
    np.savetxt(folder / name, np.column_stack([frequency, v1.real, v1.imag, v2.real, v2.imag]))


@pytest.mark.parametrize("dip", [0, -1])
def test_main_takes_the_least_k_anywhere(tmp_path, monkeypatch, capsys, dip):
    frequency = np.logspace(7, 10, 13)
    v1 = np.full(13, 0.5 + 0j)
    v2 = np.full(13, 0.25 + 0j)
    reverse_v1 = np.full(13, 0.25 + 0j)
    reverse_v2 = np.full(13, 0.5 + 0j)
    reverse_v1[dip] = 0.5
    write(tmp_path, "forward.dat", frequency, v1, v2)
    write(tmp_path, "reverse.dat", frequency, reverse_v1, reverse_v2)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    sparam.main()
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["k_min"]) == pytest.approx(1.25)
    assert float(lines["k_min_at_ghz"]) == pytest.approx(frequency[dip] / 1e9)


def test_main_fails_on_short_sweep(tmp_path, monkeypatch):
    frequency = np.logspace(7, 9, 9)
    ones = np.full(9, 0.5 + 0j)
    write(tmp_path, "forward.dat", frequency, ones, ones)
    write(tmp_path, "reverse.dat", frequency, ones, ones)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError, match="cover"):
        sparam.main()
