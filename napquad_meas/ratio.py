"""Figures of the ratio bench, once the amplitude has settled: the amplitude ratio, and the
phase error, amplitude and frequency of the same sample."""

from . import figures, sine
from .post import run

WINDOW_S = 0.2e-3


def measure(data):
    time, vo1, vo2 = data["time"], data["vo1"], data["vo2"]
    stop = time[-1]
    start = stop - WINDOW_S
    return {
        "ratio_db": figures.ratio_db(time, vo1, vo2, start, stop),
        "phase_error_deg": figures.phase_error_deg(time, vo1, vo2, start, stop),
        "amplitude_mv": figures.amplitude_mv(time, vo1, start, stop),
        "freq_khz": 1e-3 * sine.frequency(time, vo1, start, stop),
    }


if __name__ == "__main__":
    run("ratio.dat", ["vo1", "vo2"], measure)
