#!/usr/bin/env python3
"""Long runs of the Verilog-A model at each sign-off corner, outside CI.

  spectra    benches/model_spectrum.sp: 10 ms from EN; the windowed spectrum of VO1 over the whole
             cycles after its amplitude has settled, and the phase error of VO2 against VO1
  agc-sweep  benches/model_agc.sp: settling from EN at five amplitude targets, and steps of VREF by
             +20 mV and -20 mV once settled at 200 mV

Each sub-command first reruns the model bench at every corner (signoff sim ... model) for the card of
the core's parameters there and copies it to model/napquad_CORNER.mod, then runs its decks on the model
alone, two simulations at once with one thread each, and rewrites its own section of the model records
document, failures included. It exits non-zero when any run or figure failed.
"""

import argparse
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from napquad_meas import figures, model, simout, sine, spectrum  # noqa: E402
from napquad_meas.post import edge_time  # noqa: E402
from napquad_meas.waveform import MeasurementError, load  # noqa: E402

CONFIG = "signoff/napquad.toml"
LIMITS = "signoff/napquad.limits.toml"
OUTPUT = "doc/model-records.md"
RUNS = "build/records"
CARD = "model/napquad_{corner}.mod"
DECK_CARD = "model/napquad_tt.mod"  # the card that the decks include by default
SPECTRUM_DECK = "benches/model_spectrum.sp"
AGC_DECK = "benches/model_agc.sp"
WORKERS = 2
BENCH_TIMEOUT_S = 900
DECK_TIMEOUT_S = 600

# spectra
SETTLED_RATIO = 1e-3  # the spectrum starts where every cycle amplitude is within 0.1 % of the final one
MIN_CYCLES = 200
HIGHEST_HARMONIC = 10

# amplitude loop
TARGETS_MV = [150, 175, 200, 225, 250]
STEP_FROM_MV = 200
STEPS_MV = [20, -20]
STEP_AT_S = 3e-3
AMPLITUDE_WINDOW_S = 0.5e-3
STEP_SHARE = 0.05

SECTIONS = {"spectra": "Spectra", "agc-sweep": "Amplitude loop"}


class RunError(Exception):
    """A simulation that failed, timed out or printed an error."""


@dataclass
class Failure:
    """A figure that could not be measured, with the reason."""

    reason: str


@dataclass
class Card:
    corner: str
    figures: dict = field(default_factory=dict)
    row: str = ""
    failure: str = ""


def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True).stdout.strip()


def run_identity(target):
    """Command, date (date -u) and commit of this run, for the tables' captions."""
    date = subprocess.run(["date", "-u", "+%Y-%m-%d %H:%M UTC"], capture_output=True, text=True).stdout.strip()
    head = git("rev-parse", "--short", "HEAD") or "unknown"
    dirty = git("status", "--porcelain", "--", ".", f":!{OUTPUT}", ":!model/napquad_*.mod")
    commit = head + " plus uncommitted changes" * bool(dirty)
    return f"`make {target}` (`python3 scripts/model_records.py {target}`) on {date} at commit {commit}"


def corners():
    """Name -> corner table of the sign-off limits, in their order."""
    return {corner["name"]: corner for corner in tomllib.loads((ROOT / LIMITS).read_text())["corner"]}


# model bench and cards

def bench_command(corner):
    return ["signoff", "sim", CONFIG, "model", "--corner", corner]


def parse_bench(corner, output, code):
    card = Card(corner)
    printed, rows, card.failure = simout.read("model", corner, output, code)
    if "model_agreement" in rows:
        card.row = ": ".join(rows["model_agreement"])
    if not card.failure:
        card.figures = {name: float(value) for name, value in printed.items()}
    return card


