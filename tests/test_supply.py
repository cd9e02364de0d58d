# ----------------------------------------------------------------------------
# tests/test_supply.py : supply drops read from the core extracted with resistance
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from chivra import supply
from chivra.measure import MeasureError

CASE = Path(__file__).resolve().parent / "cases" / "supply_core.spice"
VDD = 1.8

# node voltages of the case, V
VOLTAGES = {
    "vdd__label4xt1": 1.797, "vdd__label4xt2": 1.799, "vdd__label4xt3": 1.795, "vdd__label4xt4": 1.790,
    "vdd__label4xt5": 1.785, "vdd__label4xt6": 1.796, "vdd__label4xt7": 1.794, "vdd__label4xt8": 1.7955,
    "vss__label5xt1": 0.002, "vss__label5xt2": 0.004, "vss__label5xt3": 0.001, "vss": 0.0,
}


def voltages(values=VOLTAGES):
    return {f"v(xdut.{node})": value for node, value in values.items()}


def test_drops_of_a_known_case():
    nodes = supply.supply_nodes(CASE.read_text())
    figures = supply.drops(nodes, voltages(), VDD)
    assert figures["drop_vdd_stage1_mv"] == pytest.approx(5.0)
    assert figures["drop_rail_stage1_mv"] == pytest.approx(1.0)
    assert figures["drop_vdd_stage2_mv"] == pytest.approx(10.0)
    assert figures["drop_vdd_buffer_mv"] == pytest.approx(15.0)
    assert figures["drop_rail_buffer_mv"] == pytest.approx(4.0)
    assert figures["rise_vss_stage2_mv"] == pytest.approx(4.0)
    assert figures["rise_vss_bias_mv"] == pytest.approx(1.0)
    # src1's sources average 1.796 V, the replica's 1.794 V
    assert figures["src1_replica_mv"] == pytest.approx(2.0)


def test_worst_in_either_order():
    swapped = dict(VOLTAGES, **{"vdd__label4xt1": 1.795, "vdd__label4xt3": 1.797})
    nodes = supply.supply_nodes(CASE.read_text())
    assert supply.drops(nodes, voltages(swapped), VDD)["drop_vdd_stage1_mv"] == pytest.approx(5.0)
    low_replica = dict(VOLTAGES, **{"vdd__label4xt7": 1.798})
    assert supply.drops(nodes, voltages(low_replica), VDD)["src1_replica_mv"] == pytest.approx(-2.0)


def test_missing_node_fails():
    nodes = supply.supply_nodes(CASE.read_text())
    partial = {name: value for name, value in voltages().items() if "label4xt5" not in name}
    with pytest.raises(MeasureError):
        supply.drops(nodes, partial, VDD)


def test_device_of_no_block_fails():
    text = CASE.read_text().replace("X9 vtail enb_rf", "X9 nowhere enb_rf")
    text = text.replace("X9 nowhere enb_rf VSS__label5xt3", "X9 nowhere other VSS__label5xt3")
    with pytest.raises(MeasureError):
        supply.supply_nodes(text)


@pytest.mark.parametrize("text", ["", "* only a comment\n", ".subckt chivra A B\nR0 A B 1\n.ends\n"])
def test_netlist_without_devices_fails(text):
    with pytest.raises(MeasureError):
        supply.supply_nodes(text)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError):
        supply.read_netlist(tmp_path / "absent.spice")
