"""Gain-step figures of a tone record"""

import math

import numpy as np

from lna_meas import MeasurementError, waveform

# The envelope is read over this many whole periods, centred on each point,
# so a step in gain is smeared over half this span either side.
ENVELOPE_PERIODS = 8


def crossings(time, level, label):
    """Return the times and directions (+1, -1) at which level crosses half its highest value."""
    highest = level.max()
    if highest <= 0.0:
        raise MeasurementError(f"{label} never rises above 0 V")
    threshold = 0.5 * highest
    above = level > threshold
    starts = np.flatnonzero(above[:-1] != above[1:])

    # interpolate each crossing
    fraction = (threshold - level[starts]) / (level[starts + 1] - level[starts])
    times = time[starts] + fraction * (time[starts + 1] - time[starts])
    return times, np.where(above[starts + 1], 1, -1)


def rising_edges(time, level, label):
    """Return the times at which level rises through half its highest value."""
    times, directions = crossings(time, level, label)
    return times[directions == 1]


def envelope(time, values, frequency, start, stop, label):
    """Return centre times and the amplitude at frequency over a sliding window."""
    waveform.covers(time, start, stop, label)
    window = ENVELOPE_PERIODS / frequency
    if stop - start < 2 * window:
        raise MeasurementError(f"{label}: {start:.6g} to {stop:.6g} s is too short")

    # check the sample density as a single-bin DFT needs it
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = int(np.searchsorted(time, stop, side="left")) + 1
    coarsest = np.diff(time[first:last]).max()
    if coarsest * frequency * waveform.SAMPLES_PER_PERIOD > 1.0 + 1e-9:
        raise MeasurementError(
            f"{label}: time step of {coarsest:.4g} s is coarser than"
            f" 1/{waveform.SAMPLES_PER_PERIOD} of a period at {frequency:.6g} Hz"
        )

    # mix to zero and average over whole periods
    per_period = waveform.GRID_PER_PERIOD
    points = math.floor((stop - start) * frequency * per_period)
    grid = start + np.arange(points) / (frequency * per_period)
    samples = np.interp(grid, time, values)
    mixed = samples * np.exp(-2j * np.pi * frequency * (grid - start))
    width = ENVELOPE_PERIODS * per_period
    total = np.concatenate(([0.0], np.cumsum(mixed)))
    average = (total[width:] - total[:-width]) / width
    centres = grid[: len(average)] + 0.5 * (width - 1) / (frequency * per_period)
    return centres, 2.0 * np.abs(average)


def envelope_db(time, values, frequency, start, stop, rload, pin_dbm, label):
    """Return the envelope's centre times and the gain in dB of a tone of pin_dbm into rload."""
    centres, amplitude = envelope(time, values, frequency, start, stop, label)
    if (amplitude <= 0.0).any():
        raise MeasurementError(f"{label}: the tone vanishes from the output")
    gain = 20.0 * np.log10(amplitude / math.sqrt(2.0 * rload * 1e-3))
    return centres, gain - pin_dbm


def settling(centres, gain_db, edge, final_db, band_db, label):
    """Return the time after edge at which gain_db enters final_db +- band_db for good.

    A gain that never leaves the band after the edge settles at once (0).
    """
    after = np.flatnonzero(centres >= edge)
    if len(after) < 2:
        raise MeasurementError(f"{label}: no envelope after the edge at {edge:.6g} s")
    error = np.abs(gain_db[after] - final_db)
    outside = np.flatnonzero(error > band_db)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(after) - 1:
        raise MeasurementError(f"{label}: gain is still outside {band_db:g} dB of its final value")

    # interpolate the crossing into the band
    index = after[last]
    excess = error[last] - band_db
    fraction = excess / (excess - (error[last + 1] - band_db))
    crossing = centres[index] + fraction * (centres[index + 1] - centres[index])
    return crossing - edge


def steps(time, output, sen, codes, tone_start, arguments, label):
    """Return the gain of each code but the last, and the settling after each SEN edge."""
    edges = rising_edges(time, sen, f"{label}: SEN")
    edges = edges[edges > tone_start]
    if len(edges) != len(codes):
        raise MeasurementError(
            f"{label}: {len(edges)} SEN rising edges after the tone start, expected {len(codes)}"
        )

    # gain of each code, read over the window that ends at the next write
    pin = arguments.pin_dbm
    stops = list(edges[1:]) + [time[-1]]
    finals = []
    for code, stop in zip(codes, stops):
        keep = time <= stop
        phasor = waveform.phasors(
            time[keep], output[keep], arguments.f0, arguments.gain_window, label=label
        )[0]
        finals.append(waveform.dbm(phasor, arguments.rload, f"{label}: code {code}") - pin)

    # settling of the envelope after each edge
    centres, gain = envelope_db(
        time, output, arguments.f0, tone_start, time[-1], arguments.rload, pin, label
    )
    figures = {}
    for code, edge, stop, final in zip(codes, edges, stops, finals):
        inside = centres <= stop
        settled = settling(
            centres[inside], gain[inside], edge, final, arguments.step_band, f"{label}: code {code}"
        )
        if edge + settled >= stop - arguments.gain_window:
            raise MeasurementError(
                f"{label}: code {code} settles only within the window that reads its gain"
            )
        figures[f"settle_code{code}_us"] = settled * 1e6
    for code, final in zip(codes[:-1], finals[:-1]):
        figures[f"gain_code{code}_db"] = final
    return figures, finals[-1]
