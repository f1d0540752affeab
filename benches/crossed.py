#!/usr/bin/env python3
"""Crossed corners: the amp_ac, delay_line and model benches at settings beyond the locked corners."""

import argparse
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/khodielane.toml"
OUT = ROOT / "build" / "crossed"


@dataclass
class Crossing:
    name: str
    corner: str
    settings: dict
    reason: str
    benches: tuple = ("amp_ac", "delay_line", "model")


# Each crossing starts from a locked corner and replaces some of its settings.
# amp_ac sweeps rscale itself, and the sign-off tool refuses cscale for its
# deck, which reaches cscale only through Cpad and Cmean, so amp_ac runs only
# where supply or temperature differ. The delay_line bench carries the
# termination, the replica amplifier and clk_dcc, whose resistors and
# capacitors take rscale and cscale, so it runs at every crossing.
CROSSINGS = [
    Crossing("ss_cold_r120_c90", "ss_cold", {"rscale": 1.2, "cscale": 0.9},
             "slow and cold with resistors high and capacitors low (60 ohm termination, slowest amplifier "
             "feedback poles, least pad capacitance)",
             ("delay_line", "model")),
    Crossing("ss_hot_r120_c110", "ss_hot", {"rscale": 1.2, "cscale": 1.1},
             "slow and hot with the largest RC, where the feedback, pad and vref poles are all at their slowest",
             ("delay_line", "model")),
    Crossing("ss_hot_735", "ss_hot", {"vdd": 0.735},
             "slow and hot at the high supply, the lowest amplifier gain of a scan over process, supply "
             "and temperature"),
    Crossing("ff_hot_665", "ff_hot", {"vdd": 0.665},
             "fast and hot at the low supply, the least headroom for the fast devices"),
    Crossing("ff_cold_665_r120_c110", "ff_cold", {"vdd": 0.665, "rscale": 1.2, "cscale": 1.1},
             "fast and cold at the low supply with resistors and capacitors high, the highest amplifier gain "
             "of the scan"),
    Crossing("ff_cold_r120_c110", "ff_cold", {"rscale": 1.2, "cscale": 1.1},
             "fast and cold with resistors and capacitors high, the largest vref time constant and the "
             "slowest passive poles against the fastest devices",
             ("delay_line", "model")),
]

COMMAND_BENCHES = ("delay_line", "model")
DECK_SETTINGS = ("vdd", "temp")


class CrossedError(Exception):
    pass


@dataclass
class Result:
    crossing: str
    bench: str
    status: int | None = None
    rows: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)
    seconds: float = 0.0


# Command line

def at_settings(crossing, bench, wire=None):
    """The --at settings of one bench at one crossing; with no wire, the rows' own wire loads run."""
    if bench in COMMAND_BENCHES:
        settings = dict(crossing.settings)
    else:
        settings = {key: value for key, value in crossing.settings.items() if key in DECK_SETTINGS}
    if wire is not None:
        settings["wire"] = wire
    return settings


def run_folder(crossing, bench):
    return OUT / crossing.name / bench


def command(crossing, bench, wire=None):
    """One signoff sim, one ngspice run at a time, in its own folder under build/crossed."""
    folder = run_folder(crossing, bench).relative_to(ROOT)
    line = ["signoff", "sim", CONFIG, bench, "--corner", crossing.corner, "-j", "1", "--out", str(folder)]
    for key, value in at_settings(crossing, bench, wire).items():
        line += ["--at", f"{key}={value:g}"]
    return line


# Reading a run

def read_table(text):
    """Rows of a sign-off spec/table.md as dicts; a row with the wrong number of cells raises."""
    lines = [line for line in text.splitlines() if line.startswith("|")]
    if len(lines) < 2:
        raise CrossedError("the table has no rows")
    heads = [cell.strip() for cell in lines[0].strip("|").split("|")]
    needed = {"Row", "Limit", "Worst", "Unit", "Where", "Status"}
    if not needed <= set(heads):
        raise CrossedError(f"the table lacks the columns {', '.join(sorted(needed - set(heads)))}")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(heads):
            raise CrossedError(f"cannot read the table line '{line[:60]}'")
        rows.append(dict(zip(heads, cells)))
    return rows


