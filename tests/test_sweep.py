import numpy as np
import pytest

from krenca import sweep
from krenca.data import MeasurementError

STEP = 2.5e-12
TIME = np.arange(0, 25e-9, STEP)
GAIN = 5.0


def pad_amplitude(level_dbm):
    """Pad amplitude of one tone of available power level_dbm into a matched 50 ohm pad."""
    return np.sqrt(8 * 50 * 10 ** (level_dbm / 10) / 1000) / 2


def cubic_output(level_dbm, intercept_dbm, sign=-1):
    """gain * (x + sign * x^3 / (3/4 A_ip3^2)) for two tones, on a drifting dc level."""
    a = pad_amplitude(level_dbm)
    x = a * (np.sin(2 * np.pi * 1e9 * TIME) + np.sin(2 * np.pi * 1.1e9 * TIME))
    cubic = 4 / (3 * pad_amplitude(intercept_dbm) ** 2)
    return GAIN * (x + sign * cubic * x**3) + 0.7 + 1e-3 * TIME / 25e-9


def squeeze(level_dbm, intercept_dbm):
    """Fundamental's fall for two equal tones through the compressive cubic: 1 - 9/4 c a^2 = 1 - 3 a^2 / A_ip3^2."""
    return 1 - 3 * 10 ** ((level_dbm - intercept_dbm) / 10)


def expected_fundamental_dbm(level_dbm, intercept_dbm):
    amplitude = GAIN * pad_amplitude(level_dbm) * squeeze(level_dbm, intercept_dbm)
    return 10 * np.log10(amplitude**2 / 4000 / 1e-3)


def expected_im3_dbm(level_dbm, intercept_dbm):
    a = pad_amplitude(level_dbm)
    amplitude = GAIN * 0.75 * 4 / (3 * pad_amplitude(intercept_dbm) ** 2) * a**3
    return 10 * np.log10(amplitude**2 / 4000 / 1e-3)


def expected_fall_db(level_dbm, intercept_dbm):
    first = sweep.LEVELS_DBM[0]
    return -20 * np.log10(squeeze(level_dbm, intercept_dbm) / squeeze(first, intercept_dbm))


def write_sweep(folder, intercept_dbm, sign=-1):
    for level in sweep.LEVELS_DBM:
        np.savetxt(folder / sweep.file_name(level), np.column_stack([TIME, cubic_output(level, intercept_dbm, sign)]))


def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    sweep.main()
    output = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in output if " = " in line)
    return {name: float(value) for name, value in figures.items()}, [line for line in output if " = " not in line]


def test_load_power_of_a_sine():
    assert sweep.load_dbm(1.0) == pytest.approx(10 * np.log10(0.25), abs=1e-9)
    assert sweep.load_dbm(0.1) == pytest.approx(-26.0206, abs=1e-4)


def test_compression_point_between_levels():
    assert sweep.compression_point([0, 5, 10], [0, 0.5, 1.5]) == pytest.approx(7.5)
    assert sweep.compression_point([0, 5, 10], [0, 1.0, 3.0]) == pytest.approx(5.0)
    assert sweep.compression_point([0, 5, 10], [0, -0.5, 0.9]) is None


def test_lines_iip3_and_slopes_of_a_cubic(tmp_path, monkeypatch, capsys):
    intercept = -8.0
    write_sweep(tmp_path, intercept)
    figures, _ = run_main(tmp_path, monkeypatch, capsys)

    for level in sweep.LEVELS_DBM:
        tag = sweep.level_tag(level)
        for name in ("1000m", "1100m"):
            assert figures[f"tone_{name}_at_{tag}_dbm"] == pytest.approx(expected_fundamental_dbm(level, intercept), abs=0.01)
        for name in ("900m", "1200m"):
            assert figures[f"im3_{name}_at_{tag}_dbm"] == pytest.approx(expected_im3_dbm(level, intercept), abs=0.01)
        measured_intercept = intercept + 10 * np.log10(squeeze(level, intercept))
        assert figures[f"iip3_at_{tag}_dbm"] == pytest.approx(measured_intercept, abs=0.01)
        assert figures[f"gain_fall_at_{tag}_db"] == pytest.approx(expected_fall_db(level, intercept), abs=0.01)

    assert figures["iip3_at_45_dbm"] == pytest.approx(intercept, abs=0.01)
    for span in ("45_to_40", "40_to_35", "35_to_30", "30_to_25", "25_to_20"):
        assert figures[f"im3_slope_900m_{span}"] == pytest.approx(3.0, abs=0.005)
        assert figures[f"im3_slope_1200m_{span}"] == pytest.approx(3.0, abs=0.005)
    assert figures["im3_floor_margin_db"] > 60


