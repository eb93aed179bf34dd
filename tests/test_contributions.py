import os
import shutil

import pytest

from conftest import CASES
from krenca import contributions, extraction
from krenca.contributions import Grouping, deck_files, measure, page
from krenca.data import MeasurementError

# the case's densities are whole nV/sqrt(Hz) over an output total of 10, so each family's
# share is its squares in percent; inoise is sqrt(4kT*290*50) for F = 2 at 0.3 and 1.5 GHz
# and sqrt(3) times that for F = 4 at 1.0 GHz, where M1 rises from 2 to 13 % and M2 falls
# from 36 to 25 %; the row at 0.7 GHz does not add up and must be passed over
RUN = os.path.join(CASES, "contributions")
LOW = {"m1": 2, "m2": 36, "m3": 9, "mp1": 1, "mp2": 4, "rf": 25, "rb": 1, "m1_gate": 2, "m2_gate": 4,
       "m3_gate": 4, "mp_gate": 2, "straps": 4, "bias": 5, "other": 1}


def copy_run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(RUN, folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_known_shares_and_noise_figure():
    low, middle, high = measure(RUN)
    assert [point.frequency for point in (low, middle, high)] == [0.3e9, 1.0e9, 1.5e9]
    for point in (low, high):
        assert point.shares == pytest.approx({family: percent / 100 for family, percent in LOW.items()})
        assert point.noise_figure_db == pytest.approx(3.0103, abs=1e-3)
    assert middle.shares == pytest.approx({**{family: percent / 100 for family, percent in LOW.items()}, "m1": 0.13, "m2": 0.25})
    assert middle.noise_figure_db == pytest.approx(6.0206, abs=1e-3)


def test_gate_resistors_follow_the_nets_not_their_numbers():
    families = Grouping(deck_files(RUN)).families
    expected = {"x3": "m1", "x4": "m1", "x5": "m2", "x6": "m3", "x7": "mp1", "x8": "mp2", "x9": "other",
                "x0": "rf", "x1": "rb", "rgate7": "m1_gate", "rgate2": "m1_gate", "rgate1": "m2_gate",
                "rgate0": "m3_gate", "rgate3": "mp_gate", "rgate4": "mp_gate", "rgate5": "other",
                "rstrap_m1_drain": "straps", "rstrap_vin_bus": "straps", "rstrap_rf_contacts": "straps"}
    assert {name: families[name] for name in expected} == expected


def test_other_is_kept_with_its_members():
    low = measure(RUN)[0]
    assert low.other == pytest.approx({"rpd": 0.01, "xdut.xcore.x9": 0.0, "xdut.xcore.rgate5": 0.0})


def test_everything_inside_the_bias_instance_is_bias(tmp_path):
    folder = copy_run(tmp_path)
    edit(folder / "run.sp", "xbias ibias", "xnetwork ibias")
    text = (folder / "contributions.dat").read_text().replace("xdut.xbias.", "xdut.xnetwork.")
    (folder / "contributions.dat").write_text(text)
    assert measure(folder)[0].shares["bias"] == pytest.approx(0.05)


def test_contributions_must_add_up(tmp_path):
    folder = copy_run(tmp_path)
    edit(folder / "contributions.dat", "3.000000000e+08 8.948611177e-10 1.000000000e-08",
         "3.000000000e+08 8.948611177e-10 1.100000000e-08")
    with pytest.raises(MeasurementError, match="add up"):
        measure(folder)


def test_missing_frequency_fails(tmp_path):
    folder = copy_run(tmp_path)
    edit(folder / "contributions.dat", " 1.000000000e+09 1.000000000e+09", " 1.100000000e+09 1.100000000e+09")
    with pytest.raises(MeasurementError, match="no point at 1 GHz"):
        measure(folder)


@pytest.mark.parametrize("old, new, message", [
    ("8.948611177e-10", "8.9486lli77e-10", "not a number"),
    ("onoise_rpd_thermal\n", "onoise_rpd_thermal extra\n", "values under"),
    ("onoise_spectrum", "onoise_total", "no column onoise_spectrum"),
])
def test_garbled_data_fails(tmp_path, old, new, message):
    folder = copy_run(tmp_path)
    edit(folder / "contributions.dat", old, new)
    with pytest.raises(MeasurementError, match=message):
        measure(folder)


def test_missing_files_fail(tmp_path):
    folder = copy_run(tmp_path)
    (folder / "contributions.dat").unlink()
    with pytest.raises(MeasurementError, match="no noise data"):
        measure(folder)
    (folder / "cells.spice").unlink()
    with pytest.raises(MeasurementError, match="no netlist"):
        measure(folder)


def test_core_without_a_follower_fails(tmp_path):
    folder = copy_run(tmp_path)
    edit(folder / "cells.spice", "X6 vdd_follower", "X6 vdd")
    with pytest.raises(MeasurementError, match="no M3"):
        measure(folder)


SIGNOFF_FORM = """\
.subckt krenca_core vin rfout vx vbp vbsf vdd vdd_follower vss
X0 vdd_follower xfollower_g3 rfout rfout sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2
X1 vx vin vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3
X2 vss vin rfout vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=10
X3 rfout vin vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X4 vdd vbp vx vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
X5 rfout vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4
X6 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X7 xfollower_g3 vbsf vss sky130_fd_pr__res_high_po_0p35 l=30
X8 vx vin vss sky130_fd_pr__res_high_po_5p73 l=3.1
X9 xfollower_g3 vx sky130_fd_pr__cap_mim_m3_1 w=20 l=20
C0 vin vss 10f
.ends
"""

BUDGET = """\
finger sky130_fd_pr__nfet_01v8_lvt 0.15 4 2
finger sky130_fd_pr__pfet_01v8_lvt 0.5 4 1
island rfout vdd 50 30
common_source 0.04
m1_drain 0.9
m2_drain 0.2
vin_bus 0.3
m3_source 0.5
pmos_source 0.1
mp2_drain 0.2
rf_contacts 0.6
"""


def test_redrawn_core_from_the_extraction_generator(tmp_path):
    budget = tmp_path / "core.budget"
    budget.write_text(BUDGET)
    text = extraction.generate(SIGNOFF_FORM, extraction.read_budget(str(budget)))
    (tmp_path / "cells.spice").write_text(text)
    (tmp_path / "run.sp").write_text(
        "* redrawn core\n.include cells.spice\n.subckt krenca_bias ibias pd vbp vbsf vdd vss\n.ends\n"
        "xcore pad rfout vx vbp vbsf vdd vdd 0 krenca_core\nxbias ibias pd vbp vbsf vdd 0 krenca_bias\n")
    families = Grouping(deck_files(tmp_path)).families

    devices = {"x0": "m3", "x1": "m1", "x2": "m2", "x3": "m2", "x4": "mp1", "x5": "mp2", "x6": "other"}
    assert {name: families[name] for name in devices} == devices
    lines = [line.split() for line in text.splitlines() if line.strip()]
    gates = {fields[2]: fields[0].lower() for fields in lines if len(fields) > 5 and "fet_" in fields[5]}
    gate_family = {**contributions.GATE_FAMILIES, "other": "other"}
    resistors = [fields for fields in lines if fields[0].startswith("rgate")]
    assert len(resistors) == 7
    for fields in resistors:
        assert families[fields[0]] == gate_family[devices[gates[fields[2]]]]
    assert families["x7"] == "rb" and families["x8"] == "rf"
    assert {families[fields[0]] for fields in lines if fields[0].startswith("rstrap")} == {"straps"}


def test_page_holds_the_table(tmp_path):
    output = tmp_path / "page.rst"
    page(str(output), RUN)
    text = output.read_text()
    assert text.startswith(".. made by make noise-contributions")
    assert "tt, 1.8 V, 27 C" in text
    assert "   * - Noise figure (dB)\n     - 3.01\n     - 6.02\n     - 3.01" in text
    assert "   * - M2, auxiliary device\n     - 36.00\n     - 25.00\n     - 36.00" in text
    assert "Failure" not in text


def test_page_gives_the_failure_in_place_of_the_table(tmp_path):
    folder = copy_run(tmp_path)
    log = tmp_path / "run.log"
    log.write_text("ngspice stopped\n")
    output = tmp_path / "page.rst"
    page(str(output), str(folder), "signoff sim exited with status 1", str(log))
    text = output.read_text()
    assert "The run failed: signoff sim exited with status 1" in text and "ngspice stopped" in text
    assert "list-table" not in text

    (folder / "contributions.dat").unlink()
    page(str(output), str(folder))
    text = output.read_text()
    assert "the measurement failed (no noise data" in text and "list-table" not in text
