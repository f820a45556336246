"""Large-signal sweep tests"""

import shutil
from pathlib import Path

import numpy as np
import pytest

from lna_meas import MeasurementError, largesignal
from test_waveform import uneven_time

CASES = Path(__file__).parent / "cases"
F1, F2 = 1.60e9, 1.64e9
RAMP = 2e-9

DIODE_NAMES = {
    "in_vdd": "@d.xdut.xesdin.xd1.diodevdd_2kv[id]",
    "in_vss": "@d.xdut.xesdin.xd2.diodevss_2kv[id]",
    "out_vdd": "@d.xdut.xesdout.xd1.diodevdd_2kv[id]",
    "out_vss": "@d.xdut.xesdout.xd2.diodevss_2kv[id]",
}


def amplitude(dbm):
    """Return the peak voltage of a sine of dbm into 50 ohm."""
    return np.sqrt(2 * 50.0 * 1e-3 * 10 ** (dbm / 10))


def ends_of(count, first, step, long=None, long_from=None, top=None, top_from=None):
    """Return the end of every step: first, then step, long from long_from and top from top_from."""
    ends = [first]
    for index in range(1, count):
        if top_from is not None and index >= top_from:
            length = top
        elif long_from is not None and index >= long_from:
            length = long
        else:
            length = step
        ends.append(ends[-1] + length)
    return np.array(ends)


def held(time, ends, values):
    """Return a column that holds values[k] over step k, with no ramp."""
    index = np.clip(np.searchsorted(ends, time, side="left"), 0, len(values) - 1)
    return np.asarray(values, dtype=float)[index]


def ramped(time, ends, values):
    """Return the set power as the deck makes it, ramping in dB at each step's start."""
    index = np.clip(np.searchsorted(ends, time, side="left"), 0, len(values) - 1)
    starts = np.concatenate(([0.0], ends[:-1]))
    place = np.where(index > 0, index - 1 + np.minimum((time - starts[index]) / RAMP, 1.0), 0.0)
    return np.interp(place, np.arange(len(values)), values)


