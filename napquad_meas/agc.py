"""Figure of the agc bench: envelope overshoot after the VREF step."""

from . import figures
from .post import edge_time, run


def measure(data):
    time = data["time"]
    step = edge_time(time, data["vref"])
    return {"overshoot_pct": figures.overshoot_pct(time, data["vo1"], step, time[-1])}


if __name__ == "__main__":
    run("agc.dat", ["vref", "vo1"], measure)
