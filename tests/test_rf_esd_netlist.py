"""RF pad protection netlist tests"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SCRIPT = ROOT / "layout" / "rf_esd_netlist.py"

spec = importlib.util.spec_from_file_location("rf_esd_netlist", SCRIPT)
netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(netlist)


def devices(case):
    return netlist.flatten(netlist.parse_deck_netlist(CASES / case), "rf_esd")


def written(tmp_path, case, magic="rf_esd_magic.spice"):
    path = tmp_path / "rf_esd.spice"
    netlist.write_netlist(path, devices(case), netlist.parse_magic_netlist(CASES / magic), "case.gds")
    return path.read_text().splitlines()


def test_diodes_in_kit_pin_order(tmp_path):
    lines = written(tmp_path, "rf_esd_lvs.cir")
    assert lines[2] == ".subckt rf_esd PAD VCC GND"
    assert "XD1 VCC PAD GND diodevdd_2kv m=1" in lines
    assert "XD2 VCC PAD GND diodevss_2kv m=1" in lines
    assert lines[-1] == ".ends rf_esd"


def test_swapped_diode_shows(tmp_path):
    lines = written(tmp_path, "rf_esd_lvs_swapped.cir")
    assert "XD1 PAD VCC GND diodevdd_2kv m=1" in lines
    assert "XD2 VCC PAD GND diodevss_2kv m=1" in lines


def test_flat_netlist_with_continuation_and_multiplier():
    found = {device["model"]: device for device in devices("rf_esd_lvs_flat.cir")}
    assert found["diodevdd_2kv"]["nets"] == {"C": "GND", "B": "VCC", "E": "PAD"}
    assert found["diodevdd_2kv"]["m"] == 2
    assert found["diodevss_2kv"]["nets"] == {"C": "VCC", "B": "GND", "E": "PAD"}
    assert found["diodevss_2kv"]["m"] == 1


def test_wiring_capacitance_kept_whole(tmp_path):
    capacitors = netlist.parse_magic_netlist(CASES / "rf_esd_magic.spice")
    assert capacitors == [("VCC", "PAD", pytest.approx(12.6738e-15)), ("PAD", "GND", pytest.approx(11.9926e-15)),
                          ("VCC", "GND", pytest.approx(28.9074e-15))]
    lines = written(tmp_path, "rf_esd_lvs.cir")
    assert "Cw0 VCC PAD 12.6738f" in lines
    assert "Cw1 PAD GND 11.9926f" in lines
    assert "Cw2 VCC GND 28.9074f" in lines


def test_values_with_prefixes():
    assert netlist.farads("1.5p") == pytest.approx(1.5e-12)
    assert netlist.farads("250a") == pytest.approx(0.25e-15)
    assert netlist.farads("3e-15") == pytest.approx(3e-15)
    with pytest.raises(netlist.NetlistError):
        netlist.farads("2x")


@pytest.mark.parametrize("case, words", [
    ("rf_esd_lvs_stray_device.cir", "unexpected device"),
    ("rf_esd_lvs_other_diode.cir", "garbled device .* dantenna"),
    ("rf_esd_lvs_garbled.cir", "garbled device"),
    ("rf_esd_lvs_open.cir", "unlabelled net"),
    ("no_such_lvs.cir", "no LVS netlist"),
])
def test_bad_lvs_netlist_fails(case, words):
    with pytest.raises(netlist.NetlistError, match=words):
        devices(case)


def test_missing_top_cell_fails(tmp_path):
    path = tmp_path / "other.cir"
    path.write_text((CASES / "rf_esd_lvs.cir").read_text().replace("rf_esd", "other_cell"))
    with pytest.raises(netlist.NetlistError, match="no subcircuit rf_esd"):
        netlist.flatten(netlist.parse_deck_netlist(path), "rf_esd")


def test_wrong_ports_fail(tmp_path):
    path = tmp_path / "ports.cir"
    path.write_text((CASES / "rf_esd_lvs.cir").read_text().replace(".SUBCKT rf_esd GND VCC PAD", ".SUBCKT rf_esd GND VCC"))
    with pytest.raises(netlist.NetlistError, match="ports"):
        netlist.flatten(netlist.parse_deck_netlist(path), "rf_esd")


@pytest.mark.parametrize("case, words", [
    ("rf_esd_magic_device.spice", "more than capacitors"),
    ("rf_esd_magic_unlabelled.spice", "unlabelled net a_84_90#"),
    ("rf_esd_magic_garbled.spice", "cannot read the value"),
    ("no_such_magic.spice", "no Magic netlist"),
])
def test_bad_magic_netlist_fails(case, words):
    with pytest.raises(netlist.NetlistError, match=words):
        netlist.parse_magic_netlist(CASES / case)


def test_empty_magic_netlist_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* NGSPICE file created from rf_esd_flat.ext\n.subckt rf_esd_flat\n.ends\n")
    with pytest.raises(netlist.NetlistError, match="no capacitor"):
        netlist.parse_magic_netlist(path)


def test_missing_layout_writes_nothing(tmp_path):
    out = tmp_path / "rf_esd.spice"
    out.write_text("stale\n")
    status = netlist.main(["--gds", str(tmp_path / "none.gds"), "--work", str(tmp_path / "work"), "--out", str(out),
                           "--python", "python3", "--pdk-root", str(tmp_path), "--magicrc", str(tmp_path / "rc")])
    assert status == 1
    assert not out.exists()