FIGURE_LINE = re.compile(r"^(\w+) (\S+)( [^:]*)?: (.*)$")


def read_figures(text, bench):
    """Every figure the bench printed, by run: {where: {name: value}}."""
    runs = {}
    for line in text.splitlines():
        if not line.startswith(bench + " "):
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        where = (match.group(2) + (match.group(3) or "")).strip()
        figures = {}
        for item in match.group(4).split(", "):
            name, separator, value = item.partition("=")
            if not separator:
                continue
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                figures[name.strip()] = value.strip()
        # a run that failed prints its reason in place of figures
        if not figures or "exited with" in match.group(4):
            figures = {"failed": match.group(4).strip()}
        runs[where] = figures
    return runs


HEADER_LINES = {"vdd": r"^\.param vdd=(\S+)", "rscale": r"^\.param rscale=(\S+)",
                "cscale": r"^\.param cscale=(\S+)", "temp": r"^\.temp (\S+)", "wire": r"^\.param wire=(\S+)"}


def header_mismatches(text, settings):
    """Settings that the run's header does not carry, as strings; a missing line counts."""
    wrong = []
    for key, value in settings.items():
        match = re.search(HEADER_LINES[key], text, re.M)
        if not match:
            wrong.append(f"{key} not in the header")
            continue
        try:
            found = float(match.group(1))
        except ValueError:
            wrong.append(f"{key} = {match.group(1)} in the header")
            continue
        if abs(found - value) > 1e-9:
            wrong.append(f"{key} = {found:g} in the header, not {value:g}")
    return wrong


def header_files(crossing, bench):
    folder = run_folder(crossing, bench) / "spec" / bench
    name = "header.spice" if bench in COMMAND_BENCHES else "run.sp"
    return sorted(folder.glob(f"*/{name}"))


# Running

EXIT_LINE = re.compile(r"^# signoff sim exited (-?\d+) after (\d+) s$", re.M)


