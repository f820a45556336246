"""Touchstone files of the LNA"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np
import skrf

from lna_meas import MeasurementError, cli
from lna_meas.sparam import SWEEP_FILE, read_sparameters

CELLS_FILE = "cells.spice"
EXTRACTED = "* lna_core, extracted by Magic"
Z0 = 50.0


def corner_name(text):
    if not text or any(character.isspace() for character in text):
        raise argparse.ArgumentTypeError(f"'{text}' is not a corner name")
    return text


def read_network(path):
    """Return the two-port of one sparam_sweep.dat, in GHz."""
    table, s = read_sparameters(path)
    frequency = table.scale
    if len(frequency) < 2:
        table.fail("sweep has fewer than two frequencies")
    if (np.diff(frequency) <= 0).any() or frequency[0] <= 0:
        table.fail("frequencies are not positive and increasing")

    matrix = np.empty((len(frequency), 2, 2), dtype=complex)
    matrix[:, 0, 0] = s["S_1_1"]
    matrix[:, 0, 1] = s["S_1_2"]
    matrix[:, 1, 0] = s["S_2_1"]
    matrix[:, 1, 1] = s["S_2_2"]
    grid = skrf.Frequency.from_f(frequency, unit="Hz")
    grid.unit = "GHz"
    return skrf.Network(frequency=grid, s=matrix, z0=Z0)


def check_extracted(folder):
    # The comment lines state an extracted core, so a run on the schematic
    # core is refused rather than labelled wrongly.
    path = Path(folder) / CELLS_FILE
    if not path.is_file():
        raise MeasurementError(f"{CELLS_FILE}: no such file in {folder}")
    lines = path.read_text(errors="replace").splitlines()
    if EXTRACTED not in (line.strip() for line in lines):
        raise MeasurementError(f"{CELLS_FILE}: the run did not use lna_core extracted by Magic")


def comments(corner, source, code=None):
    state = "" if code is None else f", gain code {code}"
    return "\n".join(
        [
            f" Written by lna_meas/touchstone.py from {source}",
            f" LNA S-parameters at corner {corner}{state}, ports of {Z0:g} ohm",
            " ngspice bench on lna_core and output_match extracted by Magic",
        ]
    )


def write(folder, output, corner, sweep=SWEEP_FILE, code=None):
    """Write the Touchstone file of one sweep in a run folder and return its network."""
    folder = Path(folder)
    output = Path(output)
    if output.suffix.lower() != ".s2p":
        raise MeasurementError(f"{output.name}: a two-port Touchstone file must end in .s2p")

    network = read_network(folder / sweep)
    check_extracted(folder)
    network.name = output.stem
    network.comments = comments(corner, folder / sweep, code)
    text = network.write_touchstone(return_string=True)

    # write beside the target, then rename, so a failure leaves no partial file
    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_name(output.name + ".partial")
    partial.write_text(text)
    os.replace(partial, output)
    return network


def code_number(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a gain code") from None
    if not 0 <= value <= 3:
        raise argparse.ArgumentTypeError(f"gain code {value} is not 0 to 3")
    return value


def build_parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m lna_meas.touchstone",
        description="Two-port Touchstone file of one sparam run.",
    )
    parser.add_argument("folder", type=Path, help=f"run folder that holds {SWEEP_FILE}")
    parser.add_argument("output", type=Path, help="Touchstone file to write (.s2p)")
    parser.add_argument("--corner", type=corner_name, required=True, help="corner of the run")
    parser.add_argument("--sweep", default=SWEEP_FILE, help=f"sweep file in the folder (default {SWEEP_FILE})")
    parser.add_argument("--code", type=code_number, help="gain code of the sweep, for the comments")
    return parser


def main(argv=None):
    arguments = build_parser().parse_args(argv)
    try:
        network = write(arguments.folder, arguments.output, arguments.corner, arguments.sweep,
                        arguments.code)
    except Exception as error:
        return cli.failure("touchstone", error)

    span = network.frequency
    print(
        f"touchstone: wrote {arguments.output} at {arguments.corner}"
        f"{'' if arguments.code is None else f', code {arguments.code}'},"
        f" {len(span)} frequencies from {span.start / 1e9:g} to {span.stop / 1e9:g} GHz"
    )
    return 0


if __name__ == "__main__":
    sys.exit(main())
