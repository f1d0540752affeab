#!/usr/bin/env python3
"""Eyes at the amplifier output from a lane run folder: python3 benches/plot_eye.py RUN_FOLDER OUT.png"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lane  # noqa: E402

MODEL_DUMP = "lane_model_amp.txt"


def traces(axis, time, difference, first, colour):
    span = np.linspace(0, 2 * lane.UI, 251)
    for bit in range(1, lane.COMPARED_BITS - 2):
        start = first + (bit - 0.5) * lane.UI
        axis.plot(span * 1e12, np.interp(start + span, time, difference) * 1e3, color=colour, lw=0.4, alpha=0.5)
    axis.axhline(0, color="k", lw=0.6)
    axis.set_xlabel("time (ps)")
    axis.grid(alpha=0.3)


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    stream, sent = lane.lane_stream()
    _, vectors, _ = lane.lane_deck(0.7, 0, stream, 0.35)
    waves = lane.read_single(folder / "lane.data", vectors)
    model = lane.read_model_dump(folder / MODEL_DUMP)

    # bit grids and figures as the bench takes them
    transistor = lane.transistor_eye(waves, sent)
    launch = (lane.START_WORDS * 8 + lane.PREAMBLE_BITS) * lane.UI
    modelled = lane.amplifier_eye(model["time"], model["difference"], sent, launch)

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6), sharey=True)
    traces(left, waves["time"], waves["v(xlane.ref)"] - waves["v(xlane.ampout)"], transistor["first"], "tab:blue")
    traces(right, model["time"], model["difference"], modelled["first"], "tab:orange")
    left.set_ylabel("ref - amplifier output (mV)")
    left.set_title(f"schematic: {transistor['height'] * 1e3:.0f} mV, {transistor['width']:.2f} UI", fontsize=9)
    right.set_title(f"model, same bits: {modelled['height'] * 1e3:.0f} mV, {modelled['width']:.2f} UI", fontsize=9)
    figure.suptitle(f"Amplifier output eye, {folder.name}, {lane.COMPARED_BITS} PRBS7 bits (benches/plot_eye.py)",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    main()
