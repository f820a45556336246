#!/usr/bin/env python3
"""Datasheet plots of the LNA"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np
import skrf
from matplotlib.figure import Figure
from matplotlib.ticker import NullFormatter

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold")
LARGE_SIGNAL_CORNERS = ("tt", "fast_cold")
COLORS = {"tt": "tab:blue", "slow_cold": "tab:green", "slow_hot": "tab:red", "fast_cold": "tab:purple"}
MODEL_COLUMNS = ("corner", "q", "f_ghz", "s21_db", "nf_db")
LARGE_SIGNAL_COLUMNS = ("pin_dbm", "pout_dbm", "im3_dbm", "idd_ma")
COMPRESSION_COLUMNS = ("pin_dbm", "pout_1tone_dbm", "gain_1tone_db")
COMPRESSION_CODES = (0, 3)
CODES = (0, 1, 2, 3)
CODES_SPAN_GHZ = (0.5, 3.0)
CODE_COLORS = {0: "tab:blue", 1: "tab:orange", 2: "tab:green", 3: "tab:red"}
TEXT_COLUMNS = ("corner",)
PLOTS = ("sparam", "model", "large_signal", "codes", "compression")
FAILED = "failed"
NOTE = re.compile(r"#\s*([A-Za-z_][\w.]*)\s*=\s*(\S.*?)\s*")
LIMIT_BYTES = 200 * 1024
TICKS_GHZ = (0.1, 0.2, 0.5, 1, 2, 5, 10)

# tolerances that pick the model rows at f0 (GHz) and at one coil Q
F0_TOLERANCE = 1e-3
Q_TOLERANCE = 1e-6


class PlotError(Exception):
    pass


class Table:
    """Rows of one sweep table, with its failed rows and its closing notes."""

    def __init__(self, path, names, columns, rows, failed, notes):
        self.path = Path(path)
        self.names = names
        self.columns = columns
        self.rows = rows
        self.failed = failed
        self.notes = notes

    def fail(self, message):
        raise PlotError(f"{self.path}: {message}")

    def column(self, name, rows=None):
        if name not in self.columns:
            self.fail(f"column '{name}' was not read")
        rows = self.rows if rows is None else rows
        if name in TEXT_COLUMNS:
            return [row[name] for row in rows]
        return np.array([row[name] for row in rows], dtype=float)


def number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def read_table(path, columns):
    """Read a sweep table and check that it has the given columns."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: cannot be read ({error})") from None

    names = None
    rows = []
    failed = []
    notes = {}
    for line_number, line in enumerate(lines, 1):
        text = line.strip()
        where = f"{path}: line {line_number}"
        if not text:
            continue

        # skip the comments above the header, then take notes
        if text.startswith("#"):
            if names is None:
                continue
            note = NOTE.fullmatch(text)
            if note is None:
                raise PlotError(f"{where} is neither a row nor a '# name = value' note")
            value = note.group(2)
            notes[note.group(1)] = value if number(value) is None else number(value)
            continue

        # read the header
        fields = text.split()
        if names is None:
            names = fields
            repeated = sorted({name for name in names if names.count(name) > 1})
            if repeated:
                raise PlotError(f"{where}: column '{repeated[0]}' appears twice")
            missing = [name for name in columns if name not in names]
            if missing:
                raise PlotError(
                    f"{path}: no column '{missing[0]}' (columns: {', '.join(names)})"
                )
            continue

        # keep failed rows apart, and parse the others
        if notes:
            raise PlotError(f"{where} is a row after the notes")
        if FAILED in (field.lower() for field in fields):
            if len(fields) > len(names):
                raise PlotError(f"{where} has {len(fields)} fields, header has {len(names)}")
            failed.append((line_number, text))
            continue
        if len(fields) != len(names):
            raise PlotError(f"{where} has {len(fields)} fields, header has {len(names)}")
        row = {}
        for name, field in zip(names, fields):
            if name not in columns:
                continue
            if name in TEXT_COLUMNS:
                row[name] = field
                continue
            value = number(field)
            if value is None:
                raise PlotError(f"{where} has '{field}' in column '{name}', expected a number")
            row[name] = value
        rows.append(row)

    if names is None:
        raise PlotError(f"{path}: no header line")
    if not rows:
        kind = "every row failed" if failed else "no rows"
        raise PlotError(f"{path}: {kind}, nothing to plot")
    return Table(path, names, columns, rows, failed, notes)


