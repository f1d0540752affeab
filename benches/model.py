#!/usr/bin/env python3
"""Model bench: characterise the blocks at this corner, then train the logic on the real-number model.

With --lane (the lane bench) it also runs the transistor lane at the nominal training's code for lane 0.
With --vdd-tx and --vdd-rx the two dies run on supplies of their own, in every deck of the bench.
"""

import argparse
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise  # noqa: E402
import clock_char  # noqa: E402
import lane  # noqa: E402
import mismatch  # noqa: E402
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

CYCLE_PS = 1000.0

REQUIRED = ("status", "centre_error_ui", "dead_lane_repaired", "word_latency_cycles", "codes_per_ui",
            "fifo_age_min_ps", "word_latency_margin_ps")
PLAYBACK = ("play_code", "play_even_ps", "play_odd_ps")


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
        summary["fifo_age_min_ps"] = min(figures["fifo_age_min_ps"] for figures in runs.values())
        summary["word_latency_margin_ps"] = worst_phase_margin(runs)
    return summary, failed


def worst_phase_margin(runs):
    """The least time that every byte could come later before the worst latency grows by a cycle.

    A training below the worst latency has that many more cycles before it reaches one more.
    """
    worst = max(figures["word_latency_cycles"] for figures in runs.values())
    return min(figures["word_latency_margin_ps"] + CYCLE_PS * (worst - figures["word_latency_cycles"])
               for figures in runs.values())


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


def train_all(setup, params, nominal=None):
    """Every training, then the worst figures; `nominal` stands in for the nominal training when it has run."""
    runs = {}
    for name, plusargs in TRAININGS:
        if name == NOMINAL and nominal is not None:
            runs[name] = nominal
        else:
            runs[name] = run_harness(setup, params, name, plusargs)
        figures = runs[name]
        detail = (f"centre {figures['centre_error_ui']:.3f} UI, latency {figures['word_latency_cycles']:.0f} cycles, "
                  f"margin {figures['word_latency_margin_ps']:.1f} ps, FIFO age {figures['fifo_age_min_ps']:.1f} ps"
                  if figures["status"] == "done" else f"failed: {figures.get('failure', 'no reason printed')}")
        print(f"# training {name}: {detail}")

    nominal = runs[NOMINAL]
    if nominal["status"] == "done":
        print(f"codes_per_ui = {nominal['codes_per_ui']:.3f}")
        for lane_index in range(17):
            key = f"lane_code_{lane_index}"
            if key in nominal:
                print(f"{key} = {int(nominal[key])}")
    summary, failed = summarise(runs)
    for name in failed:
        print(f"# training {name} did not finish: {runs[name].get('failure', 'no reason printed')}")
    for name, value in summary.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


def playback(setup, params, stream):
    """The nominal training, then the lane's pattern through lane 0's model at the code it trained to.

    Returns the harness figures and the model's amplifier output.
    """
    pattern_path = setup["dir"] / "lane_patterns.txt"
    dump_path = setup["dir"] / "lane_model_amp.txt"
    pattern_path.write_text(lane.model_patterns(stream))
    if dump_path.exists():
        dump_path.unlink()
    plusargs = dict(TRAININGS)[NOMINAL] + [f"+play_patterns={pattern_path}", f"+play_dump={dump_path}"]
    figures = run_harness(setup, params, "lane", plusargs)
    if figures["status"] != "done":
        raise BenchError(f"the nominal training did not finish: {figures.get('failure', 'no reason printed')}")
    missing = [name for name in PLAYBACK if not isinstance(figures.get(name), float)]
    if missing:
        raise BenchError(f"harness printed no {', '.join(missing)}")
    if int(figures["play_code"]) != figures["lane_code_0"]:
        raise BenchError(f"playback at code {figures['play_code']:g}, lane 0 trained to {figures['lane_code_0']:g}")
    return figures, lane.read_model_dump(dump_path)


