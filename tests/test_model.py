import math
import os

import numpy as np
import pytest

from conftest import CASES
from krenca import model, spectrum
from krenca.data import MeasurementError, read_table
from krenca.noise import BOLTZMANN, REFERENCE_KELVIN

STEP = 2.5e-12
TIME = np.arange(0, 25e-9 + STEP / 2, STEP)
TONES = (1.0e9, 1.1e9, 0.9e9, 1.2e9)


def sweep(gain_db, pole_hz, highpass_hz=0.0, points_per_decade=250):
    frequency = 10 ** np.arange(7, np.log10(30e9) + 1e-9, 1 / points_per_decade)
    s = 1j * frequency
    response = -(10 ** (gain_db / 20)) / (1 + s / pole_hz)
    if highpass_hz:
        response *= s / (s + highpass_hz)
    return frequency, response


# small-signal sweep

@pytest.mark.parametrize("gain_db, pole_hz", [(15.9, 4.4e9), (14.5, 5.7e9), (17.0, 2.0e9)])
def test_plateau_and_pole_of_a_single_pole(gain_db, pole_hz):
    found_gain, found_pole = model.plateau_and_pole(*sweep(gain_db, pole_hz))
    assert found_gain == pytest.approx(gain_db, abs=1e-3)
    assert found_pole == pytest.approx(pole_hz, rel=1e-3)


def test_plateau_lies_between_the_highpass_and_the_pole():
    found_gain, found_pole = model.plateau_and_pole(*sweep(15.9, 4.4e9, highpass_hz=3e6))
    assert found_gain == pytest.approx(15.9, abs=0.01)
    assert found_pole == pytest.approx(4.4e9, rel=0.005)


def test_sweep_that_ends_above_the_pole_is_refused():
    frequency, response = sweep(15.9, 40e9)
    with pytest.raises(MeasurementError, match="3.01 dB"):
        model.plateau_and_pole(frequency, response)


def test_single_pole_gain_at_the_pole():
    assert model.pole_gain_db(15.0, 1e9, 1e9) == pytest.approx(15.0 - 10 * math.log10(2))


# noise

def test_noise_referred_to_the_pad():
    gain = 6.0 * np.exp(1j * 2.5)
    pad = np.array([0.45 + 0.1j])
    found = model.pad_noise_nv(np.array([2.4e-9]), gain * pad, pad)
    assert found == pytest.approx([0.4])


def test_noise_figure_of_the_source_noise_itself():
    ratio = 0.45
    source_density = math.sqrt(4 * BOLTZMANN * REFERENCE_KELVIN * 50)
    pad_nv = 1e9 * source_density * ratio
    assert model.noise_figure_from_pad_db(pad_nv, ratio) == pytest.approx(10 * math.log10(2))


# third-order term

def cubic_record(a1, a3, amplitude=5e-3, delay=30e-12, drift=1e-3):
    phases = (0.3, 1.9)
    pad = sum(amplitude * np.cos(2 * np.pi * f * TIME + phase) for f, phase in zip(TONES[:2], phases))
    x = sum(amplitude * np.cos(2 * np.pi * f * (TIME - delay) + phase) for f, phase in zip(TONES[:2], phases))
    output = a1 * x + a3 * x**3 + 0.75 + drift * TIME / 25e-9
    return pad + 0.7, output


def test_phasors_of_known_tones():
    signal = 0.3 * np.cos(2 * np.pi * 1e9 * TIME + 0.4) + 0.01 * np.cos(2 * np.pi * 0.9e9 * TIME - 2.0) + 0.5
    found = spectrum.tone_phasors(TIME, signal, [1e9, 0.9e9, 1.2e9], (5e-9, 25e-9))
    assert found == pytest.approx([0.3 * np.exp(0.4j), 0.01 * np.exp(-2.0j), 0.0], abs=1e-9)


def test_phasors_refuse_an_incoherent_tone():
    with pytest.raises(MeasurementError, match="coherent"):
        spectrum.tone_phasors(TIME, np.sin(TIME), [1.03e9], (5e-9, 25e-9))


@pytest.mark.parametrize("a1", [-6.0, 6.0])
@pytest.mark.parametrize("cubic", [15.0, -15.0])
def test_cubic_term_and_its_sign(a1, cubic):
    pad, output = cubic_record(a1, a1 * cubic)
    pad_tones = spectrum.tone_phasors(TIME, pad, TONES[:2], (5e-9, 25e-9))
    output_tones = spectrum.tone_phasors(TIME, output, TONES, (5e-9, 25e-9))
    found, cosines = model.cubic_term(pad_tones, output_tones)
    assert found == pytest.approx(cubic, rel=0.01)
    assert cosines == pytest.approx([math.copysign(1, cubic)] * 2, abs=1e-6)


