import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

import op_bench  # noqa: E402
from op_bench import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def netlist(name):
    return (CASES / name).read_text()


def devices_of(name):
    return op_bench.flatten(op_bench.read_subckts(netlist(name)))


# FINDING THE BRANCHES

def test_flat_core_finds_fingers_in_either_orientation():
    fingers = op_bench.branch_fingers(devices_of("op_core_flat.spice"), *op_bench.BRANCHES["m1"])
    assert fingers == [("x0", 1), ("x1", -1)]


def test_flat_core_leaves_out_other_devices_on_the_same_nets():
    devices = devices_of("op_core_flat.spice")
    assert op_bench.branch_fingers(devices, *op_bench.BRANCHES["m5"]) == [("x5", 1)]
    assert op_bench.branch_fingers(devices, *op_bench.BRANCHES["m4"]) == [("x4", -1)]


def test_hierarchy_is_flattened_with_dotted_paths():
    devices = devices_of("op_core_hierarchy.spice")
    assert op_bench.branch_fingers(devices, *op_bench.BRANCHES["m1"]) == [("xinput.xm1", 1)]
    assert op_bench.branch_fingers(devices, *op_bench.BRANCHES["m3"]) == [("xgain.xm3", 1)]
    assert op_bench.branch_fingers(devices, *op_bench.BRANCHES["m4"]) == [("xgain.xm4", 1)]


def test_probes_follow_each_spelling():
    _, flat = op_bench.plan(netlist("op_core_flat.spice"))
    _, hierarchy = op_bench.plan(netlist("op_core_hierarchy.spice"))
    assert flat["xbias.vb1"] == "xdut.xbias_vb1"
    assert hierarchy["xbias.vb1"] == "xdut.xbias.vb1"
    assert flat["rf_out"] == "rf_out" and hierarchy["vdd_rf"] == "xdut.vdd_rf"


def test_missing_branch_fails():
    text = "\n".join(line for line in netlist("op_core_flat.spice").splitlines() if not line.startswith("X5 "))
    with pytest.raises(BenchError, match="vbn"):
        op_bench.plan(text)


def test_missing_core_fails():
    with pytest.raises(BenchError, match="fogwake_core"):
        op_bench.plan(".subckt other a b\n.ends\n")


# FIGURES

BRANCHES = {
    "m1": [("x0", 1), ("x1", -1)],
    "m2": [("x2", 1)],
    "m3": [("x3", -1)],
    "m4": [("x4", -1)],
    "m5": [("x5", 1)],
}
PROBES = {node: f"xdut.{node.replace('.', '_')}" for node in op_bench.NODES}


def run_values(m1_vds=(0.3, -0.25), m2_vds=1.1):
    devices = {}

    def finger(path, current, vds, vdsat=0.1):
        devices[f"xdut.{path}", "id"] = current
        devices[f"xdut.{path}", "vds"] = vds
        devices[f"xdut.{path}", "vdsat"] = vdsat

    finger("x0", 1.5e-3, m1_vds[0])
    finger("x1", 1.0e-3, m1_vds[1])
    finger("x2", 2.5e-3, m2_vds)
    finger("x3", 2.0e-3, -0.9)
    finger("x4", 0.8e-3, -1.0)
    finger("x5", 0.8e-3, 0.6)
    nodes = {probe.lower(): 0.5 + index / 10 for index, probe in enumerate(PROBES.values())}
    return devices, nodes


def test_known_currents_and_bias_share():
    devices, nodes = run_values()
    results = op_bench.figures(BRANCHES, PROBES, 6.0e-3, nodes, devices)
    assert results["i_m1_ma"] == pytest.approx(2.5)
    assert results["i_m3_ma"] == pytest.approx(2.0)
    assert results["idd_ma"] == pytest.approx(6.0)
    assert results["i_bias_ma"] == pytest.approx(6.0 - 2.5 - 2.0 - 0.8)
    assert results["v_vb1"] == pytest.approx(0.5) and results["v_vdd_rf"] == pytest.approx(1.3)


def test_headroom_reads_a_reversed_finger_by_its_orientation():
    devices, nodes = run_values(m1_vds=(0.3, -0.25))
    results = op_bench.figures(BRANCHES, PROBES, 6.0e-3, nodes, devices)
    assert results["m1_headroom_mv"] == pytest.approx(150.0)


def test_reversed_operation_reads_negative():
    devices, nodes = run_values(m1_vds=(0.3, 0.25))
    results = op_bench.figures(BRANCHES, PROBES, 6.0e-3, nodes, devices)
    assert results["m1_headroom_mv"] == pytest.approx(-350.0)


@pytest.mark.parametrize("m1_vds, m2_vds, worst", [((0.3, -0.3), 0.15, 50.0), ((0.12, -0.3), 1.1, 20.0)])
def test_stack_headroom_is_the_lesser_of_either_device(m1_vds, m2_vds, worst):
    devices, nodes = run_values(m1_vds=m1_vds, m2_vds=m2_vds)
    assert op_bench.figures(BRANCHES, PROBES, 6.0e-3, nodes, devices)["stack_headroom_mv"] == pytest.approx(worst)


def test_missing_device_value_fails():
    devices, nodes = run_values()
    del devices["xdut.x3", "vdsat"]
    with pytest.raises(BenchError, match="x3"):
        op_bench.figures(BRANCHES, PROBES, 6.0e-3, nodes, devices)


def test_missing_node_fails():
    devices, nodes = run_values()
    del nodes["xdut.xbias_vbf"]
    with pytest.raises(BenchError, match="vbf"):
        op_bench.figures(BRANCHES, PROBES, 6.0e-3, nodes, devices)


# LOG

def test_log_is_read():
    supply, nodes, devices = op_bench.parse_log(
        "Circuit: x\nsupply idd 6.1e-03\nnode xdut.vbc 1.13\ndevice xdut.x0 id 2.6E-05\n")
    assert supply == pytest.approx(6.1e-3)
    assert nodes == {"xdut.vbc": pytest.approx(1.13)}
    assert devices == {("xdut.x0", "id"): pytest.approx(2.6e-5)}


@pytest.mark.parametrize("text", ["supply idd 6e-3\nnode xdut.vbc\n", "supply idd 6e-3\ndevice xdut.x0 id nan-ish\n",
                                  "node xdut.vbc 1.1\n", "supply idd nan\n"])
def test_garbled_or_short_log_fails(text):
    with pytest.raises(BenchError):
        op_bench.parse_log(text)
