#!/usr/bin/env python3
"""CPU seconds of each bench run of a sign-off run folder, the planted faults' reruns included."""

import re
import sys
from collections import defaultdict
from pathlib import Path

CPU_LINE = re.compile(r"^cpu_s\s*=\s*([0-9.eE+-]+)\s*$", re.MULTILINE)


def spec_runs(spec, label):
    """(bench, run, seconds, source) for every run log under one spec folder."""
    for command in sorted(spec.rglob("*.log.cmd")):
        log = command.with_suffix("")
        relative = log.parent.relative_to(spec)
        bench = label + relative.parts[0]
        run = "/".join(relative.parts[1:])
        if not log.exists():
            yield bench, run, None, "no log"
            continue
        match = CPU_LINE.search(log.read_text(errors="replace"))
        if match:
            yield bench, run, float(match.group(1)), "cpu"
        else:
            # single-threaded ngspice: wall time from start to last write
            yield bench, run, log.stat().st_mtime - command.stat().st_mtime, "wall"


def runs(folder):
    """Every run of the sign-off run, then every run of each fault's rerun, as fault_name/bench."""
    folder = Path(folder)
    spec = folder / "spec"
    if not spec.is_dir():
        raise SystemExit(f"cpu_report: no spec folder in {folder}")
    yield from spec_runs(spec, "")

    # a fault rerun that simulated nothing has no spec folder, which counts as a missing log
    faults = folder / "faults"
    for fault in sorted(faults.iterdir()) if faults.is_dir() else []:
        rerun = fault / "run" / "spec"
        if rerun.is_dir():
            yield from spec_runs(rerun, f"{fault.name}/")
        else:
            yield f"{fault.name}/", "", None, "no rerun"


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: cpu_report.py BUILD_FOLDER")
    totals = defaultdict(float)
    counts = defaultdict(int)
    missing = 0
    for bench, run, seconds, source in runs(sys.argv[1]):
        if seconds is None:
            print(f"{bench:24s} {run:40s} {source}")
            missing += 1
            continue
        print(f"{bench:24s} {run:40s} {seconds:8.1f} s ({source})")
        totals[bench] += seconds
        counts[bench] += 1
    for bench in sorted(totals):
        print(f"{bench:24s} {counts[bench]} runs, {totals[bench]:.0f} s in all")
    faults = sum(seconds for bench, seconds in totals.items() if "/" in bench)
    print(f"{'faults':24s} {sum(count for bench, count in counts.items() if '/' in bench)} runs, {faults:.0f} s in all")
    print(f"{'sum':24s} {sum(counts.values())} runs, {sum(totals.values()):.0f} s in all")
    if not totals:
        raise SystemExit("cpu_report: no bench run found")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