def run_one(crossing, bench, wire):
    folder = OUT / crossing.name
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / f"{bench}.log"
    shutil.rmtree(run_folder(crossing, bench), ignore_errors=True)
    start = time.time()
    with open(log, "w") as handle:
        handle.write("$ " + " ".join(command(crossing, bench, wire)) + "\n")
        handle.flush()
        completed = subprocess.run(command(crossing, bench, wire), cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    with open(log, "a") as handle:
        handle.write(f"# signoff sim exited {completed.returncode} after {time.time() - start:.0f} s\n")
    return collect(crossing, bench, wire)


def collect(crossing, bench, wire):
    """The result of one job from its log and run folder; anything missing is a problem."""
    result = Result(crossing.name, bench)
    log = OUT / crossing.name / f"{bench}.log"
    if not log.exists():
        result.problems.append("not run")
        return result
    text = log.read_text(errors="replace")
    result.figures = read_figures(text, bench)
    status = EXIT_LINE.search(text)
    if status:
        result.status, result.seconds = int(status.group(1)), float(status.group(2))
    else:
        result.problems.append("no exit status in the log")

    table = run_folder(crossing, bench) / "spec" / "table.md"
    if table.exists():
        try:
            result.rows = read_table(table.read_text())
        except CrossedError as error:
            result.problems.append(str(error))
    else:
        result.problems.append("no spec/table.md")

    headers = header_files(crossing, bench)
    if not headers:
        result.problems.append("no run header to check")
    for path in headers:
        for problem in header_mismatches(path.read_text(errors="replace"), at_settings(crossing, bench, wire)):
            result.problems.append(f"{path.parent.name}: {problem}")
    if result.status not in (0, None):
        result.problems.append(f"signoff sim exited {result.status}")
    if not result.figures:
        result.problems.append("the bench printed no figures")
    return result


def run_all(crossings, workers, wire):
    """Every (crossing, bench) job, shared among the workers, each job in its own folder."""
    jobs = [(crossing, bench) for crossing in crossings for bench in crossing.benches]
    results = []
    lock = threading.Lock()

    def work():
        while True:
            with lock:
                if not jobs:
                    return
                crossing, bench = jobs.pop(0)
            result = run_one(crossing, bench, wire)
            with lock:
                results.append(result)
                state = "ok" if not result.problems else "; ".join(result.problems)
                print(f"{crossing.name} {bench}: {result.seconds:.0f} s, {state}", flush=True)

    threads = [threading.Thread(target=work) for _ in range(workers)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    return results


# Report

def row_names(limits_text):
    """(name, corners) of each row by its 'about' text, which is what spec/table.md shows."""
    names = {}
    for row in tomllib.loads(limits_text).get("spec", []):
        names[row["about"]] = (row["name"], tuple(row.get("corners", ())))
    return names


def report(crossings, results, names):
    by_key = {(result.crossing, result.bench): result for result in results}
    lines = ["# Crossed corners", "",
             "| Crossing | Locked corner | Settings replaced | Reason |", "|---|---|---|---|"]
    for crossing in crossings:
        settings = ", ".join(f"{key} {value:g}" for key, value in crossing.settings.items())
        lines.append(f"| {crossing.name} | {crossing.corner} | {settings} | {crossing.reason} |")
    # The tool prints every row of a bench at any corner. A row that the
    # specification sets at other corners is marked, and its status is
    # informative there.
    lines += ["", "| Crossing | Bench | Row | Worst | Limit | Where | Status |", "|---|---|---|---|---|---|---|"]
    for crossing in crossings:
        for bench in crossing.benches:
            result = by_key.get((crossing.name, bench))
            if result is None:
                lines.append(f"| {crossing.name} | {bench} | | | | | not run |")
                continue
            for row in result.rows:
                name, corners = names.get(row["Row"], (row["Row"], ()))
                if corners and crossing.corner not in corners:
                    name += f" (set at {', '.join(corners)})"
                lines.append(f"| {crossing.name} | {bench} | {name} | {row['Worst']} {row['Unit']} | "
                             f"{row['Limit']} | {row['Where']} | {row['Status']} |")
            for problem in result.problems:
                lines.append(f"| {crossing.name} | {bench} | | | | | failed: {problem} |")
    lines += ["", "| Crossing | Bench | Run | Figures |", "|---|---|---|---|"]
    for crossing in crossings:
        for bench in crossing.benches:
            result = by_key.get((crossing.name, bench))
            if result is None:
                continue
            for where, figures in result.figures.items():
                text = ", ".join(f"{name} {value:g}" if isinstance(value, float) else f"{name} {value}"
                                 for name, value in figures.items())
                lines.append(f"| {crossing.name} | {bench} | {where} | {text} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", nargs="*", help="crossing names")
    parser.add_argument("--bench", nargs="*", help="bench names")
    parser.add_argument("--workers", type=int, choices=(1, 2), default=2)
    parser.add_argument("--wire", type=int, choices=(1, 2), help="one wire load in place of the rows' 1 and 2")
    parser.add_argument("--report", action="store_true", help="rebuild the table from the runs already made")
    arguments = parser.parse_args()

    crossings = [crossing for crossing in CROSSINGS if not arguments.only or crossing.name in arguments.only]
    if arguments.only and len(crossings) != len(arguments.only):
        raise CrossedError(f"unknown crossing among {', '.join(arguments.only)}")
    if arguments.bench:
        crossings = [Crossing(crossing.name, crossing.corner, crossing.settings, crossing.reason,
                              tuple(bench for bench in crossing.benches if bench in arguments.bench))
                     for crossing in crossings]
    OUT.mkdir(parents=True, exist_ok=True)
    if arguments.report:
        results = [collect(crossing, bench, arguments.wire) for crossing in crossings for bench in crossing.benches]
    else:
        results = run_all(crossings, arguments.workers, arguments.wire)
    text = report(crossings, results, row_names((ROOT / "signoff" / "khodielane.limits.toml").read_text()))
    (OUT / "table.md").write_text(text)
    print(text)
    if any(result.problems for result in results):
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except CrossedError as error:
        print(f"crossed run failed: {error}", file=sys.stderr)
        sys.exit(2)
