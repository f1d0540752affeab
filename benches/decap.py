#!/usr/bin/env python3
"""Small-signal capacitance of the rx_term decap at the corner's vmid."""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError  # noqa: E402
from spice import FAILURE_MARKERS, cpu_seconds  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "khodielane.limits.toml"
TERM = ROOT / "circuits" / "rx_term.sp"
DEVICE = "Ndec_n"

# Frequencies of the AC run. The lowest is the figure. The others show
# whether the channel resistance of the wide device already lowers the
# capacitance within the data band.
FREQUENCIES = (100e6, 1e9, 8e9)

# Gate offsets from vmid: the PRBS7 wander, and a long run of one level
OFFSETS = (-0.1, -0.03, 0.0, 0.03, 0.1)

MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


class DecapError(Exception):
    pass


# Corner and device

def corner_settings(name, limits_text):
    """Process, vdd, temp and the params table of one [[corner]] of the limits file."""
    try:
        limits = tomllib.loads(limits_text)
    except tomllib.TOMLDecodeError as error:
        raise DecapError(f"cannot read the limits: {error}") from None
    for corner in limits.get("corner", []):
        if corner.get("name") == name:
            try:
                settings = {"process": corner["process"], "vdd": float(corner["vdd"]),
                            "temp": float(corner["temp"]), "params": dict(corner["params"])}
            except (KeyError, TypeError, ValueError) as error:
                raise DecapError(f"corner {name} is incomplete: {error}") from None
            if settings["process"] not in MODELS:
                raise DecapError(f"corner {name} has the unknown process {settings['process']}")
            return settings
    raise DecapError(f"no corner {name} in the limits")


def device_line(netlist_text, name=DEVICE):
    """(model, fins, length) of the decap line; it must be an nMOS with its gate alone on vmid."""
    for raw in netlist_text.splitlines():
        fields = raw.split("$")[0].split()
        if not fields or fields[0] != name:
            continue
        if len(fields) < 6:
            raise DecapError(f"cannot read the line of {name}")
        if fields[1:5] != ["vss", "vmid", "vss", "vss"] or not fields[5].startswith("nmos"):
            raise DecapError(f"{name} is not an nMOS from vmid to vss, which this deck measures")
        values = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        try:
            fins = int(values["nfin"])
            length = values["l"]
        except (KeyError, ValueError):
            raise DecapError(f"{name} has no fin count or length") from None
        if fins <= 0:
            raise DecapError(f"{name} has {fins} fins")
        return fields[5], fins, length
    raise DecapError(f"no device {name}")


# Decks

def header(settings, pdk_root):
    params = " ".join(f"{key}={value}" for key, value in sorted(settings["params"].items()))
    return f""".include {pdk_root}/asap7/models/ngspice/{MODELS[settings['process']]}
.temp {settings['temp']:g}
.param vdd={settings['vdd']:g} {params}
.include {TERM}"""


def vmid_deck(settings, pdk_root):
    return f"""* rx_term vmid
{header(settings, pdk_root)}

Vsupply vdd 0 {{vdd}}
Xterm pad vmid vdd 0 rx_term

.control
op
let vmid = v(vmid)
echo "vmid_v = $&vmid"
echo DECAP_DONE
quit
.endc
.end
"""


def ac_deck(settings, device, vmid, pdk_root):
    """One copy of the decap for each gate bias, each driven by its own source."""
    model, fins, length = device
    copies = []
    for index, offset in enumerate(OFFSETS):
        copies.append(f"Vgate{index} gate{index} 0 dc {vmid + offset:.5f} ac 1\n"
                      f"Ndec{index} 0 gate{index} 0 0 {model} l={length} nfin={fins}")
    prints = []
    for frequency in FREQUENCIES:
        prints.append(f"ac lin 1 {frequency:.6g} {frequency:.6g}")
        for index, offset in enumerate(OFFSETS):
            prints.append(f"let current = imag(i(vgate{index}))")
            prints.append(f'echo "point = {offset:.3f} {frequency:.6g} $&current"')
    return f"""* rx_term decap capacitance around vmid
{header(settings, pdk_root)}

* the decap alone, gate driven, the rest on ground as in rx_term
{chr(10).join(copies)}

.control
{chr(10).join(prints)}
echo DECAP_DONE
quit
.endc
.end
"""


