"""Gain-change figures of a tone record"""

import math
import sys

from lna_meas import MeasurementError, cli, gainstep, waveform, wrdata

DATA_FILE = "gain_change.dat"
OUTPUT = "v(rfout)"
CONTROL = "v(code)"
WINDOW = 20e-9
STEADY_DB = 0.1


def gain_before(time, output, stop, arguments, label):
    """Return the gain in dB over the whole periods that end at stop."""
    keep = time <= stop
    if keep.sum() < 2:
        raise MeasurementError(f"{label}: no record before {stop:.6g} s")
    duration = whole_window(arguments.f0)
    if time[keep][-1] - duration < time[0]:
        raise MeasurementError(f"{label}: the record starts less than {duration:.6g} s before")
    phasor = waveform.phasors(time[keep], output[keep], arguments.f0, duration, label=label)[0]
    return waveform.dbm(phasor, arguments.rload, label) - arguments.pin_dbm


def whole_window(frequency):
    periods = math.floor(WINDOW * frequency * (1.0 + 1e-9))
    if periods < 1:
        raise MeasurementError(f"no whole period of {frequency:.6g} Hz in {WINDOW:g} s")
    return periods / frequency


def steady_gain(time, output, stop, arguments, label):
    """Return the gain over the window that ends at stop, which must match the window before it."""
    final = gain_before(time, output, stop, arguments, label)
    previous = gain_before(time, output, stop - whole_window(arguments.f0), arguments, label)
    if abs(final - previous) > STEADY_DB:
        raise MeasurementError(f"{label}: gain still moves by {abs(final - previous):.3g} dB")
    return final


def settle_after(centres, gain, edge, stop, final, arguments, label):
    """Return the settling time after edge, which must end before the window read at stop."""
    # leave out the centres whose envelope window reaches past stop
    half = 0.5 * gainstep.ENVELOPE_PERIODS / arguments.f0
    inside = centres <= stop - half
    settled = gainstep.settling(
        centres[inside], gain[inside], edge, final, arguments.step_band, label
    )
    if edge + settled >= stop - whole_window(arguments.f0):
        raise MeasurementError(f"{label}: settles only within the window that reads its gain")
    return settled


def measure(folder, arguments):
    table = wrdata.read(folder / DATA_FILE)
    time, output = waveform.signal(table, OUTPUT)
    _, control = waveform.signal(table, CONTROL)

    # find the two changes, up to code 3 and back to code 0
    edges, directions = gainstep.crossings(time, control, f"{DATA_FILE}: unit controls")
    if list(directions) != [1, -1]:
        table.fail(f"expected one rise and one fall of the unit controls, found {len(edges)} edges")
    up, down = edges

    # read each code over the whole periods before the next change
    before = gain_before(time, output, up, arguments, f"{DATA_FILE}: code 0 before")
    code3 = steady_gain(time, output, down, arguments, f"{DATA_FILE}: code 3")
    code0 = steady_gain(time, output, time[-1], arguments, f"{DATA_FILE}: code 0")

    # settle the envelope after each change
    centres, gain = gainstep.envelope_db(
        time, output, arguments.f0, time[0], time[-1], arguments.rload, arguments.pin_dbm, DATA_FILE
    )
    settle3 = settle_after(centres, gain, up, down, code3, arguments, f"{DATA_FILE}: code 3")
    settle0 = settle_after(centres, gain, down, time[-1], code0, arguments, f"{DATA_FILE}: code 0")
    return {
        "gain_code0_before_db": before,
        "gain_code3_db": code3,
        "gain_code0_db": code0,
        "settle_code3_us": settle3 * 1e6,
        "settle_code0_us": settle0 * 1e6,
        "settle_us": max(settle3, settle0) * 1e6,
    }


def tone_options(parser):
    parser.add_argument("--f0", type=cli.positive, default=1.6e9, help="tone frequency, Hz")
    parser.add_argument(
        "--pin-dbm", type=cli.finite, default=-40.0, help="available tone power, dBm"
    )
    parser.add_argument("--rload", type=cli.positive, default=50.0, help="load resistance, ohm")
    parser.add_argument(
        "--step-band", type=cli.positive, default=0.5, help="settling band of the gain, dB"
    )


def build_parser():
    parser = cli.parser("gainchange", "Gain of each code and its settling through 0 to 3 and 3 to 0.")
    tone_options(parser)
    return parser


def main(argv=None):
    return cli.run("gainchange", build_parser(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
