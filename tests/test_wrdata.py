"""wrdata reader tests"""

from pathlib import Path

import numpy as np
import pytest

from lna_meas import MeasurementError, wrdata

CASES = Path(__file__).parent / "cases"


def write_text(folder, text):
    path = folder / "data.dat"
    path.write_text(text)
    return path


def test_reads_ngspice_sparameters():
    # ngspice .sp of 50 ohm in series with 1 pF between two 50 ohm ports
    table = wrdata.read(CASES / "series_rc_f0.dat")
    assert table.names == ["frequency", "S_1_1", "S_2_1", "S_1_2", "S_2_2"]
    assert table.scale[0] == pytest.approx(1.6e9)

    # compare with the series impedance, imaginary part negative
    impedance = 50.0 + 1.0 / (2j * np.pi * 1.6e9 * 1e-12)
    assert table.complex("S_1_1")[0] == pytest.approx(impedance / (impedance + 100.0), abs=1e-8)
    assert table.complex("S_2_1")[0] == pytest.approx(100.0 / (impedance + 100.0), abs=1e-8)


def test_reads_real_columns(tmp_path):
    text = " time            v(a)            i(V1)          \n"
    text += " 0.00000000e+00  1.00000000e+00 -2.00000000e-03 \n"
    text += " 3.00000000e-13  1.50000000e+00 -2.50000000e-03 \n"
    table = wrdata.read(write_text(tmp_path, text))
    assert table.scale_name == "time"
    assert table.real("v(a)") == pytest.approx([1.0, 1.5])
    assert table.real("i(v1)") == pytest.approx([-2e-3, -2.5e-3])


def test_round_trip(tmp_path):
    path = tmp_path / "round.dat"
    frequency = np.array([1e9, 2e9])
    s21 = np.array([0.5 - 0.25j, -0.125 + 1j])
    wrdata.write(path, {"frequency": frequency, "S_2_1": s21, "gain": np.array([3.0, 4.0])})
    table = wrdata.read(path)
    assert table.names == ["frequency", "S_2_1", "gain"]
    assert table.complex("S_2_1") == pytest.approx(s21)
    assert table.real("gain") == pytest.approx([3.0, 4.0])


def test_blank_lines_are_skipped(tmp_path):
    table = wrdata.read(write_text(tmp_path, " time v(a)\n 0 1\n\n 1 2\n\n"))
    assert table.real("v(a)") == pytest.approx([1.0, 2.0])


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        ("\n  \n", "empty"),
        (" time v(a)\n", "no data rows"),
        (" 0 1\n 1 2\n", "no header"),
        (" time v(a)\n 0 1\n 1\n", "line 3 has 1 fields"),
        (" time v(a)\n 0 1\n 1 2 3\n", "line 3 has 3 fields"),
        (" time v(a)\n 0 1\n 1 x2\n", "non-numeric"),
        (" time v(a)\n 0 1\n 1 nan\n", "non-finite"),
        (" time v(a)\n 0 inf\n", "non-finite"),
        (" time v(a)\n 0 1\n time v(a)\n", "non-numeric"),
        (" frequency S_1_1 S_1_1 frequency S_2_1 S_2_1\n 1 2 3 1 4 5\n", "appears twice"),
    ],
)
def test_rejects_bad_files(tmp_path, text, message):
    with pytest.raises(MeasurementError, match=message):
        wrdata.read(write_text(tmp_path, text))


def test_rejects_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        wrdata.read(tmp_path / "absent.dat")


def test_column_checks(tmp_path):
    table = wrdata.read(CASES / "series_rc_f0.dat")
    with pytest.raises(MeasurementError, match="no column 'S_3_1'"):
        table.complex("S_3_1")
    with pytest.raises(MeasurementError, match="is complex"):
        table.real("S_1_1")
    with pytest.raises(MeasurementError, match="is real"):
        table.complex("frequency")
    with pytest.raises(MeasurementError, match="expected 'time'"):
        table.expect_scale("time")

    # two columns that differ only in case
    table = wrdata.read(write_text(tmp_path, " time V(a) v(a)\n 0 1 2\n"))
    assert table.real("v(a)") == pytest.approx([2.0])
    with pytest.raises(MeasurementError, match="ambiguous"):
        table.real("V(A)")