def record(mode=1, powers=(-20.0, -10.0, 0.0), gains=(15.0, 14.0, 12.0), window=5e-9,
           first=20e-9, step=20e-9, idd=(5e-3, 6e-3, 8e-3), low_im3=-40.0, high_im3=-34.0,
           probe_gain=(17.0, 17.5, 16.0), peaks=None, late_idd=None, source_error_db=0.0,
           f1=F1, f2=F2, long=None, long_from=None, top=None, top_from=None):
    """Return the columns of a stepped record with known figures.

    Every step holds its power for its whole span (the ramp only moves the
    set power), so each reading window sees exactly the figures given.
    """
    ends = ends_of(len(powers), first, step, long, long_from, top, top_from)
    stop = ends[-1]
    time = uneven_time(stop, 1e-12, 5e-12)
    pset = ramped(time, ends, powers)
    power = held(time, ends, powers)
    gain = held(time, ends, gains)

    # stepped tones, a fixed probe at f2 in mode 3, and IM3 products in mode 2
    source = 2.0 * amplitude(power + source_error_db) * np.cos(2 * np.pi * f1 * time)
    output = amplitude(power + gain) * np.cos(2 * np.pi * f1 * time + 0.3)
    if mode == 2:
        source += 2.0 * amplitude(power) * np.cos(2 * np.pi * f2 * time + 0.7)
        output += amplitude(power + gain - 2.0) * np.cos(2 * np.pi * f2 * time + 0.2)
        output += amplitude(low_im3) * np.cos(2 * np.pi * (2 * f1 - f2) * time)
        output += amplitude(high_im3) * np.cos(2 * np.pi * (2 * f2 - f1) * time)
    if mode == 3:
        source += 2.0 * amplitude(-30.0) * np.cos(2 * np.pi * f2 * time + 0.7)
        output += amplitude(-30.0 + held(time, ends, probe_gain)) * np.cos(
            2 * np.pi * f2 * time)

    # supply current into the positive terminal of Vsup is negative
    current = -held(time, ends, idd) + 1e-4 * np.cos(2 * np.pi * 0.2e9 * time)
    if late_idd is not None:
        current[time > stop - window] = -late_idd

    swing = np.sin(2 * np.pi * f1 * time)
    cascode = 1.0 - 0.3 * swing
    dump = 1.85 - 0.05 * swing
    columns = {
        "time": time,
        "v(first_time)": np.full_like(time, first),
        "v(step_time)": np.full_like(time, step),
        "v(long_time)": np.full_like(time, long or step),
        "v(long_from)": np.full_like(time, long_from or len(powers)),
        "v(top_time)": np.full_like(time, top or long or step),
        "v(top_from)": np.full_like(time, top_from or long_from or len(powers)),
        "v(ramp_time)": np.full_like(time, RAMP),
        "v(window)": np.full_like(time, window),
        "v(tones)": np.full_like(time, mode),
        "v(f1)": np.full_like(time, f1),
        "v(f2)": np.full_like(time, f2),
        "v(pset)": pset,
        "v(tone)": source,
        "v(rfin)": -0.2 * held(time, ends, (1.0, 2.0, 3.0)) * swing,
        "v(rfout)": output,
        "i(Vsup)": current,
        "v(xdut.xcore.b1)": 0.85 + 0.5 * swing,
        "v(xdut.e1)": 0.1 + 0.0 * swing,
        "v(xdut.xcore.cx)": cascode,
        "v(xdut.c2)": cascode + 1.0 + 1.1 * swing,
        "v(xdut.dump)": dump,
    }
    for unit in range(8):
        columns[f"v(xdut.xcore.xst_bl{unit})"] = np.full_like(time, 1.2 if unit == 3 else 1.45)
    for unit in range(1, 8):
        columns[f"v(xdut.xcore.xst_bd{unit})"] = np.full_like(time, 2.0 if unit == 5 else 1.73)

    # Each diode conducts on half of every period, to its own peak in each
    # step, and its junction capacitance carries 0.1 mA more, which id holds
    # and capcur holds alone.
    peaks = peaks or {"in_vdd": 1e-9, "in_vss": 1e-6, "out_vdd": 1e-8, "out_vss": 1e-4}
    half = np.maximum(swing, 0.0)
    capacitive = 1e-4 * np.cos(2 * np.pi * f1 * time)
    for key, name in DIODE_NAMES.items():
        columns[name] = peaks[key] * held(time, ends, (1.0, 10.0, 100.0)) * half + capacitive
        columns[name.replace("[id]", "[capcur]")] = capacitive
    return columns


def write(folder, columns, drop=None):
    columns = dict(columns)
    if drop:
        del columns[drop]

    # write the header with a space between names, as ngspice does for long ones
    header = " ".join(f"{name:<15s}" for name in columns)
    np.savetxt(folder / largesignal.DATA_FILE, np.column_stack(list(columns.values())),
               fmt="% .10e", header=header, comments="")


def run(folder, *options):
    arguments = largesignal.build_parser().parse_args(list(options))
    return largesignal.measure(folder, arguments)


def test_one_tone_steps(tmp_path):
    print("one tone in three steps")
    write(tmp_path, record())
    figures = run(tmp_path)
    assert figures["steps"] == 3
    for index, (power, gain, idd) in enumerate(zip((-20, -10, 0), (15, 14, 12), (5, 6, 8))):
        assert figures[f"set_dbm_{index}"] == pytest.approx(power, abs=1e-9)
        assert figures[f"pin_dbm_{index}"] == pytest.approx(power, abs=0.01)
        assert figures[f"gain_db_{index}"] == pytest.approx(gain, abs=0.01)
        assert figures[f"idd_ma_{index}"] == pytest.approx(idd, rel=1e-3)
        assert figures[f"settle_idd_pct_{index}"] < 0.05
        assert figures[f"settle_pout_db_{index}"] < 0.02
    assert "im3_dbm_0" not in figures
    assert figures["rfin_min_v_2"] == pytest.approx(-0.6, abs=1e-3)
    assert figures["vce_q1_peak_v_0"] == pytest.approx(1.2, abs=2e-3)
    assert figures["vce_q2_peak_v_0"] == pytest.approx(2.1, abs=2e-3)
    assert figures["vce_qd_peak_v_1"] == pytest.approx(1.1, abs=2e-3)
    assert figures["vcb_q2_peak_v_1"] == pytest.approx(1.6, abs=2e-3)
    assert figures["vcb_qd_peak_v_1"] == pytest.approx(0.17, abs=2e-3)
    assert figures["vcb_qd_min_v_1"] == pytest.approx(-0.2, abs=2e-3)
    assert figures["vbe_q1_min_v_2"] == pytest.approx(0.25, abs=2e-3)
    assert figures["dump_mean_v_2"] == pytest.approx(1.85, abs=1e-3)


