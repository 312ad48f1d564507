"""Figures of the powerup bench: settling counted from the supply at 95 %, the start overshoot and the final amplitude."""

import numpy as np

from . import figures
from .post import run
from .waveform import MeasurementError

WINDOW_S = 0.5e-3


def supply_good_time(time, vdd, fraction=0.95):
    """First time at which vdd reaches fraction of its final value, by linear interpolation."""
    level = fraction * vdd[-1]
    if vdd[0] >= level:
        raise MeasurementError("the supply starts above its 95 % level, so it has no ramp")
    index = np.nonzero(vdd >= level)[0][0]
    before, after = vdd[index - 1], vdd[index]
    return time[index - 1] + (level - before) * (time[index] - time[index - 1]) / (after - before)


def measure(data):
    time, vo1 = data["time"], data["vo1"]
    good = supply_good_time(time, data["vdd"])
    stop = time[-1]
    return {
        "powerup_settle_ms": figures.settle_ms(time, vo1, good, stop),
        "powerup_overshoot_pct": figures.start_overshoot_pct(time, vo1, time[0], stop),
        "powerup_amplitude_mv": figures.amplitude_mv(time, vo1, stop - WINDOW_S, stop),
    }


if __name__ == "__main__":
    run("powerup.dat", ["vdd", "vo1"], measure)
