#!/usr/bin/env python3
"""Synthesis and pre-layout timing of the lane slice alone and of the top with the slice black-boxed (make logic-split)."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "logic_split"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
NLDM = FLOW_HOME / "platforms" / "asap7" / "lib" / "NLDM"
SLICE_CELLS = 2000
TOP_CELLS = 4000


class SplitError(Exception):
    pass


def orfs(config, work, target, extra=()):
    """One ORFS make run into work; its output goes to a log beside it."""
    command = ["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow' / config}",
               f"KHODIE_ROOT={ROOT}", f"WORK_HOME={work}", *extra, target]
    log = open(work.with_suffix(".log"), "w")
    return subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)


def timing(design, netlists, sdc, name):
    """One pre-layout timing run at WC (the SS Liberty) of flow/split_timing.tcl."""
    libraries = [str(path) for family in ("AO", "INVBUF", "OA", "SEQ", "SIMPLE")
                 for path in sorted(NLDM.glob(f"asap7sc7p5t_{family}_RVT_SS_nldm_2*.lib*"))]
    environment = dict(os.environ, KHODIE_LIBS=" ".join(libraries), KHODIE_NETLISTS=" ".join(map(str, netlists)),
                       KHODIE_DESIGN=design, KHODIE_SDC=str(ROOT / "flow" / sdc),
                       KHODIE_REPORT=str(WORK / f"timing_{name}.rpt"), KHODIE_FIGURES=str(WORK / f"slack_{name}.txt"))
    log = open(WORK / f"sta_{name}.log", "w")
    return subprocess.Popen(["openroad", "-no_init", "-exit", str(ROOT / "flow" / "split_timing.tcl")], cwd=ROOT,
                            env=environment, stdout=log, stderr=subprocess.STDOUT)


def wait(runs):
    for name, run, log in runs:
        if run.wait() != 0:
            tail = "".join(Path(log).read_text().splitlines(keepends=True)[-15:])
            raise SplitError(f"{name} failed, see {log}:\n{tail}")


def cells_and_area(report, design):
    """Cells and area of the design's own logic from the synthesis statistics, black boxes left out."""
    text = Path(report).read_text()
    match = re.search(r"^\s+(\d+)\s+[\d.E+-]+\s+cells$", text, re.M)
    area = re.search(rf"Chip area for module '\\{design}': ([\d.]+)", text)
    if not match or not area:
        raise SplitError(f"no cell count or area in {report}")
    boxes = sum(int(count) for count in re.findall(r"^\s+(\d+)\s+-\s+lane_slice$", text, re.M))
    return int(match[1]) - boxes, float(area[1])


def slacks(name):
    text = (WORK / f"slack_{name}.txt").read_text()
    return {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def main():
    subprocess.run(["rm", "-rf", str(WORK)], check=True)
    WORK.mkdir(parents=True)
    slice_work, top_work = WORK / "slice", WORK / "top"
    slice_results = slice_work / "results" / "asap7" / "lane_slice" / "base"
    top_results = top_work / "results" / "asap7" / "khodie_logic" / "base"
    slice_netlist = slice_results / "1_2_yosys.v"
    top_netlist = top_results / "1_2_yosys.v"

    # synthesis at WC; the top stops at its netlist, since an empty black box
    # has no LEF master for the flow's database
    wait([("slice synthesis", orfs("lane_slice.mk", slice_work, "synth"), slice_work.with_suffix(".log")),
          ("top synthesis", orfs("config.mk", top_work, str(top_netlist), ["SYNTH_BLACKBOXES=lane_slice"]),
           top_work.with_suffix(".log"))])

    # the slice against its port budgets, the top with its slices' netlists
    wait([("slice timing", timing("lane_slice", [slice_netlist], "lane_slice.sdc", "slice"), WORK / "sta_slice.log"),
          ("top timing", timing("khodie_logic", [slice_netlist, top_netlist], "constraint.sdc", "top"),
           WORK / "sta_top.log")])

    slice_cells, slice_area = cells_and_area(slice_work / "reports" / "asap7" / "lane_slice" / "base" / "synth_stat.txt",
                                             "lane_slice")
    top_cells, top_area = cells_and_area(top_work / "reports" / "asap7" / "khodie_logic" / "base" / "synth_stat.txt",
                                         "khodie_logic")
    slice_slack = slacks("slice")
    top_slack = slacks("top")
    figures = [
        ("slice_cells", slice_cells, f"at most {SLICE_CELLS}", slice_cells <= SLICE_CELLS),
        ("slice_area_um2", f"{slice_area:.1f}", "", True),
        ("slice_setup_slack_ps", slice_slack["setup_slack_top"], "at least 0", slice_slack["setup_slack_top"] >= 0),
        ("slice_hold_slack_ps", slice_slack["hold_slack_top"], "at least 0", slice_slack["hold_slack_top"] >= 0),
        ("top_cells", top_cells, f"at most {TOP_CELLS}", top_cells <= TOP_CELLS),
        ("top_area_um2", f"{top_area:.1f}", "", True),
        ("top_setup_slack_ps", top_slack["setup_slack_top"], "at least 0", top_slack["setup_slack_top"] >= 0),
        ("top_hold_slack_ps", top_slack["hold_slack_top"], "at least 0", top_slack["hold_slack_top"] >= 0),
        ("slices_in_place_setup_slack_ps", top_slack["setup_slack_slice"], "at least 0",
         top_slack["setup_slack_slice"] >= 0),
        ("slices_in_place_hold_slack_ps", top_slack["hold_slack_slice"], "at least 0",
         top_slack["hold_slack_slice"] >= 0),
    ]
    failed = 0
    for name, value, limit, met in figures:
        failed += not met
        note = f" ({limit}{'' if met else ', NOT MET'})" if limit else ""
        print(f"{name} = {value}{note}")
    print(f"reports = {WORK.relative_to(ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SplitError, KeyError) as error:
        print(f"logic-split cannot finish: {error}", file=sys.stderr)
        sys.exit(1)
