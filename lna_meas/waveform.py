"""Transient waveform helpers"""

import math

import numpy as np

from lna_meas import MeasurementError

# A record needs this many samples in every period of the highest tone read,
# because linear interpolation loses about (pi f step)^2 / 3 of a tone's
# amplitude (0.07 dB at 20 samples).
SAMPLES_PER_PERIOD = 20

# The uniform grid is finer than the record, because a grid close to the
# record's own step aliases the interpolation error into the tone bins.
OVERSAMPLE = 8
GRID_PER_PERIOD = 64

GRID_LIMIT = 1 << 22


def signal(table, name):
    """Return time and one real column, with repeated time points dropped."""
    table.expect_scale("time")
    time = table.scale
    values = table.real(name)
    if len(time) < 2:
        table.fail("fewer than two time points")
    step = np.diff(time)
    if (step < 0).any():
        table.fail(f"time decreases after {time[np.argmax(step < 0)]:.6g} s")

    # keep the last of repeated time points, as at a breakpoint
    keep = np.append(step > 0, True)
    return time[keep], values[keep]


def covers(time, start, stop, label):
    """Fail unless the record spans [start, stop]."""
    slack = 1e-9 * (stop - start)
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasurementError(
            f"{label} needs {start:.6g} to {stop:.6g} s,"
            f" record spans {time[0]:.6g} to {time[-1]:.6g} s"
        )


def mean(time, values, start, stop, label="mean"):
    """Return the time average of the linear interpolant over [start, stop]."""
    if stop <= start:
        raise MeasurementError(f"{label} window is empty ({start:.6g} to {stop:.6g} s)")
    covers(time, start, stop, label)

    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.interp(points, time, values)
    area = np.sum(0.5 * (levels[1:] + levels[:-1]) * np.diff(points))
    return area / (stop - start)


def whole_periods(frequency, duration, label):
    """Return how many periods of frequency fit in duration, which must be whole."""
    count = frequency * duration
    whole = round(count)
    if whole < 1 or abs(count - whole) > 1e-6 * max(count, 1.0):
        raise MeasurementError(
            f"{label}: {duration:.6g} s holds {count:.6g} periods of {frequency:.6g} Hz,"
            " not a whole number"
        )
    return whole


def uniform(time, values, start, stop, points):
    """Resample onto points uniform steps ending at stop, start excluded."""
    grid = start + (stop - start) * np.arange(1, points + 1) / points
    return grid, np.interp(grid, time, values)


def phasors(time, values, frequencies, duration, label="DFT"):
    """Return complex amplitudes at each frequency over the last duration of the record.

    Every frequency must complete a whole number of periods in duration,
    so the single-bin DFT has no leakage between them.
    """
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    for frequency in frequencies:
        whole_periods(frequency, duration, label)

    # check span and sample density
    stop = time[-1]
    start = stop - duration
    covers(time, start, stop, label)
    highest = frequencies.max()
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    steps = np.diff(time[first:])
    coarsest = steps.max()
    if coarsest * highest * SAMPLES_PER_PERIOD > 1.0 + 1e-9:
        raise MeasurementError(
            f"{label}: time step of {coarsest:.4g} s is coarser than 1/{SAMPLES_PER_PERIOD}"
            f" of a period at {highest:.6g} Hz; lower the deck's maximum step"
        )

    # resample finer than the record
    points = max(
        math.ceil(OVERSAMPLE * duration / np.median(steps)),
        math.ceil(GRID_PER_PERIOD * highest * duration),
    )
    points = min(points, GRID_LIMIT)
    grid, samples = uniform(time, values, start, stop, points)

    # take one DFT bin per frequency
    result = np.empty(len(frequencies), dtype=complex)
    for index, frequency in enumerate(frequencies):
        turns = np.exp(-2j * np.pi * frequency * (grid - start))
        result[index] = 2.0 * np.sum(samples * turns) / points
    return result


def dbm(amplitude, resistance, label="tone"):
    """Return the power in dBm of a sine of peak amplitude into resistance."""
    amplitude = abs(amplitude)
    if not np.isfinite(amplitude) or amplitude <= 0.0:
        raise MeasurementError(f"{label} has no measurable amplitude")
    return 10.0 * math.log10(amplitude**2 / (2.0 * resistance) / 1e-3)
