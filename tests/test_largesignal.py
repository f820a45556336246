"""Large-signal sweep tests"""

import shutil
from pathlib import Path

import numpy as np
import pytest

from lna_meas import MeasurementError, largesignal
from test_waveform import uneven_time

CASES = Path(__file__).parent / "cases"
F1, F2 = 1.60e9, 1.64e9
STOP = 80e-9


def amplitude(dbm):
    """Return the peak voltage of a sine of dbm into 50 ohm."""
    return np.sqrt(2 * 50.0 * 1e-3 * 10 ** (dbm / 10))


def sines(time, levels):
    """Return a sum of cosines at {frequency: dBm into 50 ohm}, with fixed phases."""
    total = np.zeros_like(time)
    for index, (frequency, dbm) in enumerate(levels.items()):
        total += amplitude(dbm) * np.cos(2 * np.pi * frequency * time + 0.7 * index)
    return total


def record(time, mode="twotone", low_im3=-40.0, high_im3=-34.0, idd=5e-3, late_idd=None,
           low_base=3, high_base=5):
    """Return the columns of a bench record with known figures.

    Each tone is -20 dBm available, the output tones are -5 and -7 dBm, Q1
    peaks at 1.2 V and Q2 at 2.1 V in the last 50 ns, and a larger swing
    dies out before that. DUMP swings 1.85 +- 0.05 V, so QD's VCE peaks at
    1.1 V. The load units' bases sit at 1.45 V but unit low_base at 1.2 V, so
    Q2's VCB peaks at 1.6 V. The dump units' bases sit at 1.73 V but unit
    high_base at 2.0 V, so QD's VCB spans -0.2 to 0.17 V.
    """
    frequencies = [F1, F2] if mode == "twotone" else [F1]

    # the open-circuit source is twice the voltage into a matched load
    source = 2.0 * sines(time, {frequency: -20.0 for frequency in frequencies})
    levels = {F1: -5.0}
    if mode == "twotone":
        levels.update({F2: -7.0, 2 * F1 - F2: low_im3, 2 * F2 - F1: high_im3})
    output = sines(time, levels) + 0.01 * np.cos(2 * np.pi * 3 * F1 * time)

    # supply current into the positive terminal of Vsup is negative
    current = np.full_like(time, -idd) + 1e-4 * np.cos(2 * np.pi * (F2 - F1) * time)
    if late_idd is not None:
        current[time > STOP - 25e-9] = -late_idd

    swing = np.sin(2 * np.pi * F1 * time)
    early = np.where(time < STOP - 55e-9, 2.0, 1.0)
    cascode = 1.0 - 0.3 * swing
    dump = 1.85 - 0.05 * swing
    columns = {
        "time": time,
        "v(tone)": source,
        "v(rfout)": output,
        "i(Vsup)": current,
        "v(xdut.xcore.cx)": cascode,
        "v(xdut.c2)": cascode + (1.0 + 1.1 * swing) * early,
        "v(xdut.e1)": 0.1 - 0.1 * swing * (early - 1.0),
        "v(xdut.dump)": dump,
    }
    for unit in range(8):
        level = 1.2 if unit == low_base else 1.45
        columns[f"v(xdut.xcore.xst_bl{unit})"] = np.full_like(time, level)
    for unit in range(1, 8):
        level = 2.0 if unit == high_base else 1.73
        columns[f"v(xdut.xcore.xst_bd{unit})"] = np.full_like(time, level)
    return columns


def write(folder, mode="twotone", drop=None, **options):
    time = uneven_time(STOP, 3e-12, 9e-12)
    columns = record(time, mode, **options)
    if drop:
        del columns[drop]

    # write the header with a space between names, as ngspice does for long ones
    header = " ".join(f"{name:<15s}" for name in columns)
    np.savetxt(
        folder / largesignal.DATA_FILES[mode],
        np.column_stack(list(columns.values())),
        fmt="% .10e",
        header=header,
        comments="",
    )


def run(folder, mode="twotone", *options):
    arguments = largesignal.build_parser().parse_args([mode, *options])
    return largesignal.measure(folder, arguments)