def renew_card(target, corner):
    """Run the model bench at the corner and copy its card to model/napquad_CORNER.mod."""
    out = f"{RUNS}/{target}/bench/{corner}"
    command = [*bench_command(corner), "-j", "1", "--out", out]
    output, code, failure = simout.run(command, ROOT, BENCH_TIMEOUT_S)
    if failure:
        return Card(corner, failure=f"the model bench: {failure}")
    (ROOT / RUNS / target / "bench").mkdir(parents=True, exist_ok=True)
    (ROOT / RUNS / target / "bench" / f"{corner}.log").write_text(output)
    card = parse_bench(corner, output, code)
    written = ROOT / out / "spec" / "model" / corner / "model" / "napquad_va.mod"
    if not card.failure:
        missing = [name for name in ("model_freq_khz", "freq_khz", "freq_error_pct") if name not in card.figures]
        if missing:
            card.failure = f"the model bench printed no {', '.join(missing)}"
        elif not written.is_file():
            card.failure = f"the model bench wrote no card ({written.relative_to(ROOT)})"
    if card.failure:
        return card
    text = written.read_text()
    if not re.search(r"^\.model\s+napquad_va\s+napquad\s", text, re.MULTILINE | re.IGNORECASE):
        card.failure = f"{written.relative_to(ROOT)} defines no model napquad_va"
        return card
    header = (f"* Generated by scripts/model_records.py (make spectra, make agc-sweep) from the card that the "
              f"model bench writes at {corner}: {' '.join(bench_command(corner))}; do not edit.\n")
    (ROOT / CARD.format(corner=corner)).write_text(header + text)
    return card


# decks

def compose(deck, corner, values):
    """The deck's text for ngspice in another folder: paths from the project's root, the corner's card
    in place of the default one, and each parameter in `values` set."""
    lines = (ROOT / deck).read_text().splitlines()
    out, unset = [lines[0]], dict(values)
    for line in lines[1:]:
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".include":
            path = CARD.format(corner=corner) if fields[1] == DECK_CARD else fields[1]
            line = f".include {ROOT / path}"
        elif keyword == "pre_osdi":
            line = f"pre_osdi {ROOT / fields[1]}"
        elif keyword == ".param":
            assignments = []
            for assignment in fields[1:]:
                name, _, value = assignment.partition("=")
                if name in unset:
                    value = f"{unset.pop(name):.12g}"
                assignments.append(f"{name}={value}")
            line = ".param " + " ".join(assignments)
        out.append(line)
    if unset:
        raise RunError(f"{deck} has no parameter {', '.join(unset)}")
    return "\n".join(out) + "\n"


def run_deck(folder, text):
    """Run one deck with ngspice in its folder; raise RunError on any failure."""
    try:
        model.simulate(folder, text, timeout=DECK_TIMEOUT_S)
    except model.BenchError as error:
        raise RunError(str(error)) from None


def conditions(corner):
    params = corner["params"]
    return {"vdd": corner["vdd"], "iref": params["iref"], "vcm": params["vcm"]}


def measure_each(names, base, functions):
    """{name: value or Failure}: base() gives the shared data, then each function its figure."""
    try:
        shared = base()
    except (MeasurementError, RunError) as error:
        return {name: Failure(str(error)) for name in names}
    values = {}
    for name in names:
        try:
            values[name] = functions[name](shared)
        except MeasurementError as error:
            values[name] = Failure(str(error))
    return values


# spectra

SPECTRUM_FIGURES = [
    ("settle_ms", "Settling from EN, within 5 % (ms)", "{:.3f}"),
    ("settled_ms", "Amplitude within 0.1 % from EN (ms)", "{:.3f}"),
    ("cycles", "Whole cycles in the spectrum", "{:d}"),
    ("window_ms", "Spectrum window from EN (ms)", "{}"),
    ("freq_khz", "Frequency (kHz)", "{:.4f}"),
    ("amplitude_mv", "Amplitude, fundamental's peak (mV)", "{:.3f}"),
    ("hd2_dbc", "HD2 (dBc)", "{:.1f}"),
    ("hd3_dbc", "HD3 (dBc)", "{:.1f}"),
    ("thd_pct", "THD, harmonics 2 to 10 (%)", "{:.4f}"),
    ("thd_dbc", "THD (dBc)", "{:.1f}"),
    ("spur_dbc", "Largest non-harmonic spur (dBc)", "{:.1f}"),
    ("spur_khz", "Frequency of that spur (kHz)", "{:.3f}"),
    ("phase_error_deg", "Phase error, VO2 against VO1 (deg)", "{:.4f}"),
]


