"""Large-signal sweep figures"""

import math
import re
import sys

import numpy as np

from lna_meas import MeasurementError, cli, waveform, wrdata

DATA_FILE = "steps.dat"

# schedule and source settings, constant columns of the record
FIRST_TIME = "v(first_time)"
STEP_TIME = "v(step_time)"
LONG_TIME = "v(long_time)"
LONG_FROM = "v(long_from)"
TOP_TIME = "v(top_time)"
TOP_FROM = "v(top_from)"
RAMP_TIME = "v(ramp_time)"
WINDOW = "v(window)"
TONES = "v(tones)"
F1 = "v(f1)"
F2 = "v(f2)"

SET_POWER = "v(pset)"
SOURCE = "v(tone)"
PAD_IN = "v(rfin)"
OUTPUT = "v(rfout)"
SUPPLY = "i(Vsup)"
BASE = "v(xdut.xcore.b1)"
EMITTER = "v(xdut.e1)"
CASCODE = "v(xdut.xcore.cx)"
COLLECTOR = "v(xdut.c2)"
DUMP = "v(xdut.dump)"
LOAD_BASES = tuple(f"v(xdut.xcore.xst_bl{unit})" for unit in range(8))
DUMP_BASES = tuple(f"v(xdut.xcore.xst_bd{unit})" for unit in range(1, 8))
SIGNALS = (
    SET_POWER, SOURCE, PAD_IN, OUTPUT, SUPPLY, BASE, EMITTER, CASCODE, COLLECTOR, DUMP,
    *LOAD_BASES, *DUMP_BASES,
)

# the kit's diode element inside each rf_esd, whatever the instance is called;
# its id holds the junction capacitance's current, capcur that alone
DIODE = re.compile(r"^(@d\.xdut\.xesd(in|out)\.[a-z0-9_$]+\.diodev(dd|ss)_2kv)\[id\]$",
                   re.IGNORECASE)
DIODES = ("in_vdd", "in_vss", "out_vdd", "out_vss")

# the source must deliver the power that the deck set, and the set power must
# hold still over the reading windows
PIN_TOLERANCE_DB = 0.05
SET_TOLERANCE_DB = 1e-6

# The supply's drift is relative to its mean current, but never to less than
# this, because with EN low the mean is leakage.
CURRENT_FLOOR = 1e-6

# modes of the stepped source
ONE_TONE, TWO_TONES, PROBED = 1, 2, 3

ABOVE = "above the sweep"
BELOW = "below the sweep"


class SweepError(ValueError):
    """A summary that the rows of a sweep cannot give."""


def span(time, values, start, stop):
    """Return the record cut to [start, stop], with interpolated end points."""
    inside = (time > start) & (time < stop)
    return (
        np.concatenate(([start], time[inside], [stop])),
        np.concatenate(([np.interp(start, time, values)], values[inside],
                        [np.interp(stop, time, values)])),
    )


def dbm_of(time, values, frequencies, start, stop, resistance, label):
    """Return the power in dBm of each frequency over [start, stop]."""
    cut_time, cut = span(time, values, start, stop)
    phasors = waveform.phasors(cut_time, cut, frequencies, stop - start, label=label)
    return [
        waveform.dbm(phasor, resistance, f"{label}: tone at {frequency:.6g} Hz")
        for phasor, frequency in zip(phasors, frequencies)
    ]


def constant(table, name):
    """Return the value of a column that the deck holds constant."""
    values = table.real(name)
    if np.ptp(values) > 1e-9 * max(abs(values[0]), 1e-30):
        table.fail(f"column '{name}' is not constant")
    return float(values[0])


def diode_columns(table):
    """Return the total and capacitive current columns of each ESD diode, by pad and kind."""
    found = {}
    for name in table.names:
        match = DIODE.match(name)
        if not match:
            continue
        key = f"{match.group(2).lower()}_v{match.group(3).lower()}"
        if key in found:
            table.fail(f"two current columns for the {key} diode: {found[key][0]}, {name}")
        found[key] = (name, f"{match.group(1)}[capcur]")
    missing = [key for key in DIODES if key not in found]
    if missing:
        table.fail(f"no current column of the {', '.join(missing)} diode")
    return found


