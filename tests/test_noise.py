import numpy as np
import pytest

from krenca import noise
from krenca.data import MeasurementError

SOURCE_NOISE = np.sqrt(4 * noise.BOLTZMANN * noise.REFERENCE_KELVIN * 50)


def test_equal_noise_is_three_db():
    assert noise.noise_figure_db(SOURCE_NOISE) == pytest.approx(10 * np.log10(2), abs=1e-9)


def test_factor_of_two_in_voltage_is_seen():
    assert noise.noise_factor(2 * SOURCE_NOISE) == pytest.approx(5.0)


def test_source_resistance_enters():
    assert noise.noise_factor(SOURCE_NOISE, source_ohms=100) == pytest.approx(1.5)


def test_refuses_bad_inputs():
    with pytest.raises(MeasurementError):
        noise.noise_factor(SOURCE_NOISE, source_ohms=0)
    with pytest.raises(MeasurementError):
        noise.noise_factor(-SOURCE_NOISE)


def test_value_at_needs_a_point():
    frequency = np.array([0.3e9, 1.0e9, 1.5e9])
    assert noise.value_at(frequency, np.array([1, 2, 3]), 1e9) == 2
    with pytest.raises(MeasurementError):
        noise.value_at(frequency, np.array([1, 2, 3]), 1.2e9)


def test_residual_is_output_over_stage():
    assert noise.residual_db([0.1j], [1.0]) == pytest.approx(-20.0)
    with pytest.raises(MeasurementError):
        noise.residual_db([0.1], [0.0])


def write_run(folder, densities, probe=True):
    frequency = np.linspace(0.3e9, 1.5e9, 25)
    np.savetxt(folder / "noise.dat", np.column_stack([frequency, densities]))
    if probe:
        np.savetxt(folder / "probe.dat", np.column_stack([frequency, 0.5 * np.ones(25), 0 * frequency, 5 * np.ones(25), 0 * frequency]))


@pytest.mark.parametrize("worst", [0, 24])
def test_main_takes_the_worst_at_either_end(tmp_path, monkeypatch, capsys, worst):
    densities = np.full(25, SOURCE_NOISE)
    densities[worst] = 2 * SOURCE_NOISE
    write_run(tmp_path, densities)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    noise.main()
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["nf_max_db"]) == pytest.approx(10 * np.log10(5), abs=1e-4)
    assert float(lines["nf_1g_db"]) == pytest.approx(10 * np.log10(2), abs=1e-4)
    assert float(lines["cancel_db"]) == pytest.approx(-20.0, abs=1e-4)


def test_main_fails_without_probe(tmp_path, monkeypatch):
    write_run(tmp_path, np.full(25, SOURCE_NOISE), probe=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError, match="no such file"):
        noise.main()


def test_main_fails_on_short_sweep(tmp_path, monkeypatch):
    frequency = np.linspace(0.5e9, 1.5e9, 21)
    np.savetxt(tmp_path / "noise.dat", np.column_stack([frequency, np.full(21, SOURCE_NOISE)]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError, match="cover"):
        noise.main()
