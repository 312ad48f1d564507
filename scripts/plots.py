#!/usr/bin/env python3
"""Run the osc bench at the sign-off corners and draw the datasheet's plots into doc/plots."""

import datetime
import re
import shlex
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from napquad_meas import osc, simout, sine
from napquad_meas.post import edge_time
from napquad_meas.waveform import load

CONFIG = "signoff/napquad.toml"
LIMITS = "signoff/napquad.limits.toml"
CROSSINGS = "doc/crossings.md"
LAYOUT_GDS = "build/extracted/core.gds"
RUNS = "build/plots"
OUTPUT = "doc/plots"
TYPICAL = "tt"
WORKERS = 2
TIMEOUT_S = 900
SIZE_IN = (8, 4.5)
DPI = 100

STARTUP_MS = 1.0
LAST_CYCLES = 3
HARMONICS = 10
SPAN_KHZ = 500


@dataclass
class Run:
    corner: str
    command: str
    started: datetime.datetime
    head: str
    data: dict
    figures: dict

    def provenance(self):
        return f"`{self.command}`, {self.started:%Y-%m-%d %H:%M} UTC, commit {self.head}"


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
    return result.stdout.strip()


def revision():
    # the plots themselves are rewritten by every run, so they don't make the tree dirty
    head = git("rev-parse", "--short", "HEAD")
    dirty = git("status", "--porcelain", "--", ".", f":!{OUTPUT}")
    return head + " plus uncommitted changes" * bool(dirty)


def limits():
    specification = tomllib.loads((ROOT / LIMITS).read_text())
    corners = [corner["name"] for corner in specification["corner"]]
    row = next((row for row in specification["spec"] if row["name"] == "frequency"), None)
    if row is None or "min" not in row or "max" not in row:
        raise SystemExit(f"{LIMITS}: no frequency row with min and max")
    return corners, (row["min"], row["max"])


# Runs

def simulate(corner, head):
    folder = f"{RUNS}/osc_{corner}"
    command = ["signoff", "sim", CONFIG, "osc", "--corner", corner, "-j", "1", "--out", folder]
    started = datetime.datetime.now(datetime.timezone.utc)
    print(f"osc {corner}: running", flush=True)
    output, code, failure = simout.run(command, ROOT, TIMEOUT_S)
    if not failure:
        _, rows, failure = simout.read("osc", corner, output, code)
    if failure:
        raise SystemExit(f"osc {corner}: {failure}\n{output}")
    for row, (status, detail) in rows.items():
        if status != "met":
            print(f"osc {corner}: row {row}, {status}: {detail}", file=sys.stderr)

    data = load(ROOT / folder / "spec/osc" / corner / "osc.dat", ["en", "vo1", "vo2", "idd"])
    return Run(corner, shlex.join(command), started, head, data, osc.measure(data))


def crossing_frequencies():
    path = ROOT / CROSSINGS
    if not path.is_file():
        raise SystemExit(f"{CROSSINGS}: no such file")
    text = path.read_text()

    made = re.search(r"made by `make crossings` on (\S+) from commit (\w+)( with uncommitted changes)?", text)
    if made is None:
        raise SystemExit(f"{CROSSINGS}: no line saying when and from which commit it was made")
    source = f"made by `make crossings` on {made[1]} from commit {made[2]}" + " plus uncommitted changes" * bool(made[3])

    lines = text.splitlines()
    if "### osc (whole circuit)" not in lines:
        raise SystemExit(f"{CROSSINGS}: no '### osc (whole circuit)' table")
    rows = []
    for line in lines[lines.index("### osc (whole circuit)") + 1:]:
        if line.startswith("#"):
            break
        if line.startswith("|"):
            rows.append([cell.strip() for cell in line.strip().strip("|").split("|")])
    if len(rows) < 3 or rows[0][0] != "":
        raise SystemExit(f"{CROSSINGS}: the osc table has no header row")

    names = rows[0][1:]
    frequency = next((row[1:] for row in rows if row[0] == "freq_khz"), None)
    if frequency is None:
        raise SystemExit(f"{CROSSINGS}: the osc table has no freq_khz row")
    if not names or len(frequency) != len(names):
        raise SystemExit(f"{CROSSINGS}: the freq_khz row has {len(frequency)} cells for {len(names)} crossings")
    try:
        values = [float(value) for value in frequency]
    except ValueError:
        raise SystemExit(f"{CROSSINGS}: freq_khz row is not all numbers: {frequency}") from None
    return dict(zip(names, values)), source


# Plots

def save(figure, name):
    path = ROOT / OUTPUT / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)

    # a palette keeps the dense start-up trace well under 100 kB
    with Image.open(path) as image:
        palette = image.convert("RGB").quantize(colors=128)
    palette.save(path, optimize=True)


