"""Large-signal sweep figures"""

import math
import sys

import numpy as np

from lna_meas import MeasurementError, cli, waveform, wrdata

DATA_FILES = {"twotone": "twotone.dat", "onetone": "onetone.dat"}
SOURCE = "v(tone)"
OUTPUT = "v(rfout)"
SUPPLY = "i(Vsup)"
CASCODE = "v(xdut.xcore.cx)"
COLLECTOR = "v(xdut.c2)"
EMITTER = "v(xdut.e1)"
DUMP = "v(xdut.dump)"
LOAD_BASES = tuple(f"v(xdut.xcore.xst_bl{unit})" for unit in range(8))
DUMP_BASES = tuple(f"v(xdut.xcore.xst_bd{unit})" for unit in range(1, 8))

ABOVE = "above the sweep"
BELOW = "below the sweep"


class SweepError(ValueError):
    """A summary that the rows of a sweep cannot give."""


def until(time, values, stop):
    """Return the record cut at stop, with an interpolated last point."""
    inside = time < stop
    return (
        np.append(time[inside], stop),
        np.append(values[inside], np.interp(stop, time, values)),
    )


def tone_powers(time, values, frequencies, duration, resistance, label):
    """Return the power in dBm of each frequency over the last duration of a record."""
    phasors = waveform.phasors(time, values, frequencies, duration, label=label)
    return [
        waveform.dbm(phasor, resistance, f"{label}: tone at {frequency:.6g} Hz")
        for phasor, frequency in zip(phasors, frequencies)
    ]


def available_dbm(time, source, frequencies, duration, resistance, label):
    """Return the available power of each tone of an open-circuit source voltage."""
    # a matched load sees half the open-circuit voltage
    return [
        power - 20.0 * math.log10(2.0)
        for power in tone_powers(time, source, frequencies, duration, resistance, label)
    ]


def read_record(path):
    """Return time and every column that the figures need, repeated time points dropped."""
    table = wrdata.read(path)
    columns = {}
    for name in (SOURCE, OUTPUT, SUPPLY, CASCODE, COLLECTOR, EMITTER, DUMP, *LOAD_BASES, *DUMP_BASES):
        time, columns[name] = waveform.signal(table, name)
    return table, time, columns


def window_figures(time, columns, frequencies, duration, arguments, label):
    """Return the source and output powers and the supply current over the last duration."""
    source = available_dbm(
        time, columns[SOURCE], frequencies, duration, arguments.rsource, f"{label} source"
    )
    output = tone_powers(
        time, columns[OUTPUT], frequencies, duration, arguments.rload, f"{label} output"
    )
    stop = time[-1]
    current = waveform.mean(time, columns[SUPPLY], stop - duration, stop, f"{label} supply")
    return source, output, -current


def measure(folder, arguments):
    label = DATA_FILES[arguments.mode]
    table, time, columns = read_record(folder / label)
    window = arguments.window
    duration = arguments.periods * window
    if arguments.periods < 2:
        table.fail("the settling check needs at least two windows")

    # choose the tones of the mode
    f1 = arguments.f1
    if arguments.mode == "twotone":
        f2 = arguments.f2
        if f2 <= f1:
            table.fail(f"f2 ({f2:.6g} Hz) must be above f1 ({f1:.6g} Hz)")
        if 2.0 * f1 - f2 <= 0.0:
            table.fail(f"2 f1 - f2 is {2.0 * f1 - f2:.6g} Hz, not positive")
        fundamentals = [f1, f2]
        products = [2.0 * f1 - f2, 2.0 * f2 - f1]
    else:
        fundamentals = [f1]
        products = []

    # read the measured windows
    source, output, current = window_figures(
        time, columns, fundamentals + products, duration, arguments, label
    )
    tones = len(fundamentals)
    pin = float(np.mean(source[:tones]))
    pout = float(np.mean(output[:tones]))
    if current <= 0.0:
        table.fail(f"mean supply current is {current * 1e3:.6g} mA, not positive")

    # compare the last window with the one before it
    cut = time[-1] - window
    earlier_time = until(time, columns[OUTPUT], cut)[0]
    earlier = {name: until(time, values, cut)[1] for name, values in columns.items()}
    _, last_output, last_current = window_figures(
        time, columns, fundamentals, window, arguments, f"{label} last window"
    )
    _, earlier_output, earlier_current = window_figures(
        earlier_time, earlier, fundamentals, window, arguments, f"{label} window before"
    )
    settle_current = abs(last_current - earlier_current) / current * 100.0
    settle_power = abs(float(np.mean(last_output)) - float(np.mean(earlier_output)))

    # take the peak junction voltages in the measured windows
    measured = time >= time[-1] - duration
    window_of = {name: values[measured] for name, values in columns.items()}
    cascode = window_of[CASCODE]
    collector = window_of[COLLECTOR]
    dump = window_of[DUMP]
    vce_q1 = cascode - window_of[EMITTER]
    vce_q2 = collector - cascode
    vce_qd = dump - cascode
    vcb_q2 = np.max([collector - window_of[base] for base in LOAD_BASES], axis=0)
    vcb_qd = [dump - window_of[base] for base in DUMP_BASES]

    figures = {
        "pin_dbm": pin,
        "pout_dbm": pout,
        "gain_db": pout - pin,
    }
    if products:
        figures["im3_dbm"] = max(output[tones:])
    figures.update(
        {
            "idd_ma": current * 1e3,
            "vce_q1_peak_v": float(vce_q1.max()),
            "vce_q2_peak_v": float(vce_q2.max()),
            "vce_qd_peak_v": float(vce_qd.max()),
            "vcb_q2_peak_v": float(vcb_q2.max()),
            "vcb_qd_peak_v": float(np.max(vcb_qd)),
            "vcb_qd_min_v": float(np.min(vcb_qd)),
            "dump_mean_v": waveform.mean(time, columns[DUMP], time[-1] - duration, time[-1],
                                         f"{label} DUMP"),
            "dump_peak_v": float(dump.max()),
            "dump_min_v": float(dump.min()),
            "settle_idd_pct": settle_current,
            "settle_pout_db": settle_power,
        }
    )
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


def compression_point(rows, drop=1.0):
    """Return the input power where the gain has fallen drop dB below that of the lowest row."""
    rows = sorted(rows, key=lambda row: row[0])
    if not rows:
        raise SweepError("gain: no rows")
    lowest_power, small_signal = rows[0]
    if small_signal is None:
        raise SweepError(f"gain: the run at the lowest input power, {lowest_power:g} dBm, failed")

    # the crossing of the loss below the small-signal gain
    loss = [(power, None if gain is None else small_signal - gain) for power, gain in rows]
    return first_crossing(loss, drop, "gain compression")


def safe_input_power(rows, limit):
    """Return the input power below which no peak voltage passes limit."""
    return first_crossing(rows, limit, "peak VCE")


def build_parser():
    parser = cli.parser("largesignal", "Gain, IM3, supply current and peak VCE at one input power.")
    parser.add_argument("mode", choices=sorted(DATA_FILES), help="two tones or one")
    parser.add_argument("--f1", type=cli.positive, default=1.60e9, help="lower or only tone, Hz")
    parser.add_argument("--f2", type=cli.positive, default=1.64e9, help="upper tone, Hz")
    parser.add_argument("--rsource", type=cli.positive, default=50.0, help="source resistance, ohm")
    cli.tone_window_options(parser)
    return parser


def main(argv=None):
    return cli.run("largesignal", build_parser(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
