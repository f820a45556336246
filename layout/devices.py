#!/usr/bin/env python3
"""Device cells of the LNA core and output match."""

import os
import pathlib
import sys

KIT_PYTHON = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# cell name, PCell and parameters, one cell for each distinct device size
DEVICES = [
    ("npn10", "npn13G2", {"Nx": 10}),
    ("npn2", "npn13G2", {"Nx": 2}),
    ("npn1", "npn13G2", {"Nx": 1}),
    ("cmim_cbe", "cmim", {"w": "15u", "l": "15u"}),
    ("cmim57", "cmim", {"w": "57u", "l": "57u"}),
    ("cmim_cl", "cmim", {"w": "8u", "l": "8u"}),
    ("cmim18", "cmim", {"w": "18u", "l": "18u"}),
    ("cmim_cf2", "cmim", {"w": "33u", "l": "33u"}),
    ("cmim_cf", "cmim", {"w": "56.57u", "l": "56.57u"}),
    ("cmim37", "cmim", {"w": "36.8u", "l": "36.8u"}),
    ("cmim75", "cmim", {"w": "75u", "l": "75u"}),
    ("cmim_chl", "cmim", {"w": "30.2u", "l": "30.2u"}),
    ("cmim_chu", "cmim", {"w": "33.4u", "l": "33.4u"}),
    ("rppd_rf", "rppd", {"w": "0.5u", "l": "9.57u", "b": 0}),
    ("rppd_r1", "rppd", {"w": "0.5u", "l": "4.1u", "b": 0}),
    ("rppd_r2a", "rppd", {"w": "0.5u", "l": "5.67u", "b": 0}),
    ("rppd_r2b", "rppd", {"w": "0.5u", "l": "13.52u", "b": 0}),
    ("rppd_rh", "rppd", {"w": "0.5u", "l": "4.8u", "b": 0}),
    ("rppd_rd", "rppd", {"w": "10u", "l": "7u", "b": 0}),
    ("rppd_rl", "rppd", {"w": "4u", "l": "5.5u", "b": 0}),
    ("rppd_rdec", "rppd", {"w": "40u", "l": "0.6u", "b": 0}),
    ("cmim_cout", "cmim", {"w": "28u", "l": "28u"}),
    # RM is drawn as 15 of these in series, which LVS merges
    ("rppd_rm", "rppd", {"w": "0.5u", "l": "22.95u", "b": 0}),
]


def write_cell(name, pcell, parameters, folder):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(name)
    device = layout.create_cell(pcell, "SG13_dev", parameters)
    if device is None:
        raise SystemExit(f"PCell {pcell} did not build for {name}")
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    layout.flatten(top.cell_index(), -1, True)
    if top.bbox().empty():
        raise SystemExit(f"PCell {pcell} drew nothing for {name}")
    path = folder / f"{name}.gds"
    layout.write(str(path))
    box = top.dbbox()
    print(f"wrote {path}: {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/cells")
    folder.mkdir(parents=True, exist_ok=True)

    # build the PCells one at a time, as the kit's library needs
    for name, pcell, parameters in DEVICES:
        write_cell(name, pcell, parameters, folder)


if __name__ == "__main__":
    main()
