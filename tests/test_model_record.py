import os

import numpy as np
import pytest

from conftest import CASES
from krenca import model_record
from krenca.data import MeasurementError
from krenca.sweep import Level as RecordLevel


def bench_output(amplitudes, gain=6.0, cubic=15.0):
    lines = []
    for amplitude in amplitudes:
        im3 = 0.75 * gain * cubic * amplitude**3
        lines.append(f"level {amplitude:.6g} fundamental {gain * amplitude:.9g} im3 {im3:.9g}")
        lines.append(f"single {amplitude:.6g} fundamental {gain * amplitude * 1.01:.9g}")
    return "\n".join(lines) + "\n"


def test_levels_read_in_order():
    amplitudes = [1e-3, 2e-3]
    pairs = model_record.parse_levels(bench_output(amplitudes), amplitudes)
    assert pairs[1][0] == pytest.approx(12e-3)
    assert pairs[1][1] == pytest.approx(0.75 * 6 * 15 * 8e-9)
    assert pairs[0][2] == pytest.approx(6.06e-3)


@pytest.mark.parametrize("damage", ["drop_last", "garble", "swap", "zero"])
def test_damaged_level_output_fails(damage):
    amplitudes = [1e-3, 2e-3]
    lines = bench_output(amplitudes).splitlines()
    if damage == "drop_last":
        lines = lines[:-1]
    elif damage == "garble":
        lines[1] = "single 0.001 fundamental"
    elif damage == "swap":
        lines[0], lines[1] = lines[1], lines[0]
    else:
        lines[0] = "level 0.001 fundamental 0 im3 1e-9"
    with pytest.raises(MeasurementError):
        model_record.parse_levels("\n".join(lines), amplitudes)


def test_level_bench_answering_another_amplitude_fails():
    with pytest.raises(MeasurementError):
        model_record.parse_levels(bench_output([1e-3]), [1.1e-3])


def test_pad_amplitude_through_the_match():
    # -10 dBm available from 50 ohm is 0.2 V of source amplitude, half of it at a matched pad
    assert model_record.pad_amplitudes(0.5, [-10.0])[0] == pytest.approx(0.1)


def test_single_tone_fall_is_positive_for_compression():
    levels = [model_record.Level(-40.0, 1e-2, 1e-7, 1e-2), model_record.Level(-30.0, 1e-2, 1e-7, 1e-2 * 10 ** (9 / 20))]
    falls = model_record.single_tone_falls(levels)
    assert falls[0] == 0
    assert falls[1] == pytest.approx(1.0)


def test_comparison_needs_every_record_level():
    levels = [model_record.Level(-45.0, 1e-3, 1e-9, 1e-3)]
    records = [RecordLevel(-45.0, np.array([1e-3, 1e-3, 2e-9, 2e-9])), RecordLevel(-40.0, np.array([1e-3] * 4))]
    with pytest.raises(MeasurementError):
        model_record.comparison_rows(levels, records)
    rows = model_record.comparison_rows(levels, records[:1])
    assert rows[0][2] == pytest.approx(20 * np.log10(0.5))


def test_linear_parameters_zero_the_noise(tmp_path):
    target = tmp_path / "linear.params"
    model_record.linear_parameters(os.path.join(CASES, "model_known.params"), target)
    text = target.read_text()
    assert "noise_nv 0\n" in text
    assert "cubic_per_v2 -4\n" in text


def test_linear_parameters_need_every_name(tmp_path):
    with pytest.raises(MeasurementError):
        model_record.linear_parameters(os.path.join(CASES, "model_missing.params"), tmp_path / "linear.params")


def test_corner_named_by_the_parameter_file(tmp_path):
    named = tmp_path / "named.params"
    named.write_text("# written by python3 -m krenca.model at corner ss_hot (1.7 V, 85 C)\ngain_db 1\n")
    assert model_record.corner_of(named) == "ss_hot (1.7 V, 85 C)"
    with pytest.raises(MeasurementError):
        model_record.corner_of(os.path.join(CASES, "model_known.params"))
