"""Gain-step tests of the function record"""

from pathlib import Path

import numpy as np
import pytest

from lna_meas import MeasurementError, enable, gainstep, wrdata
from test_enable import TONE, piecewise
from test_waveform import uneven_time

CASES = Path(__file__).resolve().parent / "cases"
US = 1e-6
NS = 1e-9
F0 = 1.6e9
PIN = -40.0
HIGH = 17.0
LOW = -1.0
WRITES = (TONE + 0.1 * US, TONE + 0.6 * US)
STOP = TONE + 1.1 * US


# Linear interpolation of steps up to 15 ps loses up to 0.02 dB of the tone.
GAIN_TOLERANCE = 0.03


def time_axis():
    coarse = np.arange(0.0, TONE, 2e-9)
    return np.concatenate((coarse, TONE + uneven_time(STOP - TONE, 10e-12, 15e-12)))


def peak(gain_db):
    """Return the output peak of the -40 dBm tone at gain_db into 50 ohm."""
    return np.sqrt(2 * 50.0 * 1e-3 * 10 ** ((PIN + gain_db) / 10))


def sen_level(time, edges=WRITES):
    level = np.full_like(time, 1.2)
    for edge in edges:
        level = np.where((time > edge - 0.3 * US) & (time < edge), 0.0, level)
    return level


def record(folder, gain_db, edges=WRITES, columns=None):
    """Write a function record whose tone has the gain trace gain_db (dB against time)."""
    time = time_axis()
    output = 0.3 + peak(gain_db(time)) * np.cos(2 * np.pi * F0 * time + 0.4)
    output = np.where(time >= TONE, output, 0.3)
    data = {
        "time": time,
        "i_vcc": piecewise(time, [(0.5, 1.0)]),
        "v(rfout)": output,
        "v(sen)": sen_level(time, edges),
    }
    if columns is not None:
        data = {name: data[name] for name in columns}
    wrdata.write(folder / enable.DATA_FILE, data)


def step_then_return(time, delay=50 * NS, start=10 * NS, tau=60 * NS):
    """Drop to LOW abruptly delay after the first write; return to HIGH exponentially."""
    gain = np.where(time < WRITES[0] + delay, HIGH, LOW)
    since = np.maximum(time - WRITES[1] - start, 0.0)
    back = HIGH - (HIGH - LOW) * np.exp(-since / tau)
    return np.where(time < WRITES[1] + start, gain, back)


def run(folder, *options):
    arguments = ["--tone-start", str(TONE), "--codes", "3,0", *options]
    return enable.measure(folder, enable.build_parser().parse_args(arguments))


def test_known_steps(tmp_path):
    record(tmp_path, step_then_return)
    figures = run(tmp_path)
    assert figures["gain_code3_db"] == pytest.approx(LOW, abs=GAIN_TOLERANCE)
    assert figures["gain_db"] == pytest.approx(HIGH, abs=GAIN_TOLERANCE)

    # the abrupt step is smeared by half the envelope window at most
    window = gainstep.ENVELOPE_PERIODS / F0
    assert figures["settle_code3_us"] * US == pytest.approx(50 * NS, abs=window / 2)

    # the exponential enters the band after tau ln(18 dB / 0.5 dB)
    expected = 10 * NS + 60 * NS * np.log((HIGH - LOW) / 0.5)
    assert figures["settle_code0_us"] * US == pytest.approx(expected, rel=0.01)


def test_wider_band_settles_sooner(tmp_path):
    record(tmp_path, step_then_return)
    figures = run(tmp_path, "--step-band", "2")
    expected = 10 * NS + 60 * NS * np.log((HIGH - LOW) / 2.0)
    assert figures["settle_code0_us"] * US == pytest.approx(expected, rel=0.01)


def test_no_step_settles_at_once(tmp_path):
    record(tmp_path, lambda time: np.full_like(time, HIGH))
    figures = run(tmp_path)
    assert figures["settle_code3_us"] == 0.0
    assert figures["settle_code0_us"] == 0.0
    assert figures["gain_code3_db"] == pytest.approx(HIGH, abs=GAIN_TOLERANCE)


def test_without_codes_reads_as_before(tmp_path):
    record(tmp_path, step_then_return, columns=["time", "i_vcc", "v(rfout)"])
    figures = enable.measure(
        tmp_path, enable.build_parser().parse_args(["--tone-start", str(TONE)])
    )
    assert "settle_code3_us" not in figures
    assert figures["gain_db"] == pytest.approx(HIGH, abs=GAIN_TOLERANCE)


def test_ringing_to_the_end_fails(tmp_path):
    def ringing(time):
        wobble = 1.0 * np.sin(2 * np.pi * time / (0.1 * US))
        return np.where(time < WRITES[1], step_then_return(time), HIGH + wobble)

    record(tmp_path, ringing)
    with pytest.raises(MeasurementError, match="still outside"):
        run(tmp_path)


def test_settling_into_the_gain_window_fails(tmp_path):
    record(tmp_path, lambda time: step_then_return(time, delay=0.49 * US))
    with pytest.raises(MeasurementError, match="still outside|window that reads"):
        run(tmp_path)


def test_missing_sen_fails(tmp_path):
    record(tmp_path, step_then_return, columns=["time", "i_vcc", "v(rfout)"])
    with pytest.raises(MeasurementError, match="no column 'v\\(sen\\)'"):
        run(tmp_path)


def test_wrong_number_of_writes_fails(tmp_path):
    record(tmp_path, step_then_return, edges=WRITES[:1])
    with pytest.raises(MeasurementError, match="1 SEN rising edges"):
        run(tmp_path)


def test_garbled_record_fails(tmp_path):
    (tmp_path / enable.DATA_FILE).write_text((CASES / "garbled_function.dat").read_text())
    with pytest.raises(MeasurementError, match="line 4"):
        run(tmp_path)


@pytest.mark.parametrize("text", ["3,4", "3,3", "3,a", ""])
def test_bad_codes_are_refused(text):
    with pytest.raises(SystemExit):
        enable.build_parser().parse_args(["--codes", text])
