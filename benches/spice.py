"""ngspice runs for the command benches: corner set-up, decks, vectors."""

import math
import os
import resource
import subprocess
from pathlib import Path

import numpy as np

from measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent

# ngspice can abort a transient and still exit 0, so a run counts only when
# its deck's last echo reached the log and none of these did
FAILURE_MARKERS = ("Timestep too small", "simulation aborted", "Error:", "doAnalyses:")

# A die supply above this was most likely typed in millivolts.
DIE_SUPPLY_LIMIT = 1.0


class SpiceError(Exception):
    pass


def corner_setup(vdd_tx=None, vdd_rx=None):
    """The sign-off environment of a command bench, as a dict; any missing or garbled variable raises.

    vdd_tx and vdd_rx are the supplies of the transmitting and the receiving
    die, each SIGNOFF_VDD unless given.
    """
    try:
        setup = {
            "name": os.environ["SIGNOFF_CORNER"],
            "process": os.environ.get("SIGNOFF_PROCESS", ""),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ.get("SIGNOFF_TEMP", "25")),
            "rscale": float(os.environ.get("SIGNOFF_RSCALE", "1")),
            "cscale": float(os.environ.get("SIGNOFF_CSCALE", "1")),
            "wire": float(os.environ.get("SIGNOFF_WIRE", "1")),
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
        }
    except (KeyError, ValueError) as error:
        raise SpiceError(f"sign-off environment incomplete: {error}") from None
    if not setup["dir"].is_dir():
        raise SpiceError(f"run folder {setup['dir']} does not exist")

    # die supplies
    for die, level in (("vdd_tx", vdd_tx), ("vdd_rx", vdd_rx)):
        if level is None:
            setup[die] = setup["vdd"]
            continue
        try:
            level = float(level)
        except (TypeError, ValueError):
            raise SpiceError(f"{die} '{level}' is not a voltage") from None
        if not (math.isfinite(level) and 0 < level <= DIE_SUPPLY_LIMIT):
            raise SpiceError(f"{die} of {level:g} V lies outside 0 to {DIE_SUPPLY_LIMIT:g} V")
        setup[die] = level
    return setup


def die_levels(setup):
    """(TX die, RX die) supplies of a set-up; one made without them runs both dies at vdd."""
    return setup.get("vdd_tx", setup["vdd"]), setup.get("vdd_rx", setup["vdd"])


def supply_text(setup, die):
    """A die's supply ('tx' or 'rx') on a deck line: the header's {vdd} unless the die runs off it."""
    level = die_levels(setup)[("tx", "rx").index(die)]
    return "{vdd}" if level == setup["vdd"] else f"{level:g}"


def includes(setup, parents=()):
    """Include lines: the corner header, the leaf cells, then the parents from circuits/."""
    lines = [f".include {setup['header']}", f".include {setup['netlist']}"]
    for parent in parents:
        lines.append(f".include {ROOT / 'circuits' / (parent + '.sp')}")
    return "\n".join(lines)


def _run(setup, name, text, marker):
    folder = setup["dir"]
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if result.returncode != 0 or marker not in output:
        raise SpiceError(f"ngspice run {name} failed or did not finish (exit {result.returncode}); see {log}")
    for failure in FAILURE_MARKERS:
        if failure in output:
            raise SpiceError(f"ngspice run {name}: '{failure}' in {log}")
    return output


def transient(setup, name, body, vectors, stop, step="4p", parents=(), max_step=None,
              options="method=trap reltol=1e-3", uic=True, save_only=False):
    """One transient; returns {'time': ..., vector: ...}. Any failure raises.

    Decks start with uic from their .ic lines by default, because the whole
    lane has no operating point that ngspice can find. With save_only,
    ngspice keeps only the vectors asked for, which gave the same waveforms
    for 10% less CPU time on the characterisation's data-path deck.
    """
    data = setup["dir"] / f"{name}.data"
    if data.exists():
        data.unlink()
    limit = f" {max_step}" if max_step else ""
    start = " 0" + limit if max_step else ""
    text = f"""* {name}
{includes(setup, parents)}
{body}
.options {options}
{".save " + " ".join(vectors) if save_only else ""}
.control
set wr_singlescale
tran {step} {stop:.6g}{start}{' uic' if uic else ''}
wrdata {data} {' '.join(vectors)}
echo RUN_DONE
quit
.endc
.end
"""
    _run(setup, name, text, "RUN_DONE")
    return read_single(data, vectors)


def operating_point(setup, name, body, prints, parents=()):
    """An operating point; returns {expression: value} for each printed expression."""
    lines = "\n".join(f"print {expression}" for expression in prints)
    text = f"""* {name}
{includes(setup, parents)}
{body}
.control
op
{lines}
echo OP_DONE
quit
.endc
.end
"""
    output = _run(setup, name, text, "OP_DONE")
    values = {}
    for line in output.splitlines():
        if " = " not in line:
            continue
        key, _, value = line.partition(" = ")
        key = key.strip()
        for expression in prints:
            if key == expression:
                try:
                    values[expression] = float(value.split()[0])
                except (ValueError, IndexError):
                    raise SpiceError(f"{name}: cannot read '{line.strip()}'") from None
    missing = [expression for expression in prints if expression not in values]
    if missing:
        raise SpiceError(f"{name}: no value printed for {', '.join(missing)}")
    return values


def read_single(path, vectors):
    """wrdata with wr_singlescale: one time column, then one per vector."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if table.shape[1] != len(vectors) + 1 or table.shape[0] < 2:
        raise MeasureError(f"{path}: {table.shape[1]} columns, expected {len(vectors) + 1}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: NaN or infinite values")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    keep = np.append(np.diff(time) > 0, True)
    waves = {"time": time[keep]}
    for index, vector in enumerate(vectors):
        waves[vector] = table[keep, index + 1]
    return waves


def cpu_seconds():
    """CPU seconds of every finished child process, ngspice and Verilator alike."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
