import pathlib

import pytest

from kutla import netlist
from kutla.measure import MeasurementError

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "netlist"

# Array plates in int1, top plate first, and the units the test netlists hold
ARRAYS = [
    ("inn", "v1p", 8), ("inp", "v1n", 8),
    ("c1tp", "c1bp", 3), ("c1tn", "c1bn", 3),
    ("c4tp", "c4bp", 3), ("c4tn", "c4bn", 3),
    ("v1p", "cmfb", 1), ("xcmfb/sp", "vbn_load", 1),
]


def schematic():
    return netlist.flatten(netlist.read(CASES / "int1.spice"), "int1")


def extraction():
    return netlist.flatten(netlist.read(CASES / "int1_flat.spice"), "int1")


# UNIT COUNTS

@pytest.mark.parametrize("top, bottom, units", ARRAYS)
def test_units_by_nets_in_both_forms(top, bottom, units):
    assert schematic().mim_units(top, bottom) == units
    assert extraction().mim_units(top, bottom) == units


def test_units_in_either_orientation():
    assert schematic().mim_units("v1p", "inn") == 8
    assert extraction().mim_units("c1bn", "c1tn") == 3


def test_units_on_unrelated_nets_are_zero():
    assert schematic().mim_units("inn", "v1n") == 0
    assert extraction().mim_units("c1tp", "c4bp") == 0


def test_unknown_net_fails():
    for flat in (schematic(), extraction()):
        with pytest.raises(MeasurementError, match="net c9tp is missing"):
            flat.mim_units("c9tp", "c1bp")


def test_schematic_form():
    flat = schematic()
    assert flat.ports[:4] == ["vinp", "vinn", "v1p", "v1n"]
    assert "xcmfb/sp" in flat.nets
    assert "xota/tail" in flat.nets
    wire = [device for device in flat.devices if device.model == "cparasitic"]
    assert [(device.name, device.params["c"]) for device in wire] == [("xw1", "15f"), ("xw2", "15f")]


# MOS DEVICES

def names(devices):
    return sorted(device.name for device in devices)


def test_tail_devices_by_terminals():
    assert names(schematic().mos("sg13_lv_pmos", gate="vbp_tail", source="vdda")) == ["xota.xmt"]
    assert names(extraction().mos("sg13_lv_pmos", gate="vbp_tail", source="vdda")) == ["xm0", "xm1"]


def test_devices_by_net_inside_child():
    assert names(schematic().mos("sg13_lv_pmos", drain="xota/xn")) == ["xota.xm1"]
    assert names(extraction().mos("sg13_lv_pmos", drain="xota/xn")) == ["xm2"]
    assert names(schematic().mos("sg13_lv_nmos", gate="cmfb", source="vssa")) == ["xota.xm10", "xota.xm9"]
    assert names(extraction().mos("sg13_lv_nmos", gate="cmfb", source="vssa")) == ["xm8", "xm9"]


def test_device_paths_through_two_levels():
    found = schematic().mos("sg13_lv_nmos", gate="phi1")
    assert names(found) == ["xs7.xmn", "xs8.xmn"]
    assert sorted(tuple(device.nets) for device in found) == [("c1tn", "phi1", "inp", "vssa"),
                                                             ("c1tp", "phi1", "inn", "vssa")]


def test_model_and_terminals_must_all_match():
    assert schematic().mos("sg13_lv_nmos", gate="vbp_tail") == []
    assert schematic().mos("sg13_lv_pmos", gate="vbp_tail", source="vssa") == []


# READING

def test_shared_blocks_defined_twice_alike():
    subcircuits = netlist.read(CASES / "int1.spice", CASES / "int2.spice")
    assert {"int1", "int2", "ota1", "ota2", "cmfb", "tgate", "cunit"} <= set(subcircuits)


