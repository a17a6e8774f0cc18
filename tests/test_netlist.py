from pathlib import Path

import pytest

from phasetree.netlist import flat_path, read_subcircuits
from phasetree.waveform import MeasurementError

STAGE_PORTS = ["in_p", "in_n", "out_p", "out_n", "vctrl", "vdd", "vss"]
CHAIN = ["mid_p", "out_p"]


@pytest.fixture
def pair():
    return read_subcircuits((Path(__file__).parent / "cases" / "flat_pair.spice").read_text())["pair"][1]


def test_flat_path_follows_names_and_drivers(pair):
    nets = flat_path(pair, ["xfirst", "xsecond"], CHAIN, STAGE_PORTS)
    assert nets == ["xfirst_mid_p", "first_p", "xsecond_mid_p", "out_p"]


def test_missing_inner_net_fails(pair):
    with pytest.raises(MeasurementError, match="no net xthird_mid_p"):
        flat_path(pair, ["xfirst", "xthird"], CHAIN, STAGE_PORTS)


def test_stages_out_of_order_fail(pair):
    with pytest.raises(MeasurementError, match="not driven"):
        flat_path(pair, ["xsecond", "xfirst"], CHAIN, STAGE_PORTS)
