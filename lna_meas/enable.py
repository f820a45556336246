"""Enable transient figures"""

import argparse
import math
import sys

import numpy as np

from lna_meas import cli, gainstep, waveform, wrdata

DATA_FILE = "function.dat"
CURRENT = "i_vcc"
OUTPUT = "v(rfout)"
SEN = "v(sen)"
OFF_WINDOW = 100e-9
FINAL_WINDOW = 0.5e-6
GAIN_WINDOW = 20e-9


def settling(time, current, edge, stop, final, band, table):
    """Return the last time after edge that current lies outside final +- band."""
    after = (time >= edge) & (time <= stop)
    index = np.flatnonzero(after)
    outside = np.abs(current[index] - final) > band * final
    if not outside.any():
        table.fail("supply current is already inside the band at the edge")
    last = index[np.flatnonzero(outside)[-1]]
    if last == index[-1]:
        table.fail("supply current is still outside the band when the tone starts")

    # interpolate the crossing back into the band
    edge_level = final + math.copysign(band * final, current[last] - final)
    start_level, stop_level = current[last], current[last + 1]
    fraction = (start_level - edge_level) / (start_level - stop_level)
    return time[last] + fraction * (time[last + 1] - time[last])


def measure(folder, arguments):
    table = wrdata.read(folder / DATA_FILE)
    time, current = waveform.signal(table, CURRENT)
    _, output = waveform.signal(table, OUTPUT)
    edge = arguments.edge
    tone_start = arguments.tone_start if arguments.tone_start is not None else edge + 5e-6
    if tone_start - FINAL_WINDOW <= edge:
        table.fail(f"tone start {tone_start:.6g} s leaves no settled window after the edge")

    # average the off and final currents
    off = waveform.mean(time, current, edge - OFF_WINDOW, edge, f"{DATA_FILE}: off current")
    final_start = tone_start - FINAL_WINDOW
    final = waveform.mean(time, current, final_start, tone_start, f"{DATA_FILE}: final current")
    if final <= 0.0:
        table.fail(f"final supply current is {final:.6g} A, not positive")

    # find turn-on and overshoot
    settled = settling(time, current, edge, tone_start, final, arguments.band, table)
    if settled >= final_start:
        table.fail(
            f"supply current leaves the band within the last {FINAL_WINDOW * 1e6:g} us"
            " before the tone"
        )
    after = (time >= edge) & (time <= tone_start)
    overshoot = max(0.0, (current[after].max() - final) / final * 100.0)

    # read the tone over the last whole periods
    periods = math.floor(GAIN_WINDOW * arguments.f0 * (1.0 + 1e-9))
    if periods < 1:
        table.fail(f"no whole period of {arguments.f0:.6g} Hz in the last {GAIN_WINDOW:g} s")
    duration = periods / arguments.f0
    if time[-1] - duration < tone_start:
        table.fail(f"gain window starts before the tone at {tone_start:.6g} s")
    phasor = waveform.phasors(time, output, arguments.f0, duration, label=DATA_FILE)[0]
    power = waveform.dbm(phasor, arguments.rload, f"{DATA_FILE}: tone at f0")

    figures = {
        "off_current_ua": off * 1e6,
        "turn_on_us": (settled - edge) * 1e6,
        "overshoot_pct": overshoot,
        "idd_ma": final * 1e3,
        "gain_db": power - arguments.pin_dbm,
    }

    # gain of each code written under the tone, and its settling
    if arguments.codes:
        _, sen = waveform.signal(table, SEN)
        arguments.gain_window = duration
        steps, _ = gainstep.steps(
            time, output, sen, arguments.codes, tone_start, arguments, DATA_FILE
        )
        figures.update(steps)
    return figures


def codes(text):
    """Parse the gain codes of the writes, in order."""
    values = []
    for field in text.split(","):
        try:
            value = int(field)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{field} is not a gain code") from None
        if value not in range(4):
            raise argparse.ArgumentTypeError(f"{value} is not a gain code (0 to 3)")
        values.append(value)
    if len(set(values)) != len(values):
        raise argparse.ArgumentTypeError(f"{text} writes a code twice")
    return values


def build_parser():
    parser = cli.parser("enable", "Off current, turn-on, overshoot and gain after the EN edge.")
    parser.add_argument("--edge", type=cli.positive, default=0.2e-6, help="time of the EN edge, s")
    parser.add_argument(
        "--tone-start", type=cli.positive, help="start of the RF tone, s (default: edge + 5 us)"
    )
    parser.add_argument("--f0", type=cli.positive, default=1.6e9, help="tone frequency, Hz")
    parser.add_argument(
        "--pin-dbm", type=cli.finite, default=-40.0, help="available tone power, dBm"
    )
    parser.add_argument("--rload", type=cli.positive, default=50.0, help="load resistance, ohm")
    parser.add_argument(
        "--band", type=cli.positive, default=0.05, help="settling band, fraction of final current"
    )
    parser.add_argument(
        "--codes",
        type=codes,
        default=[],
        help="gain codes written by SEN's rising edges after the tone start, in order",
    )
    parser.add_argument(
        "--step-band", type=cli.positive, default=0.5, help="settling band of the gain, dB"
    )
    return parser


def main(argv=None):
    return cli.run("enable", build_parser(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
