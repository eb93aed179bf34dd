import os
import re

import pytest

from krenca import extraction
from krenca.data import MeasurementError

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(__file__))
TYPICAL = {"rp1": 48.2, "rcp1": 145.28, "sw_pw_dnw_cj": 3.824e-4}

# hand figures of the gate resistance (design failures, F8): 5 um poly fingers at
# 48.2 ohm/sq contacted at both ends, 133.9 ohm, and two licons of 145.3 ohm on each
# head, 36.3 ohm, so 170.2 ohm a finger of L 0.15 as drawn
FINGER = 48.2 * 5 / (12 * 0.15) + 145.28 / 4


def value(fields, **corner):
    """A generated element's value times its scale, at typical or with some parameters moved."""
    parameters = {**TYPICAL, **corner}
    scale = 1.0
    if len(fields) > 4:
        assert fields[4].startswith("scale='") and fields[4].endswith("'")
        text = fields[4][len("scale='") : -1]
        for name, number in parameters.items():
            text = re.sub(rf"\b{name}\b", repr(number), text)
        scale = eval(text, {"__builtins__": {}})
    return float(fields[3]) * scale


def generated(netlist, budget):
    with open(os.path.join(CASES, netlist)) as handle:
        text = handle.read()
    return extraction.generate(text, extraction.read_budget(os.path.join(CASES, budget)))


def elements(text, prefix):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith(prefix)}


def test_known_devices_give_known_gate_resistors():
    text = generated("extracted_known.spice", "extracted_known.budget")
    devices = elements(text, "X")
    by_device = {}
    for fields in elements(text, "rgate").values():
        owner = [device for device, line in devices.items() if line[2] == fields[2]]
        assert len(owner) == 1
        by_device[owner[0]] = (fields[1], value(fields), value(fields, rp1=55.8, rcp1=200.0))
    pmos = 48.2 * 5 / (12 * 0.5) + 145.28 / 2
    pmos_high = 55.8 * 5 / (12 * 0.5) + 200.0 / 2
    finger_high = 55.8 * 5 / (12 * 0.15) + 200.0 / 4
    expected = {
        "X0": ("vin", FINGER / 2, finger_high / 2),
        "X1": ("vin", FINGER / 70, finger_high / 70),
        "X2": ("xfollower_g3", FINGER / 14, finger_high / 14),
        "X3": ("vbp", pmos, pmos_high),
        "X4": ("vbp", pmos, pmos_high),
    }
    assert set(by_device) == set(expected)
    for device, (gate, typical, high) in expected.items():
        assert by_device[device][0] == gate
        assert by_device[device][1] == pytest.approx(typical, rel=1e-4)
        assert by_device[device][2] == pytest.approx(high, rel=1e-4)


def test_straps_split_the_right_terminals():
    text = generated("extracted_known.spice", "extracted_known.budget")
    devices = elements(text, "X")
    assert devices["X0"][3] == "vss_common_source"
    assert devices["X0"][1] == "vx"
    assert devices["X1"][1] == "vss_common_source"
    assert devices["X1"][3] == "rfout_m2_drain"
    assert devices["X2"][3] == "rfout"
    assert devices["X3"][3] == "vdd_pmos_source"
    assert devices["X4"][1] == "vdd_pmos_source"
    assert devices["X4"][3] == "rfout"
    straps = {fields[0]: (fields[1], fields[2], float(fields[3])) for fields in elements(text, "rstrap").values()}
    assert straps == {
        "rstrap_common_source": ("vss_common_source", "vss", 0.05),
        "rstrap_m2_drain": ("rfout_m2_drain", "rfout", 0.02),
        "rstrap_pmos_source": ("vdd_pmos_source", "vdd", 0.03),
        "rstrap_rf_contacts": ("vx_rf_contacts", "vx", 0.65),
    }
    assert "X6 vx_rf_contacts vin vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=2.69" in text


