"""Running `signoff sim` for one bench at one corner, and reading what it prints."""

import os
import re
import signal
import subprocess


def run(command, cwd, timeout):
    """(output, exit code, failure) of one `signoff sim` command; failure is "" when it ran to the end.

    It runs in a session of its own, so a time-out kills its ngspice runs too.
    """
    try:
        process = subprocess.Popen(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, start_new_session=True)
    except OSError as error:
        return "", None, f"signoff could not be started ({error})"
    try:
        output, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        return "", None, f"timed out after {timeout} s"
    return output, process.returncode, ""


def read(bench, corner, output, code):
    """(figures, rows, failure): the figures as text, {row: (status, detail)} with "on the schematic"
    dropped from the status, and why the run can't be read, or ""."""
    figures, rows, failure, summary = {}, {}, "", None
    for line in output.splitlines():
        if line.startswith(f"{bench} {corner}: "):
            summary = line.split(": ", 1)[1]
        elif match := re.match(r"row (\S+), ([^:]+): (.*)", line):
            rows[match[1]] = (match[2].removesuffix(" on the schematic"), match[3])
    # a long summary ends in "and N more"; the figures before it still stand
    if summary and (cut := re.match(r"(.*\S) and \d+ more$", summary)):
        summary = cut[1]
    pairs = re.findall(r"(\w+)=(\S+?)(?:, |$)", summary or "")
    if summary and pairs and ", ".join(f"{name}={value}" for name, value in pairs) == summary:
        figures = dict(pairs)
    elif summary:
        failure = summary

    last = output.strip().splitlines()[-1] if output.strip() else "no output"
    if not failure and not figures:
        failure = f"signoff printed no figures, exit {code}: {last}"
    elif not failure and code not in (0, 1):
        failure = f"signoff exited with {code}: {last}"
    elif not failure and code == 1 and all(status == "met" for status, _ in rows.values()):
        failure = f"signoff exited with 1 and no row missed: {last}"
    return figures, rows, failure