def test_unequal_lines_keep_their_names(tmp_path, monkeypatch, capsys):
    lines = {1.0e9: 0.2, 1.1e9: 0.1, 0.9e9: 2e-5, 1.2e9: 8e-5}
    upper_fall = {-25.0: 0.5, -20.0: 2.0}
    for level in sweep.LEVELS_DBM:
        scale = 10 ** ((level + 45) / 20)
        gains = {1.0e9: scale, 1.1e9: scale * 10 ** (-upper_fall.get(level, 0.0) / 20), 0.9e9: scale**3, 1.2e9: scale**3}
        output = 0.7 + sum(amplitude * gains[frequency] * np.cos(2 * np.pi * frequency * TIME + 0.3) for frequency, amplitude in lines.items())
        np.savetxt(tmp_path / sweep.file_name(level), np.column_stack([TIME, output]))
    figures, _ = run_main(tmp_path, monkeypatch, capsys)

    assert figures["tone_1000m_at_45_dbm"] == pytest.approx(sweep.load_dbm(0.2), abs=1e-4)
    assert figures["tone_1100m_at_45_dbm"] == pytest.approx(sweep.load_dbm(0.1), abs=1e-4)
    assert figures["im3_900m_at_45_dbm"] == pytest.approx(sweep.load_dbm(2e-5), abs=1e-4)
    assert figures["im3_1200m_at_45_dbm"] == pytest.approx(sweep.load_dbm(8e-5), abs=1e-4)
    assert figures["iip3_at_45_dbm"] == pytest.approx(-45 + 10 * np.log10(0.1 / 8e-5), abs=1e-4)
    assert figures["iip3_at_30_dbm"] == pytest.approx(figures["iip3_at_45_dbm"], abs=1e-4)
    assert figures["iip3_at_20_dbm"] == pytest.approx(figures["iip3_at_45_dbm"] - 1.0, abs=1e-4)
    assert figures["gain_fall_at_25_db"] == pytest.approx(0.5, abs=1e-4)
    assert figures["gain_fall_at_20_db"] == pytest.approx(2.0, abs=1e-4)
    assert figures["p1db_input_dbm"] == pytest.approx(-25 + 5 * 0.5 / 1.5, abs=1e-4)


def test_known_compression_point(tmp_path, monkeypatch, capsys):
    intercept = -8.0
    write_sweep(tmp_path, intercept)
    figures, _ = run_main(tmp_path, monkeypatch, capsys)

    before, after = expected_fall_db(-25, intercept), expected_fall_db(-20, intercept)
    assert before < 1 < after
    expected = -25 + (1 - before) / (after - before) * 5
    assert figures["p1db_input_dbm"] == pytest.approx(expected, abs=0.02)

    # the cubic's own point, 10 log10((1 - 10^(-1/20)) / 3) below the intercept, lies within the chord's error
    exact = intercept + 10 * np.log10((1 - 10 ** (-1 / 20)) / 3)
    assert figures["p1db_input_dbm"] == pytest.approx(exact, abs=1.0)


def test_compression_not_reached(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path, 5.0)
    figures, lines = run_main(tmp_path, monkeypatch, capsys)
    assert "p1db_input_dbm" not in figures
    assert lines == ["no 1 dB compression point up to -20 dBm per tone"]
    assert 0 < figures["gain_fall_at_20_db"] < 0.2


def test_expansion_is_not_compression(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path, -8.0, sign=1)
    figures, lines = run_main(tmp_path, monkeypatch, capsys)
    assert "p1db_input_dbm" not in figures
    assert figures["gain_fall_at_20_db"] < -1
    assert figures["iip3_at_45_dbm"] == pytest.approx(-8.0, abs=0.01)


def test_missing_level_fails(tmp_path, monkeypatch):
    write_sweep(tmp_path, -8.0)
    (tmp_path / "twotone_25.dat").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError, match="twotone_25.dat: no such file"):
        sweep.main()


def test_garbled_level_fails(tmp_path, monkeypatch):
    write_sweep(tmp_path, -8.0)
    with open(tmp_path / "twotone_30.dat", "a") as handle:
        handle.write(" 2.5e-08 nan(ind)\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError, match="twotone_30.dat:.*not a number"):
        sweep.main()


def test_truncated_level_fails(tmp_path, monkeypatch):
    write_sweep(tmp_path, -8.0)
    inside = TIME < 20e-9
    np.savetxt(tmp_path / "twotone_40.dat", np.column_stack([TIME[inside], cubic_output(-40, -8.0)[inside]]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError, match="fill"):
        sweep.main()


def test_page_of_a_run(tmp_path):
    write_sweep(tmp_path, -8.0)
    (tmp_path / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n")
    page = tmp_path / "page.rst"
    sweep.page(page, str(tmp_path))
    text = page.read_text()
    assert text.startswith(f".. made by make twotone-extracted (python3 -m krenca.sweep page) from {tmp_path}\n")
    prose = " ".join(text.split())
    assert "at tt, 1.8 V, 27 C." in prose
    assert f"   * - -45\n     - {expected_fundamental_dbm(-45, -8.0):.2f}\n" in text
    assert f"     - {-8.0 + 10 * np.log10(squeeze(-45, -8.0)):.2f}\n" in text
    assert "The 1 dB compression point is -23.2 dBm per tone." in prose
    assert "failed" not in text


def test_page_of_a_failed_run(tmp_path):
    log = tmp_path / "sim.log"
    log.write_text("".join(f"line {number}\n" for number in range(40)) + "ngspice failed at tt: Timestep too small\n")
    page = tmp_path / "page.rst"
    sweep.page(page, str(tmp_path), "signoff sim exited with status 1", str(log))
    text = page.read_text()
    assert text.startswith(".. made by make twotone-extracted")
    assert "The run failed: signoff sim exited with status 1. No figures are given." in " ".join(text.split())
    assert "   ngspice failed at tt: Timestep too small\n" in text
    assert "line 20\n" not in text
    assert "list-table" not in text


def test_page_of_a_run_without_records(tmp_path):
    page = tmp_path / "page.rst"
    sweep.page(page, str(tmp_path))
    text = page.read_text()
    prose = " ".join(text.split())
    assert "The run failed: the measurement failed" in prose
    assert "twotone_45.dat: no such file" in prose


def test_page_command_of_a_run(tmp_path):
    write_sweep(tmp_path, 5.0)
    page = tmp_path / "page.rst"
    sweep.page_command([str(page), str(tmp_path), "--failure", ""])
    prose = " ".join(page.read_text().split())
    assert "does not fall by 1 dB up to -20 dBm per tone, the highest level of this record" in prose
    assert 'The record "Compression of the extracted core" (make compression-extracted)' in prose
    assert "no 1 dB compression point" not in prose
    assert "failed" not in prose
