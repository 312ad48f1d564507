"""Figure of the ratio bench: VO1 over VO2 once the amplitude has settled."""

from . import figures
from .post import run

WINDOW_S = 0.2e-3


def measure(data):
    time = data["time"]
    stop = time[-1]
    return {"ratio_db": figures.ratio_db(time, data["vo1"], data["vo2"], stop - WINDOW_S, stop)}


if __name__ == "__main__":
    run("ratio.dat", ["vo1", "vo2"], measure)
