"""Waveform helper tests"""

import numpy as np
import pytest

from lna_meas import MeasurementError, waveform


def uneven_time(stop, smallest, largest, seed=1):
    """Return a time axis with random steps, as an adaptive simulator writes it."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(smallest, largest, int(stop / smallest) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop - smallest]
    return np.append(time, stop)


def test_phasor_amplitude_and_phase():
    time = uneven_time(30e-9, 1e-12, 3e-12)
    values = 0.3 + 0.2 * np.cos(2 * np.pi * 1.6e9 * time + 0.5)
    values += 0.05 * np.sin(2 * np.pi * 3.2e9 * time)
    phasors = waveform.phasors(time, values, [1.6e9, 3.2e9], 25e-9)

    # the window starts 5 ns in, so the phase moves by 8 turns
    start = time[-1] - 25e-9
    assert abs(phasors[0]) == pytest.approx(0.2, rel=1e-4)
    assert np.angle(phasors[0] * np.exp(2j * np.pi * 1.6e9 * start)) == pytest.approx(0.5, abs=1e-3)
    assert abs(phasors[1]) == pytest.approx(0.05, rel=1e-3)


def test_phasor_ignores_the_start_of_the_record():
    time = uneven_time(40e-9, 1e-12, 3e-12)
    amplitude = np.where(time < 12e-9, 1.0, 0.1)
    values = amplitude * np.cos(2 * np.pi * 1.6e9 * time)
    phasor = waveform.phasors(time, values, 1.6e9, 25e-9)[0]
    assert abs(phasor) == pytest.approx(0.1, rel=1e-4)


def test_phasor_failures():
    time = uneven_time(30e-9, 1e-12, 3e-12)
    values = np.cos(2 * np.pi * 1.6e9 * time)
    with pytest.raises(MeasurementError, match="not a whole number"):
        waveform.phasors(time, values, 1.6e9, 24.9e-9)
    with pytest.raises(MeasurementError, match="record spans"):
        waveform.phasors(time, values, 1.6e9, 50e-9)

    # too few samples a period
    coarse = np.arange(0.0, 30e-9 + 1e-15, 100e-12)
    with pytest.raises(MeasurementError, match="coarser"):
        waveform.phasors(coarse, np.cos(2 * np.pi * 1.6e9 * coarse), 1.6e9, 25e-9)


def test_mean_of_ramp():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 3.0, 4.0])
    assert waveform.mean(time, values, 0.5, 3.5) == pytest.approx(2.0)
    assert waveform.mean(time, values, 0.0, 1.0) == pytest.approx(0.5)
    with pytest.raises(MeasurementError, match="record spans"):
        waveform.mean(time, values, -1.0, 1.0)
    with pytest.raises(MeasurementError, match="empty"):
        waveform.mean(time, values, 2.0, 2.0)


def test_dbm():
    # 1 V peak into 50 ohm is 10 mW
    assert waveform.dbm(1.0, 50.0) == pytest.approx(10.0)
    assert waveform.dbm(0.1j, 50.0) == pytest.approx(-10.0)
    with pytest.raises(MeasurementError, match="no measurable"):
        waveform.dbm(0.0, 50.0)
