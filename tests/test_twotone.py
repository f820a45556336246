"""Two-tone IIP3 tests"""

import numpy as np
import pytest

from lna_meas import MeasurementError, twotone, wrdata
from test_waveform import uneven_time

F1, F2 = 1.60e9, 1.64e9


def amplitude(dbm):
    """Return the peak voltage of a sine of dbm into 50 ohm."""
    return np.sqrt(2 * 50.0 * 1e-3 * 10 ** (dbm / 10))


def tones(time, levels):
    """Return a sum of cosines at {frequency: dBm}, with arbitrary phases."""
    generator = np.random.default_rng(7)
    total = np.zeros_like(time)
    for frequency, dbm in levels.items():
        phase = generator.uniform(0, 2 * np.pi)
        total += amplitude(dbm) * np.cos(2 * np.pi * frequency * time + phase)
    return total


def write_output(folder, time, values, column="v(rfout)"):
    wrdata.write(folder / twotone.DATA_FILE, {"time": time, column: values})


def run(folder, *options):
    return twotone.measure(folder, twotone.build_parser().parse_args(list(options)))


def amplifier_output(time, low_im3, high_im3, f2_dbm=-10.0):
    levels = {F1: -10.0, F2: f2_dbm, 2 * F1 - F2: low_im3, 2 * F2 - F1: high_im3}

    # add products that must stay out of the bins
    levels.update({2 * F1: -30.0, F1 + F2: -25.0, 3 * F1: -40.0, F2 - F1: -35.0})
    values = 0.4 + tones(time, levels)

    # start with a larger swing that has died out before the windows
    return values * np.where(time < 8e-9, 3.0, 1.0)


@pytest.mark.parametrize(
    "low_im3, high_im3, iip3_low, iip3_high",
    [(-70.0, -64.0, 0.0, -3.0), (-64.0, -70.0, -3.0, 0.0)],
)
def test_iip3_in_both_orders(tmp_path, low_im3, high_im3, iip3_low, iip3_high):
    time = uneven_time(60e-9, 1e-12, 3e-12)
    write_output(tmp_path, time, amplifier_output(time, low_im3, high_im3))
    figures = run(tmp_path)
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["p_fund_dbm"] == pytest.approx(-10.0, abs=0.01)
    assert figures["p_im3_dbm"] == pytest.approx(-64.0, abs=0.02)
    assert figures["iip3_low_dbm"] == pytest.approx(iip3_low, abs=0.02)
    assert figures["iip3_high_dbm"] == pytest.approx(iip3_high, abs=0.02)
    assert figures["iip3_dbm"] == pytest.approx(-3.0, abs=0.02)


def test_unequal_fundamentals_and_pin(tmp_path):
    time = uneven_time(60e-9, 1e-12, 3e-12)
    write_output(tmp_path, time, amplifier_output(time, -70.0, -64.0, f2_dbm=-12.0))
    figures = run(tmp_path, "--pin-dbm", "-35")
    assert figures["p_fund_dbm"] == pytest.approx(-11.0, abs=0.01)
    assert figures["gain_db"] == pytest.approx(24.0, abs=0.01)
    assert figures["iip3_low_dbm"] == pytest.approx(-5.0, abs=0.02)
    assert figures["iip3_high_dbm"] == pytest.approx(-9.0, abs=0.02)
    assert figures["iip3_dbm"] == pytest.approx(-9.0, abs=0.02)


def test_cubic_amplifier(tmp_path):
    # y = a1 x - a3 x^3 has IIP3 = 4 a1 / (3 a3) in volts squared
    a1, a3, swing = 10.0, 100.0, 0.01
    time = uneven_time(60e-9, 1e-12, 3e-12)
    source = swing * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time + 1.0))
    write_output(tmp_path, time, a1 * source - a3 * source**3)

    pin = 10 * np.log10(swing**2 / 100 / 1e-3)
    expected = 10 * np.log10(4 * a1 / (3 * a3) / 100 / 1e-3)
    figures = run(tmp_path, "--pin-dbm", str(pin))
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.1)
    assert figures["iip3_low_dbm"] == pytest.approx(figures["iip3_high_dbm"], abs=0.01)
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.05)


def test_window_options(tmp_path):
    time = uneven_time(40e-9, 1e-12, 3e-12)
    write_output(tmp_path, time, amplifier_output(time, -70.0, -64.0), column="v(out)")
    with pytest.raises(MeasurementError, match="no column 'v\\(rfout\\)'"):
        run(tmp_path)

    # two windows do not fit in 40 ns, one does
    with pytest.raises(MeasurementError, match="record spans"):
        run(tmp_path, "--column", "v(out)")
    figures = run(tmp_path, "--column", "v(out)", "--periods", "1")
    assert figures["iip3_dbm"] == pytest.approx(-3.0, abs=0.02)

    # 24 ns is not a common period of the tones
    with pytest.raises(MeasurementError, match="not a whole number"):
        run(tmp_path, "--column", "v(out)", "--periods", "1", "--window", "24e-9")


def test_swapped_tones_fail(tmp_path):
    time = uneven_time(60e-9, 1e-12, 3e-12)
    write_output(tmp_path, time, amplifier_output(time, -70.0, -64.0))
    with pytest.raises(MeasurementError, match="must be above"):
        run(tmp_path, "--f1", "1.64e9", "--f2", "1.60e9")


def reference_output(time, low_im3, high_im3):
    """A second circuit's output beside the first, with its own IM3 products."""
    return amplifier_output(time, low_im3, high_im3) - 0.4 + 0.7


@pytest.mark.parametrize(
    "output_im3, reference_im3, drop",
    [((-70.0, -64.0), (-70.0, -66.0), 1.0), ((-70.0, -66.0), (-70.0, -64.0), -1.0)],
)
def test_iip3_drop_against_a_reference_in_both_orders(tmp_path, output_im3, reference_im3, drop):
    print("IIP3 of the output and of a reference column in one record")
    time = uneven_time(60e-9, 1e-12, 3e-12)
    wrdata.write(
        tmp_path / twotone.DATA_FILE,
        {
            "time": time,
            "v(rfout)": amplifier_output(time, *output_im3),
            "v(rfoutb)": reference_output(time, *reference_im3),
        },
    )
    figures = run(tmp_path, "--reference-column", "v(rfoutb)")
    assert figures["iip3_dbm"] == pytest.approx(-3.0 if output_im3[1] == -64.0 else -2.0, abs=0.02)
    assert figures["iip3_reference_dbm"] == pytest.approx(-3.0 if reference_im3[1] == -64.0 else -2.0, abs=0.02)
    assert figures["gain_reference_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["iip3_drop_db"] == pytest.approx(drop, abs=0.02)


def test_missing_or_same_reference_column_fails(tmp_path):
    print("a reference column that is absent or is the output itself")
    time = uneven_time(60e-9, 1e-12, 3e-12)
    write_output(tmp_path, time, amplifier_output(time, -70.0, -64.0))
    with pytest.raises(MeasurementError, match="no column 'v\\(rfoutb\\)'"):
        run(tmp_path, "--reference-column", "v(rfoutb)")
    with pytest.raises(MeasurementError, match="is the output column"):
        run(tmp_path, "--reference-column", "v(rfout)")

    # without the option no reference figure is printed
    assert "iip3_drop_db" not in run(tmp_path)
