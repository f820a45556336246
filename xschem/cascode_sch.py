#!/usr/bin/env python3
"""Cascode leaf schematic writer."""

import pathlib

# device rows
Q1_UNITS = 14
Q2_UNITS = 7
PITCH = 100

# passive sizes, in metres of cap_cmim side
CBE_SIDE = "15e-6"
CDC_SIDE = "57e-6"

PORTS = ["IN", "B1", "E1", "CX", "B2", "C2", "GND"]


def label(x, y, name, net, flip):
    return f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name={name} lab={net}}}"


def npn(name, x, y, collector, base, emitter):
    return [
        f"C {{sg13g2_pr/npn13G2.sym}} {x} {y} 0 0 {{name={name} model=npn13G2 spiceprefix=X Nx=10}}",
        label(x + 20, y - 30, f"l{name}c", collector, 1),
        label(x - 20, y, f"l{name}b", base, 0),
        label(x + 20, y + 30, f"l{name}e", emitter, 1),
        label(x + 20, y, f"l{name}s", "GND", 1),
    ]


def two_pin(symbol, name, x, y, top, bottom, attributes):
    return [
        f"C {{{symbol}}} {x} {y} 0 0 {{name={name} {attributes}}}",
        label(x, y - 30, f"l{name}a", top, 1),
        label(x, y + 30, f"l{name}b", bottom, 1),
    ]


def text(content, x, y, size=0.2):
    return f"T {{{content}}} {x} {y} 0 0 {size} {size} {{}}"


def schematic():
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append(text("Written by cascode_sch.py", 0, -560, 0.3))

    # input device, a row of units sharing base, emitter and collector
    for unit in range(Q1_UNITS):
        lines += npn(f"Q1_{unit + 1}", unit * PITCH, 0, "CX", "B1", "E1")
    lines.append(text("Q1: 14 units of Nx=10 (140 emitters), 3.25 mA and VCE 0.97 V at tt, a low current "
                      "density so that Gopt is set by beta and not by rb; 4 reference units make N = 35", 0, 70, 0.3))

    # cascode device
    for unit in range(Q2_UNITS):
        lines += npn(f"Q2_{unit + 1}", unit * PITCH, -300, "C2", "B2", "CX")
    lines.append(text("Q2: 7 units of Nx=10, half of Q1, to keep the capacitance at CX and C2 small; VCE 1.01 V at tt",
                      0, -370, 0.3))

    # noise-match capacitor and DC block
    lines += two_pin("sg13g2_pr/cap_cmim.sym", "Cbe", 1600, 0, "B1", "E1",
                     f"model=cap_cmim w={CBE_SIDE} l={CBE_SIDE} m=1 spiceprefix=X")
    lines.append(text("Cbe: 0.35 pF brings Ropt of the input stage to 49 ohm at tt on the extracted core, "
                      "where 30 fF of B1 to E1 wiring adds to it; bottom plate on E1", 1620, -10))
    lines += two_pin("sg13g2_pr/cap_cmim.sym", "Cdc", 1600, -300, "B1", "IN",
                     f"model=cap_cmim w={CDC_SIDE} l={CDC_SIDE} m=1 spiceprefix=X")
    lines.append(text("Cdc: 4.9 pF, -j20 ohm at 1.6 GHz, small against Zopt; under the 5,625 um2 MIM limit",
                      1620, -310))

    # ports
    for index, net in enumerate(PORTS):
        lines.append(f"C {{iopin.sym}} 1900 {-500 + 30 * index} 0 0 {{name=p{index + 1} lab={net}}}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = pathlib.Path(__file__).with_name("cascode.sch")
    target.write_text(schematic())
    print(f"wrote {target}")
