import pytest

import netlist
from conftest import ROOT
from netlist import BenchError

CASES = ROOT / "tests" / "cases"
SCHEMATIC = CASES / "overload_core_schematic.spice"
RF_NODES = ("rf_in", "g1", "rf_src", "xinput.x1", "out1", "g2", "out2", "gf", "rf_out")


def devices(name, nodes=RF_NODES):
    simulated, schematic = netlist.core_devices((CASES / name).read_text(), SCHEMATIC)
    return netlist.devices_on(nodes, simulated, schematic)


# INCLUDES

def test_includes_are_read_from_the_including_file():
    text = netlist.with_includes(SCHEMATIC)
    assert ".subckt bias" in text and ".include" not in text


def test_missing_include_fails(tmp_path):
    (tmp_path / "top.spice").write_text(".include nothing.spice\n")
    with pytest.raises(BenchError, match="nothing.spice"):
        netlist.with_includes(tmp_path / "top.spice")


# DEVICES ON THE RF NODES

def test_fingers_are_grouped_and_named_by_the_schematic():
    found, missing = devices("overload_core_flat.spice")
    names = {device.name: device for device in found}
    assert sorted(names) == ["xbias.xpd_g1", "xbias.xpd_g2", "xbias.xtg1n", "xbias.xtg1p", "xgain.xm3",
                             "xgain.xm4", "xgain.xm5", "xinput.xm1", "xinput.xm2"]
    assert names["xinput.xm1"].fingers == ["x0", "x1"]
    assert names["xbias.xtg1n"].fingers == ["x6", "x7"]
    assert missing == ["rf_in"]


def test_drain_and_source_follow_the_schematic_whatever_the_finger_order():
    names = {device.name: device for device in devices("overload_core_flat.spice")[0]}
    assert (names["xinput.xm1"].drain, names["xinput.xm1"].source) == ("xinput_x1", "rf_src")
    assert (names["xgain.xm3"].drain, names["xgain.xm3"].source) == ("out2", "xgain_s3")
    assert (names["xgain.xm4"].drain, names["xgain.xm4"].body) == ("vdd_rf", "rf_out")
    assert (names["xbias.xpd_g2"].drain, names["xbias.xpd_g2"].gate) == ("g2", "xbias_en_b")
    assert names["xbias.xtg1p"].cell == netlist.PMOS


def test_schematic_is_its_own_name():
    simulated, schematic = netlist.core_devices(netlist.with_includes(SCHEMATIC), SCHEMATIC)
    found, _ = netlist.devices_on(RF_NODES, simulated, schematic)
    names = {device.name: device for device in found}
    assert names["xinput.xm1"].fingers == ["xinput.xm1"]
    assert names["xinput.xm2"].source == "xinput.x1"
    assert names["xbias.xpd_g1"].gate == "xbias.en_b"


def test_devices_off_the_nodes_are_left_out():
    names = [device.name for device in devices("overload_core_flat.spice", ("g2",))[0]]
    assert names == ["xbias.xpd_g2", "xgain.xm3"]


def test_undefined_subcircuit_fails():
    with pytest.raises(BenchError, match="bias"):
        netlist.core_devices(SCHEMATIC.read_text(), SCHEMATIC)


def test_device_with_no_schematic_instance_fails():
    text = (CASES / "overload_core_flat.spice").read_text().replace(
        "X10 vss xbias_en_b g2 vss", "X10 vss xbias_en_r g2 vss")
    simulated, schematic = netlist.core_devices(text, SCHEMATIC)
    with pytest.raises(BenchError, match="x10"):
        netlist.devices_on(RF_NODES, simulated, schematic)


def test_node_without_a_transistor_is_reported():
    text = "\n".join(line for line in (CASES / "overload_core_flat.spice").read_text().splitlines()
                     if not line.startswith(("X3 ", "X10 ")))
    simulated, schematic = netlist.core_devices(text, SCHEMATIC)
    assert netlist.devices_on(RF_NODES, simulated, schematic)[1] == ["rf_in", "g2", "out2"]