def report_failed(table):
    for line_number, text in table.failed:
        print(f"plots: skip failed row, {table.path} line {line_number}: {text}")


def read_network(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise PlotError(f"{path}: not a Touchstone file ({type(error).__name__}: {error})") from None
    if network.nports != 2:
        raise PlotError(f"{path}: {network.nports} ports, expected 2")
    return network


def s_at(network, frequency, name):
    """Return the magnitude of S11, S21 or S22 in dB at one frequency, interpolated."""
    grid = network.frequency
    if not grid.start <= frequency <= grid.stop:
        raise PlotError(f"{network.name}: {frequency / 1e9:g} GHz is outside the sweep")
    point = network.interpolate(skrf.Frequency.from_f([frequency], unit="Hz"), kind="cubic")
    row, column = int(name[1]) - 1, int(name[2]) - 1
    return float(point.s_db[0, row, column])


def select(table, rows, name, target, tolerance):
    """Return the rows whose column lies within tolerance of target."""
    values = table.column(name, rows)
    chosen = [row for row, value in zip(rows, values) if abs(value - target) <= tolerance]
    if not chosen:
        table.fail(f"no row at {name} = {target:g}")
    return chosen


def curve(table, rows, x_name, y_name):
    """Return x and y of rows sorted by x, refusing a repeated x."""
    x = table.column(x_name, rows)
    y = table.column(y_name, rows)
    order = np.argsort(x)
    x, y = x[order], y[order]
    if len(np.unique(x)) != len(x):
        table.fail(f"two rows at the same {x_name}")
    return x, y


def intercept(pin, pout, im3):
    """Return the input power where the 1:1 line of pout meets the 3:1 line of im3."""
    return pin + (pout - im3) / 2.0


def shown(path):
    """Return a path inside the project relative to its root."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def save(figure, path, sources):
    # name the generator and its inputs in the PNG text chunks
    path.parent.mkdir(parents=True, exist_ok=True)
    metadata = {"Software": "doc/plots.py", "Source": ", ".join(shown(source) for source in sources)}
    figure.savefig(path, dpi=100, metadata=metadata)

    # remove an oversized picture rather than leave it for a commit
    size = path.stat().st_size
    if size > LIMIT_BYTES:
        path.unlink()
        raise PlotError(f"{path} is {size // 1024} kB, over the limit of {LIMIT_BYTES // 1024} kB")
    print(f"plots: wrote {path}, {size // 1024} kB")


def caption(name, text):
    print(f"plots: caption {name}: {text}")


def plot_sparam(networks, sources, f0, out):
    figure = Figure(figsize=(7, 8), layout="constrained")
    axes = figure.subplots(3, 1, sharex=True)
    captions = []
    for axis, name in zip(axes, ("S11", "S21", "S22")):
        row, column = int(name[1]) - 1, int(name[2]) - 1
        values = []
        for corner, network in networks.items():
            value = s_at(network, f0, name)
            values.append(f"{value:.2f} dB at {corner}")
            color = COLORS[corner]
            axis.plot(network.f / 1e9, network.s_db[:, row, column], color=color,
                      label=f"{corner}, {value:.2f} dB")
            axis.plot(f0 / 1e9, value, "o", color=color, markersize=4)
        axis.axvline(f0 / 1e9, color="0.5", linestyle="--", linewidth=0.8)
        axis.set_ylabel(f"{name} (dB)")
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(title=f"at {f0 / 1e9:g} GHz", fontsize=8, title_fontsize=8)
        captions.append(f"{name} at {f0 / 1e9:g} GHz is {', '.join(values)}")

    grid = next(iter(networks.values())).frequency
    axes[-1].set_xscale("log")
    ticks = [tick for tick in TICKS_GHZ if grid.start / 1e9 <= tick <= grid.stop / 1e9]
    axes[-1].set_xticks(ticks, [f"{tick:g}" for tick in ticks])
    axes[-1].xaxis.set_minor_formatter(NullFormatter())
    axes[-1].set_xlim(grid.start / 1e9, grid.stop / 1e9)
    axes[-1].set_xlabel("frequency (GHz)")
    axes[0].set_title("S-parameters, extracted core and output match")
    save(figure, out / "sparam.png", sources)
    for text in captions:
        caption("sparam.png", text)


def plot_model(tables, f0, q, out):
    sources = [table.path for table in tables.values()]

    # plot the noise figure against frequency at one coil Q
    figure = Figure(figsize=(7, 4.5), layout="constrained")
    axis = figure.subplots()
    values = []
    for corner, table in tables.items():
        rows = select(table, table.rows, "q", q, Q_TOLERANCE)
        chosen_q = table.column("q", rows)[0]
        frequency, nf = curve(table, rows, "f_ghz", "nf_db")
        axis.plot(frequency, nf, ".-", color=COLORS[corner], label=corner)
        at_f0 = select(table, rows, "f_ghz", f0 / 1e9, F0_TOLERANCE)
        values.append(f"{table.column('nf_db', at_f0)[0]:.2f} dB at {corner}")
    axis.axvline(f0 / 1e9, color="0.5", linestyle="--", linewidth=0.8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("noise figure (dB)")
    axis.set_title(f"Noise figure at coil Q {chosen_q:g}, model")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    save(figure, out / "model_nf_frequency.png", sources)
    caption(
        "model_nf_frequency.png",
        f"NF at {f0 / 1e9:g} GHz and coil Q {chosen_q:g} is {', '.join(values)}",
    )

    # plot the noise figure and S21 against coil Q at f0
    figure = Figure(figsize=(7, 6), layout="constrained")
    axes = figure.subplots(2, 1, sharex=True)
    values = []
    for corner, table in tables.items():
        rows = select(table, table.rows, "f_ghz", f0 / 1e9, F0_TOLERANCE)
        chosen_f = table.column("f_ghz", rows)[0]
        coil_q, nf = curve(table, rows, "q", "nf_db")
        _, s21 = curve(table, rows, "q", "s21_db")
        axes[0].plot(coil_q, nf, ".-", color=COLORS[corner], label=corner)
        axes[1].plot(coil_q, s21, ".-", color=COLORS[corner], label=corner)
        values.append(
            f"{corner} NF {nf[0]:.2f} to {nf[-1]:.2f} dB and S21 {s21[0]:.2f} to {s21[-1]:.2f} dB"
            f" from Q {coil_q[0]:g} to {coil_q[-1]:g}"
        )
    axes[0].set_ylabel("noise figure (dB)")
    axes[1].set_ylabel("S21 (dB)")
    axes[1].set_xlabel("coil Q")
    axes[0].set_title(f"Noise figure and S21 at {chosen_f:g} GHz against coil Q, model")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=8)
    save(figure, out / "model_coil_q.png", sources)
    caption("model_coil_q.png", f"at {chosen_f:g} GHz, {', '.join(values)}")


def plot_large_signal(tables, out):
    sources = [table.path for table in tables.values()]

    # plot the tone and IM3 power with their extrapolated lines
    figure = Figure(figsize=(7, 5), layout="constrained")
    axis = figure.subplots()
    values = []
    for corner, table in tables.items():
        pin, pout = curve(table, table.rows, "pin_dbm", "pout_dbm")
        _, im3 = curve(table, table.rows, "pin_dbm", "im3_dbm")
        color = COLORS[corner]
        axis.plot(pin, pout, ".-", color=color, markersize=3, label=f"{corner}, output per tone")
        axis.plot(pin, im3, ".--", color=color, markersize=3, label=f"{corner}, IM3")

        # extrapolate from the lowest input power
        iip3 = intercept(pin[0], pout[0], im3[0])
        line = np.array([pin[0], iip3])
        axis.plot(line, pout[0] + (line - pin[0]), ":", color=color, linewidth=0.8)
        axis.plot(line, im3[0] + 3.0 * (line - pin[0]), ":", color=color, linewidth=0.8,
                  label=f"{corner}, 1:1 and 3:1 from {pin[0]:g} dBm, IIP3 {iip3:.1f} dBm")
        values.append(f"{iip3:.1f} dBm at {corner}")
    axis.set_xlabel("input power per tone (dBm)")
    axis.set_ylabel("output power (dBm)")
    axis.set_title("Two-tone output and IM3, transistors, extracted core")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    save(figure, out / "large_signal.png", sources)
    caption("large_signal.png", f"IIP3 extrapolated from the lowest input power is {', '.join(values)}")

    # plot the supply current
    figure = Figure(figsize=(7, 4), layout="constrained")
    axis = figure.subplots()
    values = []
    for corner, table in tables.items():
        pin, idd = curve(table, table.rows, "pin_dbm", "idd_ma")
        axis.plot(pin, idd, ".-", color=COLORS[corner], markersize=3, label=corner)
        values.append(
            f"{corner} {idd[0]:.2f} mA at {pin[0]:g} dBm and {idd[-1]:.2f} mA at {pin[-1]:g} dBm"
        )
    axis.set_xlabel("input power per tone (dBm)")
    axis.set_ylabel("supply current (mA)")
    axis.set_title("Supply current, transistors, extracted core")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    save(figure, out / "supply_current.png", sources)
    caption("supply_current.png", ", ".join(values))


def plot_codes(networks, sources, f0, out):
    """Plot S21 of every code at tt, with the spread of the other corners around it."""
    figure = Figure(figsize=(7, 5), layout="constrained")
    axis = figure.subplots()
    values = []
    for code in CODES:
        typical = networks["tt", code]
        frequency = typical.f / 1e9
        shown = (frequency >= CODES_SPAN_GHZ[0]) & (frequency <= CODES_SPAN_GHZ[1])
        if shown.sum() < 2:
            raise PlotError(f"{typical.name}: fewer than two frequencies in the plotted span")
        frequency = frequency[shown]
        others = np.array([networks[corner, code].s_db[shown, 1, 0]
                           for corner in CORNERS if corner != "tt"])
        for corner in CORNERS:
            if not np.array_equal(networks[corner, code].f, typical.f):
                raise PlotError(f"{networks[corner, code].name}: frequencies differ from those at tt")
        color = CODE_COLORS[code]
        at_f0 = s_at(typical, f0, "S21")
        spread = [s_at(networks[corner, code], f0, "S21") for corner in CORNERS]
        axis.fill_between(frequency, others.min(axis=0), others.max(axis=0), color=color,
                          alpha=0.2, linewidth=0)
        axis.plot(frequency, typical.s_db[shown, 1, 0], color=color,
                  label=f"code {code}, {at_f0:.2f} dB at tt")
        axis.plot(f0 / 1e9, at_f0, "o", color=color, markersize=4)
        values.append(f"code {code} {at_f0:.2f} dB at tt ({min(spread):.2f} to {max(spread):.2f} dB"
                      " over the corners)")
    axis.axvline(f0 / 1e9, color="0.5", linestyle="--", linewidth=0.8)
    axis.set_xlim(*CODES_SPAN_GHZ)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("S21 (dB)")
    axis.set_title("S21 of each gain code, tt with the corners' spread shaded, extracted blocks")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, title=f"at {f0 / 1e9:g} GHz", title_fontsize=8)
    save(figure, out / "s21_codes.png", sources)
    caption("s21_codes.png", f"S21 at {f0 / 1e9:g} GHz is {', '.join(values)}")


def compression_note(table, name):
    """Return a compression note as a number, or None where the sweep did not reach it."""
    if name not in table.notes:
        table.fail(f"no note {name}")
    value = table.notes[name]
    if isinstance(value, float):
        return value
    if value == "above the sweep":
        return None
    table.fail(f"note {name} is '{value}', not a power")


def plot_compression(tables, out):
    """Plot single-tone output power against input power, P1dB marked."""
    sources = [table.path for table in tables.values()]
    figure = Figure(figsize=(7, 5), layout="constrained")
    axis = figure.subplots()
    values = []
    styles = {"tt": "-", "fast_cold": "--"}
    for (corner, code), table in tables.items():
        pin, pout = curve(table, table.rows, "pin_dbm", "pout_1tone_dbm")
        color = CODE_COLORS[code]
        axis.plot(pin, pout, ".", linestyle=styles.get(corner, ":"), color=color, markersize=3,
                  label=f"code {code}, {corner}")
        input_p1db = compression_note(table, "input_p1db_dbm")
        output_p1db = compression_note(table, "output_p1db_dbm")
        if input_p1db is None or output_p1db is None:
            values.append(f"code {code} at {corner} above {pin[-1]:g} dBm")
            continue
        axis.plot(input_p1db, output_p1db, "o", markerfacecolor="none", color=color, markersize=7)
        axis.annotate(f"{input_p1db:.1f} dBm", (input_p1db, output_p1db), textcoords="offset points",
                      xytext=(-10, 8), ha="right", fontsize=7, color=color)
        values.append(f"code {code} at {corner} {input_p1db:.1f} dBm in, {output_p1db:.1f} dBm out")
    axis.set_xlabel("input power (dBm)")
    axis.set_ylabel("output power at 1.6 GHz (dBm)")
    axis.set_title("One-tone output power, input P1dB circled, transistors, extracted core")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    save(figure, out / "compression.png", sources)
    caption("compression.png", f"P1dB is {', '.join(values)}")


def read_corner_tables(folder, prefix, corners, columns, suffix=""):
    tables = {}
    for corner in corners:
        path = Path(folder) / f"{prefix}_{corner}{suffix}.txt"
        print(f"plots: read {path}")
        table = read_table(path, columns)
        if "corner" in columns:
            others = sorted(set(table.column("corner")) - {corner})
            if others:
                table.fail(f"rows of corner {others[0]} in the table of {corner}")
        report_failed(table)
        tables[corner] = table
    return tables


def build_parser():
    parser = argparse.ArgumentParser(description="Write the datasheet plots of the LNA.")
    parser.add_argument("plots", nargs="*", help=f"plots to write: {', '.join(PLOTS)} (default: all)")
    parser.add_argument("--touchstone", type=Path, default=ROOT / "build/touchstone",
                        help="folder of lna_CORNER.s2p and lna_CORNER_codeN.s2p")
    parser.add_argument("--model", type=Path, default=ROOT / "sweeps",
                        help="folder of model_CORNER.txt")
    parser.add_argument("--large-signal", type=Path, default=ROOT / "sweeps",
                        help="folder of large_signal_CORNER_codeN.txt")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder of the pictures")
    parser.add_argument("--f0", type=float, default=1.6, help="frequency of the markers, GHz")
    parser.add_argument("--q", type=float, default=15.0, help="coil Q of the frequency plot")
    return parser


def main(argv=None):
    parser = build_parser()
    arguments = parser.parse_args(argv)
    unknown = [name for name in arguments.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot named {unknown[0]} (plots: {', '.join(PLOTS)})")
    chosen = arguments.plots or list(PLOTS)
    f0 = arguments.f0 * 1e9

    try:
        # read every input before the first picture is written
        networks = tables = large_signal = code_networks = compression = None
        if "sparam" in chosen:
            networks = {}
            touchstone = [arguments.touchstone / f"lna_{corner}.s2p" for corner in CORNERS]
            for corner, path in zip(CORNERS, touchstone):
                print(f"plots: read {path}")
                networks[corner] = read_network(path)
        if "model" in chosen:
            tables = read_corner_tables(arguments.model, "model", CORNERS, MODEL_COLUMNS)
        if "large_signal" in chosen:
            large_signal = read_corner_tables(
                arguments.large_signal, "large_signal", LARGE_SIGNAL_CORNERS, LARGE_SIGNAL_COLUMNS,
                "_code0",
            )
        if "codes" in chosen:
            code_networks = {}
            code_sources = []
            for corner in CORNERS:
                for code in CODES:
                    path = arguments.touchstone / f"lna_{corner}_code{code}.s2p"
                    print(f"plots: read {path}")
                    code_networks[corner, code] = read_network(path)
                    code_sources.append(path)
        if "compression" in chosen:
            compression = {}
            for code in COMPRESSION_CODES:
                found = read_corner_tables(arguments.large_signal, "large_signal",
                                           LARGE_SIGNAL_CORNERS, COMPRESSION_COLUMNS, f"_code{code}")
                compression.update({(corner, code): table for corner, table in found.items()})

        # draw the pictures
        if networks is not None:
            plot_sparam(networks, touchstone, f0, arguments.out)
        if tables is not None:
            plot_model(tables, f0, arguments.q, arguments.out)
        if large_signal is not None:
            plot_large_signal(large_signal, arguments.out)
        if code_networks is not None:
            plot_codes(code_networks, code_sources, f0, arguments.out)
        if compression is not None:
            plot_compression(compression, arguments.out)
    except PlotError as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