def spectrum_run(name, corner):
    folder = ROOT / RUNS / "spectra" / name
    values = {**conditions(corner), "vref": corner["params"]["vref"]}
    saved = ROOT / RUNS / "spectra" / f"{name}.npz"

    def base():
        run_deck(folder, compose(SPECTRUM_DECK, name, values))
        data = load(folder / "spectrum.dat", ["en", "vo1", "vo2"])
        time, vo1, vo2 = data["time"], data["vo1"], data["vo2"]
        enable, stop = edge_time(time, data["en"]), time[-1]
        settled = spectrum.settled_from(time, vo1, enable, stop, SETTLED_RATIO)
        first = spectrum.windowed_spectrum(time, vo1, settled, stop)
        if first.cycles < MIN_CYCLES:
            raise MeasurementError(f"only {first.cycles} whole cycles after the amplitude settled, "
                                   f"{MIN_CYCLES} needed")
        second = spectrum.windowed_spectrum(time, vo2, settled, stop, reference=vo1)
        np.savez(saved, corner=name, frequency_hz=first.frequency, vo1_amplitude_v=first.amplitude,
                 vo1_phase_rad=first.phase, vo2_amplitude_v=second.amplitude, vo2_phase_rad=second.phase,
                 fundamental_bin=first.cycles, samples=first.samples, window_start_s=first.start,
                 window_stop_s=first.stop, enable_s=enable, window="4-term Blackman-Harris")
        return {"time": time, "vo1": vo1, "vo2": vo2, "enable": enable, "stop": stop, "settled": settled,
                "spectrum": first}

    def spur(shared, index):
        return shared["spectrum"].largest_spur()[index]

    functions = {
        "settle_ms": lambda s: figures.settle_ms(s["time"], s["vo1"], s["enable"], s["stop"]),
        "settled_ms": lambda s: 1e3 * (s["settled"] - s["enable"]),
        "cycles": lambda s: s["spectrum"].cycles,
        "window_ms": lambda s: (f"{1e3 * (s['spectrum'].start - s['enable']):.3f} to "
                                f"{1e3 * (s['spectrum'].stop - s['enable']):.3f}"),
        "freq_khz": lambda s: 1e-3 * sine.frequency(s["time"], s["vo1"], s["settled"], s["stop"]),
        "amplitude_mv": lambda s: 1e3 * s["spectrum"].harmonic(1),
        "hd2_dbc": lambda s: s["spectrum"].harmonic_dbc(2),
        "hd3_dbc": lambda s: s["spectrum"].harmonic_dbc(3),
        "thd_pct": lambda s: 100 * s["spectrum"].thd(HIGHEST_HARMONIC),
        "thd_dbc": lambda s: 20 * np.log10(s["spectrum"].thd(HIGHEST_HARMONIC)),
        "spur_dbc": lambda s: spur(s, 0),
        "spur_khz": lambda s: 1e-3 * spur(s, 1),
        "phase_error_deg": lambda s: figures.phase_error_deg(s["time"], s["vo1"], s["vo2"], s["settled"], s["stop"]),
    }
    result = measure_each([name for name, _, _ in SPECTRUM_FIGURES], base, functions)
    return result, saved if saved.is_file() else None


# amplitude loop

START_FIGURES = [("amplitude_mv", "{:.2f}"), ("settle_ms", "{:.3f}")]
STEP_FIGURES = [
    ("initial_mv", "Amplitude before the step (mV)", "{:.2f}"),
    ("final_mv", "Amplitude after the step (mV)", "{:.2f}"),
    ("overshoot_pct", "Overshoot (%)", "{:.3f}"),
    ("step_settle_ms", "Settling from the step, within 5 % of its height (ms)", "{:.3f}"),
]


