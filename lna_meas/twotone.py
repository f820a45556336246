"""Input IP3 from a two-tone transient"""

import sys

from lna_meas import cli, waveform, wrdata

DATA_FILE = "iip3.dat"


def tone_figures(table, column, arguments):
    time, output = waveform.signal(table, column)
    f1, f2 = arguments.f1, arguments.f2
    if f2 <= f1:
        table.fail(f"f2 ({f2:.6g} Hz) must be above f1 ({f1:.6g} Hz)")
    low, high = 2.0 * f1 - f2, 2.0 * f2 - f1
    if low <= 0.0:
        table.fail(f"2 f1 - f2 is {low:.6g} Hz, not positive")

    # read the four tones over whole windows at the end
    duration = arguments.periods * arguments.window
    phasors = waveform.phasors(time, output, [f1, f2, low, high], duration, label=DATA_FILE)
    names = ("f1", "f2", "2f1-f2", "2f2-f1")
    power = {
        name: waveform.dbm(value, arguments.rload, f"{DATA_FILE}: tone at {name}")
        for name, value in zip(names, phasors)
    }

    pin = arguments.pin_dbm
    fundamental = 0.5 * (power["f1"] + power["f2"])
    iip3_low = pin + 0.5 * (power["f1"] - power["2f1-f2"])
    iip3_high = pin + 0.5 * (power["f2"] - power["2f2-f1"])
    return {
        "gain_db": fundamental - pin,
        "p_fund_dbm": fundamental,
        "p_im3_dbm": max(power["2f1-f2"], power["2f2-f1"]),
        "iip3_low_dbm": iip3_low,
        "iip3_high_dbm": iip3_high,
        "iip3_dbm": min(iip3_low, iip3_high),
    }


def measure(folder, arguments):
    table = wrdata.read(folder / DATA_FILE)
    figures = tone_figures(table, arguments.column, arguments)

    # same tones through a reference circuit in the same run
    if arguments.reference_column is not None:
        if arguments.reference_column == arguments.column:
            table.fail(f"the reference column is the output column {arguments.column}")
        reference = tone_figures(table, arguments.reference_column, arguments)
        figures["gain_reference_db"] = reference["gain_db"]
        figures["iip3_reference_dbm"] = reference["iip3_dbm"]
        figures["iip3_drop_db"] = reference["iip3_dbm"] - figures["iip3_dbm"]
    return figures


def build_parser():
    parser = cli.parser("twotone", "Gain and input IP3 from a two-tone transient.")
    parser.add_argument("--column", default="v(rfout)", help="output voltage column")
    parser.add_argument(
        "--reference-column",
        help="output of a reference circuit, whose IIP3 less the output's is printed as iip3_drop_db",
    )
    parser.add_argument("--f1", type=cli.positive, default=1.60e9, help="lower tone, Hz")
    parser.add_argument("--f2", type=cli.positive, default=1.64e9, help="upper tone, Hz")
    parser.add_argument(
        "--pin-dbm", type=cli.finite, default=-30.0, help="available power of each tone, dBm"
    )
    cli.tone_window_options(parser)
    return parser


def main(argv=None):
    return cli.run("twotone", build_parser(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
