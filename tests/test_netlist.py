"""Subcircuit reader and decoder levels"""

import pytest

from cosfex import netlist

GATES = """* gates
.subckt nand2 a b y vdd vss
Npa y a vdd vdd pmos_lvt l=20n nfin=1 $ pull-up
Npb y b vdd vdd pmos_lvt l=20n nfin=1
Nna y a mid vss nmos_lvt l=20n nfin=1
Nnb mid b vss vss nmos_lvt l=20n nfin=1
Cw_mid mid vss {0.15e-15*cap_scale*wire_scale}
.ends nand2

.subckt pair a b
+ ya yb vdd vss
Xfirst a b ya vdd vss nand2
Xsecond ya b yb vdd vss nand2 scale=1
.ends pair
"""


def cells(tmp_path, text=GATES):
    path = tmp_path / "gates.sp"
    path.write_text(text)
    return netlist.read(path)


def test_reader_keeps_ports_instances_and_devices(tmp_path):
    found = cells(tmp_path)
    assert found["pair"].ports == ("a", "b", "ya", "yb", "vdd", "vss")
    assert [(element.name, element.nodes, element.model) for element in found["pair"].instances] == [
        ("Xfirst", ("a", "b", "ya", "vdd", "vss"), "nand2"), ("Xsecond", ("ya", "b", "yb", "vdd", "vss"), "nand2")]
    assert [device.channel for device in found["nand2"].transistors] == ["p", "p", "n", "n"]


@pytest.mark.parametrize("a, b, y", [(0, 0, 1), (0, 1, 1), (1, 0, 1), (1, 1, 0)])
def test_nand_levels(tmp_path, a, b, y):
    assert netlist.levels(cells(tmp_path)["nand2"], {"a": a, "b": b}) == {"y": y}


def test_unknown_input_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="no input c"):
        netlist.levels(cells(tmp_path)["nand2"], {"a": 1, "b": 1, "c": 0})


def test_floating_output_fails(tmp_path):
    # b left out: with a high no path reaches y
    with pytest.raises(netlist.NetlistError, match="y floating"):
        netlist.levels(cells(tmp_path)["nand2"], {"a": 1})


def test_short_fails(tmp_path):
    shorted = cells(tmp_path, GATES.replace("Nnb mid b vss vss", "Nnb mid vdd vss vss"))
    with pytest.raises(netlist.NetlistError, match="shorts"):
        netlist.levels(shorted["nand2"], {"a": 1, "b": 0})


@pytest.mark.parametrize("text", ["* nothing\n", GATES + ".subckt nand2 a y vdd vss\n.ends\n",
                                  GATES.replace("Cw_mid", "Qw_mid")])
def test_unreadable_netlists_fail(tmp_path, text):
    with pytest.raises(netlist.NetlistError):
        cells(tmp_path, text)


def test_project_cells_read():
    found = netlist.project()
    print(f"{len(found)} subcircuits in analog/ and channel/")
    assert {"lane", "lane_core", "receiver", "receiver_core", "slicer_codes", "channel"} <= set(found)


# ngspice reads every node from the 100th of an instance line on as an expression, so a node named
# after a parameter there becomes that parameter's value
CORNER_PARAMETERS = {"vdd", "res_scale", "cap_scale", "wire_scale"}
FIRST_EXPRESSION_NODE = 99


def late_parameter_nodes(found):
    return [(cell.name, instance.name, node) for cell in found.values() for instance in cell.instances
            for node in instance.nodes[FIRST_EXPRESSION_NODE:] if node in CORNER_PARAMETERS]


def test_no_long_instance_names_a_parameter_late():
    found = netlist.project()
    longest = max(len(instance.nodes) for cell in found.values() for instance in cell.instances)
    print(f"longest instance line: {longest} nodes")
    assert not late_parameter_nodes(found)


def test_a_parameter_named_node_late_in_a_long_instance_is_found(tmp_path):
    ports = " ".join(f"p{index}" for index in range(FIRST_EXPRESSION_NODE))
    text = f".subckt leaf {ports} vdd vss\nR1 vdd vss 1k\n.ends\n.subckt top {ports} vdd vss\nXleaf {ports} vdd vss leaf\n.ends\n"
    assert late_parameter_nodes(cells(tmp_path, text)) == [("top", "Xleaf", "vdd")]
