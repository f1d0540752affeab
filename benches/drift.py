#!/usr/bin/env python3
"""Drift bench: train on the model at 0.70 V and 25 C, then track and sample on the model at the corner."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise  # noqa: E402
import clock_char  # noqa: E402
import lane  # noqa: E402
import model  # noqa: E402
import spice  # noqa: E402
from measure import MeasureError  # noqa: E402

TRAINING_VDD = 0.70
TRAINING_TEMP = 25.0
TRAINING_FOLDER = "training"

# The ramp takes 32 steps, four between two tracking updates of the ring
# meter, so it spans eight updates (about 33,000 word cycles). On the typical
# set against a copy with its clock, data and ring times 8% longer, one step
# an update gave the same residual (0.040 UI) for 47 CPU s against 11 s.
STEPS = 32
UPDATES = 8

LANES = 16
REQUIRED = ("drift_steps", "drift_updates", "drift_cycles", "drift_requests", "drift_residual_ui",
            "drift_words_compared", "drift_data_errors", "drift_data_errors_after_request",
            "drift_fifo_age_min_ps", "checks", "checks_failed")
RETRAINED = ("drift_retrained_centre_error_ui", "drift_retrained_data_errors")
# make drift-lane sets this, and the bench then runs the transistor lane at
# the corner with lane 0's tracked code
LANE_ENVIRONMENT = "KHODIE_DRIFT_LANE"


class DriftError(Exception):
    pass


# Second corner header

def training_header(text, vdd=TRAINING_VDD, temp=TRAINING_TEMP):
    """The corner header with its supply and temperature replaced; each line must stand exactly once."""
    replacements = ((r"^\.temp\s+\S+\s*$", f".temp {temp:g}"),
                    (r"^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd:g}"))
    for pattern, line in replacements:
        text, count = re.subn(pattern, line, text, flags=re.MULTILINE | re.IGNORECASE)
        if count != 1:
            raise DriftError(f"the corner header holds {count} lines like '{line.split()[0]}', expected one")
    return text


def training_setup(setup):
    """A copy of the corner set-up at 0.70 V and 25 C, with its own header and run folder."""
    try:
        text = Path(setup["header"]).read_text()
    except OSError as error:
        raise DriftError(f"cannot read the corner header: {error}") from None
    folder = setup["dir"] / TRAINING_FOLDER
    folder.mkdir(exist_ok=True)
    header = folder / "header.spice"
    header.write_text(training_header(text))
    return {**setup, "name": f"{setup['name']}_at_{TRAINING_VDD:g}V_{TRAINING_TEMP:g}C", "vdd": TRAINING_VDD,
            "vdd_tx": TRAINING_VDD, "vdd_rx": TRAINING_VDD, "temp": TRAINING_TEMP, "dir": folder,
            "header": str(header)}


# Harness

def harness_command(trained, drifted, extra=()):
    return [str(model.HARNESS), f"+params={trained}", f"+drift_params={drifted}", "+case=drift_corner",
            f"+drift_steps={STEPS}", f"+drift_updates={UPDATES}", *extra]


def number(figures, name):
    value = figures.get(name)
    if not isinstance(value, float) or not math.isfinite(value):
        raise DriftError(f"harness printed no number for {name}")
    return value


def drift_figures(text):
    """The bench's figures from the harness output of the drift_corner case; anything missing raises."""
    try:
        figures = model.parse_harness(text)
    except model.BenchError as error:
        raise DriftError(str(error)) from None
    if figures["status"] != "done":
        raise DriftError(f"training at {TRAINING_VDD:g} V and {TRAINING_TEMP:g} C did not finish: "
                         f"{figures.get('failure', 'no reason printed')}")
    if figures.get("end") != "drift_corner":
        raise DriftError("the harness did not reach the end of the drift_corner case")
    for name in REQUIRED:
        number(figures, name)
    if int(figures["drift_steps"]) != STEPS or int(figures["drift_updates"]) != UPDATES:
        raise DriftError(f"the harness ran {figures['drift_steps']:g} steps over {figures['drift_updates']:g} "
                         f"updates, expected {STEPS} over {UPDATES}")

    residuals, requesting = [], []
    for index in range(LANES):
        residuals.append(number(figures, f"drift_lane_{index}_residual_ui"))
        if number(figures, f"drift_lane_{index}_request_step") >= 0:
            requesting.append(index)
        number(figures, f"drift_lane_{index}_code")
    requests = int(figures["drift_requests"])
    if requests != len(requesting):
        raise DriftError(f"the harness counted {requests} requests but {len(requesting)} lanes asked")
    if abs(max(residuals) - figures["drift_residual_ui"]) > 1e-4:
        raise DriftError("the worst lane's residual is not the residual the harness printed")
    errors = int(figures["drift_data_errors"])
    after_request = int(figures["drift_data_errors_after_request"])
    if not 0 <= after_request <= errors:
        raise DriftError(f"{after_request} errors after a request out of {errors} in all")

    result = {
        "trained_centre_error_ui": number(figures, "centre_error_ui"),
        "codes_per_ui": number(figures, "codes_per_ui"),
        "residual_ui": figures["drift_residual_ui"],
        "requests": requests,
        "data_errors": errors - after_request,
        "data_errors_after_request": after_request,
        "words_compared": int(figures["drift_words_compared"]),
        "fifo_age_min_ps": figures["drift_fifo_age_min_ps"],
        "drift_cycles": int(figures["drift_cycles"]),
        "lane0_trained_code": int(number(figures, "lane_code_0")),
        "lane0_tracked_code": int(figures["drift_lane_0_code"]),
        "harness_checks_failed": int(figures["checks_failed"]),
    }

    # the ramp always ends with a retrain, asked for or not
    if figures.get("drift_retrained_status") != "done":
        raise DriftError(f"the retrain ended {figures.get('drift_retrained_status', 'without a status')}")
    result["retrained_centre_error_ui"] = number(figures, RETRAINED[0])
    result["retrained_data_errors"] = int(number(figures, RETRAINED[1]))
    return result, residuals, requesting


