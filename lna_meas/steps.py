"""Gain-step figures"""

import sys

import numpy as np

from lna_meas import MeasurementError, cli, sparam, wrdata

CODES = 4
STEP_DB = 20.0 * np.log10(2.0)
SIGNAL_FILE = "steps_signal.dat"
PROBE_FILE = "steps_probe.dat"
NODES = ("v(xdut.c2)", "v(xdut.dump)")


def point_file(code):
    return f"steps_f0_code{code}.dat"


def sweep_file(code):
    return f"steps_sweep_code{code}.dat"


def code_figures(folder, f0):
    """Return S21 and S11 at f0 and the sweep's K and delta, one entry a code."""
    figures = []
    for code in range(CODES):
        point = sparam.point_figures(folder / point_file(code), f0)
        sweep = sparam.sweep_figures(folder / sweep_file(code))
        figures.append({**point, **sweep})
    return figures


def node_pair(path):
    table = wrdata.read(path)
    table.expect_scale("frequency")
    if len(table.scale) != 1:
        table.fail(f"expected one frequency, found {len(table.scale)}")
    return [table.complex(name)[0] for name in NODES]


def isolation_db(folder):
    """Return how far DUMP's share of C2's voltage lies below C2's own signal.

    The probe run drives DUMP alone and gives the transfer from DUMP's voltage
    to C2's, which scales DUMP's voltage of the signal run.
    """
    signal_c2, signal_dump = node_pair(folder / SIGNAL_FILE)
    probe_c2, probe_dump = node_pair(folder / PROBE_FILE)
    if probe_dump == 0:
        raise MeasurementError(f"{PROBE_FILE}: DUMP did not move in the probe run")
    coupled = abs(signal_dump * probe_c2 / probe_dump)
    if coupled == 0 or signal_c2 == 0:
        raise MeasurementError(f"{SIGNAL_FILE}: C2 or its coupled part is exactly zero")
    return 20.0 * np.log10(abs(signal_c2) / coupled)


def measure(folder, arguments):
    per_code = code_figures(folder, arguments.f0)
    gains = [entry["s21_db"] for entry in per_code]

    # error of each step against 6.02 dB a code
    errors = [abs(gains[code] - gains[0] + STEP_DB * code) for code in range(1, CODES)]

    figures = {f"s21_code{code}_db": gain for code, gain in enumerate(gains)}
    figures["step_error_max_db"] = max(errors)
    figures["s11_steps_max_db"] = max(entry["s11_db"] for entry in per_code)
    figures["s22_steps_max_db"] = max(entry["s22_db"] for entry in per_code)
    figures["k_steps_min"] = min(entry["k_min"] for entry in per_code)
    figures["delta_steps_max"] = max(entry["delta_max"] for entry in per_code)
    figures["dump_isolation_db"] = isolation_db(folder)
    return figures


def build_parser():
    parser = cli.parser("steps", "S-parameters of every gain code and DUMP's isolation.")
    parser.add_argument("--f0", type=cli.positive, default=1.6e9, help="frequency of the point, Hz")
    return parser


def main(argv=None):
    return cli.run("steps", build_parser(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
