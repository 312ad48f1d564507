import numpy as np
import pytest

from napquad_meas import figures, spectrum
from napquad_meas.waveform import MeasurementError

FREQ = 48.3e3
STEP = 50e-9
STOP = 4e-3


def uniform(stop=STOP, step=STEP):
    return np.arange(int(round(stop / step)) + 1) * step


def wave(time, amplitude=0.2, dc=0.6, harmonics=(), tones=(), envelope=None):
    angle = 2 * np.pi * FREQ * time + 0.3
    level = amplitude if envelope is None else envelope
    values = dc + level * np.sin(angle)
    for order, dbc in harmonics:
        values += amplitude * 10 ** (dbc / 20) * np.sin(order * angle + 1.0)
    for freq, dbc in tones:
        values += amplitude * 10 ** (dbc / 20) * np.sin(2 * np.pi * freq * time)
    return values


def test_harmonics_thd_and_spur_of_known_lines():
    time = uniform()
    values = wave(time, harmonics=[(2, -60), (3, -70)], tones=[(1.37 * FREQ, -100)])
    result = spectrum.windowed_spectrum(time, values, 0.1e-3, STOP)
    assert result.harmonic(1) == pytest.approx(0.2, rel=1e-4)
    assert result.harmonic_dbc(2) == pytest.approx(-60, abs=0.01)
    assert result.harmonic_dbc(3) == pytest.approx(-70, abs=0.01)
    assert result.thd() == pytest.approx(np.hypot(1e-3, 10 ** (-70 / 20)), rel=1e-3)
    level, freq = result.largest_spur()
    assert level == pytest.approx(-100, abs=1.0)
    assert freq == pytest.approx(1.37 * FREQ, rel=2e-3)


def test_a_pure_sine_has_no_spur_above_the_window_floor():
    time = uniform()
    result = spectrum.windowed_spectrum(time, wave(time), 0.1e-3, STOP)
    assert result.largest_spur()[0] < -120
    assert result.harmonic_dbc(2) < -120


def test_the_record_spans_whole_cycles():
    time = uniform()
    first, count, cycles = spectrum.whole_cycle_record(time, wave(time), 0.1e-3, STOP)
    assert abs(cycles - (STOP - 0.1e-3) * FREQ) < 1
    assert count * STEP * FREQ == pytest.approx(cycles, abs=FREQ * STEP)
    assert time[first] >= 0.1e-3


def test_the_reference_sets_the_cycles_of_another_signal():
    time = uniform()
    lagging = wave(time)
    leading = 0.55 + 0.1 * np.sin(2 * np.pi * FREQ * time + 0.3 + np.pi / 2)
    result = spectrum.windowed_spectrum(time, leading, 0.1e-3, STOP, reference=lagging)
    assert result.harmonic(1) == pytest.approx(0.1, rel=1e-4)


def test_uneven_samples_are_refused():
    time = uniform()
    time[len(time) // 2:] += 0.3 * STEP
    with pytest.raises(MeasurementError, match="not evenly spaced"):
        spectrum.windowed_spectrum(time, wave(time), 0.1e-3, STOP)


def test_settled_from_an_exponential_envelope():
    time = uniform()
    tau, start = 0.3e-3, 10e-6
    envelope = 0.2 * (1 - 0.5 * np.exp(-np.clip(time - start, 0, None) / tau))
    settled = spectrum.settled_from(time, wave(time, envelope=envelope), start, STOP, 1e-3)
    assert settled == pytest.approx(start + tau * np.log(0.5 / 1e-3), abs=2 / FREQ)


@pytest.mark.parametrize("initial, final", [(0.2, 0.22), (0.2, 0.18)])
def test_step_settling_within_a_share_of_the_step(initial, final):
    time = uniform()
    step, tau = 1.5e-3, 0.2e-3
    after = np.clip(time - step, 0, None)
    envelope = np.where(time < step, initial, final + (initial - final) * np.exp(-after / tau))
    values = wave(time, envelope=envelope)
    low, high, _, _ = figures.step_levels(time, values, step, STOP)
    assert 1e3 * low == pytest.approx(1e3 * initial, abs=0.01)
    assert 1e3 * high == pytest.approx(1e3 * final, abs=0.05)
    settle = spectrum.step_settle_ms(time, values, step, STOP)
    assert settle == pytest.approx(1e3 * tau * np.log(1 / 0.05), abs=1e3 / FREQ)


def test_step_settling_needs_a_moving_amplitude():
    time = uniform()
    with pytest.raises(MeasurementError, match="did not move"):
        spectrum.step_settle_ms(time, wave(time), 1.5e-3, STOP)