# Measurement

def capacitance(frequency, current_imag, amplitude=1.0):
    """Capacitance from the imaginary part of the current into the driving source.

    ngspice counts a source's current from its positive node through the
    source, so a capacitor on the source draws a negative imaginary current.
    """
    if not frequency > 0 or not amplitude > 0:
        raise MeasureError(f"frequency {frequency} and amplitude {amplitude} must be positive")
    value = -current_imag / (2 * math.pi * frequency * amplitude)
    if not value > 0:
        raise MeasureError(f"the source sees {value:.4g} F, not a capacitance")
    return value


POINT = re.compile(r"^point = (\S+) (\S+) (\S+)\s*$")


def finished(text):
    if "DECAP_DONE" not in text:
        raise MeasureError("the run did not finish")
    for failure in FAILURE_MARKERS:
        if failure in text:
            raise MeasureError(f"'{failure}' in the run's log")


def read_vmid(text):
    finished(text)
    for line in text.splitlines():
        if line.startswith("vmid_v = "):
            try:
                vmid = float(line.split("=", 1)[1])
            except ValueError:
                raise MeasureError(f"cannot read '{line.strip()}'") from None
            if not 0 < vmid < 1:
                raise MeasureError(f"vmid of {vmid} V is off the rails")
            return vmid
    raise MeasureError("no vmid in the run's log")


def read_points(text):
    """{(offset, frequency): capacitance} from the AC run's log; a missing or garbled point raises."""
    finished(text)
    points = {}
    for line in text.splitlines():
        match = POINT.match(line)
        if line.startswith("point") and not match:
            raise MeasureError(f"cannot read '{line.strip()}'")
        if match:
            try:
                offset, frequency, current = (float(field) for field in match.groups())
            except ValueError:
                raise MeasureError(f"cannot read '{line.strip()}'") from None
            points[(round(offset, 3), frequency)] = capacitance(frequency, current)
    expected = {(round(offset, 3), frequency) for offset in OFFSETS for frequency in FREQUENCIES}
    missing = expected - set(points)
    if missing:
        raise MeasureError(f"{len(missing)} of {len(expected)} points missing from the run's log")
    return points


def ngspice(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise DecapError(f"ngspice exited {result.returncode}; see {log}")
    return log.read_text(errors="replace")


def run(corner, folder):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise DecapError("PDK_ROOT is not set")
    settings = corner_settings(corner, LIMITS.read_text())
    device = device_line(TERM.read_text())

    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        f"set num_threads=1\nset ng_nomodcheck\nosdi {pdk_root}/asap7/models/osdi/bsimcmg.osdi\n")
    vmid = read_vmid(ngspice(folder, "vmid", vmid_deck(settings, pdk_root)))
    points = read_points(ngspice(folder, "decap", ac_deck(settings, device, vmid, pdk_root)))
    return settings, device, vmid, points


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="+", help="corner names of the limits file")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "decap")
    arguments = parser.parse_args()

    for corner in arguments.corners:
        settings, device, vmid, points = run(corner, arguments.out / corner)
        print(f"# {corner}: {settings['process']}, {settings['vdd']:g} V, {settings['temp']:g} C, "
              f"{device[0]} nfin={device[1]}")
        print(f"{corner}.vmid_v = {vmid:.4f}")
        for (offset, frequency), value in sorted(points.items()):
            print(f"{corner}.cap_pf[{offset * 1e3:+.0f}mV,{frequency / 1e9:g}GHz] = {value * 1e12:.2f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (DecapError, MeasureError) as error:
        print(f"decap measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