def test_block_defined_twice_differently_fails(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt cunit top bot\nXC top bot cap_cmim w=11.5u l=23u\n.ends cunit\n")
    with pytest.raises(MeasurementError, match="cunit is defined twice, differently"):
        netlist.read(CASES / "int1.spice", other)


@pytest.mark.parametrize("name, message", [
    ("garbled_ends.spice", "line 5: .subckt inside .subckt carray_c1"),
    ("garbled_ports.spice", "line 6: xc1p connects 2 nodes to carray_c1, which has 3 ports"),
])
def test_garbled_netlist_fails(name, message):
    with pytest.raises(MeasurementError, match=message):
        netlist.flatten(netlist.read(CASES / name), "int1")


@pytest.mark.parametrize("text, message", [
    ("+ XU0 top bot cunit\n", "continuation with no line"),
    (".subckt cell a b\nXU0 a b cap_cmim w=11.5u l=11.5u\n", "has no .ends"),
    (".subckt cell a b\n.ends other\n", ".ends other closes .subckt cell"),
    (".ends cell\n", ".ends without .subckt"),
    (".subckt cell a b\nXU0 a b cap_cmim w={11.5u\n.ends cell\n", "unbalanced"),
    (".subckt cell a b\nXU0 a b cap_cmim w=11.5u l=11.5u extra\n.ends cell\n", "follows the parameters"),
    (".subckt cell a b\nM1 a b\n.ends cell\n", "no element that can be read"),
    (".include nowhere.spice\n", "cannot read"),
])
def test_damaged_text_fails(tmp_path, text, message):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        netlist.flatten(netlist.read(path), "cell")


def test_missing_netlist_or_cell_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        netlist.read(tmp_path / "absent.spice")
    with pytest.raises(MeasurementError, match="subcircuit int3 is not in the netlist"):
        netlist.flatten(netlist.read(CASES / "int1.spice"), "int3")


def test_self_reference_fails(tmp_path):
    path = tmp_path / "loop.spice"
    path.write_text(f".include {path.name}\n")
    with pytest.raises(MeasurementError, match="includes itself"):
        netlist.read(path)
    path.write_text(".subckt cell a b\nX1 a b cell\n.ends cell\n")
    with pytest.raises(MeasurementError, match="instantiates itself"):
        netlist.flatten(netlist.read(path), "cell")


def test_mim_without_size_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell a b\nXC a b cap_cmim w=11.5u\n.ends cell\n")
    with pytest.raises(MeasurementError, match="has no l"):
        netlist.flatten(netlist.read(path), "cell").mim_units("a", "b")
    path.write_text(".subckt cell a b\nXC a b cap_cmim w={wunit} l=11.5u\n.ends cell\n")
    with pytest.raises(MeasurementError, match="not a number"):
        netlist.flatten(netlist.read(path), "cell").mim_units("a", "b")


@pytest.mark.parametrize("text, value", [
    ("11.5u", 11.5e-6), ("23U", 23e-6), ("2meg", 2e6), ("1.2f", 1.2e-15), ("3", 3.0), ("1e-3", 1e-3),
    ("4.7pF", 4.7e-12), ("-2.5m", -2.5e-3),
])
def test_numbers(text, value):
    assert netlist.number(text) == pytest.approx(value, rel=1e-12)


def test_garbled_number_fails():
    with pytest.raises(MeasurementError, match="not a number"):
        netlist.number("1.2.3u")


def test_functions_on_the_netlist():
    subcircuits = netlist.read(CASES / "int1_flat.spice", CASES / "int2.spice")
    assert netlist.mim_units(subcircuits, "int2", "inn", "voutp") == 9
    tails = netlist.mos_devices(subcircuits, "int2", "sg13_lv_pmos", gate="vbp_tail", source="vdda")
    assert [device.name for device in tails] == ["xota.xmt"]
    assert [device.nets for device in tails] == [["xota/tail", "vbp_tail", "vdda", "vdda"]]


def test_elements_other_than_instances_keep_their_values(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell a b\nC0 a b 12.3f\nV1 a b dc 0 ac 1\nXC a b cap_cmim w=11.5u l=11.5u\n.ends cell\n")
    flat = netlist.flatten(netlist.read(path), "cell")
    assert [(device.name, device.nets, device.model) for device in flat.devices] == [
        ("c0", ["a", "b"], "12.3f"), ("v1", ["a", "b"], "dc 0 ac 1"), ("xc", ["a", "b"], "cap_cmim")]
    assert flat.mim_units("a", "b") == 1
