"""S-parameter figures"""

import sys

import numpy as np

from lna_meas import MeasurementError, cli, wrdata

POINT_FILE = "sparam_f0.dat"
SWEEP_FILE = "sparam_sweep.dat"
NAMES = ("S_1_1", "S_2_1", "S_1_2", "S_2_2")

# tolerance on the frequency of the single point
POINT_TOLERANCE = 1e3


def read_sparameters(path):
    """Return the table and its four complex S-parameters."""
    table = wrdata.read(path)
    table.expect_scale("frequency")
    return table, {name: table.complex(name) for name in NAMES}


def magnitude_db(value, label):
    if value == 0:
        raise MeasurementError(f"{label} is exactly zero")
    return 20.0 * np.log10(abs(value))


def rollett(s):
    """Return the Rollett K and |delta| of each frequency."""
    delta = s["S_1_1"] * s["S_2_2"] - s["S_1_2"] * s["S_2_1"]
    loop = np.abs(s["S_1_2"] * s["S_2_1"])
    numerator = 1.0 - np.abs(s["S_1_1"]) ** 2 - np.abs(s["S_2_2"]) ** 2 + np.abs(delta) ** 2
    return numerator, loop, np.abs(delta)


def point_figures(path, f0):
    table, s = read_sparameters(path)
    frequency = table.scale
    offset = np.abs(frequency - f0)
    row = int(np.argmin(offset))
    if offset[row] > POINT_TOLERANCE:
        table.fail(f"no row within {POINT_TOLERANCE:g} Hz of {f0:.6g} Hz")

    return {
        "s21_db": magnitude_db(s["S_2_1"][row], "S21"),
        "s11_db": magnitude_db(s["S_1_1"][row], "S11"),
        "s22_db": magnitude_db(s["S_2_2"][row], "S22"),
        "s12_db": magnitude_db(s["S_1_2"][row], "S12"),
    }


def sweep_figures(path):
    table, s = read_sparameters(path)
    frequency = table.scale
    if len(frequency) < 2:
        table.fail("sweep has fewer than two frequencies")

    # K is undefined where S12 S21 vanishes
    numerator, loop, delta = rollett(s)
    if (loop == 0).any():
        where = frequency[np.argmax(loop == 0)]
        table.fail(f"S12 S21 is zero at {where:.6g} Hz, so K is undefined")
    k = numerator / (2.0 * loop)

    lowest = int(np.argmin(k))
    largest = int(np.argmax(delta))
    return {
        "k_min": k[lowest],
        "k_min_ghz": frequency[lowest] / 1e9,
        "delta_max": delta[largest],
        "delta_max_ghz": frequency[largest] / 1e9,
    }


def measure(folder, arguments):
    figures = point_figures(folder / POINT_FILE, arguments.f0)
    figures.update(sweep_figures(folder / SWEEP_FILE))
    return figures


def build_parser():
    parser = cli.parser("sparam", "S-parameters at f0 and stability over the sweep.")
    parser.add_argument("--f0", type=cli.positive, default=1.6e9, help="frequency of the point, Hz")
    return parser


def main(argv=None):
    return cli.run("sparam", build_parser(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
