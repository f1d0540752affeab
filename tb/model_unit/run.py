#!/usr/bin/env python3
"""Self-test of the lane models: builds model_unit_tb in Verilator and Icarus and runs its cases."""

import argparse
import resource
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TESTBENCH = "tb/model_unit/model_unit_tb.sv"
FILES = "model/files.f"

VERILATOR_CASES = ["blocks", "nominal", "sweep", "stuck", "dead", "ring", "phase", "offset", "zcode"]

# Icarus is slow, so it runs the block checks, a short run and the
# unknown-input check that only a four-state simulator can make.
ICARUS_CASES = [("blocks", []), ("nominal", ["+word_cycles=100"])]


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command, log, timeout):
    """Runs a command into a log; returns its exit code, its output and its CPU seconds."""
    start = child_cpu_seconds()
    try:
        with open(log, "w") as handle:
            result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT, timeout=timeout)
        code = result.returncode
    except subprocess.TimeoutExpired:
        code = "time-out"
    return code, Path(log).read_text(errors="replace"), child_cpu_seconds() - start


def build(build_dir, jobs):
    verilator_dir = build_dir / "verilator"
    icarus = build_dir / "model_unit.vvp"
    command = ["verilator", "--binary", "--timing", "-O2", "-Wno-fatal", "-Wno-lint", "-Wno-style", "-j", str(jobs),
               "-f", FILES, TESTBENCH, "--top-module", "model_unit_tb", "-Mdir", str(verilator_dir),
               "-o", "Vmodel_unit"]
    code, _, cpu = run(command, build_dir / "verilator_build.log", 3600)
    if code != 0:
        raise SystemExit(f"Verilator build failed ({code}); see {build_dir / 'verilator_build.log'}")
    print(f"# Verilator build: {cpu:.1f} CPU s")
    code, _, cpu = run(["iverilog", "-g2012", "-o", str(icarus), "-c", FILES, TESTBENCH],
                       build_dir / "icarus_build.log", 600)
    if code != 0:
        raise SystemExit(f"Icarus build failed ({code}); see {build_dir / 'icarus_build.log'}")
    print(f"# Icarus build: {cpu:.1f} CPU s")
    return [str(verilator_dir / "Vmodel_unit")], ["vvp", "-n", str(icarus)]


def figures(text):
    found = {}
    for line in text.splitlines():
        if " = " in line and not line.startswith(("check", "#")):
            name, _, value = line.partition(" = ")
            found[name.strip()] = value.strip()
    return found


def passing_case(simulator, name, command, log, timeout):
    """A case passes only when it exits 0, prints no failed check and ends with 'status = pass'."""
    code, text, cpu = run(command, log, timeout)
    failed = [line for line in text.splitlines() if line.startswith("check") and ": FAIL" in line]
    passed = code == 0 and not failed and "status = pass" in text
    detail = "" if passed else f" (exit {code}, {len(failed)} failed checks; see {log})"
    print(f"{simulator:9s} {name:10s} {'pass' if passed else 'FAIL'} {cpu:7.2f} CPU s{detail}")
    for line in failed:
        print(f"          {line}")
    return passed, text, cpu


def failing_case(simulator, name, command, log, message, timeout):
    """A case that must stop the simulation with a non-zero exit and the given message."""
    code, text, cpu = run(command, log, timeout)
    passed = code not in (0, "time-out") and message in text
    detail = "" if passed else f" (exit {code}, message '{message}' {'found' if message in text else 'missing'})"
    print(f"{simulator:9s} {name:10s} {'pass' if passed else 'FAIL'} {cpu:7.2f} CPU s  stops: {message}{detail}")
    return passed


def bad_parameter_files(good, folder):
    """Broken copies of a good parameter file, each with the message the reader must give."""
    lines = Path(good).read_text().splitlines()

    def edited(change):
        out = []
        for line in lines:
            result = change(line)
            if result is not None:
                out.append(result)
        return "\n".join(out) + "\n"

    def drop_last_value(prefix):
        return lambda line: line.rsplit(" ", 1)[0] if line.startswith(prefix + " ") else line

    def half_period_later(name):
        return lambda line: (f"{name} = {float(line.split('=')[1]) + 62.5:g}" if line.startswith(name + " ")
                             else line)

    cases = {
        "missing": (edited(lambda line: None if line.startswith("t_data_ps ") else line),
                    "'t_data_ps' is missing"),
        "short": (edited(drop_last_value("pulse_victim_mv")), "'pulse_victim_mv' has 191 values, expected 192"),
        "long_ring": (edited(lambda line: line + " 300" if line.startswith("ring_period_ps ") else line),
                      "'ring_period_ps' has 3 values, expected 2"),
        "unknown": ("\n".join(lines) + "\npulse_victim2_mv = 1\n", "unknown name 'pulse_victim2_mv'"),
        "garbled": (edited(lambda line: "t_data_ps = 150x" if line.startswith("t_data_ps ") else line),
                    "'t_data_ps' value '150x' is not a number"),
        "twice": ("\n".join(lines) + "\namp_pole_ps = 16\n", "'amp_pole_ps' given twice"),
        "no_equals": (edited(lambda line: line.replace(" = ", " ", 1) if line.startswith("vref_tau_ps ") else line),
                      "expected 'name = values'"),
        "curve_order": (edited(lambda line: "amp_curve_in_mv = 0 -10 10" if line.startswith("amp_curve_in_mv ")
                               else "amp_curve_out_mv = 0 -30 30" if line.startswith("amp_curve_out_mv ") else line),
                        "amp_curve_in_mv is not rising"),
        "curve_counts": (edited(drop_last_value("amp_curve_out_mv")), "amplifier curve has"),
        "grid": (edited(lambda line: "step_ps = 7.8125" if line.startswith("step_ps ") else line),
                 "the models need 62.5 and 3.90625"),
        "shift_missing": (edited(lambda line: None if line.startswith("tx_short_run_shift_ps ") else line),
                          "'tx_short_run_shift_ps' is missing"),
        "shift_large": (edited(lambda line: "tx_short_run_shift_ps = -16" if line.startswith("tx_short_run_shift_ps ")
                               else line), "tx_short_run_shift_ps = -16 is beyond a quarter UI"),
        "capture_between_edges": (edited(half_period_later("deser_latency_ps")), "not near a clk edge"),
        "insertion_missing": (edited(lambda line: None if line.startswith("lane_clock_insertion_ps ") else line),
                              "'lane_clock_insertion_ps' is missing"),
        "insertion_negative": (edited(lambda line: "ser_less_word_insertion_ps = -10"
                                      if line.startswith("ser_less_word_insertion_ps ") else line),
                               "a clock-tree insertion is negative"),
    }
    files = {}
    for name, (text, message) in cases.items():
        path = folder / f"params_{name}.txt"
        path.write_text(text)
        files[name] = (path, message)
    files["absent"] = (folder / "no_such_file.txt", "cannot open")
    return files