def test_junction_is_the_kit_figure_less_magic_part():
    text = generated("extracted_known.spice", "extracted_known.budget")
    [junction] = elements(text, "cjunction").values()
    assert junction[1:3] == ["rfout", "vdd"]
    # 26.3 fF at tt for a 62.7 um2 island of 32.4 um (design failures, F5), less
    # Magic's 120 aF/um2 overlap
    assert value(junction) == pytest.approx(26.3e-15 - 62.7 * 120e-18, rel=0.01)
    # the kit's fast corner has sw_pw_dnw_cj 8.09e-5 lower, and the junction scales with it
    fast = 26.3e-15 * (3.824e-4 - 8.09e-5) / 3.824e-4 - 62.7 * 120e-18
    assert value(junction, sw_pw_dnw_cj=3.824e-4 - 8.09e-5) == pytest.approx(fast, rel=0.01)


def test_capacitors_and_ports_are_kept():
    text = generated("extracted_known.spice", "extracted_known.budget")
    assert text.splitlines()[0] == ".subckt krenca_core vin rfout vx vbp vbsf vdd vdd_follower vss"
    assert "C0 vin vss 12.5f" in text
    assert "C1 rfout vdd 3.1f" in text
    assert text.rstrip().endswith(".ends")


def test_width_off_the_finger_grid_fails():
    with pytest.raises(MeasurementError, match="whole number"):
        generated("extracted_fraction.spice", "extracted_known.budget")


def test_short_device_line_fails():
    with pytest.raises(MeasurementError, match="four nets"):
        generated("extracted_garbled.spice", "extracted_known.budget")


def test_budget_without_fingers_fails(tmp_path):
    budget = tmp_path / "budget"
    budget.write_text("island rfout vdd 62.7 32.4\ncommon_source 0.05\n")
    with pytest.raises(MeasurementError, match="no finger"):
        extraction.read_budget(str(budget))


def test_garbled_budget_lines_fail(tmp_path):
    budget = tmp_path / "budget"
    for text in ("finger sky130_fd_pr__nfet_01v8_lvt 0.15 5\n", "island rfout vdd 62.7\n",
                 "finger sky130_fd_pr__nfet_01v8_lvt 0.15 5 two\n"):
        budget.write_text(text)
        with pytest.raises(MeasurementError):
            extraction.read_budget(str(budget))


def test_device_of_an_undrawn_finger_fails(tmp_path):
    budget = tmp_path / "budget"
    lines = open(os.path.join(CASES, "extracted_known.budget")).read().splitlines()
    budget.write_text("\n".join(line for line in lines if "pfet" not in line) + "\n")
    with open(os.path.join(CASES, "extracted_known.spice")) as handle:
        text = handle.read()
    with pytest.raises(MeasurementError, match="pfet_01v8_lvt finger of L 0.5"):
        extraction.generate(text, extraction.read_budget(str(budget)))


def test_every_island_gets_its_own_junction(tmp_path):
    budget = tmp_path / "budget"
    budget.write_text(open(os.path.join(CASES, "extracted_known.budget")).read()
                      + "island vdd_follower vdd 31.35 16.2\n")
    with open(os.path.join(CASES, "extracted_known.spice")) as handle:
        text = handle.read()
    junctions = elements(extraction.generate(text, extraction.read_budget(str(budget))), "cjunction")
    assert sorted(fields[1:3] for fields in junctions.values()) == [["rfout", "vdd"], ["vdd_follower", "vdd"]]
    by_body = {fields[1]: value(fields) for fields in junctions.values()}
    # half the area and perimeter give half the kit's junction, less half of Magic's part
    assert by_body["vdd_follower"] == pytest.approx(by_body["rfout"] / 2, rel=1e-3)


def test_island_on_an_unknown_net_fails(tmp_path):
    budget = tmp_path / "budget"
    budget.write_text(open(os.path.join(CASES, "extracted_known.budget")).read() + "island rep vdd 31.35 16.2\n")
    with open(os.path.join(CASES, "extracted_known.spice")) as handle:
        text = handle.read()
    with pytest.raises(MeasurementError, match="no net rep"):
        extraction.generate(text, extraction.read_budget(str(budget)))


def test_unknown_strap_fails(tmp_path):
    budget = tmp_path / "budget"
    budget.write_text(open(os.path.join(CASES, "extracted_known.budget")).read() + "mp3_drain 0.1\n")
    with open(os.path.join(CASES, "extracted_known.spice")) as handle:
        text = handle.read()
    with pytest.raises(MeasurementError, match="no known strap"):
        extraction.generate(text, extraction.read_budget(str(budget)))


