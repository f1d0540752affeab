#!/usr/bin/env python3
"""Logic bench: the harness around the model at typical, the unit benches and the Icarus reset test."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HARNESS = ROOT / "build" / "model" / "Vkhodie_tb"
RESET_TEST = ROOT / "build" / "reset" / "reset_tb.vvp"
PARAMS = ROOT / "tests" / "cases" / "params_tt.txt"
RTL_LIST = ROOT / "rtl" / "files.f"
UNIT_DIR = ROOT / "tb" / "unit"
TIME_LIMIT_S = 120

# case name, then one list of harness plusargs for each run
CASES = [
    ("nominal", [["+case=train"]]),
    ("stuck_one", [["+case=stuck_one"]]),
    ("two_dead", [["+case=two_dead"]]),
    ("dead_clock", [["+case=dead_clock"]]),
    ("crossing", [["+case=crossing"]]),
    ("phases", [["+case=train", f"+clkdiv_phase={phase}", f"+fifo_phase={fifo}"]
                for phase in range(4) for fifo in range(2)]),
    ("delay_scale", [["+case=delay_scale"]]),
    ("drift", [["+case=drift"]]),
    ("offset", [["+case=train", "+offset_mv=30", "+aperture_ps=10"]]),
    ("loopback", [["+case=loopback"]]),
    ("timeout", [["+case=timeout"]]),
    ("clock_lost", [["+case=clock_lost"]]),
    ("retrain_stale", [["+case=retrain_stale"]]),
    ("drift_retrain", [["+case=drift_retrain"]]),
    # at this seed and phase lanes 12 and 14 frame at codes past the FIFO
    # pointer's step in the sweep, with a slip of 14
    # At phase 2 the lanes frame at slip 14, and seed 2 has a lane whose
    # centre and centre plus one UI have equal room. At phase 0 they frame at
    # slip 10, and there seed 2's retrain moved a lane when the slips were
    # cleared at framing alone.
    ("retrain_slip", [["+case=retrain_slip", "+clkdiv_phase=2", "+seed=3"],
                      ["+case=retrain_slip", "+clkdiv_phase=2", "+seed=2"],
                      ["+case=retrain_slip", "+clkdiv_phase=0", "+seed=2", "+least_slip=10"]]),
]

# the whole logic, in the order of its file list
WHOLE = [Path(line).stem for line in RTL_LIST.read_text().split() if line.endswith(".sv")]

# unit bench top module, and the RTL files it needs besides its own
UNITS = {
    "prbs_check": ["prbs_gen", "prbs_check"],
    "scrambler": ["scrambler"],
    "lane_map": ["lane_map", "lane_shift"],
    "ring_meter": ["ring_meter"],
    "deskew": ["khodie_pkg", "deskew_lane", "deskew"],
    "train_seq": ["khodie_pkg", "train_seq"],
    "tracking": WHOLE,
}

LINE = re.compile(r"^(\w+) = (.*)$")


class BenchError(Exception):
    pass


def run(command, folder, log_name):
    """Run one command in folder; its output goes to a log. A crash or a time-out raises."""
    log = folder / log_name
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIME_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{log_name}: no result within {TIME_LIMIT_S} s") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{log_name}: exit code {done.returncode}, see {log}")
    return done.stdout


def parse(text, end):
    """Values and checks of one run's output; the run must reach its end line and its check counts must agree."""
    values = {}
    checks = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        name, value = match[1], match[2].strip()
        if name.startswith("check_"):
            if value not in ("pass", "fail"):
                raise BenchError(f"check {name} reads '{value}'")
            checks[name[len("check_"):]] = value == "pass"
        else:
            values[name] = value
    if values.get("end") != end:
        raise BenchError(f"output does not end with 'end = {end}'")
    failed = sum(not passed for passed in checks.values())
    for name, expected in (("checks", len(checks)), ("checks_failed", failed)):
        if name in values and values[name] != str(expected):
            raise BenchError(f"{name} = {values[name]} but {expected} check lines were read")
    if "checks" not in values and "failures" not in values:
        raise BenchError("no check count in the output")
    if "failures" in values and values["failures"] != str(failed):
        raise BenchError(f"failures = {values['failures']} but {failed} checks failed")
    if not checks:
        raise BenchError("no checks in the output")
    return values, checks


def run_case(name, runs, folder):
    """One case: every run of it, its checks counted together."""
    failed = 0
    total = 0
    latencies = []
    for index, plusargs in enumerate(runs):
        case = next(arg.split("=", 1)[1] for arg in plusargs if arg.startswith("+case="))
        text = run([str(HARNESS), f"+params={PARAMS}", *plusargs], folder, f"{name}_{index}.log")
        values, checks = parse(text, case)
        total += len(checks)
        failed += sum(not passed for passed in checks.values())
        for check, passed in checks.items():
            if not passed:
                print(f"failed_check = {name} run {index} {check}")
        latency = values.get("word_latency_cycles")
        if latency is not None:
            if latency != "none" and not latency.isdigit():
                raise BenchError(f"{name}: word_latency_cycles reads '{latency}'")
            latencies.append(latency)
    return total, failed, latencies


def run_unit(name, folder):
    sources = [str(ROOT / "rtl" / f"{module}.sv") for module in UNITS[name]]
    binary = folder / f"unit_{name}.vvp"
    compile_command = ["iverilog", "-g2012", "-o", str(binary), "-s", f"{name}_tb", *sources,
                       str(UNIT_DIR / f"{name}_tb.sv")]
    run(compile_command, folder, f"unit_{name}_build.log")
    text = run(["vvp", "-n", str(binary)], folder, f"unit_{name}.log")
    values, checks = parse(text, name)
    return len(checks), sum(not passed for passed in checks.values())


def run_reset(folder):
    text = run(["vvp", "-n", str(RESET_TEST), f"+params={PARAMS}"], folder, "reset.log")
    values = dict(match.groups() for match in map(LINE.match, text.splitlines()) if match)
    if values.get("end") != "reset" or not re.fullmatch(r"\d+", values.get("reset_unknown_outputs", "")):
        raise BenchError("reset test output has no count of unknown outputs")
    return int(values["reset_unknown_outputs"])


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    for needed in (HARNESS, RESET_TEST, PARAMS):
        if not needed.is_file():
            raise BenchError(f"{needed} is missing; run make build first")

    failures = 0
    for name, runs in CASES:
        total, failed, latencies = run_case(name, runs, folder)
        failures += failed
        detail = f"{len(runs)} runs, " if len(runs) > 1 else ""
        if latencies and "none" not in latencies:
            detail += f"word latency {max(map(int, latencies))} cycles, "
        print(f"case_{name} = {'pass' if failed == 0 else 'fail'} ({detail}{total - failed} of {total} checks pass)")
        sys.stdout.flush()

    for name in UNITS:
        total, failed = run_unit(name, folder)
        failures += failed
        print(f"unit_{name} = {'pass' if failed == 0 else 'fail'} ({total - failed} of {total} checks pass)")

    unknown = run_reset(folder)
    print(f"failures = {failures}")
    print(f"cases = {len(CASES)}")
    print(f"reset_unknown_outputs = {unknown}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench cannot run: {error}", file=sys.stderr)
        sys.exit(1)
