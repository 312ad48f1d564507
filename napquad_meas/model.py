"""Model bench: the core's parameters at the corner, the Verilog-A model with them, and the transistors beside it.

The core bench runs with the bias block in place of its sources (benches/model_bias.spice), and osc.sp runs
twice, once on model/napquad.spice with the measured card and once on the cells that signoff supplies.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import figures, osc
from .waveform import MeasurementError, load

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*error\b|\berror:", re.IGNORECASE)

# core figure -> (model parameter, scale to SI)
PARAMETERS = {
    "gm1_us": ("gm1", 1e-6),
    "gm2_us": ("gm2", 1e-6),
    "c1_pf": ("c1", 1e-12),
    "c2_pf": ("c2", 1e-12),
    "g1_ns": ("g1", 1e-9),
    "g2_ns": ("g2", 1e-9),
    "vk_mv": ("vk", 1e-3),
    "fol1_gain": ("fol1", 1.0),
    "fol2_gain": ("fol2", 1.0),
    "vsh1_mv": ("vsh1", 1e-3),
    "vsh2_mv": ("vsh2", 1e-3),
    "fol1_a2": ("fol1sq", 1.0),
    "fol2_a2": ("fol2sq", 1.0),
}

EXTRA = ["gm3_us", "ota1_compression_pct", "ota2_compression_pct"]


class BenchError(Exception):
    """A simulation that failed or printed an error."""


def subckt_names(path):
    names = set()
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            names.add(fields[1].lower())
    return names


def compose(deck, header, netlist, replace=None, drop_cells=None, add=()):
    """The deck's text with the corner's header and cells first.

    An include of a file under cells/ is dropped when drop_cells says so (a set of cell names that
    the netlist defines, or None for every cell file); replace maps an include's path to another.
    """
    replace = replace or {}
    lines = deck.read_text().splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}", *[f".include {path}" for path in add]]
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match:
            path = match.group(1)
            if path in replace:
                line = f".include {ROOT / replace[path]}"
            elif path.startswith("cells/"):
                if drop_cells is None or subckt_names(ROOT / path) & drop_cells:
                    continue
                line = f".include {ROOT / path}"
            else:
                line = f".include {ROOT / path}"
        out.append(line)
    return "\n".join(out) + "\n"


def simulate(folder, text, timeout=None):
    """Run one deck with ngspice in its folder; return the log, raise BenchError on any failure."""
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.dat"):
        stale.unlink()
    (folder / "deck.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{folder.name}: ngspice timed out after {timeout} s") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if ERROR.search(line)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{folder.name}: ngspice exit {result.returncode}; {'; '.join(errors[:3])}")
    return log


def printed(log, names):
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"core: no value for {', '.join(missing)}")
    return values


def tanh_scale(gm, compression_pct, swing=0.2):
    """isat of i = isat tanh(gm v / isat) whose chord over +-swing falls short of gm by compression_pct."""
    ratio = 1 - compression_pct / 100
    if not 0 < ratio < 1:
        raise BenchError(f"core: OTA compression {compression_pct} % can't be fitted by a tanh")
    low, high = 1e-6, 20.0  # u = gm swing / isat, where tanh(u)/u = ratio
    for _ in range(100):
        u = (low + high) / 2
        low, high = (u, high) if math.tanh(u) / u > ratio else (low, u)
    return gm * swing / u


def model_card(core):
    parameters = {name: core[figure] * scale for figure, (name, scale) in PARAMETERS.items()}
    parameters["isat1"] = tanh_scale(parameters["gm1"], core["ota1_compression_pct"])
    parameters["isat2"] = tanh_scale(parameters["gm2"], core["ota2_compression_pct"])
    values = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    return f"* napquad_va parameters from the core bench at this corner, written by napquad_meas.model\n.model napquad_va napquad {values}\n"


def oscillator(folder):
    data = load(folder / "osc.dat", ["en", "vo1", "vo2", "idd"])
    values = osc.measure(data)
    time, vo1, vo2 = data["time"], data["vo1"], data["vo2"]
    values["ratio_db"] = figures.ratio_db(time, vo1, vo2, time[-1] - osc.WINDOW_S, time[-1])
    return values


def main():
    try:
        work = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        sys.exit(f"{missing} is not set; signoff runs this bench")
    in_netlist = subckt_names(netlist)
    osc_deck = ROOT / "benches/osc.sp"
    try:
        log = simulate(work / "core", compose(ROOT / "benches/core.sp", header, netlist,
                                              replace={"benches/core_bias.spice": "benches/model_bias.spice"},
                                              drop_cells=in_netlist))
        core = printed(log, [*PARAMETERS, *EXTRA])

        folder = work / "model"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "napquad_va.mod").write_text(model_card(core))
        simulate(folder, compose(osc_deck, header, netlist, drop_cells=None,
                                 add=[ROOT / "model/napquad.spice", folder / "napquad_va.mod"]))
        model = oscillator(folder)

        simulate(work / "transistors", compose(osc_deck, header, netlist, drop_cells=in_netlist))
        transistors = oscillator(work / "transistors")
    except (BenchError, MeasurementError) as error:
        sys.exit(f"model bench failed: {error}")

    out = {name: core[name] for name in [*PARAMETERS, *EXTRA]}
    out["gm_balance_pct"] = 100 * (core["gm2_us"] / core["gm1_us"] - 1)
    for name in ["freq_khz", "phase_error_deg", "amplitude_mv", "thd_pct", "settle_ms", "ratio_db"]:
        out[f"model_{name}"] = model[name]
    for name in ["freq_khz", "amplitude_mv", "settle_ms"]:
        out[name] = transistors[name]
    out["freq_error_pct"] = 100 * abs(model["freq_khz"] - transistors["freq_khz"]) / transistors["freq_khz"]
    for name, value in out.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