def test_intercept_of_a_cubic():
    ratio, cubic = 0.45, -15.0
    pad = math.sqrt(4 / (3 * abs(cubic)))
    expected = 10 * math.log10((pad / ratio) ** 2 / (8 * 50) / 1e-3)
    assert model.intercept_dbm(cubic, ratio) == pytest.approx(expected)
    assert model.source_amplitude(-35) == pytest.approx(11.247e-3, rel=1e-4)


# files

def test_parameter_file_format(tmp_path):
    path = tmp_path / "krenca.params"
    values = {"gain_db": 15.93, "pole_hz": 4.44e9, "noise_nv": 0.405, "cubic_per_v2": -15.2}
    model.write_parameters(path, values, ["written by python3 -m krenca.model at corner tt (1.8 V, 27 C)", "units"])
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# written by python3 -m krenca.model at corner tt")
    rows = [line.split() for line in lines if not line.startswith("#")]
    assert [row[0] for row in rows] == list(model.PARAMETERS)
    assert all(len(row) == 2 for row in rows)
    assert model.read_parameters(path) == pytest.approx(values)


@pytest.mark.parametrize("line", ["gain_db\n", "gain_db fifteen\n", "gain_db 15 16\n"])
def test_garbled_parameter_line_fails(tmp_path, line):
    path = tmp_path / "krenca.params"
    path.write_text("# written by hand\n" + line)
    with pytest.raises(MeasurementError, match=":2:"):
        model.read_parameters(path)


def test_deck_carries_includes_and_bias():
    text = model.deck("core_ac.sp", ["/h.spice", "/c.spice"], {"vbp_op": 0.58043378457, "vbsf_op": 1.477})
    lines = text.splitlines()
    assert lines[0].startswith("krenca model core_ac")
    assert lines[1:3] == [".include /h.spice", ".include /c.spice"]
    assert lines[3] == ".param vbp_op=0.58043378457 vbsf_op=1.477"
    assert lines[-1] == ".end"


# failures

def test_values_of_a_clean_log():
    log = os.path.join(CASES, "model_bench_whole.log")
    model.check_log(log)
    values = model.log_values(log, ("vbp_v", "vbsf_v", "gain_1g_db"))
    assert values == pytest.approx({"vbp_v": 0.58043378457, "vbsf_v": 1.477001251, "gain_1g_db": 15.62488})


@pytest.mark.parametrize("case, message", [
    ("model_bench_failed_meas.log", "Error: measure"),
    ("model_bench_missing_vector.log", "not available"),
])
def test_log_with_an_error_is_refused(case, message):
    with pytest.raises(MeasurementError, match=message):
        model.check_log(os.path.join(CASES, case))


def test_missing_value_is_refused():
    with pytest.raises(MeasurementError, match="no value of core_rfout_v"):
        model.log_values(os.path.join(CASES, "model_bench_whole.log"), ["core_rfout_v"])


def test_missing_data_file_is_refused(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_table(str(tmp_path / "core_ac.dat"), 5)


def test_failing_simulator_is_refused(tmp_path):
    with pytest.raises(MeasurementError, match="status 3"):
        model.run_tool(["sh", "-c", "exit 3"], str(tmp_path / "tool.log"))


# model in icarus

def test_model_commands(tmp_path):
    parameters = tmp_path / "krenca.params"
    compile_command, run_command = model.model_commands("krenca_tone", "/run/tone.vvp", model.MODEL_SOURCES,
                                                        PARAMS=str(parameters))
    assert compile_command == ["iverilog", "-g2012", "-I", os.path.join(model.ROOT, "model"), "-o", "/run/tone.vvp",
                               f'-Pkrenca_tone.PARAMS="{parameters}"', "model/krenca.sv", "model/krenca_tone.sv"]
    assert run_command == ["vvp", "-n", "/run/tone.vvp"]


def test_model_gain_is_picked_by_name():
    output = "read gain_db 15.9\nmodel_gain_db = 15.9\nmodel_gain_1g_db = 15.72\nmodel/krenca_tone.sv:38: $finish called at 0\n"
    assert model.printed_value(output, "model_gain_1g_db") == pytest.approx(15.72)
    with pytest.raises(MeasurementError, match="no line"):
        model.printed_value("model_gain_db = 15.9\n", "model_gain_1g_db")
    with pytest.raises(MeasurementError, match="not finite"):
        model.printed_value("model_gain_1g_db = nan\n", "model_gain_1g_db")