def test_every_diode_in_its_own_column(tmp_path):
    print("four diodes with unequal currents")
    write(tmp_path, record())
    figures = run(tmp_path)
    for key, peak in (("in_vdd", 1e-9), ("in_vss", 1e-6), ("out_vdd", 1e-8), ("out_vss", 1e-4)):
        for index, scale in enumerate((1.0, 10.0, 100.0)):
            assert figures[f"esd_{key}_peak_ma_{index}"] == pytest.approx(
                peak * scale * 1e3, rel=1e-3)
            assert figures[f"esd_{key}_mean_ma_{index}"] == pytest.approx(
                peak * scale * 1e3 / np.pi, rel=1e-3)


@pytest.mark.parametrize("low_im3, high_im3", [(-40.0, -34.0), (-34.0, -40.0)])
def test_two_tones_in_both_orders(tmp_path, low_im3, high_im3):
    print("two tones, IM3 products", low_im3, high_im3)
    write(tmp_path, record(mode=2, window=25e-9, first=60e-9, step=60e-9, low_im3=low_im3,
                           high_im3=high_im3))
    figures = run(tmp_path)
    assert figures["pin_dbm_0"] == pytest.approx(-20.0, abs=0.01)
    assert figures["pout_dbm_0"] == pytest.approx(-6.0, abs=0.01)
    assert figures["gain_db_0"] == pytest.approx(14.0, abs=0.01)
    assert figures["im3_dbm_0"] == pytest.approx(-34.0, abs=0.02)
    assert figures["gain_db_1"] == pytest.approx(13.0, abs=0.01)


def test_probe_beside_a_jammer(tmp_path):
    print("probe tone at 1.6 GHz beside a jammer at 0.85 GHz")
    write(tmp_path, record(mode=3, window=20e-9, first=60e-9, step=60e-9, f1=0.85e9, f2=1.6e9))
    figures = run(tmp_path)
    for index, gain in enumerate((17.0, 17.5, 16.0)):
        assert figures[f"probe_in_dbm_{index}"] == pytest.approx(-30.0, abs=0.01)
        assert figures[f"probe_gain_db_{index}"] == pytest.approx(gain, abs=0.01)
    assert figures["pout_dbm_2"] == pytest.approx(12.0, abs=0.01)
    assert "im3_dbm_0" not in figures


def test_longer_steps_at_the_top(tmp_path):
    print("two short steps, then one of twice the length")
    write(tmp_path, record(first=20e-9, step=20e-9, long=40e-9, long_from=2,
                           late_idd=8.4e-3))
    figures = run(tmp_path)
    assert figures["steps"] == 3
    assert figures["gain_db_2"] == pytest.approx(12.0, abs=0.01)
    assert figures["idd_ma_1"] == pytest.approx(6.0, rel=1e-3)
    assert figures["idd_ma_2"] == pytest.approx(8.2, rel=2e-3)


def test_three_step_lengths(tmp_path):
    print("steps of 20, 30 and 40 ns")
    write(tmp_path, record(first=20e-9, step=20e-9, long=30e-9, long_from=1, top=40e-9,
                           top_from=2))
    figures = run(tmp_path)
    assert figures["steps"] == 3
    for index, gain in enumerate((15.0, 14.0, 12.0)):
        assert figures[f"gain_db_{index}"] == pytest.approx(gain, abs=0.01)
    columns = record(first=20e-9, step=20e-9, long=30e-9, long_from=1, top=40e-9, top_from=2)
    columns["v(top_time)"][:] = 35e-9
    write(tmp_path, columns)
    with pytest.raises(MeasurementError, match="not at the end of a step"):
        run(tmp_path)


def test_supply_step_in_the_last_window(tmp_path):
    print("supply current steps from 8.0 to 8.4 mA in the last window")
    write(tmp_path, record(late_idd=8.4e-3))
    figures = run(tmp_path)
    assert figures["idd_ma_2"] == pytest.approx(8.2, rel=2e-3)
    assert figures["settle_idd_pct_2"] == pytest.approx(0.4 / 8.2 * 100, rel=0.02)


