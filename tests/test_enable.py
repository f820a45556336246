"""Enable transient tests"""

import numpy as np
import pytest

from lna_meas import MeasurementError, enable, wrdata
from test_waveform import uneven_time

EDGE = 0.2e-6
TONE = EDGE + 5e-6
FINAL = 3.5e-3
US = 1e-6


def time_axis(tone_length=30e-9):
    """Return 2 ns steps up to the tone, then picosecond steps as under RF."""
    coarse = np.arange(0.0, TONE, 2e-9)
    return np.concatenate((coarse, TONE + uneven_time(tone_length, 1e-12, 3e-12)))


def write_function(folder, time, current, output=None):
    if output is None:
        output = tone(time, -25.0)
    wrdata.write(folder / enable.DATA_FILE, {"time": time, "i_vcc": current, "v(rfout)": output})


def tone(time, dbm, start=TONE):
    peak = np.sqrt(2 * 50.0 * 1e-3 * 10 ** (dbm / 10))
    wave = 0.3 + peak * np.cos(2 * np.pi * 1.6e9 * time + 0.4)
    wave += 0.01 * np.cos(2 * np.pi * 3.2e9 * time)
    return np.where(time >= start, wave, 0.3)


def piecewise(time, points, leakage=0.5e-6):
    """Return leakage before the edge, then a current through (us after edge, multiple of FINAL)."""
    after = [EDGE + offset * US for offset, _ in points]
    levels = [FINAL * level for _, level in points]
    return np.interp(time, [0.0, EDGE] + after, [leakage, leakage] + levels)


def run(folder, *options):
    return enable.measure(folder, enable.build_parser().parse_args(list(options)))


def test_step_with_overshoot(tmp_path):
    # 20 % overshoot at 0.5 us, back inside 5 % at 1.25 us
    time = time_axis()
    write_function(tmp_path, time, piecewise(time, [(0.5, 1.2), (1.5, 1.0)]))
    figures = run(tmp_path)
    assert figures["off_current_ua"] == pytest.approx(0.5, rel=1e-6)
    assert figures["turn_on_us"] == pytest.approx(1.25, rel=1e-4)
    assert figures["overshoot_pct"] == pytest.approx(20.0, rel=1e-4)
    assert figures["idd_ma"] == pytest.approx(3.5, rel=1e-6)
    assert figures["gain_db"] == pytest.approx(15.0, abs=0.01)


@pytest.mark.parametrize(
    "first, second, turn_on",
    [(1.2, 1.1, 1.1), (1.1, 1.2, 1.15)],
)
def test_two_bumps_in_both_orders(tmp_path, first, second, turn_on):
    time = time_axis()
    points = [(0.2, first), (0.4, 1.0), (0.8, 1.0), (1.0, second), (1.2, 1.0)]
    write_function(tmp_path, time, piecewise(time, points))
    figures = run(tmp_path)
    assert figures["overshoot_pct"] == pytest.approx(20.0, rel=1e-4)
    assert figures["turn_on_us"] == pytest.approx(turn_on, rel=1e-4)


def test_late_dip_sets_turn_on(tmp_path):
    # a dip to 90 % comes back inside the band at 2.05 us
    time = time_axis()
    points = [(0.5, 1.1), (1.0, 1.0), (1.5, 1.0), (1.8, 0.9), (2.3, 1.0)]
    write_function(tmp_path, time, piecewise(time, points))
    figures = run(tmp_path)
    assert figures["turn_on_us"] == pytest.approx(2.05, rel=1e-4)
    assert figures["overshoot_pct"] == pytest.approx(10.0, rel=1e-4)


def test_exponential_settling(tmp_path):
    tau = 0.3e-6
    time = time_axis()
    rise = 1 - np.exp(-np.maximum(time - EDGE, 0.0) / tau)
    current = 0.2e-6 + (FINAL - 0.2e-6) * rise
    write_function(tmp_path, time, current)
    figures = run(tmp_path)
    assert figures["turn_on_us"] == pytest.approx(tau * np.log(20) / US, rel=1e-3)
    assert figures["overshoot_pct"] == pytest.approx(0.0, abs=1e-3)
    assert figures["off_current_ua"] == pytest.approx(0.2, rel=1e-6)


def test_ringing_overshoot(tmp_path):
    # 1 - exp(-a t) cos(w t) peaks where tan(w t) = -a / w
    decay, angular = 1 / 0.2e-6, 2 * np.pi / 0.8e-6
    time = time_axis()
    since = np.maximum(time - EDGE, 0.0)
    current = FINAL * (1 - np.exp(-decay * since) * np.cos(angular * since))
    write_function(tmp_path, time, current)
    peak = (np.pi - np.arctan(decay / angular)) / angular
    expected = 100 * np.exp(-decay * peak) * angular / np.hypot(decay, angular)
    figures = run(tmp_path)
    assert figures["overshoot_pct"] == pytest.approx(expected, rel=1e-3)
    assert figures["turn_on_us"] < np.log(20) / decay / US


def test_gain_options(tmp_path):
    time = time_axis()
    write_function(tmp_path, time, piecewise(time, [(0.5, 1.0)]), tone(time, -22.0))
    figures = run(tmp_path, "--pin-dbm", "-30")
    assert figures["gain_db"] == pytest.approx(8.0, abs=0.01)

    # the same record read with a later edge and tone
    figures = run(tmp_path, "--edge", "0.3e-6", "--tone-start", str(TONE))
    # mean of the ramp over its first 0.1 us of 0.5 us
    leakage = 0.5e-6
    expected = leakage + (FINAL - leakage) * 0.1
    assert figures["off_current_ua"] == pytest.approx(expected * 1e6, rel=1e-6)


def test_never_settles(tmp_path):
    time = time_axis()
    ripple = np.where(time > EDGE, 0.1 * np.sin(2 * np.pi * time / 0.3e-6), 0.0)
    current = piecewise(time, [(0.5, 1.0)]) * (1 + ripple)
    write_function(tmp_path, time, current)
    with pytest.raises(MeasurementError, match="outside the band"):
        run(tmp_path)


def test_excursion_in_final_window_fails(tmp_path):
    time = time_axis()
    points = [(0.5, 1.0), (4.7, 1.0), (4.75, 1.1), (4.8, 1.0)]
    write_function(tmp_path, time, piecewise(time, points))
    with pytest.raises(MeasurementError, match="last 0.5 us"):
        run(tmp_path)


def test_already_on_at_edge_fails(tmp_path):
    time = time_axis()
    write_function(tmp_path, time, np.full_like(time, FINAL))
    with pytest.raises(MeasurementError, match="already inside"):
        run(tmp_path)


def test_windows_outside_record_fail(tmp_path):
    time = time_axis()
    write_function(tmp_path, time, piecewise(time, [(0.5, 1.0)]))
    with pytest.raises(MeasurementError, match="off current"):
        run(tmp_path, "--edge", "0.05e-6")
    with pytest.raises(MeasurementError, match="before the tone"):
        run(tmp_path, "--tone-start", str(TONE + 20e-9))
    with pytest.raises(MeasurementError, match="no settled window"):
        run(tmp_path, "--tone-start", str(EDGE + 0.4e-6))


def test_no_current_fails(tmp_path):
    time = time_axis()
    write_function(tmp_path, time, np.zeros_like(time))
    with pytest.raises(MeasurementError, match="not positive"):
        run(tmp_path)
