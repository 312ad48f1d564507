"""Figure of the reenable bench: settling after EN has been low for 50 us."""

from . import figures
from .post import edge_time, run


def measure(data):
    time = data["time"]
    enable = edge_time(time, data["en"], which=-1)
    return {"reenable_settle_ms": figures.settle_ms(time, data["vo1"], enable, time[-1])}


if __name__ == "__main__":
    run("reenable.dat", ["en", "vo1"], measure)
