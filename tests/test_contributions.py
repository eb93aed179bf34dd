import os

import pytest

from conftest import CASES
from krenca.contributions import ranking
from krenca.data import MeasurementError


def read_case():
    with open(os.path.join(CASES, "contributions.dat")) as handle:
        return handle.readline(), handle.readline()


def test_families_ranked_by_power():
    header, row = read_case()
    frequency, shares = ranking(header, row)
    assert frequency == 3e8
    assert shares[0] == ("xdut.xrf.rbody", pytest.approx(16 / 25))
    assert shares[1] == ("xdut.xaux.xm2", pytest.approx(9 / 25))


def test_contributions_must_add_up():
    header, row = read_case()
    with pytest.raises(MeasurementError, match="add up"):
        ranking(header, row.replace("5.0e-09", "9.0e-09", 1))


def test_header_and_row_must_match():
    header, row = read_case()
    with pytest.raises(MeasurementError, match="length"):
        ranking(header, row + " 1.0")
