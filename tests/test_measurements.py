import numpy as np
import pytest

from napquad_meas import figures, osc, ratio, sine
from napquad_meas.post import edge_time
from napquad_meas.waveform import MeasurementError, load

FREQ = 50e3
STOP = 2e-3
START = STOP - 0.5e-3


def time_axis(stop=STOP, seed=1):
    """Uneven steps, as a transient simulator gives them."""
    steps = np.random.default_rng(seed).uniform(0.05e-6, 0.15e-6, int(1.2 * stop / 0.1e-6))
    time = np.concatenate([[0], np.cumsum(steps)])
    return time[time <= stop]


def tone(time, amplitude=0.2, phase_deg=0.0, dc=0.6, freq=FREQ, harmonics=()):
    angle = 2 * np.pi * freq * time + np.radians(phase_deg)
    wave = dc + amplitude * np.sin(angle)
    for order, share in harmonics:
        wave += share * amplitude * np.sin(order * angle)
    return wave


# waveform files

def write(path, text):
    path.write_text(text)
    return path


def test_load_reads_named_columns(tmp_path):
    rows = "\n".join(f"{k * 1e-6:e} {k * 0.1:e} {-k:e}" for k in range(20))
    data = load(write(tmp_path / "a.dat", " time vo1 idd\n" + rows + "\n"), ["idd", "vo1"])
    assert data["vo1"][3] == pytest.approx(0.3)
    assert data["idd"][3] == pytest.approx(-3)


@pytest.mark.parametrize("text, says", [
    ("", "empty"),
    (" time vo1\n1 2\n", "only 1 data rows"),
    (" time vo2\n" + "1 2\n" * 20, "no column vo1"),
    (" time vo1\n" + "".join(f"{k} 1\n" for k in range(20)) + "20 abc\n", "not a number"),
    (" time vo1\n" + "".join(f"{k} 1\n" for k in range(20)) + "20\n", "1 fields"),
    (" time vo1\n" + "".join(f"{k} 1\n" for k in range(20)) + "21 nan\n", "non-finite"),
    (" time vo1\n" + "".join(f"{k % 10} 1\n" for k in range(20)), "does not increase"),
])
def test_load_refuses_bad_files(tmp_path, text, says):
    with pytest.raises(MeasurementError, match=says):
        load(write(tmp_path / "bad.dat", text), ["vo1"])


def test_load_refuses_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="no such"):
        load(tmp_path / "absent.dat", ["vo1"])


# frequency, amplitude, distortion

@pytest.mark.parametrize("freq", [25e3, 50e3, 61e3])
def test_frequency(freq):
    time = time_axis()
    assert sine.frequency(time, tone(time, freq=freq), START, STOP) == pytest.approx(freq, rel=1e-4)


def test_amplitude_is_in_millivolts():
    time = time_axis()
    assert figures.amplitude_mv(time, tone(time, amplitude=0.2), START, STOP) == pytest.approx(200, rel=2e-3)
    assert figures.amplitude_mv(time, tone(time, amplitude=0.1), START, STOP) == pytest.approx(100, rel=2e-3)


def test_thd_of_known_harmonics():
    time = time_axis()
    wave = tone(time, harmonics=[(2, 0.01), (3, 0.005)])
    assert sine.thd_percent(time, wave, START, STOP) == pytest.approx(100 * np.hypot(0.01, 0.005), rel=0.01)
    assert sine.thd_percent(time, tone(time), START, STOP) < 0.01


def test_too_short_a_window_fails():
    time = time_axis()
    with pytest.raises(MeasurementError):
        sine.frequency(time, tone(time), STOP - 25e-6, STOP)


# phase and ratio

@pytest.mark.parametrize("lead, error", [(90.7, 0.7), (89.3, 0.7), (90.0, 0.0), (-90.0, 180.0), (0.0, 90.0)])
def test_phase_error(lead, error):
    time = time_axis()
    vo1 = tone(time, phase_deg=20)
    vo2 = tone(time, phase_deg=20 + lead, dc=0.55)
    assert figures.phase_error_deg(time, vo1, vo2, START, STOP) == pytest.approx(error, abs=0.01)