@pytest.mark.parametrize("low_im3, high_im3", [(-40.0, -34.0), (-34.0, -40.0)])
def test_two_tones_in_both_orders(tmp_path, low_im3, high_im3):
    print("two tones, IM3 products", low_im3, high_im3)
    write(tmp_path, low_im3=low_im3, high_im3=high_im3)
    figures = run(tmp_path)
    assert figures["pin_dbm"] == pytest.approx(-20.0, abs=0.01)
    assert figures["pout_dbm"] == pytest.approx(-6.0, abs=0.01)
    assert figures["gain_db"] == pytest.approx(14.0, abs=0.01)
    assert figures["im3_dbm"] == pytest.approx(-34.0, abs=0.02)
    assert figures["idd_ma"] == pytest.approx(5.0, rel=1e-3)
    assert figures["vce_q1_peak_v"] == pytest.approx(1.2, abs=2e-3)
    assert figures["vce_q2_peak_v"] == pytest.approx(2.1, abs=2e-3)
    assert figures["settle_idd_pct"] < 1e-3
    assert figures["settle_pout_db"] < 1e-3


@pytest.mark.parametrize("low_base, high_base", [(0, 7), (7, 1), (3, 5)])
def test_unit_junctions_in_every_order(tmp_path, low_base, high_base):
    print(f"lowest load base in unit {low_base}, highest dump base in unit {high_base}")
    write(tmp_path, "onetone", low_base=low_base, high_base=high_base)
    figures = run(tmp_path, "onetone")
    assert figures["vce_qd_peak_v"] == pytest.approx(1.1, abs=2e-3)
    assert figures["vcb_q2_peak_v"] == pytest.approx(1.6, abs=2e-3)
    assert figures["vcb_qd_peak_v"] == pytest.approx(0.17, abs=2e-3)
    assert figures["vcb_qd_min_v"] == pytest.approx(-0.2, abs=2e-3)
    assert figures["dump_mean_v"] == pytest.approx(1.85, abs=1e-3)
    assert figures["dump_peak_v"] == pytest.approx(1.9, abs=2e-3)
    assert figures["dump_min_v"] == pytest.approx(1.8, abs=2e-3)


def test_one_tone(tmp_path):
    print("one tone")
    write(tmp_path, "onetone", idd=8e-3)
    figures = run(tmp_path, "onetone")
    assert "im3_dbm" not in figures
    assert figures["pin_dbm"] == pytest.approx(-20.0, abs=0.01)
    assert figures["gain_db"] == pytest.approx(15.0, abs=0.01)
    assert figures["idd_ma"] == pytest.approx(8.0, rel=1e-3)
    assert figures["vce_q2_peak_v"] == pytest.approx(2.1, abs=2e-3)


def test_supply_step_in_the_last_window(tmp_path):
    print("supply current steps from 5.0 to 5.2 mA in the last window")
    write(tmp_path, idd=5e-3, late_idd=5.2e-3)
    figures = run(tmp_path)
    assert figures["idd_ma"] == pytest.approx(5.1, rel=2e-3)
    assert figures["settle_idd_pct"] == pytest.approx(0.2 / 5.1 * 100, rel=0.02)


def test_reversed_supply_fails(tmp_path):
    print("supply current of the wrong sign")
    write(tmp_path, idd=-5e-3)
    with pytest.raises(MeasurementError, match="not positive"):
        run(tmp_path)


def test_missing_and_garbled_inputs(tmp_path):
    print("no file, a missing column, one window and a garbled file")
    with pytest.raises(MeasurementError, match="no such file"):
        run(tmp_path)
    write(tmp_path, drop="v(xdut.c2)")
    with pytest.raises(MeasurementError, match="no column 'v\\(xdut.c2\\)'"):
        run(tmp_path)
    write(tmp_path, drop="v(xdut.xcore.xst_bd7)")
    with pytest.raises(MeasurementError, match="no column 'v\\(xdut.xcore.xst_bd7\\)'"):
        run(tmp_path)
    write(tmp_path)
    with pytest.raises(MeasurementError, match="two windows"):
        run(tmp_path, "twotone", "--periods", "1")
    shutil.copy(CASES / "garbled_twotone.dat", tmp_path / "twotone.dat")
    with pytest.raises(MeasurementError, match="non-numeric"):
        run(tmp_path)


def test_command_line(tmp_path, capsys):
    print("command line, good and garbled")
    write(tmp_path, "onetone")
    assert largesignal.main(["onetone", "--dir", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    printed = dict(line.split(" = ") for line in lines if " = " in line)
    assert float(printed["gain_db"]) == pytest.approx(15.0, abs=0.01)
    shutil.copy(CASES / "garbled_twotone.dat", tmp_path / "onetone.dat")
    assert largesignal.main(["onetone", "--dir", str(tmp_path)]) == 1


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
