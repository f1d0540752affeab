#!/usr/bin/env python3
"""Which wire loads move the data edges: python3 benches/wire_share.py RUN_FOLDER OUT_FOLDER

RUN_FOLDER is a lane or model bench run folder at wire = 1 (data_path.sp,
cells.spice, header.spice). Its data-path deck is run again with the wire
load doubled in one group of nets at a time, and the shift of every steep
crossing at the receive pad and the amplifier output against the undoubled
run is printed: the mean moves latency, the spread between edges closes
the eye.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PARENTS = ("tx_serializer", "tx_driver")
VECTORS = ["v(ck2_in)", "v(txd)", "v(pad_rx)", "v(vmid)", "v(ampout)", "v(aggressor1_src)", "v(aggressor2_src)"]
WIRE = "0.15f*wire"

# one thread, and the kit's BSIM-CMG, as sign-off starts ngspice
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nosdi {}/asap7/models/osdi/bsimcmg.osdi\n"

# groups: a cell's every net, or named nets of one cell
GROUPS = {
    "undoubled": {},
    "tx_clkbuf": {"tx_clkbuf": None},
    "tx_mux2": {"tx_mux2": None},
    "tx_mux2 stack midpoints": {"tx_mux2": ["first_p", "first_n", "second_p", "second_n"]},
    "tx_mux2 mix": {"tx_mux2": ["mix"]},
    "tx_mux2 out": {"tx_mux2": ["out"]},
    "tx_serializer": {"tx_serializer": None},
    "tx_segment": {"tx_segment": None},
    "tx_driver": {"tx_driver": None},
    "receive amplifier": {"rx_amp_in": None, "rx_amp_mid": None, "rx_amp_out": None},
    "receive loads": {"rx_sampler": None, "rx_vref": None, "rx_term": None, "channel": None},
    "every net": "all",
}


def double(text, group):
    """The netlist with the wire term doubled on the group's capacitors."""
    lines = []
    cell = None
    for line in text.splitlines():
        match = re.match(r"\.subckt\s+(\S+)", line, re.I)
        if match:
            cell = match.group(1)
        fields = line.split()
        if WIRE in line and fields and fields[0][0] in "Cc":
            nets = "all" if group == "all" else group.get(cell, [])
            if nets is None or nets == "all" or (len(fields) > 1 and fields[1] in nets):
                line = line.replace(WIRE, "0.15f*2*wire")
        if line.lower().startswith(".ends"):
            cell = None
        lines.append(line)
    return "\n".join(lines) + "\n"


def edge_shifts(base, waves, vector):
    """Crossing times of vector in waves less those in base, at base's mid level.

    Only crossings at least half as steep as base's steepest count, since a
    bit that barely crosses the level moves by tens of ps for a millivolt.
    """
    level = 0.5 * (base[vector].max() + base[vector].min())
    reference = measure.crossings(base["time"], base[vector], level, "both")
    moved = measure.crossings(waves["time"], waves[vector], level, "both")
    if reference.size < 4 or moved.size != reference.size:
        raise measure.MeasureError(f"{vector}: {moved.size} crossings against {reference.size}")
    slope = np.abs(np.interp(reference, base["time"], np.gradient(base[vector], base["time"])))
    steep = slope >= 0.5 * slope.max()
    return (moved[steep] - reference[steep]) * 1e12


def run(folder, out, name, group):
    work = out / re.sub(r"\W+", "_", name)
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(SPICEINIT.format(os.environ["PDK_ROOT"]))
    deck = (folder / "data_path.sp").read_text()
    (work / "cells.spice").write_text(double((folder / "cells.spice").read_text(), group))
    deck = re.sub(r"^\.include \S*cells\.spice$", f".include {work / 'cells.spice'}", deck, flags=re.M)
    for parent in PARENTS:
        (work / f"{parent}.sp").write_text(double((ROOT / "circuits" / f"{parent}.sp").read_text(), group))
        deck = re.sub(rf"^\.include \S*/{parent}\.sp$", f".include {work / (parent + '.sp')}", deck, flags=re.M)
    deck = re.sub(r"^wrdata \S+", f"wrdata {work / 'data_path.data'}", deck, flags=re.M)
    (work / "data_path.sp").write_text(deck)
    with open(work / "data_path.log", "w") as handle:
        subprocess.run(["ngspice", "-b", "data_path.sp"], cwd=work, stdout=handle, stderr=subprocess.STDOUT)
    if "RUN_DONE" not in (work / "data_path.log").read_text(errors="replace"):
        raise SystemExit(f"wire_share: ngspice run {name} did not finish; see {work / 'data_path.log'}")
    return spice.read_single(work / "data_path.data", VECTORS)


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    folder, out = Path(sys.argv[1]).resolve(), Path(sys.argv[2]).resolve()
    if "wire=1" not in (folder / "header.spice").read_text():
        raise SystemExit("wire_share: the run folder must be at wire = 1")
    base = run(folder, out, "undoubled", {})
    print(f"# {folder}, wire load doubled in one group at a time; crossing shifts in ps, mean and spread")
    print(f"{'group':26s} {'pad':>15s} {'amplifier':>15s}")
    for name, group in GROUPS.items():
        if name == "undoubled":
            continue
        waves = run(folder, out, name, group)
        cells = []
        for vector in ("v(pad_rx)", "v(ampout)"):
            shift = edge_shifts(base, waves, vector)
            cells.append(f"{shift.mean():+6.2f} {shift.max() - shift.min():5.2f}")
        print(f"{name:26s} " + " ".join(f"{cell:>15s}" for cell in cells))
        sys.stdout.flush()


if __name__ == "__main__":
    main()
