#!/usr/bin/env python3
"""Sampler margin across the bit from a lane run folder: python3 benches/plot_margin.py RUN_FOLDER OUT.png"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lane  # noqa: E402
import measure  # noqa: E402

MODEL_DUMP = "lane_model_amp.txt"
OFFSET_3SIGMA_MV = 30
APERTURE_PS = 10


def corner_vdd(folder):
    match = re.search(r"^\.param vdd=([0-9.]+)", (folder / "header.spice").read_text(), re.MULTILINE)
    if not match:
        raise SystemExit(f"plot_margin: no vdd in {folder / 'header.spice'}")
    return float(match.group(1))


def sampler_phases(waves, vdd, first):
    """Mean phase of the even (clk) and odd (clkb) sampler clock crossings over the compared bits."""
    phases = {}
    for name, clock in (("even", "v(xlane.clk)"), ("odd", "v(xlane.clkb)")):
        edges = measure.crossings(waves["time"], waves[clock], vdd / 2, "rise")
        edges = edges[(edges >= first) & (edges < first + lane.COMPARED_BITS * lane.UI)]
        phases[name] = measure.phase_mod(edges, lane.UI, origin=first)
    return phases


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    vdd = corner_vdd(folder)
    stream, sent = lane.lane_stream()
    _, vectors, _ = lane.lane_deck(vdd, 0, stream, vdd / 2)
    waves = lane.read_single(folder / "lane.data", vectors)
    model = lane.read_model_dump(folder / MODEL_DUMP)
    bits = np.asarray(sent)[:lane.COMPARED_BITS]

    # both scans on their own bit grids, as the bench takes its eyes
    transistor = lane.transistor_eye(waves, sent)
    difference = waves["v(xlane.ref)"] - waves["v(xlane.ampout)"]
    scan = measure.margin_scan(waves["time"], difference, bits, transistor["first"], lane.UI)
    launch = (lane.START_WORDS * 8 + lane.PREAMBLE_BITS) * lane.UI
    modelled = lane.amplifier_eye(model["time"], model["difference"], sent, launch)
    model_scan = measure.margin_scan(model["time"], model["difference"], bits, modelled["first"], lane.UI)

    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    phases = scan[0] * 1e12
    axis.plot(phases, np.minimum(scan[1], scan[2]) * 1e3, color="tab:blue", lw=1.6, label="schematic, nearer side")
    axis.plot(phases, scan[1] * 1e3, color="tab:blue", lw=0.7, ls="--", label="schematic, ones / zeros")
    axis.plot(phases, scan[2] * 1e3, color="tab:blue", lw=0.7, ls="--")
    axis.plot(model_scan[0] * 1e12, np.minimum(model_scan[1], model_scan[2]) * 1e3, color="tab:orange", lw=1.2,
              label="model, same bits")
    axis.axhline(OFFSET_3SIGMA_MV, color="tab:red", lw=0.8, ls=":", label="sampler offset, 3 sigma")
    axis.axhline(0, color="k", lw=0.6)
    for name, phase in sampler_phases(waves, vdd, transistor["first"]).items():
        centre = phase * 1e12
        axis.axvspan(centre - APERTURE_PS / 2, centre + APERTURE_PS / 2, color="tab:green", alpha=0.12,
                     label="even and odd sampler clocks, 10 ps aperture" if name == "even" else None)
    axis.set_xlim(0, lane.UI * 1e12)
    axis.set_xlabel("sampling phase from the start of the bit (ps)")
    axis.set_ylabel("margin to vref (mV)")
    axis.set_title(f"Sampler margin across the bit, {folder.parent.name} {folder.name}, "
                   f"{lane.COMPARED_BITS} PRBS7 bits (benches/plot_margin.py)", fontsize=8)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="lower center")
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    main()
