import os

import pytest

from krenca import wire_loads
from krenca.data import MeasurementError

CASES = os.path.join(os.path.dirname(__file__), "cases", "wire_loads")
ROOT = os.path.dirname(os.path.dirname(__file__))
TOP = os.path.join(CASES, "top.spice")
BLOCKS = [os.path.join(CASES, name) for name in ("core.spice", "bias.spice")]


def test_known_loads():
    # vbp: 47 fF in the top less 35 and 4 fF in the blocks; vbsf: 25 fF less 2 and 3 fF
    assert wire_loads.wire_load(TOP, BLOCKS, "vbp") == pytest.approx(8e-15, rel=1e-9, abs=0)
    assert wire_loads.wire_load(TOP, BLOCKS, "vbsf") == pytest.approx(20e-15, rel=1e-9, abs=0)


def test_blocks_larger_than_top():
    with pytest.raises(MeasurementError, match="do not belong together"):
        wire_loads.wire_load(BLOCKS[0], [TOP], "vbp")


def test_missing_netlist():
    with pytest.raises(MeasurementError, match="no netlist"):
        wire_loads.wire_load(TOP, [os.path.join(CASES, "absent.spice")], "vbp")


def test_garbled_value():
    with pytest.raises(MeasurementError, match="garbled.spice:3"):
        wire_loads.net_capacitance(os.path.join(CASES, "garbled.spice"), "vbp")


def test_net_without_capacitance():
    with pytest.raises(MeasurementError, match="no capacitance on vx"):
        wire_loads.net_capacitance(TOP, "vx")


def test_committed_value():
    assert wire_loads.committed(BLOCKS[1], "cw1") == pytest.approx(3e-15, rel=1e-9, abs=0)
    with pytest.raises(MeasurementError, match="no capacitor cw_vbp"):
        wire_loads.committed(BLOCKS[1], "cw_vbp")


# the committed wire loads against the real extractions of make extract
@pytest.mark.parametrize("net", sorted(wire_loads.LOADS))
def test_committed_loads_match_extraction(net):
    top = os.path.join(ROOT, wire_loads.TOP)
    blocks = [os.path.join(ROOT, block) for block in wire_loads.BLOCKS]
    extracted = wire_loads.wire_load(top, blocks, net)
    held = wire_loads.committed(os.path.join(ROOT, wire_loads.SCHEMATIC), wire_loads.LOADS[net])
    assert held == pytest.approx(extracted, rel=0.1, abs=0), \
        f"{wire_loads.LOADS[net]} is {held * 1e15:.2f} fF, the extraction gives {extracted * 1e15:.2f} fF"


@pytest.mark.parametrize("name", sorted(wire_loads.LOADS.values()))
def test_noise_bench_repeats_loads(name):
    held = wire_loads.committed(os.path.join(ROOT, wire_loads.SCHEMATIC), name)
    assert wire_loads.committed(os.path.join(ROOT, "benches", "noise.sp"), name) == held
