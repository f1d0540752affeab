#!/usr/bin/env python3
"""Model bench: characterise the blocks at this corner, then train the logic on the real-number model."""

import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise  # noqa: E402
import spice  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
HARNESS = ROOT / "build" / "model" / "Vkhodie_tb"

# The harness bounds each training by its own cycle count; this only stops a
# hung process, and a run stopped by it fails the bench.
HANG_SECONDS = 900

# Trainings at every corner: each rx_clkdiv start phase with both FIFO
# pointer phases, then every sampler offset at +-30 mV with a 10 ps aperture.
TRAININGS = [(f"clkdiv{phase}_fifo{fifo}", [f"+clkdiv_phase={phase}", f"+fifo_phase={fifo}"])
             for phase in range(4) for fifo in range(2)]
TRAININGS.append(("offset30", ["+offset_mv=30", "+aperture_ps=10"]))
NOMINAL = "clkdiv0_fifo0"

# A training that does not finish leaves its lanes at unknown phases, so it
# counts as the largest error a wrapped phase can have.
FAILED_CENTRE_ERROR_UI = 0.5

REQUIRED = ("status", "centre_error_ui", "dead_lane_repaired", "word_latency_cycles", "codes_per_ui")


class BenchError(Exception):
    pass


def parse_harness(text):
    """Figures the harness printed as 'name = value'; a line with ' = ' that does not parse raises."""
    figures = {}
    for line in text.splitlines():
        if " = " not in line or line.lstrip().startswith(("#", "%")):
            continue
        name, _, value = line.partition(" = ")
        name, value = name.strip(), value.strip()
        if not name or " " in name:
            continue
        if name == "status":
            if value not in ("done", "failed"):
                raise BenchError(f"harness status '{value}' is neither done nor failed")
            figures[name] = value
            continue
        try:
            figures[name] = float(value)
        except ValueError:
            if name in REQUIRED:
                raise BenchError(f"harness printed '{line.strip()}'") from None
            figures[name] = value
    if "status" not in figures:
        raise BenchError("harness printed no status")
    if figures["status"] == "done":
        missing = [name for name in REQUIRED if name not in figures]
        if missing:
            raise BenchError(f"harness finished training but printed no {', '.join(missing)}")
    return figures


def summarise(runs):
    """Worst figures over the trainings; runs maps a training name to its parsed figures."""
    if NOMINAL not in runs:
        raise BenchError("the nominal training did not run")
    failed = [name for name, figures in runs.items() if figures["status"] != "done"]
    centre = max(figures["centre_error_ui"] if figures["status"] == "done" else FAILED_CENTRE_ERROR_UI
                 for figures in runs.values())
    repaired = min(int(figures.get("dead_lane_repaired", 0)) if figures["status"] == "done" else 0
                   for figures in runs.values())
    latencies = [figures["word_latency_cycles"] for figures in runs.values() if figures["status"] == "done"]
    summary = {
        "centre_error_ui": centre,
        "dead_lane_repaired": repaired,
        "trainings": len(runs),
        "trainings_failed": len(failed),
    }
    # latency is printed only when every training reached it, because a
    # missing run could hold the worst lane
    if not failed:
        summary["word_latency_cycles"] = max(latencies)
    return summary, failed


def run_harness(setup, params, name, plusargs):
    log = setup["dir"] / f"harness_{name}.log"
    command = [str(HARNESS), f"+params={params}", "+case=train", *plusargs]
    try:
        with open(log, "w") as handle:
            result = subprocess.run(command, cwd=setup["dir"], stdout=handle, stderr=subprocess.STDOUT,
                                    timeout=HANG_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"harness run {name} hung for {HANG_SECONDS} s; see {log}") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"harness run {name} exited {result.returncode}; see {log}")
    return parse_harness(text)


def main():
    if not HARNESS.exists():
        raise BenchError(f"{HARNESS} is missing; run 'make build' before the bench")
    setup = spice.corner_setup()
    params = characterise.characterise(setup)
    print(f"characterisation_cpu_s = {spice.cpu_seconds():.1f}")
    sys.stdout.flush()

    runs = {}
    for name, plusargs in TRAININGS:
        runs[name] = run_harness(setup, params, name, plusargs)
        figures = runs[name]
        detail = (f"centre {figures['centre_error_ui']:.3f} UI, latency {figures['word_latency_cycles']:.2f} cycles"
                  if figures["status"] == "done" else f"failed: {figures.get('failure', 'no reason printed')}")
        print(f"# training {name}: {detail}")

    nominal = runs[NOMINAL]
    if nominal["status"] == "done":
        print(f"codes_per_ui = {nominal['codes_per_ui']:.3f}")
        for lane in range(17):
            key = f"lane_code_{lane}"
            if key in nominal:
                print(f"{key} = {int(nominal[key])}")
    summary, failed = summarise(runs)
    for name in failed:
        print(f"# training {name} did not finish: {runs[name].get('failure', 'no reason printed')}")
    for name, value in summary.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, spice.SpiceError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
