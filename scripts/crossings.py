#!/usr/bin/env python3
"""Run each block's shortest bench and the osc bench at every crossing, and write doc/crossings.md."""

import datetime
import os
import re
import signal
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = "crossings/corners.toml"
OUTPUT = "doc/crossings.md"
RUNS = "build/crossings"
WORKERS = 4
TIMEOUT_S = 900

# block, bench, configuration, extra arguments; osc first because it is the longest
BENCHES = [
    ("whole circuit", "osc", "crossings/napquad.toml", []),
    ("ota_deg", "ota", "crossings/napquad.toml", []),
    ("follower", "follower", "crossings/napquad.toml", []),
    ("negres", "gm3", "crossings/napquad.toml", []),
    ("peakdet", "peakdet", "crossings/napquad.toml", []),
    ("agc", "agc_range", "crossings/napquad.toml", []),
    ("bias", "bias", "crossings/napquad.toml", []),
    ("core", "core", "crossings/napquad_core.toml", []),
]


@dataclass
class Run:
    bench: str
    corner: str
    figures: dict = field(default_factory=dict)
    rows: dict = field(default_factory=dict)
    failure: str = ""


def simulate(bench, corner, config, extra):
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", f"{RUNS}/{bench}.{corner}", *extra]
    try:
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, start_new_session=True)
    except OSError as error:
        return Run(bench, corner, failure=f"signoff could not be started ({error})")
    try:
        output, _ = process.communicate(timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        return Run(bench, corner, failure=f"timed out after {TIMEOUT_S} s")
    return parse(bench, corner, output, process.returncode)


def parse(bench, corner, output, code):
    run = Run(bench, corner)
    summary = None
    for line in output.splitlines():
        if line.startswith(f"{bench} {corner}: "):
            summary = line.split(": ", 1)[1]
        elif match := re.match(r"row (\S+), ([^:]+): (.*)", line):
            run.rows[match[1]] = (match[2].removesuffix(" on the schematic"), match[3])
    pairs = re.findall(r"(\w+)=(\S+?)(?:, |$)", summary or "")
    if summary and pairs and ", ".join(f"{name}={value}" for name, value in pairs) == summary:
        run.figures = dict(pairs)
    elif summary:
        run.failure = summary
    last = output.strip().splitlines()[-1] if output.strip() else "no output"
    if not run.failure and not run.figures:
        run.failure = f"signoff printed no figures, exit {code}: {last}"
    elif not run.failure and code not in (0, 1):
        run.failure = f"signoff exited with {code}: {last}"
    elif not run.failure and code == 1 and all(status == "met" for status, _ in run.rows.values()):
        run.failure = f"signoff exited with 1 and no row missed: {last}"
    return run


def read_config(path):
    config = tomllib.loads((ROOT / path).read_text())
    included = config.pop("include", [])
    for other in [included] if isinstance(included, str) else included:
        config.setdefault("spec", []).extend(read_config(other).get("spec", []))
    return config


def tt_rows():
    return {row["name"] for config in ("crossings/napquad.toml", "crossings/napquad_core.toml")
            for row in read_config(config).get("spec", []) if row.get("corners") == ["tt"]}


def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True).stdout.strip()


def cell(text):
    return text.replace("|", r"\|")


def bench_table(block, bench, corners, runs, typical):
    lines = [f"### {bench} ({block})", "", "| | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    columns = [runs[bench, corner] for corner in corners]
    lines.append("| run | " + " | ".join("**failed**" if run.failure else "ran" for run in columns) + " |")

    figures = list(dict.fromkeys(name for run in columns for name in run.figures))
    for name in figures:
        lines.append(f"| {name} | " + " | ".join(run.figures.get(name, "") for run in columns) + " |")

    names = list(dict.fromkeys(name for run in columns for name in run.rows))
    for name in names:
        limit = next(re.search(r"\(([^)]*)\)", run.rows[name][1]) for run in columns if name in run.rows)
        label = f"row {name} ({limit[1] if limit else 'no limit'})" + ", set at tt only" * (name in typical)
        verdicts = []
        for run in columns:
            status = run.rows.get(name, ("", ""))[0]
            verdicts.append(status if status in ("met", "") else f"**{status}**")
        lines.append(f"| {cell(label)} | " + " | ".join(verdicts) + " |")

    failures = [run for run in columns if run.failure]
    if failures:
        lines += ["", "Failed runs:", ""] + [f"- {run.corner}: {cell(run.failure)}" for run in failures]
    return lines + [""]


def write(corners, runs, started, seconds):
    typical = tt_rows()
    head = git("rev-parse", "--short", "HEAD") or "unknown"
    dirty = " with uncommitted changes" * bool(git("status", "--porcelain", "--", ".", f":!{OUTPUT}"))
    lines = [
        "<!-- Generated by `make crossings` (python3 scripts/crossings.py); edit the generator, not this file. -->",
        "",
        "# Crossing runs",
        "",
        f"These figures were made by `make crossings` on {started:%Y-%m-%d} from commit {head}{dirty}, "
        f"in {seconds / 60:.1f} min of wall time with {WORKERS} runs at once. "
        "Each block's shortest bench and the whole-circuit osc bench were run once at every crossing below, "
        "with `signoff sim CONFIG BENCH --corner NAME --samples 0`. "
        "The osc and core benches simulate the extracted core, and the other block benches their schematics. "
        "The figures and the row verdicts are given as signoff printed them, and the limits are the specification's.",
        "",
        "Mismatch rows (ota_gm_match, amplitude_ratio, mismatch_phase_error, mismatch_amplitude) were not run, because each crossing is a single run. "
        "Rows that the specification sets at tt alone are still judged here, because `--corner` replaces each row's corners, "
        "so their verdicts at a crossing are given for information and do not bind.",
        "",
        "| Crossing | Process | Supply (V) | Temperature (C) | Passives |",
        "|---|---|---|---|---|",
    ]
    for corner in corners.values():
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | {corner['res']} |")

    lines += ["", "## Misses and failed runs", ""]
    problems = []
    for _, bench, _, _ in BENCHES:
        for corner in corners:
            run = runs[bench, corner]
            if run.failure:
                problems.append(f"- {bench} at {corner}: the run failed ({run.failure}).")
            problems += [f"- {bench} at {corner}: {name} {status}, {detail}" + ", a row set at tt only" * (name in typical) + "."
                         for name, (status, detail) in run.rows.items() if status != "met"]
    lines += problems or ["Every run finished and every row was met."]

    lines += ["", "## Figures", ""]
    for block, bench, _, _ in BENCHES:
        lines += bench_table(block, bench, list(corners), runs, typical)
    (ROOT / OUTPUT).write_text("\n".join(lines))


def main():
    corners = {corner["name"]: corner for corner in tomllib.loads((ROOT / CORNERS).read_text())["corner"]}
    started = datetime.datetime.now()
    begin = time.monotonic()

    jobs = [(bench, corner, config, extra) for _, bench, config, extra in BENCHES for corner in corners]
    with ThreadPoolExecutor(WORKERS) as pool:
        done = pool.map(lambda job: simulate(*job), jobs)
        runs = {}
        for run in done:
            runs[run.bench, run.corner] = run
            verdict = "failed" if run.failure else "missed a row" if any(status != "met" for status, _ in run.rows.values()) else "met"
            print(f"{run.bench} {run.corner}: {verdict}", flush=True)

    seconds = time.monotonic() - begin
    write(corners, runs, started, seconds)
    failed = [run for run in runs.values() if run.failure]
    print(f"{OUTPUT} written, {seconds / 60:.1f} min, {len(failed)} failed runs")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
