"""Cycle and harmonic measurements on sampled sines."""

import numpy as np

from .waveform import MeasurementError

POINTS_PER_CYCLE = 512


def window(time, values, start, stop):
    """The samples with start <= time <= stop."""
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 16:
        raise MeasurementError(f"fewer than 16 samples between {start:g} s and {stop:g} s")
    return time[keep], values[keep]


def rising_crossings(time, values, level):
    """Times at which values cross level going up, by linear interpolation."""
    above = values >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    low, high = values[index], values[index + 1]
    fraction = (level - low) / (high - low)
    return time[index] + fraction * (time[index + 1] - time[index])


def whole_cycles(time, values, start, stop):
    """First and last rising crossing in [start, stop], spanning whole cycles of values.

    The crossing level is the mean of the window, so a DC offset does not move it.
    """
    span_time, span_values = window(time, values, start, stop)
    crossings = rising_crossings(span_time, span_values, np.mean(span_values))
    if len(crossings) < 3:
        raise MeasurementError(f"fewer than two whole cycles between {start:g} s and {stop:g} s")
    return crossings


def frequency(time, values, start, stop):
    crossings = whole_cycles(time, values, start, stop)
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def harmonics(time, values, first, last, cycles, count=10):
    """Complex amplitudes of harmonics 1..count over `cycles` whole cycles from first to last.

    Each is the peak amplitude with the phase of cos(k w t + phi), t measured from `first`.
    """
    grid = np.linspace(first, last, cycles * POINTS_PER_CYCLE, endpoint=False)
    sampled = np.interp(grid, time, values)
    spectrum = np.fft.rfft(sampled) * 2 / len(grid)
    return spectrum[cycles * np.arange(1, count + 1)]


def spectrum_over(time, values, start, stop, reference=None, count=10):
    """Harmonics of values over the whole cycles of reference (default: values) in [start, stop]."""
    crossings = whole_cycles(time, values if reference is None else reference, start, stop)
    return harmonics(time, values, crossings[0], crossings[-1], len(crossings) - 1, count)


def thd_percent(time, values, start, stop):
    lines = np.abs(spectrum_over(time, values, start, stop))
    if lines[0] == 0:
        raise MeasurementError("no fundamental")
    return 100 * np.sqrt(np.sum(lines[1:] ** 2)) / lines[0]


def phase_lead_degrees(time, leading, lagging, start, stop):
    """Phase of leading's fundamental minus lagging's, over lagging's whole cycles, in [-180, 180)."""
    lead = spectrum_over(time, leading, start, stop, reference=lagging, count=1)[0]
    lag = spectrum_over(time, lagging, start, stop, count=1)[0]
    difference = np.degrees(np.angle(lead) - np.angle(lag))
    return (difference + 180) % 360 - 180


def cycle_amplitudes(time, values, start, stop, level=None):
    """(end time, half peak-to-peak) of each whole cycle in [start, stop].

    Cycles run between rising crossings of level, by default the mean of the window.
    """
    span_time, span_values = window(time, values, start, stop)
    if level is None:
        level = np.mean(span_values)
    crossings = rising_crossings(span_time, span_values, level)
    if len(crossings) < 2:
        raise MeasurementError(f"no whole cycle between {start:g} s and {stop:g} s")
    ends, amplitudes = [], []
    for begin, end in zip(crossings[:-1], crossings[1:]):
        inside = (span_time >= begin) & (span_time <= end)
        if np.count_nonzero(inside) < 4:
            raise MeasurementError(f"cycle at {begin:g} s has fewer than 4 samples")
        cycle = span_values[inside]
        ends.append(end)
        amplitudes.append((cycle.max() - cycle.min()) / 2)
    return np.array(ends), np.array(amplitudes)