def test_partial_record(tmp_path):
    print("a record that stops inside its third step")
    columns = record()
    keep = columns["time"] < 50e-9
    write(tmp_path, {name: values[keep] for name, values in columns.items()})
    with pytest.raises(MeasurementError, match="not at the end of a step"):
        run(tmp_path)
    figures = run(tmp_path, "--partial")
    assert figures["steps"] == 2
    assert figures["gain_db_1"] == pytest.approx(14.0, abs=0.01)
    assert "gain_db_2" not in figures


def test_wrong_schedule_and_source(tmp_path):
    print("windows that reach the ramp, and a source 0.1 dB off")
    write(tmp_path, record(window=20e-9))
    with pytest.raises(MeasurementError, match="do not fit"):
        run(tmp_path)
    write(tmp_path, record(source_error_db=0.1))
    with pytest.raises(MeasurementError, match="not the -20.000 dBm set"):
        run(tmp_path)
    write(tmp_path, record(window=4.8e-9))
    with pytest.raises(MeasurementError, match="not a whole number"):
        run(tmp_path)


def test_missing_and_garbled_inputs(tmp_path):
    print("no file, missing columns, a second diode, one window and a garbled file")
    with pytest.raises(MeasurementError, match="no such file"):
        run(tmp_path)
    write(tmp_path, record(), drop="v(xdut.c2)")
    with pytest.raises(MeasurementError, match="no column 'v\\(xdut.c2\\)'"):
        run(tmp_path)
    write(tmp_path, record(), drop="v(step_time)")
    with pytest.raises(MeasurementError, match="no column 'v\\(step_time\\)'"):
        run(tmp_path)
    write(tmp_path, record(), drop=DIODE_NAMES["out_vss"])
    with pytest.raises(MeasurementError, match="out_vss diode"):
        run(tmp_path)
    write(tmp_path, record(), drop=DIODE_NAMES["in_vdd"].replace("[id]", "[capcur]"))
    with pytest.raises(MeasurementError, match="no column '@d.xdut.xesdin.xd1.diodevdd_2kv\\[capcur\\]'"):
        run(tmp_path)
    columns = record()
    columns["@d.xdut.xesdin.xd9.diodevss_2kv[id]"] = columns[DIODE_NAMES["in_vss"]]
    write(tmp_path, columns)
    with pytest.raises(MeasurementError, match="two current columns for the in_vss diode"):
        run(tmp_path)
    write(tmp_path, record())
    with pytest.raises(MeasurementError, match="two windows"):
        run(tmp_path, "--periods", "1")
    shutil.copy(CASES / "garbled_steps.dat", tmp_path / largesignal.DATA_FILE)
    with pytest.raises(MeasurementError, match="non-numeric"):
        run(tmp_path)


def test_diode_found_under_another_instance_name(tmp_path):
    print("the diodes of an extracted rf_esd under other instance names")
    columns = record()
    for kind in ("[id]", "[capcur]"):
        old = DIODE_NAMES["in_vss"].replace("[id]", kind)
        columns[old.replace(".xd2.", ".xdn.")] = columns.pop(old)
    write(tmp_path, columns)
    figures = run(tmp_path)
    assert figures["esd_in_vss_peak_ma_0"] == pytest.approx(1e-3, rel=1e-3)