def startup(run):
    time, vo1, vo2 = run.data["time"], run.data["vo1"], run.data["vo2"]
    enable = edge_time(time, run.data["en"])
    settled = run.figures["settle_ms"]
    since = 1e3 * (time - enable)
    keep = since <= STARTUP_MS

    figure, axes = plt.subplots(2, 1, sharex=True, figsize=SIZE_IN, layout="constrained")
    for axis, values, name, color in zip(axes, (vo1, vo2), ("VO1", "VO2"), ("C0", "C1")):
        axis.plot(since[keep], values[keep], color=color, linewidth=0.8)
        axis.axvline(0, color="black", linestyle="--", linewidth=1, label="EN rises")
        axis.axvline(settled, color="gray", linestyle=":", linewidth=1.5,
                     label=f"VO1 amplitude settled, {settled:.2f} ms")
        axis.set_ylabel(f"{name} (V)")
        axis.grid(alpha=0.3)
    figure.legend(*axes[0].get_legend_handles_labels(), loc="outside upper center", ncol=2, fontsize="small")
    axes[1].set_xlabel(f"Time from EN rising (ms), {run.corner} corner")
    axes[1].set_xlim(since[0], STARTUP_MS)
    save(figure, "startup.png")


def waveforms(run):
    time, vo1, vo2 = run.data["time"], run.data["vo1"], run.data["vo2"]
    stop = time[-1]
    start = stop - osc.WINDOW_S
    crossings = sine.whole_cycles(time, vo1, start, stop)
    _, steady1 = sine.window(time, vo1, crossings[0], crossings[-1])
    _, steady2 = sine.window(time, vo2, crossings[0], crossings[-1])
    lead = sine.phase_lead_degrees(time, vo2, vo1, start, stop)

    keep = (time >= crossings[-LAST_CYCLES - 1]) & (time <= crossings[-1])
    figure, axis = plt.subplots(figsize=SIZE_IN, layout="constrained")
    axis.plot(1e3 * time[keep], 1e3 * (vo1[keep] - steady1.mean()), label=f"VO1 less its mean of {steady1.mean():.3f} V")
    axis.plot(1e3 * time[keep], 1e3 * (vo2[keep] - steady2.mean()), label=f"VO2 less its mean of {steady2.mean():.3f} V")
    axis.axhline(0, color="black", linewidth=0.5)
    axis.set_xlabel(f"Time from start of run (ms), {run.corner} corner")
    axis.set_ylabel("Output less its mean (mV)")
    axis.grid(alpha=0.3)
    figure.legend(loc="outside upper center", ncol=2, fontsize="small",
                  title=f"VO2 leads VO1 by {lead:.1f}° (fundamentals, last {1e3 * osc.WINDOW_S:g} ms)",
                  title_fontsize="small")
    save(figure, "waveforms.png")


def spectrum(run):
    time, vo1 = run.data["time"], run.data["vo1"]
    stop = time[-1]
    crossings = sine.whole_cycles(time, vo1, stop - osc.WINDOW_S, stop)
    cycles = len(crossings) - 1

    # the same grid as sine.harmonics, so each harmonic falls on a bin with no leakage
    grid = np.linspace(crossings[0], crossings[-1], cycles * sine.POINTS_PER_CYCLE, endpoint=False)
    lines = np.abs(np.fft.rfft(np.interp(grid, time, vo1))) * 2 / len(grid)
    frequency = np.fft.rfftfreq(len(grid), grid[1] - grid[0])
    harmonics = np.abs(sine.spectrum_over(time, vo1, stop - osc.WINDOW_S, stop, count=HARMONICS))
    if not np.allclose(harmonics, lines[cycles * np.arange(1, HARMONICS + 1)]):
        raise SystemExit("spectrum: the harmonic bins disagree with napquad_meas.sine")

    level = 20 * np.log10(np.maximum(lines, 1e-20) / harmonics[0])
    keep = (frequency > 0) & (frequency <= 1e3 * SPAN_KHZ)
    marks = cycles * np.arange(1, HARMONICS + 1)
    marks = marks[frequency[marks] <= 1e3 * SPAN_KHZ]

    figure, axis = plt.subplots(figsize=SIZE_IN, layout="constrained")
    axis.plot(1e-3 * frequency[keep], level[keep], linewidth=0.8,
              label=f"VO1, {1e3 * osc.WINDOW_S:g} ms record cut to {cycles} whole cycles, "
                    f"transistor level, extracted core, {run.corner}")
    axis.plot(1e-3 * frequency[marks], level[marks], "o", color="C3", markersize=5, label="harmonics")
    for order, bin in enumerate(marks, start=1):
        text = f"{1e-3 * frequency[bin]:.1f} kHz" if order == 1 else f"H{order}"
        axis.annotate(text, (1e-3 * frequency[bin], level[bin]), textcoords="offset points",
                      xytext=(4 if order == 1 else 0, 6), ha="left" if order == 1 else "center", fontsize="small")
    axis.set_xlim(0, SPAN_KHZ)
    axis.set_ylim(max(level[keep].min() - 5, -160), 10)
    axis.set_xlabel("Frequency (kHz)")
    axis.set_ylabel("Level (dBc)")
    axis.grid(alpha=0.3)
    axis.legend(loc="upper right", fontsize="small")
    save(figure, "spectrum.png")


