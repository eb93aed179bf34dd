import numpy as np
import pytest

from krenca import twotone
from krenca.data import MeasurementError
from krenca.spectrum import tone_amplitudes

STEP = 5e-12
TIME = np.arange(0, 25e-9, STEP)


def pad_amplitude(level_dbm):
    """Pad amplitude of one tone of available power level_dbm into a matched 50 ohm pad."""
    return np.sqrt(8 * 50 * 10 ** (level_dbm / 10) / 1000) / 2


def cubic_output(level_dbm, gain, intercept_dbm, drift=0.0):
    """Output of gain * (x - x^3 / (3/4 A_ip3^2)) for two tones, with the intercept at intercept_dbm."""
    a = pad_amplitude(level_dbm)
    x = a * (np.sin(2 * np.pi * 1e9 * TIME) + np.sin(2 * np.pi * 1.1e9 * TIME))
    cubic = 4 / (3 * pad_amplitude(intercept_dbm) ** 2)
    return gain * (x - cubic * x**3) + 0.7 + drift * TIME / 25e-9


def test_amplitudes_of_known_tones():
    signal = 0.3 * np.cos(2 * np.pi * 1e9 * TIME) + 0.01 * np.sin(2 * np.pi * 0.9e9 * TIME + 1)
    found = tone_amplitudes(TIME, signal, [1e9, 0.9e9, 1.2e9], (5e-9, 25e-9))
    assert found == pytest.approx([0.3, 0.01, 0.0], abs=1e-9)


def test_refuses_incoherent_tone():
    with pytest.raises(MeasurementError, match="coherent"):
        tone_amplitudes(TIME, np.sin(TIME), [1.03e9], (5e-9, 25e-9))


def test_refuses_uneven_sampling():
    time = np.sort(np.concatenate([TIME, [10.0001e-9]]))
    with pytest.raises(MeasurementError, match="uniformly"):
        tone_amplitudes(time, np.sin(time), [1e9], (5e-9, 25e-9))


def test_refuses_short_record():
    with pytest.raises(MeasurementError, match="fill"):
        tone_amplitudes(TIME[TIME < 20e-9], np.sin(TIME[TIME < 20e-9]), [1e9], (5e-9, 25e-9))


@pytest.mark.parametrize("intercept", [-12.0, 0.0])
def test_intercept_of_a_cubic(intercept):
    found, _ = twotone.analyse(TIME, cubic_output(-45, 5.0, intercept, drift=1e-3), -45)
    assert found == pytest.approx(intercept, abs=0.05)


def test_worst_sideband_in_both_orders():
    a = pad_amplitude(-45)
    base = a * (np.sin(2 * np.pi * 1e9 * TIME) + np.sin(2 * np.pi * 1.1e9 * TIME))
    low = 1e-4 * a * np.sin(2 * np.pi * 0.9e9 * TIME)
    high = 1e-4 * a * np.sin(2 * np.pi * 1.2e9 * TIME)
    strong_low, _ = twotone.analyse(TIME, base + 10 * low + high, -45)
    strong_high, _ = twotone.analyse(TIME, base + low + 10 * high, -45)
    assert strong_low == pytest.approx(strong_high, abs=1e-6)
    assert strong_low == pytest.approx(-45 + 30, abs=1e-3)


def test_main_prints_intercept_and_slope(tmp_path, monkeypatch, capsys):
    for level in twotone.LEVELS_DBM:
        np.savetxt(tmp_path / f"twotone_{int(-level)}.dat", np.column_stack([TIME, cubic_output(level, 5.0, -10.0)]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    twotone.main()
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["iip3_dbm"]) == pytest.approx(-10.0, abs=0.05)
    assert float(lines["im3_slope_min"]) == pytest.approx(3.0, abs=0.02)
    assert float(lines["im3_floor_margin_db"]) > 60


def test_main_fails_without_second_level(tmp_path, monkeypatch):
    np.savetxt(tmp_path / "twotone_45.dat", np.column_stack([TIME, cubic_output(-45, 5.0, -10.0)]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError, match="no such file"):
        twotone.main()