def agc_run(name, corner, target_mv, step_mv):
    label = f"start_{target_mv}mv" if step_mv == 0 else f"step_{step_mv:+d}mv".replace("+", "up").replace("-", "down")
    folder = ROOT / RUNS / "agc-sweep" / name / label
    vcm = corner["params"]["vcm"]
    values = {**conditions(corner), "vref": vcm + 1e-3 * target_mv, "vstep": 1e-3 * step_mv, "tstep": STEP_AT_S}

    def base():
        run_deck(folder, compose(AGC_DECK, name, values))
        data = load(folder / "agc.dat", ["en", "vref", "vo1"])
        time = data["time"]
        shared = {"time": time, "vo1": data["vo1"], "enable": edge_time(time, data["en"]), "stop": time[-1]}
        if step_mv:
            shared["step"] = edge_time(time, np.sign(step_mv) * data["vref"])
        return shared

    if step_mv == 0:
        functions = {
            "amplitude_mv": lambda s: figures.amplitude_mv(s["time"], s["vo1"], s["stop"] - AMPLITUDE_WINDOW_S, s["stop"]),
            "settle_ms": lambda s: figures.settle_ms(s["time"], s["vo1"], s["enable"], s["stop"]),
        }
    else:
        def level(s, index):
            return 1e3 * figures.step_levels(s["time"], s["vo1"], s["step"], s["stop"])[index]

        functions = {
            "initial_mv": lambda s: level(s, 0),
            "final_mv": lambda s: level(s, 1),
            "overshoot_pct": lambda s: figures.overshoot_pct(s["time"], s["vo1"], s["step"], s["stop"]),
            "step_settle_ms": lambda s: spectrum.step_settle_ms(s["time"], s["vo1"], s["step"], s["stop"], STEP_SHARE),
        }
    return measure_each(list(functions), base, functions)


# the document

def cell(value, form):
    if isinstance(value, Failure):
        return "**not measured**"
    return form.format(value).replace("-", "−") if isinstance(value, (int, float)) else str(value)


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def card_table(names, table_corners, cards, identity):
    rows = [
        ["Supply (V)", *[f"{table_corners[name]['vdd']}" for name in names]],
        ["Temperature (°C)", *[f"{table_corners[name]['temp']}" for name in names]],
        ["Model bench", *["**failed**" if cards[name].failure else "ran" for name in names]],
    ]
    for figure, label, form in [("model_freq_khz", "Model's frequency (kHz)", "{:.3f}"),
                                ("freq_khz", "Transistors' frequency, extracted core (kHz)", "{:.3f}"),
                                ("freq_error_pct", "freq_error_pct (%)", "{:.3f}"),
                                ("model_amplitude_mv", "Model's amplitude (mV)", "{:.2f}"),
                                ("amplitude_mv", "Transistors' amplitude (mV)", "{:.2f}"),
                                ("model_thd_pct", "Model's THD over 0.5 ms (%)", "{:.3f}"),
                                ("model_settle_ms", "Model's settling from EN (ms)", "{:.3f}"),
                                ("settle_ms", "Transistors' settling from EN (ms)", "{:.3f}")]:
        row = [label]
        for name in names:
            value = cards[name].figures.get(figure)
            row.append("" if cards[name].failure else "**not printed**" if value is None else cell(value, form))
        rows.append(row)
    rows.append(["model_agreement row (at most 3 %)", *[cards[name].row or "" for name in names]])
    lines = [f"Cards used, made by {identity}:", ""]
    lines += table(["", *names], rows)
    failed = [f"- {name}: the model bench failed ({cards[name].failure}); its card was not renewed and nothing "
              f"was run on it." for name in names if cards[name].failure]
    return lines + ([""] + failed if failed else [])


def failure_lines(entries):
    """'- where, what: reason' for each Failure among (where, what, value) entries, one line for a
    place whose every figure failed for the same reason."""
    lines = []
    for where in dict.fromkeys(where for where, _, _ in entries):
        mine = [(what, value) for place, what, value in entries if place == where]
        reasons = {value.reason for _, value in mine if isinstance(value, Failure)}
        if len(reasons) == 1 and all(isinstance(value, Failure) for _, value in mine) and len(mine) > 1:
            lines.append(f"- {where}, every figure: {reasons.pop()}")
        else:
            lines += [f"- {where}, {what}: {value.reason}" for what, value in mine if isinstance(value, Failure)]
    return lines


