"""Noise contributor grouping tests"""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "sweeps" / "noise_contributors.py"
spec = importlib.util.spec_from_file_location("noise_contributors", SCRIPT)
contributors = importlib.util.module_from_spec(spec)
spec.loader.exec_module(contributors)

# a few elements of an extracted core, named as Magic names its nets
CORE = {
    "x1": ("npn13g2", ["c2", "xst_bl0", "cx", "gnd"]),
    "x2": ("npn13g2", ["dump", "xst_bd3", "cx", "gnd"]),
    "x3": ("npn13g2", ["cx", "b1", "e1", "gnd"]),
    "x4": ("sg13_hv_pmos", ["xst_bl1", "sd1", "b2", "vcc"]),
    "x5": ("sg13_hv_pmos", ["boff", "sl4", "xst_bd4", "vcc"]),
    "x6": ("sg13_hv_nmos", ["sl2", "u2", "gnd", "gnd"]),
    "x7": ("sg13_lv_pmos", ["xlu5_ub", "u5", "vdd", "vdd"]),
    "x8": ("rppd", ["vcc", "dump", "gnd"]),
    "x9": ("cap_cmim", ["dump", "gnd"]),
    "x10": ("rppd", ["xcb_hold", "cx", "gnd"]),
    "x11": ("cap_cmim", ["xcb_hold", "vcc"]),
    "x12": ("cap_cmim", ["xcb_hold", "gnd"]),
    "x13": ("rppd", ["boff", "bd", "gnd"]),
    "x14": ("cap_cmim", ["xst_bd6", "gnd"]),
    "x15": ("sg13_hv_nmos", ["enb", "en", "gnd", "gnd"]),
    "x16": ("cap_cmim", ["b2", "vcc"]),
}
EXPECTED = {
    "x1": "Q2", "x2": "QD", "x3": "Q1", "x4": "unit_bases", "x5": "unit_bases",
    "x6": "level_shifters", "x7": "level_shifters", "x8": "DUMP_feed", "x9": "DUMP_feed",
    "x10": "CX_keeper", "x11": "CX_keeper", "x12": "CX_keeper", "x13": "cascode_bias",
    "x14": "unit_bases", "x15": "EN_inverter", "x16": "cascode_bias",
}


def test_every_element_finds_its_group():
    chains = contributors.resistor_chains(CORE)
    for name, group in EXPECTED.items():
        print(f"{name} {CORE[name][0]} on {' '.join(CORE[name][1])}: {group}")
        assert contributors.core_group(name, CORE, chains) == group


def test_unknown_element_fails():
    core = {**CORE, "x20": ("sg13_hv_pmos", ["n1", "n2", "vcc", "vcc"])}
    with pytest.raises(contributors.ContributorError, match="no group for core element x20"):
        contributors.core_group("x20", core, contributors.resistor_chains(core))
    with pytest.raises(contributors.ContributorError, match="lacks"):
        contributors.core_group("x21", CORE, contributors.resistor_chains(CORE))


def test_unit_counts():
    core = dict(CORE)
    for index in range(7):
        core[f"q{index}"] = ("npn13g2", ["c2", "xst_bl2", "cx", "gnd"])
    assert contributors.unit_counts(core) == (1, 8, 1)


# the output match as Magic extracts it
MATCH = {
    "x0": ("cap_cmim", ["dec", "gnd"]),
    "x1": ("cap_cmim", ["rfout", "c2"]),
    "x4": ("rppd", ["vcc", "dec", "gnd"]),
    "x6": ("rppd", ["c2", "vcc", "gnd"]),
}


def test_output_match_elements_find_their_groups():
    expected = {"x0": "decoupling", "x1": "Cout", "x4": "decoupling", "x6": "RL", "rfloat0": "extraction_ties"}
    for name, group in expected.items():
        print(f"{name}: {group}")
        assert contributors.match_group(name, MATCH) == group


def test_load_paths_in_the_noise_run():
    chains = contributors.resistor_chains(CORE)
    print("load coil and an output match device by their flattened paths")
    assert contributors.group_of("r.xdut.xload.xll.r1", CORE, chains, MATCH) == "LL_loss"
    assert contributors.group_of("r.xdut.xload.xom.x6.r1", CORE, chains, MATCH) == "RL"
    assert contributors.group_of("r.xloadn.xll.r1", CORE, chains, MATCH) is None
    with pytest.raises(contributors.ContributorError, match="lacks"):
        contributors.group_of("r.xdut.xload.xom.x9.r1", CORE, chains, MATCH)


def test_pad_protection_paths_in_the_noise_run():
    chains = contributors.resistor_chains(CORE)
    print("the ESD diodes at each pad by their flattened paths")
    assert contributors.group_of("d.xdut.xesdin.xd1.diodevdd_2kv", CORE, chains, MATCH) == "RFIN_protection"
    assert contributors.group_of("d.xdut.xesdout.xd2.diodevss_2kv", CORE, chains, MATCH) == "RFOUT_protection"
    with pytest.raises(contributors.ContributorError, match="no group for device"):
        contributors.group_of("d.xdut.xesdmid.xd1.diodevdd_2kv", CORE, chains, MATCH)