def test_command_line(tmp_path, capsys):
    print("command line, good and garbled")
    write(tmp_path, record())
    assert largesignal.main(["--dir", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    printed = dict(line.split(" = ") for line in lines if " = " in line)
    assert float(printed["gain_db_1"]) == pytest.approx(14.0, abs=0.01)
    assert float(printed["steps"]) == 3
    shutil.copy(CASES / "garbled_steps.dat", tmp_path / largesignal.DATA_FILE)
    assert largesignal.main(["--dir", str(tmp_path)]) == 1


def compressing(powers, knee, slope, gain=18.0):
    return [(power, gain - max(0.0, (power - knee) * slope)) for power in powers]


POWERS = list(range(-40, 1, 2))


def test_compression_point():
    print("gain falls 0.3 dB/dB above -20 dBm")
    rows = compressing(POWERS, -20.0, 0.3)
    assert largesignal.compression_point(rows) == pytest.approx(-20.0 + 1.0 / 0.3, abs=1e-9)

    # rows in any order, and a small expansion first
    rows = rows[::-1]
    rows[-2] = (-38, 18.4)
    assert largesignal.compression_point(rows) == pytest.approx(-20.0 + 1.0 / 0.3, abs=1e-9)
    assert largesignal.compression_point(compressing(POWERS, 10.0, 0.3)) == largesignal.ABOVE


def test_compression_with_failed_rows():
    print("failed runs below and above the crossing")
    rows = compressing(POWERS, -20.0, 0.3)
    with pytest.raises(largesignal.SweepError, match="-40 dBm, failed"):
        largesignal.compression_point([(-40, None)] + rows[1:])
    with pytest.raises(largesignal.SweepError, match="-30 dBm failed"):
        largesignal.compression_point([(p, None if p == -30 else g) for p, g in rows])
    late = [(p, None if p == -4 else g) for p, g in rows]
    assert largesignal.compression_point(late) == pytest.approx(-20.0 + 1.0 / 0.3, abs=1e-9)


def test_safe_input_power():
    print("peak VCE against 1.6 V")
    rows = [(power, 1.1 + 0.05 * (power + 40)) for power in POWERS]
    assert largesignal.safe_input_power(rows, 1.6) == pytest.approx(-30.0, abs=1e-9)
    assert largesignal.safe_input_power(rows[::-1], 1.6) == pytest.approx(-30.0, abs=1e-9)

    # the first crossing holds even where the peak falls back under the limit
    dip = [(power, 1.0 if power > -20 else peak) for power, peak in rows]
    assert largesignal.safe_input_power(dip, 1.6) == pytest.approx(-30.0, abs=1e-9)
    assert largesignal.safe_input_power(rows, 0.5) == largesignal.BELOW
    assert largesignal.safe_input_power(rows, 5.0) == largesignal.ABOVE
    with pytest.raises(largesignal.SweepError, match="not finite"):
        largesignal.safe_input_power([(-40, 1.0), (-38, float("nan"))], 1.6)


def test_current_onset_in_the_log():
    print("diode current rising 100 times in 10 dB")
    rows = [(-20, 1e-10), (-10, 1e-8), (0, 1e-4), (10, 1e-2)]
    assert largesignal.current_onset(rows, 1e-6) == pytest.approx(-5.0, abs=1e-9)
    assert largesignal.current_onset(rows[::-1], 1e-6) == pytest.approx(-5.0, abs=1e-9)
    assert largesignal.current_onset(rows, 1e-3) == pytest.approx(5.0, abs=1e-9)
    assert largesignal.current_onset(rows, 1.0) == largesignal.ABOVE
    assert largesignal.current_onset(rows, 1e-12) == largesignal.BELOW

    # reverse leakage counts as no current
    assert largesignal.current_onset([(-10, -1e-12), (0, 1e-3)], 1e-6) == pytest.approx(
        -10.0 + 12.0 / 15.0 * 10.0, abs=1e-9)
    with pytest.raises(largesignal.SweepError, match="-10 dBm failed"):
        largesignal.current_onset([(-20, 1e-10), (-10, None), (0, 1e-4)], 1e-6)


def test_gain_shift_either_way():
    print("gain rising before it falls, and falling alone")
    rising = [(-30, 17.0), (-20, 17.4), (-10, 18.6), (0, 15.0)]
    point, direction = largesignal.gain_shift_point(rising)
    assert point == pytest.approx(-20.0 + 0.6 / 1.2 * 10.0, abs=1e-9)
    assert direction == "up"
    falling = [(-30, 17.0), (-20, 16.8), (-10, 15.8), (0, 10.0)]
    point, direction = largesignal.gain_shift_point(falling[::-1])
    assert point == pytest.approx(-20.0 + 0.8 / 1.0 * 10.0, abs=1e-9)
    assert direction == "down"
    assert largesignal.gain_shift_point([(-30, 17.0), (0, 17.5)]) == (largesignal.ABOVE, "")
    with pytest.raises(largesignal.SweepError, match="-30 dBm, failed"):
        largesignal.gain_shift_point([(-30, None), (0, 17.5)])