def test_phase_lead_sign():
    time = time_axis()
    ahead = tone(time, phase_deg=30)
    behind = tone(time)
    assert sine.phase_lead_degrees(time, ahead, behind, START, STOP) == pytest.approx(30, abs=0.01)
    assert sine.phase_lead_degrees(time, behind, ahead, START, STOP) == pytest.approx(-30, abs=0.01)


def test_ratio_in_both_orders():
    time = time_axis()
    big, small = tone(time, amplitude=0.2), tone(time, amplitude=0.19, phase_deg=90)
    expected = 20 * np.log10(0.2 / 0.19)
    assert figures.ratio_db(time, big, small, START, STOP) == pytest.approx(expected, abs=1e-3)
    assert figures.ratio_db(time, small, big, START, STOP) == pytest.approx(-expected, abs=1e-3)


def test_ratio_bench_gives_each_figure_of_its_sample():
    time = time_axis(stop=1.01e-3)
    vo1 = tone(time, amplitude=0.19, freq=47e3)
    vo2 = tone(time, amplitude=0.2, phase_deg=90.4, dc=0.55, freq=47e3)
    result = ratio.measure({"time": time, "vo1": vo1, "vo2": vo2})
    assert result["ratio_db"] == pytest.approx(20 * np.log10(0.19 / 0.2), abs=1e-3)
    assert result["phase_error_deg"] == pytest.approx(0.4, abs=0.01)
    assert result["amplitude_mv"] == pytest.approx(190, rel=2e-3)
    assert result["freq_khz"] == pytest.approx(47, rel=1e-4)


@pytest.mark.parametrize("first, second", [(0.004, 0.012), (0.012, 0.004)])
def test_osc_bench_gives_each_output_its_own_distortion(first, second):
    time = time_axis()
    en = np.where(time > 10e-6, 1.8, 0.0)
    vo1 = tone(time, harmonics=[(2, first)])
    vo2 = tone(time, phase_deg=90, harmonics=[(3, second)])
    result = osc.measure({"time": time, "en": en, "vo1": vo1, "vo2": vo2, "idd": -30e-6 + 0 * time})
    assert result["thd_pct"] == pytest.approx(100 * first, rel=0.01)
    assert result["thd_vo2_pct"] == pytest.approx(100 * second, rel=0.01)


# supply current

def test_mean_current_reads_drawn_current_in_microamps():
    time = time_axis()
    vo1 = tone(time)
    into_source = -(30e-6 + 5e-6 * np.sin(2 * np.pi * FREQ * time))
    assert figures.mean_current_ua(time, into_source, vo1, START, STOP) == pytest.approx(30, rel=1e-3)


# envelopes

def enveloped(time, envelope, phase_deg=0.0):
    return 0.6 + envelope * np.sin(2 * np.pi * FREQ * time + np.radians(phase_deg))


@pytest.mark.parametrize("start_ratio", [1.5, 0.5])
def test_settling_from_above_and_below(start_ratio):
    time = time_axis()
    enable, tau = 10e-6, 0.2e-3
    envelope = 0.2 * (1 + (start_ratio - 1) * np.exp(-np.clip(time - enable, 0, None) / tau))
    expected = tau * np.log(abs(start_ratio - 1) / 0.05)
    settle = figures.settle_ms(time, enveloped(time, envelope), enable, STOP)
    assert settle == pytest.approx(1e3 * expected, abs=0.025)


@pytest.mark.parametrize("outlier_at, expected_ms", [(0.3e-3, 0.3), (1.2e-3, 1.2)])
def test_settling_takes_the_last_excursion(outlier_at, expected_ms):
    time = time_axis()
    envelope = np.full_like(time, 0.2)
    envelope[(time > 0.2e-3) & (time < 0.3e-3)] = 0.25
    envelope[(time > outlier_at - 0.1e-3) & (time < outlier_at)] = 0.15
    settle = figures.settle_ms(time, enveloped(time, envelope), 0.0, STOP)
    assert settle == pytest.approx(expected_ms, abs=0.025)