def test_netlist_without_core_fails():
    with pytest.raises(MeasurementError, match="krenca_core"):
        extraction.generate("X0 a b c d sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15\n",
                            extraction.read_budget(os.path.join(CASES, "extracted_known.budget")))


def parallel_gate_resistance(text, gates, drain_nets):
    """Gate resistance of one device group, as the resistors that the generator added."""
    devices = elements(text, "X")
    conductance = 0.0
    for fields in elements(text, "rgate").values():
        if fields[1] not in gates:
            continue
        owners = [line for line in devices.values() if line[2] == fields[2]]
        assert len(owners) == 1
        if {owners[0][1], owners[0][3]} & drain_nets:
            conductance += 1 / value(fields)
    assert conductance > 0, f"no gate resistor on {sorted(gates)} for {sorted(drain_nets)}"
    return 1 / conductance


def test_drawn_core_gate_resistance_matches_hand_figures():
    """The real netlist of the drawn core: M1 12, M2 35 and M3 7 units of two fingers."""
    extracted = os.path.join(ROOT, "build", "extracted", "krenca_core.spice")
    budget = os.path.join(ROOT, "build", "layout", "krenca_core.budget")
    with open(extracted) as handle:
        text = extraction.generate(handle.read(), extraction.read_budget(budget))
    inputs = {"vin", "vin_vin_bus"}
    assert parallel_gate_resistance(text, inputs, {"vx", "vx_m1_drain"}) == pytest.approx(FINGER / 24, rel=0.1)
    assert parallel_gate_resistance(text, inputs, {"rfout", "rfout_m2_drain"}) == pytest.approx(FINGER / 70, rel=0.1)
    follower_drains = {"vdd_follower", "vdd_follower_m3_drain"}
    assert parallel_gate_resistance(text, {"xfollower_g3"}, follower_drains) == pytest.approx(FINGER / 14, rel=0.1)


def test_drawn_islands_get_their_junctions():
    """The real netlists of both drawn blocks: M3's island on rfout and MR1's on rep."""
    for cell, body in (("krenca_core", "rfout"), ("krenca_bias", "rep")):
        extracted = os.path.join(ROOT, "build", "extracted", f"{cell}.spice")
        budget = extraction.read_budget(os.path.join(ROOT, "build", "layout", f"{cell}.budget"))
        with open(extracted) as handle:
            text = extraction.generate(handle.read(), budget, cell)
        [island] = budget.islands
        [junction] = elements(text, "cjunction").values()
        assert junction[1:3] == [body, "vdd"] == [island.body, island.well]
        # the kit's junction of the drawn island at 1.05 V, less Magic's 120 aF/um2
        area = island.area * 1e-12 * (1 + 1.05 / 0.58758) ** -0.33982
        perimeter = island.perimeter * 1e-6 * 3.743e-10 / 3.824e-4 * (1 + 1.05 / 0.5348) ** -0.23357
        assert value(junction) == pytest.approx((area + perimeter) * 3.824e-4 - island.area * 120e-18, rel=1e-3)
        assert value(junction) > 0


def test_drawn_bias_devices_get_gate_resistors_and_straps():
    extracted = os.path.join(ROOT, "build", "extracted", "krenca_bias.spice")
    budget = extraction.read_budget(os.path.join(ROOT, "build", "layout", "krenca_bias.budget"))
    with open(extracted) as handle:
        text = extraction.generate(handle.read(), budget, "krenca_bias")
    devices = [fields for fields in elements(text, "X").values() if "fet_" in fields[5]]
    assert len(elements(text, "rgate")) == len(devices) > 100
    straps = {fields[0]: fields[2] for fields in elements(text, "rstrap").values()}
    assert straps == {"rstrap_mr0_source": "vss", "rstrap_mr1_source": "rep", "rstrap_mpd_source": "vdd"}
    # the mirror units of L 2 um: 5 um of poly over 12 x 2 um, and one licon a head
    mirror = 48.2 * 5 / (12 * 2) + 145.28 / (2 * 5)
    for fields in elements(text, "rgate").values():
        owner = [line for line in devices if line[2] == fields[2]][0]
        if owner[5] == "sky130_fd_pr__nfet_01v8" and "l=2" in owner:
            assert value(fields) == pytest.approx(mirror, rel=1e-3)
