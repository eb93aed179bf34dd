import numpy as np
import pytest

from krenca import compression
from krenca.data import MeasurementError

STEP = 50e-12
ENDS = np.cumsum(compression.DWELLS)
TIME = np.arange(0, ENDS[-1] + STEP / 2, STEP)
SMALL_GAIN_DB = -1.2
PAD_RATIO = 0.45

# gain change from -30 dBm at each level: expansion to +0.9 dB at -10 dBm, then compression
EXPANDING = (0, 0, 0, 0.02, 0.04, 0.07, 0.12, 0.2, 0.32, 0.43, 0.9, 0.3, -0.6, -1.6, -3.2, -5.0)


def source_amplitude(level_dbm):
    return np.sqrt(8 * 50 * 10 ** (level_dbm / 10) / 1000)


def output_amplitude(level_dbm, change_db):
    """Peak amplitude whose power into 2 kohm is the level plus the gain."""
    return np.sqrt(2 * 2000 * 1e-3 * 10 ** ((level_dbm + SMALL_GAIN_DB + change_db) / 10))


def record(changes_db, creep_db=None, source_error_db=None):
    """A stepped record with the given gain change at each level, and a gain creep in dB per 100 ns."""
    creep_db = creep_db or {}
    source_error_db = source_error_db or {}
    starts = np.concatenate([[0.0], ENDS[:-1]])
    envelope, amplitude = np.zeros_like(TIME), np.zeros_like(TIME)
    for level, change, start, end in zip(compression.LEVELS_DBM, changes_db, starts, ENDS):
        inside = (TIME >= start - 1e-15) & (TIME < end - 1e-15)
        if level == compression.LEVELS_DBM[-1]:
            inside |= TIME >= end - 1e-15
        drift = creep_db.get(level, 0.0) * (TIME[inside] - end) / 100e-9
        envelope[inside] = source_amplitude(level + source_error_db.get(level, 0.0))
        amplitude[inside] = output_amplitude(level, change + drift)
    phase = 2 * np.pi * 1e9 * TIME
    source = envelope * np.sin(phase)
    pad = 0.74 + PAD_RATIO * source
    output = 0.75 + 0.05 * TIME / TIME[-1] + amplitude * (np.cos(phase + 0.3) + 0.1 * np.cos(2 * phase))
    return np.column_stack([TIME, source, pad, output])


def write_record(folder, *arguments, **options):
    np.savetxt(folder / compression.RECORD, record(*arguments, **options))


def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    compression.main()
    output = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in output if " = " in line)
    return {name: float(value) for name, value in figures.items()}, [line for line in output if " = " not in line]


def test_available_power_of_a_source():
    assert compression.available_dbm(0.02) == pytest.approx(-30.0, abs=1e-9)
    assert compression.available_dbm(source_amplitude(-4.0)) == pytest.approx(-4.0, abs=1e-9)


def test_known_expansion_and_compression_point(tmp_path, monkeypatch, capsys):
    write_record(tmp_path, EXPANDING)
    figures, lines = run_main(tmp_path, monkeypatch, capsys)

    assert figures["gain_at_30_db"] == pytest.approx(SMALL_GAIN_DB, abs=1e-3)
    assert figures["output_at_0_dbm"] == pytest.approx(0 + SMALL_GAIN_DB - 5.0, abs=1e-3)
    for level, change in zip(compression.LEVELS_DBM, EXPANDING):
        assert figures[f"gain_change_at_{compression.level_tag(level)}_db"] == pytest.approx(change, abs=1e-3)
    assert figures["pad_gain_at_30_db"] == pytest.approx(20 * np.log10(output_amplitude(-30, 0) / (PAD_RATIO * 0.02)),
                                                         abs=1e-3)
    assert figures["settling_at_0_db"] == pytest.approx(0, abs=1e-3)
    assert figures["expansion_max_db"] == pytest.approx(0.9, abs=1e-3)
    assert figures["expansion_at_dbm"] == -10
    assert figures["p1db_input_dbm"] == pytest.approx(-6 + 0.4 / 1.0 * 2, abs=1e-3)
    assert lines == []


def test_largest_expansion_in_either_order(tmp_path, monkeypatch, capsys):
    early = list(EXPANDING)
    early[4], early[10] = 0.9, 0.5
    write_record(tmp_path, early)
    figures, _ = run_main(tmp_path, monkeypatch, capsys)
    assert figures["expansion_max_db"] == pytest.approx(0.9, abs=1e-3)
    assert figures["expansion_at_dbm"] == -22

    late = list(EXPANDING)
    late[4], late[10] = 0.5, 0.9
    write_record(tmp_path, late)
    figures, _ = run_main(tmp_path, monkeypatch, capsys)
    assert figures["expansion_max_db"] == pytest.approx(0.9, abs=1e-3)
    assert figures["expansion_at_dbm"] == -10


def test_first_crossing_is_the_compression_point(tmp_path, monkeypatch, capsys):
    changes = [0] * 8 + [-0.5, -1.5, -0.8, -2, -3, -4, -5, -6]
    write_record(tmp_path, changes)
    figures, lines = run_main(tmp_path, monkeypatch, capsys)
    assert figures["p1db_input_dbm"] == pytest.approx(-14 + 0.5 / 1.0 * 2, abs=1e-3)
    assert lines == ["no gain expansion above -30 dBm"]


