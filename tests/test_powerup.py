import numpy as np
import pytest

from napquad_meas import powerup
from napquad_meas.waveform import MeasurementError

FREQ = 50e3
STOP = 2.5e-3


def time_axis(stop=STOP, seed=2):
    steps = np.random.default_rng(seed).uniform(0.05e-6, 0.15e-6, int(1.2 * stop / 0.1e-6))
    time = np.concatenate([[0], np.cumsum(steps)])
    return time[time <= stop]


def supply(time, ramp, vdd=1.8):
    return vdd * np.clip(time / ramp, 0, 1)


def output(time, start, tau, initial, final=0.2):
    """VO1 about 0.6 V whose amplitude moves from initial to final with time constant tau after start."""
    later = np.clip(time - start, 0, None)
    envelope = final + (initial - final) * np.exp(-later / tau)
    envelope[time < start] = 0
    return 0.6 + envelope * np.sin(2 * np.pi * FREQ * time)


@pytest.mark.parametrize("ramp", [20e-6, 1e-3])
def test_supply_good_time_is_at_95_percent(ramp):
    time = time_axis()
    assert powerup.supply_good_time(time, supply(time, ramp)) == pytest.approx(0.95 * ramp, rel=1e-3, abs=0.2e-6)


def test_supply_good_time_needs_a_ramp():
    time = time_axis()
    with pytest.raises(MeasurementError, match="no ramp"):
        powerup.supply_good_time(time, np.full_like(time, 1.8))


@pytest.mark.parametrize("initial", [0.3, 0.1])
def test_settling_counts_from_the_supply_not_from_zero(initial):
    time = time_axis()
    ramp, start, tau = 1e-3, 1.05e-3, 0.1e-3
    data = {"time": time, "vdd": supply(time, ramp), "vo1": output(time, start, tau, initial)}
    result = powerup.measure(data)
    expected_ms = 1e3 * (start + tau * np.log(abs(initial - 0.2) / (0.05 * 0.2)) - 0.95 * ramp)
    assert result["powerup_settle_ms"] == pytest.approx(expected_ms, abs=0.025)


@pytest.mark.parametrize("final", [0.2, 0.1])
def test_final_amplitude_in_millivolts(final):
    time = time_axis()
    data = {"time": time, "vdd": supply(time, 20e-6), "vo1": output(time, 0.1e-3, 0.1e-3, 0.25, final)}
    assert powerup.measure(data)["powerup_amplitude_mv"] == pytest.approx(1e3 * final, rel=2e-3)


def test_dead_output_fails():
    time = time_axis()
    data = {"time": time, "vdd": supply(time, 20e-6), "vo1": np.full_like(time, 0.6)}
    with pytest.raises(MeasurementError):
        powerup.measure(data)


@pytest.mark.parametrize("initial, expected_pct", [(0.26, 30.0), (0.1, 0.0)])
def test_start_overshoot_counts_from_the_first_cycle(initial, expected_pct):
    time = time_axis()
    vo1 = output(time, 0.15e-3, 0.1e-3, initial)
    held = (time >= 0.15e-3) & (time < 0.25e-3)
    vo1[held] = 0.6 + initial * np.sin(2 * np.pi * FREQ * time[held])
    data = {"time": time, "vdd": supply(time, 20e-6), "vo1": vo1}
    assert powerup.measure(data)["powerup_overshoot_pct"] == pytest.approx(expected_pct, abs=0.6)


def test_a_long_unpowered_stretch_does_not_hide_the_cycles():
    time = time_axis()
    ramp, start, tau = 1e-3, 1.05e-3, 0.1e-3
    vo1 = output(time, start, tau, 0.3)
    vo1[time < start] = 0.0
    data = {"time": time, "vdd": supply(time, ramp), "vo1": vo1}
    expected_ms = 1e3 * (start + tau * np.log(0.1 / (0.05 * 0.2)) - 0.95 * ramp)
    assert powerup.measure(data)["powerup_settle_ms"] == pytest.approx(expected_ms, abs=0.025)
