"""Noise parameters from source-impedance points"""

import math
import sys

import numpy as np

from lna_meas import MeasurementError, cli, wrdata

DATA_FILE = "noise_fit.dat"
BOLTZMANN = 1.380649e-23
T0 = 290.0
MINIMUM_POINTS = 4
RMS_LIMIT_DB = 0.05


def noise_factor(rs, vn):
    """Return F at T0 of EMF-referred noise density vn with a noiseless source rs."""
    return 1.0 + vn**2 / (4.0 * BOLTZMANN * T0 * rs)


def fit(rs, xs, factor):
    """Fit F = Fmin + (Gn / Rs) |Zs - Zopt|^2 and return Ropt, Xopt, Fmin, Gn.

    The fit is linear in the form F Rs = a Rs + Gn (Rs^2 + Xs^2) + b Xs + d.
    """
    # normalize impedances to keep the columns comparable
    scale = float(np.mean(rs))
    r = rs / scale
    x = xs / scale
    design = np.column_stack((r, r**2 + x**2, x, np.ones_like(r)))
    coefficients, _, rank, _ = np.linalg.lstsq(design, factor * r, rcond=None)
    if rank < design.shape[1]:
        raise MeasurementError(
            f"{DATA_FILE}: the source impedances do not fix four noise parameters (rank {rank})"
        )
    a, gn, b, d = coefficients
    gn /= scale
    d *= scale

    # recover Zopt and Fmin
    if gn <= 0.0:
        raise MeasurementError(f"{DATA_FILE}: fitted Gn is {gn:.4g} S, not positive")
    xopt = -b / (2.0 * gn)
    square = d / gn - xopt**2
    if square <= 0.0:
        raise MeasurementError(f"{DATA_FILE}: fitted Ropt^2 is {square:.4g} ohm^2, not positive")
    ropt = math.sqrt(square)
    fmin = a + 2.0 * gn * ropt
    return ropt, xopt, fmin, gn


def measure(folder, arguments):
    table = wrdata.read(folder / DATA_FILE)
    rs = table.real("rs")
    xs = table.real("xs")
    vn = table.real("vn")

    # check the source impedances
    if (rs <= 0.0).any():
        table.fail("every rs must be positive")
    if (vn < 0.0).any():
        table.fail("vn must not be negative")
    distinct = len({(r, x) for r, x in zip(rs, xs)})
    if distinct < MINIMUM_POINTS:
        table.fail(f"{distinct} distinct source impedances, at least {MINIMUM_POINTS} needed")

    factor = noise_factor(rs, vn)
    ropt, xopt, fmin, gn = fit(rs, xs, factor)
    if fmin < 1.0:
        table.fail(f"fitted Fmin is {fmin:.6g}, below 1")

    # compare the fitted surface with the points
    fitted = fmin + gn / rs * ((rs - ropt) ** 2 + (xs - xopt) ** 2)
    misfit = 10.0 * np.log10(fitted / factor)
    rms = math.sqrt(np.mean(misfit**2))
    if rms > RMS_LIMIT_DB:
        table.fail(f"fit misses the points by {rms:.4g} dB rms, limit {RMS_LIMIT_DB} dB")

    return {
        "ropt_ohm": ropt,
        "xopt_ohm": xopt,
        "nfmin_db": 10.0 * math.log10(fmin),
        "gn_ms": gn * 1e3,
        "fit_rms_db": rms,
    }


def build_parser():
    return cli.parser("noisefit", "Noise parameters fitted to .noise runs at several sources.")


def main(argv=None):
    return cli.run("noisefit", build_parser(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