def frequencies(runs, crossings, window):
    corners = {run.corner: run.figures["freq_khz"] for run in runs}
    names = [*corners, *crossings]
    values = [*corners.values(), *crossings.values()]

    figure, axis = plt.subplots(figsize=SIZE_IN, layout="constrained")
    axis.axhspan(*window, color="C2", alpha=0.08)
    for number, limit in enumerate(window):
        axis.axhline(limit, color="C2", linestyle="--", linewidth=1,
                     label=f"limits, {window[0]:g} and {window[1]:g} kHz" if number == 0 else None)
    axis.plot(range(len(corners)), list(corners.values()), "o", color="C0", markersize=8,
              label="sign-off corner")
    axis.plot(range(len(corners), len(names)), list(crossings.values()), "D", color="C1", markersize=7,
              markerfacecolor="none", markeredgewidth=1.5, label="crossing")
    axis.axvline(len(corners) - 0.5, color="gray", linewidth=0.5)

    axis.set_xticks(range(len(names)), names, rotation=30, ha="right")
    axis.set_xlim(-0.5, len(names) - 0.5)
    axis.set_ylim(min(*values, window[0]) - 3, max(*values, window[1]) + 3)
    axis.set_ylabel("Oscillation frequency (kHz)")
    axis.grid(axis="y", alpha=0.3)
    figure.legend(loc="outside upper center", ncol=3, fontsize="small")
    save(figure, "frequency.png")


def layout():
    # the GDS is written afresh, since an earlier extraction may hold an older drawing
    result = subprocess.run(["signoff", "extract", "signoff/napquad_core.toml", "core"], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0 or not (ROOT / LAYOUT_GDS).is_file():
        raise SystemExit(f"signoff extract failed with {result.returncode}\n{result.stdout}{result.stderr}")
    result = subprocess.run(["klayout", "-zz", "-r", "layout/plot.py"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"layout/plot.py failed with {result.returncode}\n{result.stdout}{result.stderr}")
    print("doc/core-layout.png redrawn")


def readme(typical, corners, source):
    lines = [
        "These plots are generated by `make plots` (scripts/plots.py), which starts its own simulation runs; "
        "edit the generator, not these files.",
        "",
        f"- `startup.png`: VO1 and VO2 from EN rising through amplitude settling at {typical.corner}, "
        f"from {typical.provenance()}.",
        f"- `waveforms.png`: the last {LAST_CYCLES} cycles of VO1 and VO2 at {typical.corner}, means removed, "
        f"from {typical.provenance()}.",
        f"- `spectrum.png`: spectrum of VO1 over the whole cycles of the last {1e3 * osc.WINDOW_S:g} ms "
        f"at {typical.corner}, from {typical.provenance()}.",
        "- `frequency.png`: oscillation frequency against its limits, at the sign-off corners from "
        + "; ".join(run.provenance() for run in corners)
        + f", and at the crossings from the osc (whole circuit) table of Crossing runs, {source}.",
        "",
    ]
    (ROOT / OUTPUT / "README.md").write_text("\n".join(lines))


def main():
    corners, window = limits()
    crossings, source = crossing_frequencies()
    head = revision()
    (ROOT / OUTPUT).mkdir(parents=True, exist_ok=True)

    with ThreadPoolExecutor(WORKERS) as pool:
        runs = list(pool.map(lambda corner: simulate(corner, head), corners))
    for run in runs:
        print(f"osc {run.corner}: {run.figures['freq_khz']:.3f} kHz, settled in {run.figures['settle_ms']:.3f} ms")
    typical = next((run for run in runs if run.corner == TYPICAL), None)
    if typical is None:
        raise SystemExit(f"{LIMITS}: no {TYPICAL} corner")

    startup(typical)
    waveforms(typical)
    spectrum(typical)
    frequencies(runs, crossings, window)
    readme(typical, runs, source)
    layout()
    print(f"{OUTPUT} written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