def test_compression_not_reached(tmp_path, monkeypatch, capsys):
    changes = np.linspace(0, -0.9, len(compression.LEVELS_DBM))
    write_record(tmp_path, changes)
    figures, lines = run_main(tmp_path, monkeypatch, capsys)
    assert "p1db_input_dbm" not in figures
    assert "expansion_max_db" not in figures
    assert lines == ["no gain expansion above -30 dBm", "no 1 dB compression point up to 0 dBm"]


def test_small_creep_is_settled(tmp_path, monkeypatch, capsys):
    write_record(tmp_path, EXPANDING, creep_db={-2.0: -0.015, -12.0: 0.01})
    figures, _ = run_main(tmp_path, monkeypatch, capsys)
    assert figures["settling_at_2_db"] == pytest.approx(-0.015, abs=1e-3)
    assert figures["settling_at_12_db"] == pytest.approx(0.01, abs=1e-3)
    # the late window's middle lies 10 ns before the step ends
    assert figures["gain_change_at_2_db"] == pytest.approx(-3.2 + 0.0015, abs=2e-4)


def test_unsettled_level_fails(tmp_path, monkeypatch, capsys):
    write_record(tmp_path, EXPANDING, creep_db={0.0: -0.05, -20.0: 0.03})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError, match=r"unsettled: .*\+0\.030 dB at -20 dBm, -0\.050 dB at 0 dBm"):
        compression.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["settling_at_0_db"]) == pytest.approx(-0.05, abs=1e-3)


def test_source_off_its_schedule_fails(tmp_path, monkeypatch):
    write_record(tmp_path, EXPANDING, source_error_db={-8.0: 0.05})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError, match="source reads -7.950 dBm in the step of -8 dBm"):
        compression.main()


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError, match="compression.dat: no such file"):
        compression.main()


def test_garbled_record_fails(tmp_path, monkeypatch):
    write_record(tmp_path, EXPANDING)
    with open(tmp_path / compression.RECORD, "a") as handle:
        handle.write("3.3e-06 0.1 nan(ind) 0.7\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError, match="not a number"):
        compression.main()


def test_truncated_record_fails(tmp_path, monkeypatch):
    table = record(EXPANDING)
    np.savetxt(tmp_path / compression.RECORD, table[table[:, 0] < ENDS[-1] - 200e-9])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError, match="before the 0 dBm step does"):
        compression.main()


def run_folder(tmp_path, corner, changes_db=EXPANDING, **options):
    folder = tmp_path / corner
    folder.mkdir()
    write_record(folder, changes_db, **options)
    (folder / "run.sp").write_text(f"* run at {corner}, 1.8 V, 27 C\n")
    return compression.Run(corner, str(folder), str(tmp_path / f"{corner}.log"), "0")


def test_page_of_two_runs(tmp_path):
    typical = run_folder(tmp_path, "tt")
    cold = run_folder(tmp_path, "ff_cold", [0] * 16)
    page = tmp_path / "page.rst"
    assert compression.page(page, [typical, cold])
    text = page.read_text()
    prose = " ".join(text.split())
    assert text.startswith(f".. made by make compression-extracted (python3 -m krenca.compression page) from {typical.folder}")
    assert text.splitlines()[2] == "Compression of the extracted core"
    assert "   * - tt\n     - -1.20\n     - +0.90 dB at -10 dBm\n     - -5.2\n" in text
    assert "   * - ff_cold\n     - -1.20\n     - none\n     - none up to 0 dBm\n" in text
    assert f"Run at tt, 1.8 V, 27 C, in {typical.folder}" in prose
    assert "The gain expands by up to 0.90 dB, at -10 dBm. The input 1 dB compression point is -5.2 dBm." in prose
    assert "so this record has no input 1 dB compression point" in prose
    assert "   * - -4\n     - -6.80\n     - -2.80\n     - -1.60\n" in text
    assert "-0.00\n" not in text
    assert "failed" not in text


def test_page_of_a_failed_and_an_unsettled_run(tmp_path):
    log = tmp_path / "ss_hot.log"
    log.write_text("".join(f"line {number}\n" for number in range(30)) + "ngspice failed at ss_hot: Timestep too small\n")
    failed = compression.Run("ss_hot", str(tmp_path / "absent"), str(log), "1")
    unsettled = run_folder(tmp_path, "tt", creep_db={0.0: -0.05})
    page = tmp_path / "page.rst"
    assert not compression.page(page, [unsettled, failed])
    text = page.read_text()
    prose = " ".join(text.split())
    assert "   * - ss_hot\n     - failed\n" in text
    assert "   * - tt\n     - failed\n" in text
    assert "Run at ss_hot, in" in prose
    assert "The run failed: signoff sim exited with status 1. No figures are given." in prose
    assert "   ngspice failed at ss_hot: Timestep too small\n" in text
    assert "unsettled: the gain moved -0.050 dB at 0 dBm" in prose
    assert "Settling (dB)" not in text


def test_page_command_after_a_failed_extraction(tmp_path):
    page = tmp_path / "page.rst"
    status = compression.page_command([str(page), "--failure", "make extract exited with status 2",
                                       "--run", "tt", str(tmp_path / "tt"), str(tmp_path / "tt.log"), "",
                                       "--run", "ff_cold", str(tmp_path / "ff_cold"), str(tmp_path / "ff.log"), ""])
    assert status == 1
    prose = " ".join(page.read_text().split())
    assert prose.count("The run failed: make extract exited with status 2. No figures are given.") == 2
    assert "Run at ff_cold, in" in prose
