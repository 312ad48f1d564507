import numpy as np
import pytest

from napquad_meas import supply
from napquad_meas.waveform import MeasurementError

FREQ = 50e3
RIPPLE = 1e3
ONSET = 0.8e-3
STOP = 2.81e-3


def record(am_share, fm_hz, ripple_mv=20.0, phase=0.7, stop=STOP, seed=3):
    """VO1 with known AM and FM, and a supply whose ripple starts at ONSET."""
    steps = np.random.default_rng(seed).uniform(0.05e-6, 0.15e-6, int(1.2 * stop / 0.1e-6))
    time = np.concatenate([[0], np.cumsum(steps)])
    time = time[time <= stop]
    after = np.clip(time - ONSET, 0, None)
    ripple = np.where(time > ONSET, np.sin(2 * np.pi * RIPPLE * after), 0.0)
    vdd = 1.8 + 1e-3 * ripple_mv * ripple
    envelope = 0.2 * (1 + am_share * np.sin(2 * np.pi * RIPPLE * after + phase) * (time > ONSET))
    # instantaneous frequency FREQ + fm_hz sin(2 pi RIPPLE t'), integrated
    angle = 2 * np.pi * FREQ * time - np.where(
        time > ONSET, fm_hz / RIPPLE * (np.cos(2 * np.pi * RIPPLE * after + phase) - np.cos(phase)), 0.0)
    return {"time": time, "vdd": vdd, "vo1": 0.6 + envelope * np.sin(angle)}


@pytest.mark.parametrize("am_share, fm_hz", [(0.003, 20.0), (0.01, 5.0)])
def test_known_am_and_fm_in_both_orders(am_share, fm_hz):
    result = supply.measure(record(am_share, fm_hz))
    assert result["supply_am_pct"] == pytest.approx(100 * am_share, rel=0.05)
    assert result["supply_fm_hz"] == pytest.approx(fm_hz, rel=0.05)


def test_no_modulation_reads_near_zero():
    result = supply.measure(record(0.0, 0.0))
    assert result["supply_am_pct"] < 0.01
    assert result["supply_fm_hz"] < 0.5


def test_window_skips_the_first_ripple_period():
    data = record(0.0, 0.0)
    start, stop, frequency = supply.ripple_window(data["time"], data["vdd"])
    assert start == pytest.approx(ONSET + 1 / RIPPLE, abs=1e-7)
    assert stop == pytest.approx(ONSET + 2 / RIPPLE, abs=1e-7)
    assert frequency == pytest.approx(RIPPLE, rel=1e-4)


def test_a_supply_without_ripple_fails():
    data = record(0.003, 20.0, ripple_mv=0.0)
    with pytest.raises(MeasurementError, match="no ripple"):
        supply.measure(data)


def test_too_short_a_record_fails():
    with pytest.raises(MeasurementError):
        supply.measure(record(0.003, 20.0, stop=1.5e-3))


def test_a_flat_output_fails():
    data = record(0.003, 20.0)
    data["vo1"] = 0.6 + 0 * data["time"]
    with pytest.raises(MeasurementError):
        supply.measure(data)


def test_the_bench_needs_its_supply_column(tmp_path, monkeypatch):
    data = record(0.003, 20.0)
    rows = "\n".join(f"{t:.9e} {v:.9e}" for t, v in zip(data["time"], data["vo1"]))
    (tmp_path / "supply.dat").write_text(" time vo1\n" + rows + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="no column vdd"):
        supply.run("supply.dat", ["vdd", "vo1"], supply.measure)
