from pathlib import Path

import pytest

import netlist
from netlist import Device, NetlistError

ROOT = Path(__file__).resolve().parent.parent
LEAF = ROOT / "tests" / "cases" / "layout" / "leaf.spice"


def leaf_text():
    return LEAF.read_text()


def read_leaf(text=None):
    return netlist.read_subcircuit(leaf_text() if text is None else text, "leaf", "leaf.spice")


def test_known_answer():
    devices = netlist.read_cell(LEAF, "leaf")
    assert list(devices) == ["xmn", "xmp", "xcload", "xrbias"]
    assert devices["xmn"] == Device("xmn", "nfet_01v8", 0.42, 0.15, ("out", "in", "vss", "vss"))
    assert devices["xmp"] == Device("xmp", "pfet_01v8_lvt", 3.5, 0.5, ("out", "in", "vdd", "vdd"))
    assert devices["xcload"] == Device("xcload", "cap_mim_m3_1", 13.08, 6.5, ("out", "vss"))
    assert devices["xrbias"] == Device("xrbias", "res_high_po_0p35", 0.35, 17.0, ("in", "mid", "vss"))


def test_only_the_named_subcircuit_is_read():
    devices = netlist.read_subcircuit(leaf_text(), "other")
    assert list(devices) == ["xm1"]
    assert devices["xm1"].w == 9.0


def test_width_and_length_are_not_swapped():
    device = read_leaf()["xcload"]
    assert (device.w, device.l) == (13.08, 6.5)


@pytest.mark.parametrize("old, new", [
    ("xmn out in vss vss sky130", "xmn out in vss sky130"),
    ("w=0.42 l=0.15", "w=0.42u l=0.15"),
    ("w=0.42 l=0.15", "w=0.42"),
    ("w=0.42 l=0.15", "w= l=0.15"),
    ("w=0.42 l=0.15 ad", "l=0.15 w=0.42 vss ad"),
    ("sky130_fd_pr__nfet_01v8 w=0.42", "nfet_01v8 w=0.42"),
    ("sky130_fd_pr__nfet_01v8 w=0.42", "sky130_fd_pr__diode_pw2nd_05v5 w=0.42"),
    ("xcload out vss", "vload out vss"),
    ("xrbias in mid vss", "xrbias in vss"),
])
def test_garbled_line_fails(old, new):
    text = leaf_text()
    assert old in text
    with pytest.raises(NetlistError, match="leaf.spice line"):
        read_leaf(text.replace(old, new, 1))


def test_resistor_width_comes_from_the_model_name():
    text = leaf_text().replace("res_high_po_0p35 l=17", "res_high_po_1p41 l=17")
    assert read_leaf(text)["xrbias"].w == 1.41
    text = leaf_text().replace("res_high_po_0p35 l=17", "res_high_po_0p35 w=0.35 l=17")
    assert read_leaf(text)["xrbias"].w == 0.35


@pytest.mark.parametrize("old, new, message", [
    ("res_high_po_0p35 l=17", "res_high_po_0p35 w=0.69 l=17", "xrbias: w=0.69"),
    ("res_high_po_0p35 l=17", "res_high_po l=17", "xrbias: no w"),
    ("res_high_po_0p35 l=17", "res_high_po_0p35 w=0.35", "xrbias: no l"),
])
def test_resistor_without_a_usable_width_or_length_fails(old, new, message):
    with pytest.raises(NetlistError, match=message):
        read_leaf(leaf_text().replace(old, new, 1))


def test_continuation_before_any_statement_fails():
    with pytest.raises(NetlistError, match="continuation"):
        read_leaf("+ w=1\n" + leaf_text())


def test_repeated_instance_fails():
    text = leaf_text().replace("xcload", "xmn")
    with pytest.raises(NetlistError, match="twice"):
        read_leaf(text)


def test_multiplier_fails():
    text = leaf_text().replace("w=13.08 l=6.5", "w=13.08 l=6.5 m=2")
    with pytest.raises(NetlistError, match="m="):
        read_leaf(text)


def test_multiplier_on_a_continuation_line_fails():
    text = leaf_text().replace("+ w = 3.5", "+ m = 2 w = 3.5")
    with pytest.raises(NetlistError, match="xmp: m="):
        read_leaf(text)


def test_missing_subcircuit_fails():
    with pytest.raises(NetlistError, match="no subcircuit nocell"):
        netlist.read_subcircuit(leaf_text(), "nocell", "leaf.spice")


def test_missing_ends_fails():
    text = leaf_text().replace(".ends leaf", "")
    with pytest.raises(NetlistError, match="no .ends"):
        read_leaf(text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(NetlistError, match="cannot read"):
        netlist.read_cell(tmp_path / "nocell.spice", "nocell")


def test_placement_order_and_layout_only_devices():
    devices = read_leaf()
    dummy = Device("dummy", "pfet_01v8_lvt", 3.5, 0.5, ("vdd",) * 4)
    order = ["xrbias", "dummy", "xmp", "xmn", "xcload"]
    found = netlist.placed(devices, order, "leaf", {"dummy": dummy})
    assert [device.name for device in found] == order
    assert found[1] is dummy


@pytest.mark.parametrize("order, message", [
    (["xmn", "xmp", "xcload"], "in the netlist but not placed: xrbias"),
    (["xmn", "xmp", "xcload", "xrbias", "xmextra"], "placed but not in the netlist: xmextra"),
    (["xmn", "xmp", "xcload", "xrbias", "xmn"], "placed twice: xmn"),
])
def test_placement_that_differs_from_the_netlist_fails(order, message):
    with pytest.raises(NetlistError, match=message):
        netlist.placed(read_leaf(), order, "leaf")


def test_layout_only_name_in_the_netlist_fails():
    devices = read_leaf()
    with pytest.raises(NetlistError, match="layout-only xmn"):
        netlist.placed(devices, list(devices), "leaf", {"xmn": devices["xmn"]})


@pytest.mark.parametrize("cell, count", [
    ("cap_array", 11), ("lane_switch", 20), ("reset_switch", 9), ("ota", 38), ("overrange", 54),
    ("sample_hold", 21), ("bias", 15), ("test_injector", 15),
])
def test_project_leaves_read(cell, count):
    assert len(netlist.read_cell(ROOT / "spice" / f"{cell}.spice", cell)) == count


def test_project_device_sizes():
    ota = netlist.read_cell(ROOT / "spice" / "ota.spice", "ota")
    assert ota["xmcpa"] == Device("xmcpa", "pfet_01v8_lvt", 100.0, 2.0, ("out", "vcp", "topa", "vdd"))
    cap_array = netlist.read_cell(ROOT / "spice" / "cap_array.spice", "cap_array")
    assert cap_array["xctest"] == Device("xctest", "cap_mim_m3_1", 13.08, 13.08, ("sum", "tbot"))
    overrange = netlist.read_cell(ROOT / "spice" / "overrange.spice", "overrange")
    assert overrange["xrt11"] == Device("xrt11", "res_high_po_0p35", 0.35, 50.0, ("rt10", "vtrip", "vss"))
    assert overrange["xma1"] == Device("xma1", "nfet_01v8", 1.0, 1.0, ("cm", "out", "ta", "vss"))
