"""Write-port sources of the control logic"""

import argparse
import sys
from pathlib import Path

GAIN_ADDRESS = 0x1
PERIOD = 40e-9
EDGE = 1e-9
SOURCE_RESISTANCE = 100
LEVEL = "{vdd_logic}"
RESET_FALL = 10e-9


def gain_frame(code):
    """Return the eight bits, MSB first, that write code to the gain register."""
    if code not in range(4):
        raise ValueError(f"gain code {code} is not 0 to 3")
    word = GAIN_ADDRESS << 4 | code
    return [(word >> index) & 1 for index in range(7, -1, -1)]


def time(value):
    return f"{value * 1e9:.6g}n"


class Wave:
    """Piecewise-linear logic level with edges of EDGE."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    @property
    def level(self):
        return self.points[-1][1]

    def set(self, at, level):
        if level == self.level:
            return
        if at <= self.points[-1][0]:
            raise ValueError(f"edge at {at:.6g} s does not follow the last one")
        self.points += [(at, self.level), (at + EDGE, level)]

    def source(self, name, node):
        values = " ".join(
            f"{time(at)} {LEVEL if level else 0}" for at, level in self.points
        )
        return f"V{name} {node}_drive 0 pwl({values})\nR{name} {node}_drive {node} {SOURCE_RESISTANCE}"


def sources(frames, reset_release, period=PERIOD):
    """Return SPICE sources for RSTN, SEN, SCLK and SDATA.

    frames holds (SEN falling edge, bits, SEN rising edge) in time order.
    """
    if period < 1 / 26e6:
        raise ValueError(f"SCLK period {period:.6g} s is faster than 26 MHz")
    rstn, sen, sclk, sdata = Wave(1), Wave(1), Wave(0), Wave(0)

    # Pulse RSTN low after the start, because Icarus sees no falling edge
    # in a level that is low from time 0 and would leave the flops unknown.
    rstn.set(RESET_FALL, 0)
    rstn.set(reset_release, 1)

    # each bit changes on SCLK's falling edge and is taken on its rising edge
    for fall, bits, rise in frames:
        if rise < fall + (len(bits) + 0.5) * period:
            raise ValueError(f"SEN rises at {rise:.6g} s, before its frame ends")
        sen.set(fall, 0)
        for index, bit in enumerate(bits):
            start = fall + index * period
            sdata.set(start, bit)
            sclk.set(start + period / 2, 1)
            sclk.set(start + period, 0)
        sen.set(rise, 1)

    return "\n".join(
        [
            rstn.source("rstn", "rstn"),
            sen.source("sen", "sen"),
            sclk.source("sclk", "sclk"),
            sdata.source("sdata", "sdata"),
        ]
    )


def function_bench():
    """Sources of benches/function.sp: code 3, then code 0 as soon as the port allows."""
    frames = [
        (4.9e-6, gain_frame(3), 5.3e-6),
        (5.34e-6, gain_frame(0), 5.68e-6),
    ]
    return sources(frames, reset_release=0.1e-6)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the function bench's write-port sources.")
    parser.add_argument("output", type=Path, help="SPICE file to write")
    arguments = parser.parse_args(argv)
    header = "* write-port sources of the function bench, written by benches/write_port.py\n"
    arguments.output.write_text(header + function_bench() + "\n")
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
