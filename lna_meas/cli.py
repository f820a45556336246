"""Command-line plumbing of the tools"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from lna_meas import MeasurementError


def positive(text):
    value = finite(text)
    if value <= 0.0:
        raise argparse.ArgumentTypeError(f"{text} is not positive")
    return value


def finite(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text} is not a number") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text} is not finite")
    return value


def count(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text} is less than 1")
    return value


def parser(tool, description):
    result = argparse.ArgumentParser(prog=f"python3 -m lna_meas.{tool}", description=description)
    result.add_argument(
        "--dir", type=Path, help="folder of the data files (default: $SIGNOFF_DIR)"
    )
    return result


def tone_window_options(parser):
    """Add the load and the whole windows that a tone record is read over."""
    parser.add_argument("--rload", type=positive, default=50.0, help="load resistance, ohm")
    parser.add_argument(
        "--window", type=positive, default=25e-9, help="common period of the tones, s"
    )
    parser.add_argument(
        "--periods", type=count, default=2, help="whole windows at the end of the record"
    )


def data_folder(arguments):
    if arguments.dir is not None:
        return arguments.dir
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("no data folder; set SIGNOFF_DIR or pass --dir")
    return Path(folder)


def format_figures(figures):
    lines = []
    for name, value in figures.items():
        value = float(value)
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
        lines.append(f"{name} = {value + 0.0:.10g}")
    return lines


def run(tool, arguments_parser, measure, argv=None):
    """Parse argv, measure, and print every figure or else one error line."""
    arguments = arguments_parser.parse_args(argv)

    # print nothing until every figure is known
    try:
        with np.errstate(divide="raise", over="raise", invalid="raise"):
            lines = format_figures(measure(data_folder(arguments), arguments))
    except Exception as error:
        return failure(tool, error)

    print("\n".join(lines))
    return 0


def failure(tool, error):
    """Print one error line and return the exit status: 1 for bad data, 2 for a fault of the tool."""
    message = " ".join(str(error).split())
    if isinstance(error, MeasurementError):
        print(f"{tool}: error: {message}", file=sys.stderr)
        return 1
    print(f"{tool}: internal error: {type(error).__name__}: {message}", file=sys.stderr)
    return 2