def step_ends(durations, stop):
    """Return the end of every step that ends by stop; durations(k) gives step k's length."""
    ends = [durations(0)]
    while True:
        end = ends[-1] + durations(len(ends))
        if end > stop * (1.0 + 1e-9):
            return ends
        ends.append(end)


def schedule(table, time, periods, partial=False):
    """Return (end, reading start) of every step, checked against the record.

    The first step lasts first_time and the next ones step_time, those from
    step long_from on long_time and those from step top_from on top_time. A
    partial record, from a run that stopped, gives the steps that it
    finished.
    """
    first = constant(table, FIRST_TIME)
    step = constant(table, STEP_TIME)
    long = constant(table, LONG_TIME)
    long_from = round(constant(table, LONG_FROM))
    top = constant(table, TOP_TIME)
    top_from = round(constant(table, TOP_FROM))
    ramp = constant(table, RAMP_TIME)
    window = constant(table, WINDOW)
    if min(first, step, long, top, ramp, window) <= 0.0 or not 1 <= long_from <= top_from:
        table.fail("the schedule's times must be positive, and 1 <= long_from <= top_from")

    def durations(index):
        if index == 0:
            return first
        return top if index >= top_from else long if index >= long_from else step

    stop = time[-1]
    if stop < first * (1.0 - 1e-9):
        table.fail(f"the record stops at {stop:.6g} s, inside the first step")
    ends = step_ends(durations, stop)
    if not partial and abs(ends[-1] - stop) > 1e-6 * stop:
        table.fail(f"the record ends at {stop:.6g} s, not at the end of a step")
    reading = periods * window
    shortest = min(durations(index) for index in range(len(ends)))
    if reading > shortest - ramp:
        table.fail(f"{periods} windows of {window:.6g} s do not fit in a step after its ramp")
    return window, [(end, end - reading) for end in ends]


def frequencies_of(table):
    """Return the stepped tones, the fixed probe tone (or None) and the IM3 products."""
    tones = round(constant(table, TONES))
    f1 = constant(table, F1)
    f2 = constant(table, F2)
    if tones == ONE_TONE:
        return [f1], None, []
    if tones == TWO_TONES:
        if f2 <= f1:
            table.fail(f"f2 ({f2:.6g} Hz) must be above f1 ({f1:.6g} Hz)")
        return [f1, f2], None, [2.0 * f1 - f2, 2.0 * f2 - f1]
    if tones == PROBED:
        if f2 == f1:
            table.fail("the probe tone must differ from the stepped one")
        return [f1], f2, []
    table.fail(f"tones is {tones}, not 1, 2 or 3")


def window_powers(time, columns, frequencies, start, stop, arguments, label):
    """Return the available source power and the output power of each frequency."""
    source = [
        power - 20.0 * math.log10(2.0)
        for power in dbm_of(time, columns[SOURCE], frequencies, start, stop, arguments.rsource,
                            f"{label} source")
    ]
    output = dbm_of(time, columns[OUTPUT], frequencies, start, stop, arguments.rload,
                    f"{label} output")
    return source, output


