import numpy as np
import pytest

from krenca import transient
from krenca.data import MeasurementError

TIME = np.arange(0, 3e-6 + 0.5e-9, 1e-9)
AFTER = np.clip(TIME - transient.RELEASE, 0, None)


def trace(final, tau):
    return np.where(TIME < transient.RELEASE, 0.0, final * (1 - np.exp(-AFTER / tau)))


def test_current_settling_time():
    settle = transient.settle_time(TIME, trace(10e-3, 100e-9), np.full(TIME.size, 0.7))
    assert settle == pytest.approx(100e-9 * np.log(50), abs=2e-9)


@pytest.mark.parametrize("slower", ["current", "level"])
def test_slower_of_the_two_in_both_orders(slower):
    fast, slow = trace(10e-3, 50e-9), trace(10e-3, 200e-9)
    level_fast, level_slow = trace(0.7, 50e-9), trace(0.7, 200e-9)
    current, level = (slow, level_fast) if slower == "current" else (fast, level_slow)
    expected = 200e-9 * np.log(50) if slower == "current" else 200e-9 * np.log(70)
    assert transient.settle_time(TIME, current, level) == pytest.approx(expected, abs=2e-9)


def test_power_down_that_does_nothing_fails():
    with pytest.raises(MeasurementError, match="power-down did not act"):
        transient.settle_time(TIME, np.full(TIME.size, 10e-3), np.full(TIME.size, 0.7))


def test_unsettled_record_fails():
    with pytest.raises(MeasurementError, match="not settled"):
        transient.settle_time(TIME, np.where(TIME < transient.RELEASE, 0.0, 4e3 * AFTER), np.full(TIME.size, 0.7))


def test_startup_main(tmp_path, monkeypatch, capsys):
    current = trace(10e-3, 100e-9) + 1e-6
    np.savetxt(tmp_path / "startup.dat", np.column_stack([TIME, trace(0.7, 50e-9), current]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    transient.startup()
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["idd_pd_ua"]) == pytest.approx(1.0)
    assert float(lines["rfout_peak_v"]) == pytest.approx(0.7, abs=1e-3)
    assert float(lines["settle_ns"]) == pytest.approx(100 * np.log(50), abs=2)


def test_startup_peak_is_taken_after_release(tmp_path, monkeypatch, capsys):
    current = trace(10e-3, 100e-9) + 1e-6
    bump = 0.9 * np.exp(-(((TIME - transient.RELEASE - 300e-9) / 100e-9) ** 2))
    output = np.where(TIME < transient.RELEASE, 1.2, trace(0.7, 50e-9) + bump)
    np.savetxt(tmp_path / "startup.dat", np.column_stack([TIME, output, current]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    transient.startup()
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["rfout_peak_v"]) == pytest.approx(1.6, abs=0.01)


def test_startup_without_power_down_gives_current_only(tmp_path, monkeypatch, capsys):
    current = np.full(TIME.size, 13e-3)
    np.savetxt(tmp_path / "startup.dat", np.column_stack([TIME, np.full(TIME.size, 0.75), current]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    transient.startup()
    captured = capsys.readouterr()
    lines = dict(line.split(" = ") for line in captured.out.splitlines())
    assert float(lines["idd_pd_ua"]) == pytest.approx(13e3)
    assert "settle_ns" not in lines
    assert "power-down did not act" in captured.err


def test_tran_main(tmp_path, monkeypatch, capsys):
    time = np.arange(1.58e-6, 1.63e-6, 5e-12)
    tone = np.where(time >= 1.6e-6, np.sin(2 * np.pi * 1e9 * time), 0.0)
    pad = 0.7 + 3e-3 * tone
    output = 0.74 - 15e-3 * tone
    current = np.where(time < 1.6e-6, 10e-3, 11e-3)
    np.savetxt(tmp_path / "tran.dat", np.column_stack([time, pad, output, current]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    transient.tran()
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["gain_1g_db"]) == pytest.approx(20 * np.log10(5), abs=1e-3)
    assert float(lines["idd_ma"]) == pytest.approx(10.0)
    assert float(lines["rfout_v"]) == pytest.approx(0.74, abs=1e-4)


def test_tran_fails_without_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError, match="no such file"):
        transient.tran()