def started(time, bump, parked_offset, release=0.12e-3, turn_on=12e-6):
    """VO1 at VSS until turn_on, parked at 0.6 V plus parked_offset until release, then a 0.2 V
    oscillation whose amplitude rises by bump over 0.05 ms, holds for 0.2 ms and falls back over 0.1 ms."""
    later = time - release
    swell = bump * np.clip(later / 0.05e-3, 0, 1) * np.clip((0.35e-3 - later) / 0.1e-3, 0, 1)
    wave = enveloped(time, 0.2 * (1 + swell))
    wave[time < release] = 0.6 + parked_offset
    wave[time < turn_on] = 0.0
    return wave


@pytest.mark.parametrize("bump", [0.3, 0.08])
@pytest.mark.parametrize("parked_offset", [2e-3, -2e-3])
def test_start_overshoot_leaves_out_the_parked_interval(bump, parked_offset):
    time = time_axis()
    wave = started(time, bump, parked_offset)
    overshoot = figures.start_overshoot_pct(time, wave, 10e-6, STOP)
    assert overshoot == pytest.approx(100 * bump, abs=0.5)


def test_start_overshoot_of_a_start_from_below_is_near_zero():
    time = time_axis()
    envelope = 0.2 * (1 - 0.5 * np.exp(-np.clip(time - 0.12e-3, 0, None) / 0.1e-3))
    wave = enveloped(time, envelope)
    wave[time < 0.12e-3] = 0.6
    assert abs(figures.start_overshoot_pct(time, wave, 0.0, STOP)) < 0.5


def test_osc_bench_gives_the_start_overshoot():
    time = time_axis()
    en = np.where(time > 10e-6, 1.8, 0.0)
    vo1 = started(time, 0.2, 1e-3)
    vo2 = enveloped(time, 0.2, phase_deg=90)
    result = osc.measure({"time": time, "en": en, "vo1": vo1, "vo2": vo2, "idd": -30e-6 + 0 * time})
    assert result["start_overshoot_pct"] == pytest.approx(20, abs=0.5)


def test_start_overshoot_needs_an_oscillation():
    time = time_axis()
    with pytest.raises(MeasurementError):
        figures.start_overshoot_pct(time, np.full_like(time, 0.6), 0.0, STOP)


def test_quadrature_cycles_counts_only_good_cycles():
    time = time_axis()
    vo1 = tone(time)
    whole = len(sine.cycle_amplitudes(time, vo1, START, STOP)[1])
    assert whole >= 23
    assert figures.quadrature_cycles(time, vo1, tone(time, phase_deg=90), START, STOP) == whole
    assert figures.quadrature_cycles(time, vo1, tone(time, phase_deg=95), START, STOP) == whole
    assert figures.quadrature_cycles(time, vo1, tone(time, phase_deg=-90), START, STOP) == 0
    assert figures.quadrature_cycles(time, vo1, tone(time, phase_deg=105), START, STOP) == 0
    assert figures.quadrature_cycles(time, tone(time, amplitude=0.25), tone(time, phase_deg=90), START, STOP) == 0
    assert figures.quadrature_cycles(time, tone(time, amplitude=0.155), tone(time, phase_deg=90), START, STOP) == 0


@pytest.mark.parametrize("initial, final", [(0.2, 0.22), (0.22, 0.2)])
def test_overshoot_relative_to_step(initial, final):
    time = time_axis()
    step = 1.0e-3
    envelope = np.where(time < step, initial, final)
    peak_window = (time > step) & (time < step + 0.1e-3)
    envelope[peak_window] = final + 0.1 * (final - initial)
    wave = enveloped(time, envelope)
    assert figures.overshoot_pct(time, wave, step, STOP) == pytest.approx(10, abs=0.5)


def test_overshoot_takes_the_largest_excursion_wherever_it_is():
    time = time_axis()
    step = 1.0e-3
    early = np.where(time < step, 0.2, 0.22)
    late = early.copy()
    early[(time > step) & (time < step + 0.1e-3)] = 0.223
    early[(time > step + 0.3e-3) & (time < step + 0.4e-3)] = 0.221
    late[(time > step) & (time < step + 0.1e-3)] = 0.221
    late[(time > step + 0.3e-3) & (time < step + 0.4e-3)] = 0.223
    for envelope in (early, late):
        assert figures.overshoot_pct(time, enveloped(time, envelope), step, STOP) == pytest.approx(15, abs=0.5)