def step_figures(time, columns, tones, probe, products, end, start, window, arguments, label):
    """Return the figures of one step, read over [start, end]."""
    frequencies = tones + ([probe] if probe else []) + products

    # check the set power, ignoring the end point, where the next ramp may start
    inside = columns[SET_POWER][(time > start) & (time < end)]
    if len(inside) < 2:
        raise MeasurementError(f"{label}: no time points inside the reading windows")
    if np.ptp(inside) > SET_TOLERANCE_DB:
        raise MeasurementError(f"{label}: the set power moves inside the reading windows")
    set_power = float(inside[-1])

    # delivered and output powers
    source, output = window_powers(time, columns, frequencies, start, end, arguments, label)
    count = len(tones)
    pin = float(np.mean(source[:count]))
    if abs(pin - set_power) > PIN_TOLERANCE_DB:
        raise MeasurementError(
            f"{label}: the source delivers {pin:.3f} dBm a tone, not the {set_power:.3f} dBm set"
        )
    current = -waveform.mean(time, columns[SUPPLY], start, end, f"{label} supply")
    figures = {
        "set_dbm": set_power,
        "pin_dbm": pin,
        "pout_dbm": float(np.mean(output[:count])),
    }
    figures["gain_db"] = figures["pout_dbm"] - pin
    if products:
        figures["im3_dbm"] = max(output[count + (1 if probe else 0):])
    if probe:
        figures["probe_in_dbm"] = source[count]
        figures["probe_out_dbm"] = output[count]
        figures["probe_gain_db"] = output[count] - source[count]
    figures["idd_ma"] = current * 1e3

    # drift between the last window and the one before
    middle = end - window
    _, last = window_powers(time, columns, frequencies, middle, end, arguments, f"{label} last")
    _, before = window_powers(time, columns, frequencies, middle - window, middle, arguments,
                              f"{label} before")
    last_current = -waveform.mean(time, columns[SUPPLY], middle, end, label)
    before_current = -waveform.mean(time, columns[SUPPLY], middle - window, middle, label)
    watched = count if not probe else count + 1
    scale = max(abs(current), CURRENT_FLOOR)
    figures["settle_idd_pct"] = abs(last_current - before_current) / scale * 100.0
    figures["settle_pout_db"] = max(
        abs(after - earlier) for after, earlier in zip(last[:watched], before[:watched])
    )

    # junctions over the reading windows
    taken = (time >= start) & (time <= end)
    held = {name: values[taken] for name, values in columns.items()}
    cascode = held[CASCODE]
    collector = held[COLLECTOR]
    dump = held[DUMP]
    vcb_qd = [dump - held[base] for base in DUMP_BASES]
    figures.update(
        {
            "vce_q1_peak_v": float(np.max(cascode - held[EMITTER])),
            "vce_q2_peak_v": float(np.max(collector - cascode)),
            "vce_qd_peak_v": float(np.max(dump - cascode)),
            "vcb_q2_peak_v": float(np.max([collector - held[base] for base in LOAD_BASES])),
            "vcb_qd_peak_v": float(np.max(vcb_qd)),
            "vcb_qd_min_v": float(np.min(vcb_qd)),
            "vbe_q1_min_v": float(np.min(held[BASE] - held[EMITTER])),
            "dump_mean_v": waveform.mean(time, columns[DUMP], start, end, f"{label} DUMP"),
            "dump_peak_v": float(np.max(dump)),
            "dump_min_v": float(np.min(dump)),
            "rfin_peak_v": float(np.max(held[PAD_IN])),
            "rfin_min_v": float(np.min(held[PAD_IN])),
            "rfout_peak_v": float(np.max(held[OUTPUT])),
            "rfout_min_v": float(np.min(held[OUTPUT])),
        }
    )

    # ESD diodes, forward conduction positive
    for key in DIODES:
        values = columns[key]
        figures[f"esd_{key}_peak_ma"] = float(np.max(values[taken])) * 1e3
        figures[f"esd_{key}_mean_ma"] = waveform.mean(time, values, start, end, label) * 1e3
    return figures


