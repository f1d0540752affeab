#!/usr/bin/env python3
"""The FIFO read's bound in flow/constraint.sdc from the model's parameter sets."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise  # noqa: E402

CAPTURE_AGE_PS = 500.0
LANE_CLOCK_TREE_SPREAD_PS = max(characterise.LANE_CLOCK_INSERTION_PS.values()) - min(
    characterise.LANE_CLOCK_INSERTION_PS.values())
ROUND_PS = 5.0


def write_times_ps(params):
    """Per code, a clk_word edge to the rck2 rise that the even sampler clock makes from its launch."""
    even = np.asarray(params["t_clock_mean_ps"]) - np.asarray(params["t_clock_spacing_ps"]) / 2
    return params["tx_latency_ps"] + even + params["rck2_delay_ps"]


def clock_lane_drift_ps(reference, corners):
    """The largest move of a byte's write time at a fixed code from the reference set to any corner's set."""
    if not corners:
        raise characterise.ParameterError("no corner set to take the drift to")
    start = write_times_ps(reference)
    return max(float(np.max(np.abs(write_times_ps(corner) - start))) for corner in corners.values())


def read_bound(reference_path, corner_paths):
    """Figures of the bound from a reference set and named corner sets."""
    reference = characterise.read_params(reference_path)
    corners = {name: characterise.read_params(path) for name, path in corner_paths.items()}
    figures = {}
    for name, params in corners.items():
        move = write_times_ps(params) - write_times_ps(reference)
        figures[f"move_{name}_least_ps"] = float(np.min(move))
        figures[f"move_{name}_most_ps"] = float(np.max(move))
    drift = clock_lane_drift_ps(reference, corners)
    budget = ROUND_PS * math.ceil(drift / ROUND_PS)
    return {**figures, "drift_ps": drift, "budget_ps": budget, "tree_spread_ps": LANE_CLOCK_TREE_SPREAD_PS,
            "bound_ps": CAPTURE_AGE_PS - budget - LANE_CLOCK_TREE_SPREAD_PS}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reference", help="parameter set at tt")
    parser.add_argument("corners", nargs="+", help="NAME=FILE, a parameter set at a corner")
    arguments = parser.parse_args()
    corners = {}
    for item in arguments.corners:
        name, separator, path = item.partition("=")
        if not separator or not name or not path:
            raise characterise.ParameterError(f"'{item}' is not NAME=FILE")
        corners[name] = path
    for name, value in read_bound(arguments.reference, corners).items():
        print(f"{name} = {value:.2f}")


if __name__ == "__main__":
    try:
        main()
    except characterise.ParameterError as error:
        print(f"FIFO bound failed: {error}", file=sys.stderr)
        sys.exit(1)
