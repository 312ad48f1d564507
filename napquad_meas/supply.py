"""Figures of the supply bench: amplitude and frequency modulation of VO1 by a ripple on VDD."""

import numpy as np

from . import sine
from .post import run
from .waveform import MeasurementError


def ripple_window(time, supply):
    """(start, stop, frequency) of the supply ripple's whole periods after its first one.

    The ripple starts where the supply first leaves its initial level by a tenth of its
    peak-to-peak swing, and the window runs between rising crossings of that initial level.
    """
    swing = np.ptp(supply)
    if swing < 1e-3:
        raise MeasurementError("the supply carries no ripple")
    onset = time[np.argmax(np.abs(supply - supply[0]) > 0.1 * swing)]
    crossings = sine.rising_crossings(time, supply, supply[0])
    crossings = crossings[crossings > onset]
    if len(crossings) < 2:
        raise MeasurementError("fewer than two rising crossings of the ripple")
    frequency = (len(crossings) - 1) / (crossings[-1] - crossings[0])
    whole = crossings[crossings >= onset + 0.5 / frequency]
    if len(whole) < 2:
        raise MeasurementError("no whole ripple period after the first")
    return whole[0], whole[-1], frequency


def ripple_share(times, values, start, frequency):
    """(mean, peak amplitude) of values against times, fitted as mean + a sin + b cos at frequency."""
    angle = 2 * np.pi * frequency * (times - start)
    basis = np.column_stack([np.ones_like(times), np.sin(angle), np.cos(angle)])
    (mean, a, b), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return mean, np.hypot(a, b)


def modulation(time, vo1, supply):
    """(AM in %, FM peak deviation in Hz) of VO1 over the ripple's whole periods after its first."""
    start, stop, frequency = ripple_window(time, supply)
    ends, amplitudes = sine.cycle_amplitudes(time, vo1, start, stop)
    if len(ends) < 8:
        raise MeasurementError(f"only {len(ends)} cycles of VO1 in the ripple window")
    periods = np.diff(ends)
    middles = ends[1:] - periods / 2
    mean_amplitude, am = ripple_share(middles, amplitudes[1:], start, frequency)
    _, fm = ripple_share(middles, 1 / periods, start, frequency)
    return 100 * am / mean_amplitude, fm


def measure(data):
    am, fm = modulation(data["time"], data["vo1"], data["vdd"])
    return {"supply_am_pct": am, "supply_fm_hz": fm}


if __name__ == "__main__":
    run("supply.dat", ["vdd", "vo1"], measure)