def measure(folder, arguments):
    table = wrdata.read(folder / DATA_FILE)
    if arguments.periods < 2:
        table.fail("the settling check needs at least two windows")
    time = None
    columns = {}
    for name in SIGNALS:
        time, columns[name] = waveform.signal(table, name)
    # the conduction current of each diode, its capacitance's taken off
    diodes = diode_columns(table)
    for key, (total, capacitive) in diodes.items():
        columns[key] = waveform.signal(table, total)[1] - waveform.signal(table, capacitive)[1]
    window, ends = schedule(table, time, arguments.periods, arguments.partial)
    tones, probe, products = frequencies_of(table)

    # one set of figures a step, named by the step's number
    figures = {"steps": len(ends)}
    for index, (end, start) in enumerate(ends):
        values = step_figures(time, columns, tones, probe, products, end, start, window,
                              arguments, f"step {index}")
        figures.update({f"{name}_{index}": value for name, value in values.items()})
    return figures


def first_crossing(rows, level, label):
    """Return the input power where values first rise above level, by linear interpolation.

    rows are (input power, value) pairs, value None for a failed run. The
    answer is BELOW if the lowest row is already above level and ABOVE if
    no row is.
    """
    rows = sorted(rows, key=lambda row: row[0])
    if not rows:
        raise SweepError(f"{label}: no rows")
    previous = None
    for power, value in rows:
        if value is None:
            raise SweepError(f"{label}: the run at {power:g} dBm failed before any crossing")
        if not math.isfinite(value):
            raise SweepError(f"{label}: the value at {power:g} dBm is not finite")
        if value > level:
            if previous is None:
                return BELOW
            low_power, low_value = previous
            return low_power + (level - low_value) / (value - low_value) * (power - low_power)
        previous = (power, value)
    return ABOVE


def current_onset(rows, level, label="diode current"):
    """Return the input power where a current first passes level, interpolated in log10.

    A diode's current grows about exponentially with its swing, so the
    crossing is read on its logarithm; a current at or below zero counts as
    1e-18 A.
    """
    floor = 1e-18
    logged = [
        (power, None if value is None else math.log10(max(value, floor)))
        for power, value in rows
    ]
    return first_crossing(logged, math.log10(level), label)


def lowest_gain(rows, label, lowest="power"):
    """Return the rows in order of power and the gain of the lowest, which must have converged."""
    rows = sorted(rows, key=lambda row: row[0])
    if not rows:
        raise SweepError(f"{label}: no rows")
    lowest_power, gain = rows[0]
    if gain is None:
        raise SweepError(f"{label}: the run at the lowest {lowest}, {lowest_power:g} dBm, failed")
    return rows, gain


def compression_point(rows, drop=1.0):
    """Return the input power where the gain has fallen drop dB below that of the lowest row."""
    rows, small_signal = lowest_gain(rows, "gain", "input power")

    # the crossing of the loss below the small-signal gain
    loss = [(power, None if gain is None else small_signal - gain) for power, gain in rows]
    return first_crossing(loss, drop, "gain compression")


def gain_shift_point(rows, shift=1.0):
    """Return the power where the gain first moves shift dB either way from that of the lowest row.

    The answer is the crossing and the direction, "up" or "down".
    """
    rows, reference = lowest_gain(rows, "gain shift")
    moved = [(power, None if gain is None else abs(gain - reference)) for power, gain in rows]
    point = first_crossing(moved, shift, "gain shift")
    if isinstance(point, str):
        return point, ""
    for power, gain in rows:
        if gain is not None and power >= point:
            return point, "up" if gain > reference else "down"
    raise SweepError("gain shift: no row above the crossing")


def safe_input_power(rows, limit):
    """Return the input power below which no peak voltage passes limit."""
    return first_crossing(rows, limit, "peak VCE")


def build_parser():
    parser = cli.parser("largesignal", "Figures of every input power step of a large-signal run.")
    parser.add_argument("--rsource", type=cli.positive, default=50.0, help="source resistance, ohm")
    parser.add_argument("--rload", type=cli.positive, default=50.0, help="load resistance, ohm")
    parser.add_argument(
        "--periods", type=cli.count, default=2, help="whole windows read at the end of each step"
    )
    parser.add_argument(
        "--partial", action="store_true", help="read the finished steps of a run that stopped"
    )
    return parser


def main(argv=None):
    return cli.run("largesignal", build_parser(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
