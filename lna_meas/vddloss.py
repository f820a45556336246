"""Gain after the logic supply is removed"""

import sys

import numpy as np

from lna_meas import MeasurementError, cli, gainchange, gainstep, waveform, wrdata

DATA_FILE = "vdd_loss.dat"
OUTPUT = "v(rfout)"
CONTROL = "v(code)"
SUPPLY = "v(vdd)"
SUPPLY_DROP = 0.05
SUPPLY_GONE = 0.05
STEADY_DB = 0.05


def removal(time, supply, label):
    """Return the time at which supply first falls 5% below its starting level."""
    start = supply[0]
    if start <= 0.0:
        raise MeasurementError(f"{label} starts at {start:.6g} V, not powered")
    if supply[-1] > SUPPLY_GONE * start:
        raise MeasurementError(f"{label} ends at {supply[-1]:.6g} V, not removed")
    index = int(np.flatnonzero(supply < (1.0 - SUPPLY_DROP) * start)[0])
    return time[index - 1] if index > 0 else time[0]


def measure(folder, arguments):
    table = wrdata.read(folder / DATA_FILE)
    time, output = waveform.signal(table, OUTPUT)
    _, control = waveform.signal(table, CONTROL)
    _, supply = waveform.signal(table, SUPPLY)

    # find the write of code 3 and the start of the removal
    edges, directions = gainstep.crossings(time, control, f"{DATA_FILE}: unit controls")
    if len(edges) < 1 or directions[0] != 1:
        table.fail("the unit controls never rise to write code 3")
    write = edges[0]
    removed = removal(time, supply, f"{DATA_FILE}: VDD")
    if removed <= write:
        table.fail("VDD is removed before code 3 is written")

    # read code 0, code 3 and the gain with VDD gone
    code0 = gainchange.gain_before(time, output, write, arguments, f"{DATA_FILE}: code 0")
    code3 = gainchange.gain_before(time, output, removed, arguments, f"{DATA_FILE}: code 3")
    window = gainchange.whole_window(arguments.f0)
    last = gainchange.gain_before(time, output, time[-1], arguments, f"{DATA_FILE}: VDD removed")
    previous = gainchange.gain_before(
        time, output, time[-1] - window, arguments, f"{DATA_FILE}: VDD removed"
    )
    if time[-1] - 2 * window <= removed:
        table.fail("the record ends too soon after VDD is removed")
    if abs(last - previous) > STEADY_DB:
        table.fail(f"gain still moves by {abs(last - previous):.3g} dB at the end of the record")
    return {
        "s21_code0_db": code0,
        "s21_code3_db": code3,
        "s21_vdd_loss_db": last,
        "vdd_loss_step_db": abs(last - code0),
    }


def build_parser():
    parser = cli.parser("vddloss", "Gain at code 0, at code 3, and after VDD is removed.")
    gainchange.tone_options(parser)
    return parser


def main(argv=None):
    return cli.run("vddloss", build_parser(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
