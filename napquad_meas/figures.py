"""The oscillator's figures, as the datasheet defines them."""

import numpy as np

from . import sine
from .waveform import MeasurementError


def phase_error_deg(time, vo1, vo2, start, stop):
    """|phase(VO2) - phase(VO1) - 90| from the fundamentals over VO1's whole cycles."""
    lead = sine.phase_lead_degrees(time, vo2, vo1, start, stop)
    return abs((lead - 90 + 180) % 360 - 180)


def ratio_db(time, vo1, vo2, start, stop):
    """20 log10 of the fundamental amplitude of VO1 over that of VO2."""
    first = abs(sine.spectrum_over(time, vo1, start, stop, count=1)[0])
    second = abs(sine.spectrum_over(time, vo2, start, stop, reference=vo1, count=1)[0])
    if first == 0 or second == 0:
        raise MeasurementError("an output has no fundamental")
    return 20 * np.log10(first / second)


def amplitude_mv(time, vo1, start, stop):
    """Mean half peak-to-peak of VO1's whole cycles, in mV."""
    _, amplitudes = sine.cycle_amplitudes(time, vo1, start, stop)
    return 1e3 * np.mean(amplitudes)


def cycles_about_tail(time, vo1, start, stop, final_cycles=10):
    """(begins, ends, amplitudes, final) of VO1's whole cycles after start, counted about VO1's mean
    over its last final_cycles cycles, with final the mean amplitude of those cycles.

    The tail's mean is the level, so the start-up transient of the DC level does not split cycles.
    """
    # The level of the first pass comes from the later half only: a long parked or
    # unpowered stretch at the start would pull the whole window's mean out of the swing.
    ends, amplitudes = sine.cycle_amplitudes(time, vo1, (start + stop) / 2, stop)
    if len(amplitudes) < final_cycles + 1:
        raise MeasurementError(f"only {len(amplitudes)} cycles after {start:g} s")
    _, tail_values = sine.window(time, vo1, ends[-final_cycles - 1], ends[-1])
    level = np.mean(tail_values)
    ends, amplitudes = sine.cycle_amplitudes(time, vo1, start, stop, level=level)
    span_time, span_values = sine.window(time, vo1, start, stop)
    begins = sine.rising_crossings(span_time, span_values, level)[:-1]
    return begins, ends, amplitudes, np.mean(amplitudes[-final_cycles:])


def settle_ms(time, vo1, enable, stop, tolerance=0.05):
    """Time from enable after which every cycle amplitude of VO1 stays within
    tolerance of the final amplitude, in ms."""
    _, ends, amplitudes, final = cycles_about_tail(time, vo1, enable, stop)
    outside = np.nonzero(np.abs(amplitudes - final) > tolerance * final)[0]
    if len(outside) == 0:
        return 0.0
    return 1e3 * (ends[outside[-1]] - enable)


def start_overshoot_pct(time, vo1, start, stop, longest=1.5):
    """Largest whole-cycle amplitude of VO1 after start over the final amplitude, less one, in %.

    A "cycle" longer than `longest` final periods holds the followers' turn-on step and the parked
    interval before the release, not the oscillation, so it is left out.
    """
    begins, ends, amplitudes, final = cycles_about_tail(time, vo1, start, stop)
    lengths = ends - begins
    period = np.median(lengths[-10:])
    oscillating = amplitudes[lengths <= longest * period]
    return 100 * (oscillating.max() / final - 1)


def quadrature_cycles(time, vo1, vo2, start, stop, low=0.160, high=0.240, tolerance_deg=10.0):
    """Cycles of VO1 in [start, stop] with a 160 to 240 mV amplitude whose preceding
    VO2 rising crossing leads VO1's by 90 +- tolerance_deg degrees."""
    ends, amplitudes = sine.cycle_amplitudes(time, vo1, start, stop)
    span_time, span_vo1 = sine.window(time, vo1, start, stop)
    _, span_vo2 = sine.window(time, vo2, start, stop)
    vo1_rising = sine.rising_crossings(span_time, span_vo1, np.mean(span_vo1))
    vo2_rising = sine.rising_crossings(span_time, span_vo2, np.mean(span_vo2))
    count = 0
    for begin, end, amplitude in zip(vo1_rising[:-1], ends, amplitudes):
        period = end - begin
        earlier = vo2_rising[(vo2_rising <= end) & (vo2_rising > end - period)]
        if len(earlier) != 1:
            continue
        lead = 360 * (end - earlier[0]) / period
        if low <= amplitude <= high and abs(lead - 90) <= tolerance_deg:
            count += 1
    return count


def mean_current_ua(time, supply_current, reference, start, stop):
    """Mean of supply_current over the whole cycles of reference in [start, stop], in uA.

    ngspice gives a source's current flowing into its positive terminal, so the
    supply's own current is negated here to read as drawn current.
    """
    crossings = sine.whole_cycles(time, reference, start, stop)
    grid = np.linspace(crossings[0], crossings[-1], 20001)
    return -1e6 * np.mean(np.interp(grid, time, supply_current))


def step_levels(time, vo1, step, stop, before=10, final_cycles=10):
    """(initial, final, ends, amplitudes) of VO1's cycle amplitude around a step of the amplitude
    target at `step`: initial is the mean of the `before` cycles ending at the step, final that of
    the last final_cycles cycles, and ends and amplitudes are the cycles after the step."""
    ends, amplitudes = sine.cycle_amplitudes(time, vo1, time[0], stop)
    earlier = amplitudes[ends <= step]
    later_ends, later = ends[ends > step], amplitudes[ends > step]
    if len(earlier) < before or len(later) < final_cycles + 1:
        raise MeasurementError("too few cycles around the step")
    initial = np.mean(earlier[-before:])
    final = np.mean(later[-final_cycles:])
    if abs(final - initial) < 1e-3 * abs(final):
        raise MeasurementError("the amplitude did not move with the step")
    return initial, final, later_ends, later


def overshoot_pct(time, vo1, step, stop):
    """(peak envelope - final) / (final - initial) * 100 for a step of the amplitude target at `step`,
    with the envelope as VO1's cycle amplitude."""
    initial, final, _, later = step_levels(time, vo1, step, stop)
    peak = later.max() if final > initial else later.min()
    return 100 * (peak - final) / (final - initial)