def spectra_section(names, table_corners, cards, results, identity, seconds):
    lines = [
        f"## {SECTIONS['spectra']}",
        "",
        f"`make spectra` ran the model bench at each corner for its card, then `{SPECTRUM_DECK}` on the model with "
        "that card: 10 ms from EN at a fixed 50 ns step (350 to 500 points a cycle), with VREF − VCM = 200 mV and "
        "the harness's pin conditions and loads. "
        "The spectrum of VO1 is taken over its whole cycles from the point where every cycle amplitude stays within "
        f"0.1 % of the mean of the last ten to the end of the run (at least {MIN_CYCLES} cycles are required), "
        "on the samples that span them, with a 4-term Blackman-Harris window, so harmonic k falls on bin k·N for N cycles. "
        "Each harmonic is the power in its main lobe (±4 bins), THD takes harmonics 2 to 10, and the largest "
        "non-harmonic spur is the largest bin outside the main lobes of DC and of every harmonic up to the Nyquist "
        "frequency, against the fundamental's bin. "
        "The frequency is counted from VO1's rising crossings over the same cycles, and the phase error is "
        "|phase(VO2) − phase(VO1) − 90°| of the fundamentals over them, as the osc bench measures it. "
        "The settling time from EN is the osc bench's (every cycle amplitude within 5 % of the mean of the last ten cycles). "
        f"The spectra of VO1 and VO2 (amplitude and phase of every bin) are saved in `{RUNS}/spectra/CORNER.npz`, "
        "outside the tree. "
        f"The run took {seconds / 60:.1f} min of wall time.",
        "",
        "A model with no noise source and no mismatch has no noise floor: its non-harmonic bins are what is left of "
        "the envelope's settling and of the integration, so the spur figure shows how clean the model's steady "
        "state is, not a figure of the circuit.",
        "",
    ]
    lines += card_table(names, table_corners, cards, identity)
    lines += ["", f"Spectra of VO1 from the model, made by {identity}:", ""]
    rows = [["Spectrum run", *[run_state(results.get(name)) for name in names]]]
    for figure, label, form in SPECTRUM_FIGURES:
        rows.append([label, *[cell(results[name][0][figure], form) if name in results else "not run" for name in names]])
    rows.append(["Saved spectrum", *[f"`{results[name][1].relative_to(ROOT)}`" if name in results and results[name][1]
                                      else "none" for name in names]])
    lines += table(["", *names], rows)
    failures = []
    for name in names:
        if name in results:
            failures += failure_lines([(name, label, results[name][0][figure]) for figure, label, _ in SPECTRUM_FIGURES])
    if failures:
        lines += ["", "Failed figures:", "", *failures]
    return lines


def run_state(result):
    if result is None:
        return "not run"
    values = result[0] if isinstance(result, tuple) else result
    if all(isinstance(value, Failure) for value in values.values()):
        return "**failed**"
    return "ran, **some figures failed**" if any(isinstance(value, Failure) for value in values.values()) else "ran"