def run_harness(setup, command, name):
    log = setup["dir"] / f"harness_{name}.log"
    try:
        with open(log, "w") as handle:
            result = subprocess.run(command, cwd=setup["dir"], stdout=handle, stderr=subprocess.STDOUT,
                                    timeout=model.HANG_SECONDS)
    except subprocess.TimeoutExpired:
        raise DriftError(f"harness run {name} hung for {model.HANG_SECONDS} s; see {log}") from None
    if result.returncode != 0:
        raise DriftError(f"harness run {name} exited {result.returncode}; see {log}")
    return log.read_text(errors="replace")


def ring_ratio(trained, drifted):
    """Ring period at code 0 at the corner over that at training."""
    first = characterise.read_params(trained)["ring_period_ps"]
    second = characterise.read_params(drifted)["ring_period_ps"]
    return second[0] / first[0]


# Transistor lane at lane 0's tracked code

def playback_files(setup, stream):
    """The lane's pattern for the model's playback, and a fresh path for its dump."""
    pattern_path = setup["dir"] / "lane_patterns.txt"
    dump_path = setup["dir"] / "lane_model_amp.txt"
    pattern_path.write_text(lane.model_patterns(stream))
    if dump_path.exists():
        dump_path.unlink()
    return pattern_path, dump_path


def drift_lane(setup, text, result, stream, sent, dump_path, rest):
    figures = model.parse_harness(text)
    code = int(number(figures, "play_code"))
    if code != result["lane0_tracked_code"]:
        raise DriftError(f"playback at code {code}, lane 0 tracked to {result['lane0_tracked_code']}")
    print(f"delay_code = {code}")
    sys.stdout.flush()

    before = spice.cpu_seconds()
    body, vectors, stop = lane.lane_deck(setup["vdd"], code, stream, rest,
                                         clock_levels=clock_char.park_state(setup, rest))
    waves = lane.run_spice(setup, "lane", body, vectors, stop)
    print(f"cpu_prbs_s = {spice.cpu_seconds() - before:.1f}")
    for name, value in lane.lane_figures(waves, setup["vdd"], stream, sent).items():
        print(f"{name} = {value:.4g}")
    comparison = lane.model_figures(waves, setup["vdd"], sent, lane.read_model_dump(dump_path),
                                    number(figures, "play_even_ps") * 1e-12, number(figures, "play_odd_ps") * 1e-12)
    for name, value in comparison.items():
        print(f"{name} = {value:.4g}")


def main():
    if not model.HARNESS.exists():
        raise DriftError(f"{model.HARNESS} is missing; run 'make build' before the bench")
    setup = spice.corner_setup()
    trained_setup = training_setup(setup)

    # characterisation at 0.70 V and 25 C, then at the corner
    before = spice.cpu_seconds()
    trained = characterise.characterise(trained_setup, {})
    print(f"cpu_characterisation_training_s = {spice.cpu_seconds() - before:.1f}")
    before = spice.cpu_seconds()
    report = {}
    drifted = characterise.characterise(setup, report)
    print(f"cpu_characterisation_corner_s = {spice.cpu_seconds() - before:.1f}")
    print(f"ring_ratio = {ring_ratio(trained, drifted):.4f}")
    sys.stdout.flush()

    # with the transistor lane, the harness also plays the lane's pattern at lane 0's tracked code
    with_lane = os.environ.get(LANE_ENVIRONMENT) == "1"
    extra = []
    if with_lane:
        stream, sent = lane.lane_stream()
        pattern_path, dump_path = playback_files(setup, stream)
        extra = [f"+play_patterns={pattern_path}", f"+play_dump={dump_path}"]
    before = spice.cpu_seconds()
    text = run_harness(setup, harness_command(trained, drifted, extra), "drift")
    result, residuals, requesting = drift_figures(text)
    print(f"cpu_harness_s = {spice.cpu_seconds() - before:.1f}")
    for index, residual in enumerate(residuals):
        print(f"# lane {index}: residual {residual:.4f} UI{', asked for a retrain' if index in requesting else ''}")
    for name, value in result.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    sys.stdout.flush()

    if with_lane:
        drift_lane(setup, text, result, stream, sent, dump_path, report["rest_level_v"])
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (DriftError, model.BenchError, MeasureError, spice.SpiceError) as error:
        print(f"drift bench failed: {error}", file=sys.stderr)
        sys.exit(1)
