"""Figures of the osc bench: steady state over the last 0.5 ms, settling and start overshoot from enable."""

from . import figures, sine
from .post import edge_time, run

WINDOW_S = 0.5e-3


def measure(data):
    time, vo1, vo2 = data["time"], data["vo1"], data["vo2"]
    enable = edge_time(time, data["en"])
    stop = time[-1]
    start = stop - WINDOW_S
    return {
        "freq_khz": 1e-3 * sine.frequency(time, vo1, start, stop),
        "phase_error_deg": figures.phase_error_deg(time, vo1, vo2, start, stop),
        "thd_pct": sine.thd_percent(time, vo1, start, stop),
        "thd_vo2_pct": sine.thd_percent(time, vo2, start, stop),
        "amplitude_mv": figures.amplitude_mv(time, vo1, start, stop),
        "settle_ms": figures.settle_ms(time, vo1, enable, stop),
        "start_overshoot_pct": figures.start_overshoot_pct(time, vo1, enable, stop),
        "idd_ua": figures.mean_current_ua(time, data["idd"], vo1, start, stop),
        "quadrature_cycles": figures.quadrature_cycles(time, vo1, vo2, start, stop),
    }


if __name__ == "__main__":
    run("osc.dat", ["en", "vo1", "vo2", "idd"], measure)