def agc_section(names, table_corners, cards, starts, steps, identity, seconds):
    lines = [
        f"## {SECTIONS['agc-sweep']}",
        "",
        f"`make agc-sweep` ran the model bench at each corner for its card, then `{AGC_DECK}` on the model with that "
        "card: 6 ms from EN at 0.1 µs steps, with VREF driven through the harness's 10 kOhm and the harness's loads. "
        f"First from EN at five targets, VREF − VCM = {', '.join(str(target) for target in TARGETS_MV)} mV, with no step: "
        f"the settled amplitude is the mean half peak-to-peak of VO1's cycles over the last {AMPLITUDE_WINDOW_S * 1e3:g} ms, "
        "and the settling time from EN is the osc bench's (every cycle amplitude within 5 % of the mean of the last ten cycles). "
        f"Then from {STEP_FROM_MV} mV, VREF steps by +20 mV in one run and by −20 mV in another at {STEP_AT_S * 1e3:g} ms "
        "with a 1 µs edge, timed from the middle of the edge. "
        "The envelope is VO1's cycle amplitude (half peak-to-peak); initial is its mean over the ten cycles before the step "
        "and final over the last ten. "
        "overshoot_pct = (peak envelope − final)/(final − initial)·100, as the agc bench measures it, and the "
        f"step's settling time is the time after which every cycle amplitude stays within {STEP_SHARE * 100:g} % of the step's "
        "height (final − initial) of the final. "
        "The model's VREF pin draws no current, so the 10 kOhm sets no time constant here. "
        "The peak detector and the AGC are the model's design values, the same at every corner; only the core's parameters "
        "come from the card. Its settling from EN therefore differs from the transistors' (see the cards' table), so the "
        "settling times below compare targets and steps with each other rather than stand for the circuit. "
        f"The run took {seconds / 60:.1f} min of wall time.",
        "",
    ]
    lines += card_table(names, table_corners, cards, identity)
    lines += ["", f"Settled amplitude of VO1 and settling from EN, from the model, made by {identity}:", ""]
    header = ["VREF − VCM (mV)"]
    for name in names:
        header += [f"{name} amplitude (mV)", f"{name} settling (ms)"]
    rows = []
    for target in TARGETS_MV:
        row = [str(target)]
        for name in names:
            result = starts.get((name, target))
            row += [cell(result[figure], form) if result else "not run" for figure, form in START_FIGURES]
        rows.append(row)
    lines += table(header, rows)
    if any(result["settle_ms"] == 0.0 for result in starts.values()):
        lines += ["", "A settling time of 0 means that every cycle from EN on was already within 5 % of the final "
                  "amplitude: while EN is low, node 2 is parked at VREF − VCM, so the oscillation starts near its target."]

    lines += ["", f"Steps of VREF from {STEP_FROM_MV} mV, from the model, made by {identity}:", ""]
    rows = []
    for step in STEPS_MV:
        for figure, label, form in STEP_FIGURES:
            row = [f"{step:+d} mV: {label}".replace("-", "−")]
            for name in names:
                result = steps.get((name, step))
                row.append(cell(result[figure], form) if result else "not run")
            rows.append(row)
    lines += table(["", *names], rows)

    failures = []
    for (name, target), result in starts.items():
        failures += failure_lines([(f"{name}, start at {target} mV", figure, result[figure]) for figure, _ in START_FIGURES])
    for (name, step), result in steps.items():
        failures += failure_lines([(f"{name}, step of {step:+d} mV", figure, result[figure]) for figure, _, _ in STEP_FIGURES])
    if failures:
        lines += ["", "Failed runs and figures:", "", *failures]
    return lines


def document_head():
    return [
        "<!-- Generated by `make spectra` and `make agc-sweep` (python3 scripts/model_records.py); each rewrites "
        "its own section. Edit the generator, not this file. -->",
        "",
        "# Model records",
        "",
        "These are long runs of napquad's Verilog-A model at the three sign-off corners, outside CI. "
        "Every figure here comes from the model, not from the transistors, whose oscillator is too slow for runs of "
        "this length. The model is the two-integrator loop with each OTA's tanh compression, gm3 on R's tap, the "
        "followers and the amplitude loop (a peak follower on VO1 and an integrating OTA that steers ITAIL). "
        "Its card at each corner holds the core's parameters that the model bench measures on the extracted core "
        "(`signoff sim signoff/napquad.toml model --corner CORNER`). The same bench runs the model and the transistor "
        "oscillator side by side for 2 ms, and its freq_error_pct, |f(model) − f(transistors)| / f(transistors), is "
        "given with each section's cards to show how close the model is; the specification's model_agreement row "
        "holds it to at most 3 %. "
        "Each target reruns the model bench at every corner and copies its card to `model/napquad_CORNER.mod`, so "
        "the cards in the tree are those of the last run. "
        "ngspice ran with one thread, at most two simulations at once. "
        "A run that failed or a figure that could not be measured is written as such.",
        "",
    ]


def markers(target):
    return f"<!-- section {target}: begin -->", f"<!-- section {target}: end -->"