def lane_bench(setup, params, report, sampler_seed=None):
    levels = spice.die_levels(setup)
    rest = report["rest_level_v"]
    values = characterise.read_params(params)
    parts = {"characterisation": spice.cpu_seconds()}
    if levels != (setup["vdd"], setup["vdd"]):
        print(f"vdd_tx_v = {levels[0]:.4g}")
        print(f"vdd_rx_v = {levels[1]:.4g}")
    print(f"rest_level_v = {rest:.4f}")
    print(f"t_data_ps = {values['t_data_ps']:.2f}")
    print(f"tx_short_run_shift_ps = {values['tx_short_run_shift_ps']:.2f}")
    print(f"tx_rise_less_fall_ps = {report['tx_rise_less_fall_ps']:.2f}")
    sys.stdout.flush()

    # model: the nominal training with lane 0's amplifier output on the lane's pattern, then the other trainings
    stream, sent = lane.lane_stream()
    before = spice.cpu_seconds()
    trained, model_waves = playback(setup, params, stream)
    train_all(setup, params, nominal=trained)
    parts["training"] = spice.cpu_seconds() - before
    code = int(trained["play_code"])
    print(f"model_centre_error_ui = {trained['centre_error_ui']:.4f}")
    print(f"t_clock_even_code_ps = {trained['play_even_ps']:.2f}")
    print(f"t_clock_odd_code_ps = {trained['play_odd_ps']:.2f}")
    print(f"delay_code = {code}")
    sys.stdout.flush()

    # transistor lane at the model's code
    before = spice.cpu_seconds()
    parent = {}
    if sampler_seed is not None:
        parent["lane_cell"], parent["extra_cells"] = mismatch.lane_with_samplers(
            Path(setup["netlist"]).read_text(), sampler_seed)
        print(f"sampler_seed = {sampler_seed}")
    start = clock_char.park_state(setup, rest)
    body, vectors, stop = lane.lane_deck(levels, code, stream, rest, clock_levels=start, **parent)
    waves = lane.run_spice(setup, "lane", body, vectors, stop)
    parts["prbs"] = spice.cpu_seconds() - before
    for name, value in lane.lane_figures(waves, levels, stream, sent).items():
        print(f"{name} = {value:.4g}")
    print("supplies integrated: vdd_tx, vdd_rx, vdd_ck in full; vdd_txk, vdd_rxk (clock lane) at 1/16")
    sys.stdout.flush()

    # model against transistors
    figures = lane.model_figures(waves, levels, sent, model_waves, trained["play_even_ps"] * 1e-12,
                                 trained["play_odd_ps"] * 1e-12)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    for name, seconds in parts.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    for part in ("data_path", "clock"):
        print(f"cpu_characterisation_{part}_s = {report[f'cpu_{part}_s']:.1f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lane", action="store_true", help="train once, then run the transistor lane")
    parser.add_argument("--sampler-seed", type=int, default=None,
                        help="with --lane, both samplers of the transistor lane carry this mismatch seed's draws")
    parser.add_argument("--vdd-tx", type=float, default=None, metavar="VOLTS",
                        help="supply of the transmitting die (default: the corner's)")
    parser.add_argument("--vdd-rx", type=float, default=None, metavar="VOLTS",
                        help="supply of the receiving die (default: the corner's)")
    arguments = parser.parse_args()
    setup = spice.corner_setup(arguments.vdd_tx, arguments.vdd_rx)
    if not HARNESS.exists():
        raise BenchError(f"{HARNESS} is missing; run 'make build' before the bench")
    report = {}
    params = characterise.characterise(setup, report)
    if arguments.lane:
        lane_bench(setup, params, report, arguments.sampler_seed)
    else:
        print(f"characterisation_cpu_s = {spice.cpu_seconds():.1f}")
        sys.stdout.flush()
        train_all(setup, params)
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, spice.SpiceError) as error:
        # the CPU report reads cpu_s from a failed run too
        print(f"cpu_s = {spice.cpu_seconds():.1f}")
        print(f"{'lane' if '--lane' in sys.argv else 'model'} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
