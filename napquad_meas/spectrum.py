"""Windowed spectra of uniformly sampled sines over whole cycles, and the settling of an amplitude step.

The spectrum is taken over the samples that span a whole number of cycles of a reference, so each
harmonic falls on a bin, and a 4-term Blackman-Harris window keeps what is left of the leakage
(the span is whole to within one sample) below the model's own spurs.
"""

from dataclasses import dataclass

import numpy as np

from . import figures, sine
from .waveform import MeasurementError

# 4-term Blackman-Harris: sidelobes below -92 dB, main lobe +-4 bins
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
LOBE_BINS = 4
UNIFORM_TOLERANCE = 1e-3


@dataclass
class Spectrum:
    """One-sided spectrum of a record of `cycles` whole cycles.

    amplitude is the peak amplitude that a tone on each bin would have (V), phase its phase (rad).
    Harmonic k of the reference lies on bin k * cycles.
    """

    frequency: np.ndarray
    amplitude: np.ndarray
    phase: np.ndarray
    power: np.ndarray
    cycles: int
    samples: int
    start: float
    stop: float
    window_energy: float

    def harmonic(self, order):
        """Peak amplitude of harmonic `order`, from the power in its main lobe."""
        centre = order * self.cycles
        if centre + LOBE_BINS >= len(self.power):
            raise MeasurementError(f"harmonic {order} is above the Nyquist frequency")
        lobe = self.power[max(centre - LOBE_BINS, 1):centre + LOBE_BINS + 1]
        return 2 * np.sqrt(np.sum(lobe) / (self.samples * self.window_energy))

    def harmonic_dbc(self, order):
        return 20 * np.log10(self.harmonic(order) / self.harmonic(1))

    def thd(self, highest=10):
        """Root sum of harmonics 2 to `highest` over the fundamental, as a ratio."""
        lines = np.array([self.harmonic(order) for order in range(2, highest + 1)])
        return np.sqrt(np.sum(lines ** 2)) / self.harmonic(1)

    def largest_spur(self):
        """(dBc, Hz) of the largest bin outside the main lobes of DC and of every harmonic."""
        bins = np.arange(len(self.amplitude))
        distance = np.abs(bins - self.cycles * np.round(bins / self.cycles))
        outside = (distance > LOBE_BINS) & (bins > LOBE_BINS)
        if not np.any(outside):
            raise MeasurementError("no bin lies outside the harmonics' main lobes")
        index = np.nonzero(outside)[0]
        worst = index[np.argmax(self.amplitude[index])]
        fundamental = self.amplitude[self.cycles]
        if self.amplitude[worst] == 0:
            return -np.inf, self.frequency[worst]
        return 20 * np.log10(self.amplitude[worst] / fundamental), self.frequency[worst]


def blackman_harris(count):
    angle = 2 * np.pi * np.arange(count) / count
    a0, a1, a2, a3 = BLACKMAN_HARRIS
    return a0 - a1 * np.cos(angle) + a2 * np.cos(2 * angle) - a3 * np.cos(3 * angle)


def whole_cycle_record(time, values, start, stop, reference=None):
    """(first index, sample count, cycles) of the uniform samples spanning the whole cycles of
    reference (default: values) in [start, stop]; fails where the samples are not evenly spaced."""
    reference = values if reference is None else reference
    crossings = sine.whole_cycles(time, reference, start, stop)
    first = int(np.searchsorted(time, crossings[0]))
    last = int(np.searchsorted(time, crossings[-1]))
    if last - first < 16:
        raise MeasurementError("too few samples in the whole cycles")
    steps = np.diff(time[first:last + 1])
    step = np.median(steps)
    if np.max(np.abs(steps - step)) > UNIFORM_TOLERANCE * step:
        raise MeasurementError(f"samples between {time[first]:g} s and {time[last]:g} s are not evenly spaced")
    count = int(round((crossings[-1] - crossings[0]) / step))
    if first + count > len(time):
        raise MeasurementError("the whole cycles run past the last sample")
    return first, count, len(crossings) - 1


def windowed_spectrum(time, values, start, stop, reference=None):
    """Spectrum of values over the whole cycles of reference (default: values) in [start, stop]."""
    first, count, cycles = whole_cycle_record(time, values, start, stop, reference)
    record = values[first:first + count]
    step = (time[first + count - 1] - time[first]) / (count - 1)
    weights = blackman_harris(count)
    lines = np.fft.rfft(weights * (record - np.mean(record)))
    return Spectrum(
        frequency=np.fft.rfftfreq(count, step),
        amplitude=2 * np.abs(lines) / np.sum(weights),
        phase=np.angle(lines),
        power=np.abs(lines) ** 2,
        cycles=cycles,
        samples=count,
        start=time[first],
        stop=time[first] + count * step,
        window_energy=float(np.sum(weights ** 2)),
    )


def settled_from(time, values, start, stop, tolerance, final_cycles=10):
    """Time after which every cycle amplitude of values in [start, stop] stays within tolerance
    (a ratio) of the mean of the last final_cycles cycles: the end of the last cycle outside it,
    or start when none is.

    Cycles are counted about the mean over the last final_cycles cycles, as for the datasheet's
    settling time, so a moving DC level at the start does not split them.
    """
    ends, amplitudes = sine.cycle_amplitudes(time, values, start, stop)
    if len(amplitudes) < final_cycles + 1:
        raise MeasurementError(f"only {len(amplitudes)} cycles between {start:g} s and {stop:g} s")
    _, tail = sine.window(time, values, ends[-final_cycles - 1], ends[-1])
    ends, amplitudes = sine.cycle_amplitudes(time, values, start, stop, level=np.mean(tail))
    final = np.mean(amplitudes[-final_cycles:])
    outside = np.nonzero(np.abs(amplitudes - final) > tolerance * final)[0]
    return start if len(outside) == 0 else ends[outside[-1]]


def step_settle_ms(time, vo1, step, stop, share=0.05):
    """Time from a step of the amplitude target at `step` after which every cycle amplitude of VO1
    stays within share of the step's height (final - initial) of the final amplitude, in ms."""
    initial, final, ends, amplitudes = figures.step_levels(time, vo1, step, stop)
    outside = np.nonzero(np.abs(amplitudes - final) > share * abs(final - initial))[0]
    if len(outside) == 0:
        return 0.0
    return 1e3 * (ends[outside[-1]] - step)