def write_section(target, lines):
    """Rewrite target's section of the document and keep the other as it is."""
    path = ROOT / OUTPUT
    old = path.read_text() if path.is_file() else ""
    sections = {}
    for name in SECTIONS:
        begin, end = markers(name)
        if begin in old and end in old:
            sections[name] = old[old.index(begin):old.index(end) + len(end)]
        else:
            sections[name] = "\n".join([begin, f"## {SECTIONS[name]}", "",
                                        f"Not run yet: `make {name}` writes this section.", end])
    begin, end = markers(target)
    sections[target] = "\n".join([begin, *lines, end])
    text = "\n".join(document_head()) + "\n" + "\n\n".join(sections[name] for name in SECTIONS) + "\n"
    path.write_text(text)


# sub-commands

def renew_cards(target, names):
    with ThreadPoolExecutor(WORKERS) as pool:
        cards = dict(zip(names, pool.map(lambda name: renew_card(target, name), names)))
    for name, card in cards.items():
        print(f"model bench {name}: " + (f"failed, {card.failure}" if card.failure else
                                         f"freq_error_pct = {card.figures['freq_error_pct']:.4g}, "
                                         f"card in {CARD.format(corner=name)}"), flush=True)
    return cards


def spectra(table_corners):
    names = list(table_corners)
    identity = run_identity("spectra")
    begin = time.monotonic()
    cards = renew_cards("spectra", names)
    ready = [name for name in names if not cards[name].failure]
    (ROOT / RUNS / "spectra").mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(WORKERS) as pool:
        results = dict(zip(ready, pool.map(lambda name: spectrum_run(name, table_corners[name]), ready)))
    failed = [name for name in names if cards[name].failure]
    for name, (values, saved) in results.items():
        bad = [figure for figure, value in values.items() if isinstance(value, Failure)]
        if bad:
            failed.append(name)
        summary = ", ".join(f"{figure}={value}" for figure, value in values.items() if not isinstance(value, Failure))
        print(f"spectrum {name}: " + (f"failed {', '.join(bad)}: {values[bad[0]].reason}; " if bad else "") + summary)
        if saved:
            print(f"spectrum {name}: arrays saved in {saved.relative_to(ROOT)}")
    write_section("spectra", spectra_section(names, table_corners, cards, results, identity, time.monotonic() - begin))
    print(f"{OUTPUT}: spectra section written, {len(failed)} corners with failures")
    return 1 if failed else 0


def agc_sweep(table_corners):
    names = list(table_corners)
    identity = run_identity("agc-sweep")
    begin = time.monotonic()
    cards = renew_cards("agc-sweep", names)
    ready = [name for name in names if not cards[name].failure]
    jobs = [(name, target, 0) for name in ready for target in TARGETS_MV]
    jobs += [(name, STEP_FROM_MV, step) for name in ready for step in STEPS_MV]
    with ThreadPoolExecutor(WORKERS) as pool:
        done = list(pool.map(lambda job: agc_run(job[0], table_corners[job[0]], job[1], job[2]), jobs))
    starts, steps = {}, {}
    failures = sum(1 for name in names if cards[name].failure)
    for (name, target, step), values in zip(jobs, done):
        (steps if step else starts)[(name, step if step else target)] = values
        bad = [figure for figure, value in values.items() if isinstance(value, Failure)]
        failures += bool(bad)
        what = f"step {step:+d} mV" if step else f"start at {target} mV"
        summary = ", ".join(f"{figure}={value:.6g}" for figure, value in values.items() if not isinstance(value, Failure))
        print(f"agc {name} {what}: " + (f"failed {', '.join(bad)}: {values[bad[0]].reason}; " if bad else "") + summary)
    write_section("agc-sweep", agc_section(names, table_corners, cards, starts, steps, identity, time.monotonic() - begin))
    print(f"{OUTPUT}: amplitude loop section written, {failures} failed runs")
    return 1 if failures else 0


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("command", choices=list(SECTIONS))
    arguments = parser.parse_args()
    table_corners = corners()
    return spectra(table_corners) if arguments.command == "spectra" else agc_sweep(table_corners)


if __name__ == "__main__":
    sys.exit(main())