def ideal_parameter_file(good, path):
    """The good file with a rectangular 1 UI pulse after 100 ps, every edge on the grid, no crosstalk, a linear
    amplifier, a 0.1 ps pole and a vref slow enough to stay put."""
    replaced = {
        "tx_short_run_shift_ps": "0",
        "pulse_victim_mv": " ".join("300" if 26 <= tap < 42 else "0" for tap in range(192)),
        "pulse_aggressor1_mv": " ".join("0" for _ in range(192)),
        "pulse_aggressor2_mv": " ".join("0" for _ in range(192)),
        "amp_curve_in_mv": "-400 400",
        "amp_curve_out_mv": "-400 400",
        "amp_pole_ps": "0.1",
        "vref_tau_ps": "1e9",
    }
    lines = []
    for line in Path(good).read_text().splitlines():
        name = line.split(" ", 1)[0]
        lines.append(f"{name} = {replaced[name]}" if name in replaced else line)
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=str(ROOT / "tests" / "cases" / "params_tt.txt"),
                        help="parameter file (default tests/cases/params_tt.txt)")
    parser.add_argument("--build", default=str(ROOT / "build" / "model_unit"), help="build and log folder")
    parser.add_argument("--jobs", type=int, default=2, help="compile jobs for Verilator")
    args = parser.parse_args()

    params = Path(args.params).resolve()
    if not params.is_file():
        raise SystemExit(f"parameter file {params} is missing")
    build_dir = Path(args.build).resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    verilator, icarus = build(build_dir, args.jobs)

    results = []
    nominal_cpu = None
    for name in VERILATOR_CASES:
        passed, text, cpu = passing_case("verilator", name, [*verilator, f"+params={params}", f"+case={name}"],
                                         build_dir / f"verilator_{name}.log", 600)
        results.append(passed)
        if name == "nominal":
            nominal_cpu = cpu
            found = figures(text)
            print(f"          eye {found.get('eye_width_ui', '?')} UI, centre {found.get('eye_centre_ps', '?')} ps, "
                  f"amplifier delay {found.get('amp_delay_ps', '?')} ps")

    for name, plusargs in ICARUS_CASES:
        passed, _, _ = passing_case("icarus", name, [*icarus, f"+params={params}", f"+case={name}", *plusargs],
                                    build_dir / f"icarus_{name}.log", 1800)
        results.append(passed)
    results.append(failing_case("icarus", "unknown", [*icarus, f"+params={params}", "+case=unknown"],
                                build_dir / "icarus_unknown.log", "unknown tx_lane", 600))

    with tempfile.TemporaryDirectory(dir=build_dir) as folder:
        earlier = Path(folder) / "params_earlier.txt"
        earlier.write_text("".join(
            f"tx_latency_ps = {float(line.split('=')[1]) - 40.0:g}\n" if line.startswith("tx_latency_ps ") else line
            for line in params.read_text().splitlines(keepends=True)))
        passed, _, _ = passing_case("verilator", "reload", [*verilator, f"+params={params}", "+case=reload",
                                                            f"+params2={earlier}"],
                                    build_dir / "verilator_reload.log", 120)
        results.append(passed)
        ideal = Path(folder) / "params_ideal.txt"
        ideal_parameter_file(params, ideal)
        passed, _, _ = passing_case("verilator", "ideal", [*verilator, f"+params={ideal}", "+case=ideal"],
                                    build_dir / "verilator_ideal.log", 120)
        results.append(passed)
        for name, (path, message) in bad_parameter_files(params, Path(folder)).items():
            results.append(failing_case("verilator", name, [*verilator, f"+params={path}", "+case=load"],
                                        build_dir / f"params_{name}.log", message, 120))

    print(f"nominal_cpu_s = {nominal_cpu:.2f}  (7,000 word cycles, 17 lanes, the testbench included)")
    print(f"total_cpu_s = {child_cpu_seconds():.1f}")
    failed = results.count(False)
    print(f"{len(results) - failed} of {len(results)} cases pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