def test_overshoot_needs_a_moving_amplitude():
    time = time_axis()
    with pytest.raises(MeasurementError):
        figures.overshoot_pct(time, tone(time), 1.0e-3, STOP)


def test_edge_time_finds_enable():
    time = time_axis(stop=50e-6)
    enable = np.clip((time - 10e-6) / 10e-9, 0, 1) * 1.8
    assert edge_time(time, enable) == pytest.approx(10e-6, abs=0.16e-6)


def test_edge_time_picks_first_or_last_enable():
    time = time_axis(stop=100e-6)
    enable = np.where((time > 10e-6) & (time < 40e-6) | (time > 60e-6), 1.8, 0.0)
    assert edge_time(time, enable) == pytest.approx(10e-6, abs=0.16e-6)
    assert edge_time(time, enable, which=-1) == pytest.approx(60e-6, abs=0.16e-6)


def test_edge_time_needs_an_edge():
    time = time_axis(stop=50e-6)
    with pytest.raises(MeasurementError):
        edge_time(time, np.full_like(time, 1.8))


# model bench

def test_tanh_scale_reproduces_the_chord():
    from napquad_meas.model import tanh_scale

    gm = 3.27e-6
    isat = tanh_scale(gm, 1.3)
    chord = isat * np.tanh(gm * 0.2 / isat) / 0.2
    assert chord / gm == pytest.approx(0.987, abs=1e-6)


def test_tanh_scale_refuses_an_expanding_chord():
    from napquad_meas.model import BenchError, tanh_scale

    with pytest.raises(BenchError):
        tanh_scale(3.27e-6, -0.5)


def test_compose_replaces_the_cells_that_the_netlist_defines(tmp_path):
    from napquad_meas.model import ROOT, compose

    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core A B\n.ends core\n")
    text = compose(ROOT / "benches/osc.sp", "header.spice", netlist, drop_cells={"core"})
    includes = [line.split()[1] for line in text.splitlines() if line.lower().startswith(".include")]
    assert includes[:2] == ["header.spice", str(netlist)]
    assert not any(path.endswith("cells/core.spice") for path in includes)
    assert any(path.endswith("cells/napquad.spice") for path in includes)


# signoff sim output

def test_simout_reads_figures_and_rows():
    from napquad_meas import simout

    output = ("gm3 tt: gm3_us=0.32441, gm3_top_r=3.0028\n"
              "row gm3_range_top, met on the schematic: 3.002771 (at least 2) at tt\n"
              "Not a sign-off. Schematic of negres\n")
    figures, rows, failure = simout.read("gm3", "tt", output, 0)
    assert figures == {"gm3_us": "0.32441", "gm3_top_r": "3.0028"}
    assert rows == {"gm3_range_top": ("met", "3.002771 (at least 2) at tt")}
    assert failure == ""


def test_simout_reads_a_cut_summary():
    from napquad_meas import simout

    output = ("follower tt: fol_gain=0.98785, fol_phase_deg=0.35134 and 5 more\n"
              "row follower_gain, met on the schematic: 0.98785 (at least 0.95) at tt\n")
    figures, rows, failure = simout.read("follower", "tt", output, 0)
    assert figures == {"fol_gain": "0.98785", "fol_phase_deg": "0.35134"}
    assert failure == ""


def test_simout_fails_on_a_garbled_summary():
    from napquad_meas import simout

    _, _, failure = simout.read("gm3", "tt", "gm3 tt: gm3_us 0.3 and more\n", 0)
    assert failure == "gm3_us 0.3 and more"


def test_simout_fails_without_figures():
    from napquad_meas import simout

    _, _, failure = simout.read("gm3", "tt", "Traceback: boom\n", 2)
    assert failure.startswith("signoff printed no figures")


def test_simout_run_times_out():
    from napquad_meas import simout

    output, code, failure = simout.run(["sleep", "5"], ".", 0.5)
    assert code is None and failure == "timed out after 0.5 s"


def test_simout_run_reports_a_missing_command():
    from napquad_meas import simout

    _, _, failure = simout.run(["no-such-command-here"], ".", 5)
    assert failure.startswith("signoff could not be started")
