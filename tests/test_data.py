import os

import numpy as np
import pytest

from conftest import CASES
from krenca.data import MeasurementError, read_table


def test_reads_columns(tmp_path):
    path = tmp_path / "two.dat"
    path.write_text(" 1.0  2.0 \n 3.0  4.0 \n")
    assert np.array_equal(read_table(str(path), 2), [[1, 2], [3, 4]])


@pytest.mark.parametrize(
    "name, message",
    [
        ("noise_garbled.dat", "not a number"),
        ("noise_three_columns.dat", "3 columns"),
        ("empty.dat", "no data"),
        ("absent.dat", "no such file"),
    ],
)
def test_refuses_bad_files(name, message):
    with pytest.raises(MeasurementError, match=message):
        read_table(os.path.join(CASES, name), 2)


def test_refuses_nan(tmp_path):
    path = tmp_path / "nan.dat"
    path.write_text("1.0 nan\n")
    with pytest.raises(MeasurementError, match="non-finite"):
        read_table(str(path), 2)
