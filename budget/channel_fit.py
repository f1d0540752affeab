#!/usr/bin/env python3
"""Coupled RLGC model of the 12 mm package trace, for ngspice as T lines between coupled pi sections."""

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

# Many BLAS threads on thousands of 6 by 6 matrices run far slower than one.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq, least_squares

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "circuits" / "channel.sp"
PLOT = ROOT / "doc" / "plots" / "channel_loss.png"

LIGHT = 299792458.0
MU0 = 4e-7 * np.pi

# Trace
LENGTH = 12e-3
Z0 = 50.0
EPS_EFF = 3.8
LOSS_DB = 4.0
F_NYQUIST = 8e9

# Conductor
# The skin corner is where the skin depth is half of a 5 um copper thickness. The DC
# resistance is then solved so that the trace loses exactly LOSS_DB at 8 GHz, which
# puts it near 1.6 ohm/mm, a fine-line trace about 2 um wide.
RHO_COPPER = 1.72e-8
THICKNESS = 5e-6
F_SKIN = 4 * RHO_COPPER / (np.pi * MU0 * THICKNESS**2)

# Dielectric, the wideband Debye model of "Wideband frequency-domain characterization
# of FR-4 and time-domain causality" (IEEE Transactions on EMC, 2001)
TAN_DELTA = 0.012
F_DEBYE_LOW = 10e6
F_DEBYE_HIGH = 1e12

# Coupling
# A dense route with one aggressor at each side. The field is partly in air, so the
# inductive coupling exceeds the capacitive one and the far-end crosstalk grows with
# frequency, to about 3% at 8 GHz. Near-end crosstalk is also about 3%.
K_NEIGHBOUR = 0.08
K_SECOND = 0.02
C_NEIGHBOUR = 0.04

# Sections
# Each section is a lossless T line per line with DELAY_SHARE of the
# section's pure delay, then a coupled pi section with the rest of the
# inductance and capacitance, all of the loss and all of the coupling. The
# delay is split over the sections because one T line ahead of a short ladder
# puts the coupling in one place and misses both crosstalk checks. The lumped
# loss leaves 0.09 dB of S21 error at 20 GHz with 16 sections.
# A share above 0.896 leaves the pi section's inductance matrix indefinite.
# At 0.88 each T line holds 4.3 ps, above the 4 ps step of the lane decks, so
# no T line has to extrapolate its history over a step.
SECTIONS = 16
DELAY_SHARE = 0.88
# at the default RELTOL a T line sets a breakpoint at every bend of its input
T_LINE_REL = 10
SKIN_BRANCHES = 4
DIELECTRIC_BRANCHES = 3
R_PORT = 50.0
LINES = ("a1", "v", "a2")
PORTS = {"v": ("vin", "vout"), "a1": ("a1in", "a1out"), "a2": ("a2in", "a2out")}

# Acceptance
F_FIT = 20e9
FIT_DB = 0.1
FIT_DEG = 2.0
LOSS_TOLERANCE_DB = 0.2
CROSSTALK_TOLERANCE = 0.1
PULSE_PEAK_TOLERANCE = 0.02
PULSE_SHAPE_TOLERANCE = 0.02
PULSE_TIME_TOLERANCE = 1e-12

# Pulse, one UI with 15 ps edges from a 1 V source through 50 ohm
UI = 62.5e-12
EDGE = 15e-12
PULSE_START = 20e-12
PULSE_STOP = 1.2e-9
TRAN_STEP = 0.5e-12
FFT_STEP = 1e-12
FFT_POINTS = 2**14


def line_constants():
    """Per-metre inductance matrix, capacitance to ground and coupling capacitance matrix.

    Lines are in the order a1, v, a2, so the victim is index 1.
    """
    delay = LENGTH * np.sqrt(EPS_EFF) / LIGHT
    inductance = Z0 * delay / LENGTH
    capacitance = delay / (Z0 * LENGTH)
    mutual = C_NEIGHBOUR * capacitance

    # every line sees the same total capacitance, as in the middle of a bus
    l_matrix = inductance * np.array([
        [1.0, K_NEIGHBOUR, K_SECOND],
        [K_NEIGHBOUR, 1.0, K_NEIGHBOUR],
        [K_SECOND, K_NEIGHBOUR, 1.0]])
    c_ground = capacitance - mutual * np.array([1.0, 2.0, 1.0])
    c_coupling = mutual * np.array([[1.0, -1.0, 0.0], [-1.0, 2.0, -1.0], [0.0, -1.0, 1.0]])
    return l_matrix, c_ground, c_coupling


def skin(f, r_dc):
    """Internal impedance per metre. Above F_SKIN the resistance rises as sqrt(f) and the
    internal reactance follows it, which keeps the line causal."""
    return r_dc * np.sqrt(1 + 1j * f / F_SKIN)


def permittivity(f):
    """Complex permittivity over its real part at 8 GHz, so 1 - j tan(delta) there."""
    def shape(f):
        return np.log((F_DEBYE_HIGH + 1j * f) / (F_DEBYE_LOW + 1j * f)) / np.log(F_DEBYE_HIGH / F_DEBYE_LOW)

    spread = -TAN_DELTA / shape(F_NYQUIST).imag
    return 1 - spread * shape(F_NYQUIST).real + spread * shape(f)


def column(x):
    return np.asarray(x)[..., None, None]


def target_chain(f, r_dc):
    """Chain matrix [V_in, I_in] = T [V_out, I_out] of the distributed line."""
    l_matrix, c_ground, c_coupling = line_constants()
    s = 2j * np.pi * column(f)
    z = np.eye(3) * column(skin(f, r_dc)) + s * l_matrix
    y = s * (np.diag(c_ground) * column(permittivity(f)) + c_coupling)
    generator = np.zeros(np.shape(f) + (6, 6), complex)
    generator[..., :3, 3:] = z
    generator[..., 3:, :3] = y
    return expm(generator * LENGTH)


def port_voltages(chain):
    """Near and far end voltages, twice over the source, with every port in 50 ohm.

    Column j is line j driven, so far[1, 1] is S21 of the victim, far[1, 0] the
    far-end and near[1, 0] the near-end crosstalk from aggressor 1.
    """
    a, b = chain[..., :3, :3], chain[..., :3, 3:]
    c, d = chain[..., 3:, :3], chain[..., 3:, 3:]
    far_current = np.linalg.inv((a + R_PORT * c) * R_PORT + b + R_PORT * d)
    return 2 * (a * R_PORT + b) @ far_current, 2 * R_PORT * far_current


def target_s21(f, r_dc):
    return port_voltages(target_chain(f, r_dc))[1][..., 1, 1]


def solve_r_dc():
    loss = lambda r_dc: -20 * np.log10(abs(target_s21(np.array(F_NYQUIST), r_dc))) - LOSS_DB
    return brentq(loss, 1.0, 1e5, xtol=1e-9)


def fit_branches(r_dc):
    """Fit the skin and dielectric branches to the per-metre impedance and permittivity.

    We fit these functions rather than the netlist's S21, because an S21 fit bends the
    branches to cancel the sections' own discretization error. The S21 of the netlist is
    then held to FIT_DB and FIT_DEG by fit_error and by the ngspice check.

    Skin: r_dc + sum of r_k in parallel with L_k, each with corner f_k = r_k / (2 pi L_k).
    Dielectric: c_ground times (a_0 + sum of a_m / (1 + j f / f_m)), a series R-C per branch.
    """
    f = np.geomspace(10e6, 2 * F_FIT, 300)

    def skin_model(x):
        r, corner = np.exp(np.split(x, 2))
        return r_dc + np.sum(r * (1j * f[:, None] / corner) / (1 + 1j * f[:, None] / corner), axis=1)

    def skin_error(x):
        error = skin_model(x) / skin(f, r_dc) - 1
        return np.concatenate([error.real, error.imag])

    def dielectric_model(x):
        a0, a, corner = np.exp(x[0]), np.exp(x[1:1 + DIELECTRIC_BRANCHES]), np.exp(x[1 + DIELECTRIC_BRANCHES:])
        return a0 + np.sum(a / (1 + 1j * f[:, None] / corner), axis=1)

    def dielectric_error(x):
        error = (dielectric_model(x) - permittivity(f)) / TAN_DELTA
        return np.concatenate([error.real, error.imag])

    # fixed starting values, corners spread over the band
    skin_start = np.log(np.concatenate([
        r_dc * np.geomspace(0.5, 4.0, SKIN_BRANCHES),
        np.geomspace(0.3e9, 30e9, SKIN_BRANCHES)]))
    relaxation = permittivity(0.0).real - permittivity(1e15).real
    dielectric_start = np.log(np.concatenate([
        [permittivity(1e15).real],
        np.full(DIELECTRIC_BRANCHES, relaxation / DIELECTRIC_BRANCHES),
        np.geomspace(0.1e9, 100e9, DIELECTRIC_BRANCHES)]))

    skin_fit = least_squares(skin_error, skin_start, xtol=1e-12, ftol=1e-12, gtol=1e-12)
    dielectric_fit = least_squares(dielectric_error, dielectric_start, xtol=1e-12, ftol=1e-12, gtol=1e-12)
    r, corner = np.exp(np.split(skin_fit.x, 2))
    x = dielectric_fit.x
    return {
        "r_dc": r_dc,
        "skin": list(zip(r, corner)),
        "a0": np.exp(x[0]),
        "dielectric": list(zip(np.exp(x[1:1 + DIELECTRIC_BRANCHES]), np.exp(x[1 + DIELECTRIC_BRANCHES:]))),
    }


def rounded(value):
    return float(f"{value:.4g}")


def t_line(fit):
    """Characteristic impedance and delay of each section's lossless T line.

    The pure delay is the victim's high-frequency limit, from the inductance
    and the fitted capacitance less the dielectric branches. The aggressors'
    totals differ by less than 0.1%, so one T line serves all three lines.
    """
    l_matrix, c_ground, c_coupling = line_constants()
    inductance = l_matrix[1, 1]
    capacitance = fit["a0"] * c_ground[1] + c_coupling[1, 1]
    dz = LENGTH / SECTIONS
    return {"z0": rounded(np.sqrt(inductance / capacitance)),
            "td": rounded(DELAY_SHARE * dz * np.sqrt(inductance * capacitance))}


def ladder_elements(fit):
    """Element values of one section, rounded as they are written to the netlist.

    The pi section takes what the T line leaves of the line's inductance and
    capacitance, and the whole of the mutual inductance and coupling
    capacitance, so its coupling coefficients are K / (1 - DELAY_SHARE). Half
    of the plain and coupling capacitance sits at each end of the series
    branch, and the dielectric branches sit whole at its T line end.
    """
    l_matrix, c_ground, c_coupling = line_constants()
    dz = LENGTH / SECTIONS
    line = t_line(fit)
    t_inductance = line["z0"] * line["td"]
    t_capacitance = line["td"] / line["z0"]

    self_inductance = l_matrix[0, 0] * dz - t_inductance
    mutual = l_matrix * dz - np.diag(np.diag(l_matrix)) * dz
    residual = mutual + np.eye(3) * self_inductance
    if self_inductance <= 0 or np.min(np.linalg.eigvalsh(residual)) <= 0:
        raise ValueError(f"DELAY_SHARE {DELAY_SHARE} leaves the pi section no positive definite inductance")
    series = {
        "r": rounded(fit["r_dc"] * dz),
        "l": rounded(self_inductance),
        "skin": [(rounded(r * dz), rounded(r * dz / (2 * np.pi * corner))) for r, corner in fit["skin"]],
    }

    shunt = []
    for c_line in c_ground:
        c_plain = fit["a0"] * c_line * dz - t_capacitance
        if c_plain <= 0:
            raise ValueError(f"DELAY_SHARE {DELAY_SHARE} leaves the pi section a negative capacitance")
        branches = []
        for a, corner in fit["dielectric"]:
            c = a * c_line * dz
            branches.append((rounded(1 / (2 * np.pi * corner * c)), rounded(c)))
        shunt.append({"c": rounded(c_plain), "dielectric": branches})
    return {
        "t_line": line,
        "series": series,
        "shunt": shunt,
        "k": {(i, j): rounded(l_matrix[i, j] * dz / self_inductance) for i, j in ((0, 1), (1, 2), (0, 2))},
        "c_coupling": rounded(-c_coupling[0, 1] * dz),
    }


def t_line_chain(f, z0, td):
    """Chain matrix of three uncoupled lossless lines."""
    angle = 2 * np.pi * column(f) * td
    unit = np.eye(3)
    return np.block([[np.cos(angle) * unit, 1j * z0 * np.sin(angle) * unit],
                     [1j * np.sin(angle) / z0 * unit, np.cos(angle) * unit]])


def ladder_chain(f, elements):
    """Chain matrix of the whole channel, from the netlist's own element values."""
    s = 2j * np.pi * column(f)
    series, shunt = elements["series"], elements["shunt"]

    z_self = series["r"] + sum(r * s * l / (r + s * l) for r, l in series["skin"])
    coupling = np.eye(3)
    for (i, j), k in elements["k"].items():
        coupling[i, j] = coupling[j, i] = k
    z = np.eye(3) * z_self + s * series["l"] * coupling

    laplacian = np.array([[1.0, -1.0, 0.0], [-1.0, 2.0, -1.0], [0.0, -1.0, 1.0]])
    plain = s * np.diag([line["c"] for line in shunt]) + s * elements["c_coupling"] * laplacian
    dielectric = np.zeros(np.shape(f) + (3, 3), complex)
    for i, line in enumerate(shunt):
        dielectric[..., i, i] = sum(s * c / (1 + s * r * c) for r, c in line["dielectric"])[..., 0, 0]

    unit = np.broadcast_to(np.eye(3), z.shape)
    zero = np.zeros_like(z)
    near_shunt = np.block([[unit, zero], [plain / 2 + dielectric, unit]])
    far_shunt = np.block([[unit, zero], [plain / 2, unit]])
    series_step = np.block([[unit, z], [zero, unit]])
    delay = t_line_chain(f, elements["t_line"]["z0"], elements["t_line"]["td"])
    return np.linalg.matrix_power(delay @ near_shunt @ series_step @ far_shunt, SECTIONS)


def fit_error(elements, r_dc):
    """Worst |S21| and phase error of the numpy model against the target, 0.1 to 20 GHz."""
    f = np.linspace(0.1e9, F_FIT, 200)
    ratio = port_voltages(ladder_chain(f, elements))[1][:, 1, 1] / target_s21(f, r_dc)
    return np.max(np.abs(20 * np.log10(np.abs(ratio)))), np.max(np.abs(np.degrees(np.angle(ratio))))


def node(line, index):
    if index == 0:
        return PORTS[line][0]
    if index == SECTIONS:
        return PORTS[line][1]
    return f"{line}_{index}"


def shunt_lines(elements, ends, dielectric):
    """Shunt elements of every line at one end of a section; ends maps a line to (node, name)."""
    out = []
    for line, values in zip(LINES, elements["shunt"]):
        here, name = ends[line]
        out.append(f"C{name} {here} vss {rounded(values['c'] / 2):.4g}")
        if dielectric:
            for m, (r, c) in enumerate(values["dielectric"], 1):
                out.append(f"R{name}d{m} {here} {name}d{m} {r:.4g}")
                out.append(f"C{name}d{m} {name}d{m} vss {c:.4g}")
    victim, _ = ends["v"]
    for aggressor in ("a1", "a2"):
        here, name = ends[aggressor]
        out.append(f"Cv_{name} {victim} {here} {rounded(elements['c_coupling'] / 2):.4g}")
    return out


def netlist(elements, r_dc):
    series, line = elements["series"], elements["t_line"]
    out = [
        "* 12 mm coupled package trace",
        "* Generated by budget/channel_fit.py, do not edit by hand. Rerun it with --write.",
        "* The trace is off-die, so it has no wire loads and its elements take neither rscale nor cscale.",
        f"* {SECTIONS} sections of {LENGTH / SECTIONS * 1e3:g} mm, victim v between aggressors a1 and a2, "
        f"R_dc {r_dc * 1e-3:.3f} ohm/mm, {LOSS_DB:g} dB at 8 GHz.",
        f"* Each section is a lossless T line per line with {100 * DELAY_SHARE:g}% of its pure delay, then a",
        "* coupled pi section with the rest of the inductance and capacitance, the loss and the coupling.",
        "* rest_v, rest_a1 and rest_a2 are the rest levels of the lines. A transient from uic starts",
        "* every T line there, and the benches set the other nodes with .ic.",
        ".subckt channel vin vout a1in a1out a2in a2out vss rest_v={channel_rest_v} rest_a1={channel_rest_a1} "
        "rest_a2={channel_rest_a2}",
    ]
    for index in range(SECTIONS):
        section = index + 1
        out.append(f"* section {section}")
        for name in LINES:
            start = node(name, index)
            rest = f"{{rest_{name}}}"
            out.append(f"T{name}_{section} {start} vss {name}_{section}t vss z0={line['z0']:.4g} "
                       f"td={line['td']:.4g} rel={T_LINE_REL:g} ic={rest},0,{rest},0")
        out += shunt_lines(elements, {name: (f"{name}_{section}t", f"{name}_{section}t") for name in LINES}, True)
        for name in LINES:
            start, stop = f"{name}_{section}t", node(name, section)
            out.append(f"R{name}_{section} {start} {name}_{section}r {series['r']:.4g}")
            out.append(f"L{name}_{section} {name}_{section}r {name}_{section}l {series['l']:.4g}")
            previous = f"{name}_{section}l"
            for k, (r, l) in enumerate(series["skin"], 1):
                following = stop if k == len(series["skin"]) else f"{name}_{section}s{k}"
                out.append(f"R{name}_{section}s{k} {previous} {following} {r:.4g}")
                out.append(f"L{name}_{section}s{k} {previous} {following} {l:.4g}")
                previous = following
        for (i, j), k in elements["k"].items():
            first, second = LINES[i], LINES[j]
            out.append(f"K{first}_{second}_{section} L{first}_{section} L{second}_{section} {k:g}")
        out += shunt_lines(elements, {name: (node(name, section), f"{name}_{section}") for name in LINES}, False)
    out.append(".ends channel")
    return "\n".join(out) + "\n"


def pulse(t):
    corners = PULSE_START + np.array([0.0, EDGE, UI, UI + EDGE])
    return np.interp(t, corners, [0.0, 1.0, 1.0, 0.0])


def target_pulse(r_dc):
    """Far-end victim voltage for the pulse source, by FFT of the target S21."""
    t = np.arange(FFT_POINTS) * FFT_STEP
    f = np.fft.rfftfreq(FFT_POINTS, FFT_STEP)
    response = np.fft.irfft(np.fft.rfft(pulse(t)) * target_s21(f, r_dc) / 2, FFT_POINTS)
    return t, response


def half_rise(t, v):
    """Time where the pulse first rises through half its peak."""
    index = np.argmax(v >= v.max() / 2)
    return t[index - 1] + (v.max() / 2 - v[index - 1]) * (t[index] - t[index - 1]) / (v[index] - v[index - 1])


def check_deck(netlist_path):
    terminations = "\n".join(
        f"R{prefix}{port} {prefix}{port} 0 {R_PORT:g}"
        for prefix, ports in (("", ("a1in", "a1out", "a2in", "a2out", "vout")),
                              ("x", ("vin", "vout", "a1out", "a2in", "a2out")))
        for port in ports)
    return f"""* package channel check
.include {netlist_path}
Vthrough source 0 dc 0 ac 1 pulse(0 1 {PULSE_START:g} {EDGE:g} {EDGE:g} {UI - EDGE:g} 10n)
Rsource source vin {R_PORT:g}
Xthrough vin vout a1in a1out a2in a2out 0 channel rest_v=0 rest_a1=0 rest_a2=0
Vcross xsource 0 dc 0 ac 1
Rxsource xsource xa1in {R_PORT:g}
Xcross xvin xvout xa1in xa1out xa2in xa2out 0 channel rest_v=0 rest_a1=0 rest_a2=0
{terminations}
.control
set wr_singlescale
set wr_vecnames
ac lin 200 100meg 20g
wrdata ac.txt v(vout) v(vin) v(xvout) v(xvin)
tran {TRAN_STEP:g} {PULSE_STOP:g} 0 {TRAN_STEP:g}
wrdata tran.txt v(vout)
echo channel check finished
.endc
.end
"""


def read_table(path, columns, rows):
    if not path.exists():
        raise RuntimeError(f"ngspice wrote no {path.name}")
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.shape[1] != columns or len(table) < rows or not np.all(np.isfinite(table)):
        raise RuntimeError(f"{path.name} has {table.shape} values, expected {columns} columns and {rows} rows")
    return table


def simulate(netlist_path):
    """AC and pulse runs of the netlist in ngspice, in a temporary folder."""
    netlist_path = Path(netlist_path).resolve()
    if not netlist_path.is_file():
        raise RuntimeError(f"no netlist at {netlist_path}")
    with tempfile.TemporaryDirectory(prefix="channel_") as folder:
        run = Path(folder)
        (run / ".spiceinit").write_text("set num_threads=1\n")
        (run / "check.sp").write_text(check_deck(netlist_path))
        environment = dict(os.environ, SPICE_USERINIT_DIR=folder)
        try:
            result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=run, env=environment,
                                    capture_output=True, text=True, timeout=600)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise RuntimeError(f"ngspice did not run: {error}") from error
        log = result.stdout + result.stderr
        (run / "check.log").write_text(log)

        # ngspice can exit 0 after an error, so the log and both tables are read too
        problems = [line for line in log.splitlines() if "error" in line.lower()]
        if result.returncode != 0 or problems or "channel check finished" not in log:
            raise RuntimeError("ngspice run failed:\n" + "\n".join(problems or log.splitlines()[-10:]))
        ac = read_table(run / "ac.txt", 9, 200)
        tran = read_table(run / "tran.txt", 2, 1000)
    if tran[-1, 0] < PULSE_STOP * 0.999:
        raise RuntimeError(f"transient stopped at {tran[-1, 0]:.3g} s")

    voltage = lambda column: ac[:, column] + 1j * ac[:, column + 1]
    return {
        "f": ac[:, 0],
        "s21": 2 * voltage(1),
        "fext": 2 * voltage(5),
        "next": 2 * voltage(7),
        "t": tran[:, 0],
        "pulse": tran[:, 1],
    }


def verify(netlist_path, r_dc):
    """Compare the ngspice runs of the netlist with the target. Returns figures and misses."""
    sim = simulate(netlist_path)
    f = sim["f"]
    near, far = port_voltages(target_chain(f, r_dc))
    ratio = sim["s21"] / far[:, 1, 1]
    at_nyquist = lambda x: np.interp(F_NYQUIST, f, np.abs(x))
    t, reference = target_pulse(r_dc)
    simulated = np.interp(t, sim["t"], sim["pulse"])
    window = t <= PULSE_STOP
    peak = np.argmax(reference[window])
    peak_sim = np.argmax(simulated[window])

    figures = {
        "target_loss_db": -20 * np.log10(at_nyquist(far[:, 1, 1])),
        "loss_db": -20 * np.log10(at_nyquist(sim["s21"])),
        "s21_error_db": np.max(np.abs(20 * np.log10(np.abs(ratio)))),
        "s21_error_deg": np.max(np.abs(np.degrees(np.angle(ratio)))),
        "target_fext_pct": 100 * at_nyquist(far[:, 1, 0]),
        "fext_pct": 100 * at_nyquist(sim["fext"]),
        "target_next_pct": 100 * at_nyquist(near[:, 1, 0]),
        "next_pct": 100 * at_nyquist(sim["next"]),
        "target_pulse_peak_mv": 1e3 * reference[peak],
        "pulse_peak_mv": 1e3 * simulated[peak_sim],
        "pulse_delay_error_ps": 1e12 * (half_rise(t[window], simulated[window])
                                        - half_rise(t[window], reference[window])),
        "pulse_shape_error_pct": 100 * np.max(np.abs(simulated - reference)[window]) / reference[peak],
    }

    limits = [
        ("loss_db", abs(figures["loss_db"] - LOSS_DB) <= LOSS_TOLERANCE_DB,
         f"within {LOSS_TOLERANCE_DB} dB of {LOSS_DB} dB"),
        ("s21_error_db", figures["s21_error_db"] <= FIT_DB, f"at most {FIT_DB} dB to 20 GHz"),
        ("s21_error_deg", figures["s21_error_deg"] <= FIT_DEG, f"at most {FIT_DEG} degrees to 20 GHz"),
        ("fext_pct", abs(figures["fext_pct"] / figures["target_fext_pct"] - 1) <= CROSSTALK_TOLERANCE,
         f"within {100 * CROSSTALK_TOLERANCE:g}% of the target"),
        ("next_pct", abs(figures["next_pct"] / figures["target_next_pct"] - 1) <= CROSSTALK_TOLERANCE,
         f"within {100 * CROSSTALK_TOLERANCE:g}% of the target"),
        ("pulse_peak_mv", abs(figures["pulse_peak_mv"] / figures["target_pulse_peak_mv"] - 1) <= PULSE_PEAK_TOLERANCE,
         f"within {100 * PULSE_PEAK_TOLERANCE:g}% of the target"),
        ("pulse_delay_error_ps", abs(figures["pulse_delay_error_ps"]) <= 1e12 * PULSE_TIME_TOLERANCE,
         f"at most {1e12 * PULSE_TIME_TOLERANCE:g} ps"),
        ("pulse_shape_error_pct", figures["pulse_shape_error_pct"] <= 100 * PULSE_SHAPE_TOLERANCE,
         f"at most {100 * PULSE_SHAPE_TOLERANCE:g}% of the peak"),
    ]
    misses = [f"{name} = {figures[name]:.4g}, must be {rule}" for name, passed, rule in limits if not passed]
    return figures, misses, sim


def plot(sim, r_dc, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.geomspace(0.1e9, 20e9, 200)
    near, far = port_voltages(target_chain(f, r_dc))
    db = lambda x: 20 * np.log10(np.abs(x))
    t, reference = target_pulse(r_dc)
    window = t <= PULSE_STOP

    figure, (response, pulse_axis) = plt.subplots(1, 2, figsize=(9, 3.6))
    for label, target, simulated in (("S21", far[:, 1, 1], sim["s21"]),
                                     ("FEXT", far[:, 1, 0], sim["fext"]),
                                     ("NEXT", near[:, 1, 0], sim["next"])):
        line, = response.plot(f / 1e9, db(target), label=f"{label} target")
        response.plot(sim["f"] / 1e9, db(simulated), "--", color=line.get_color(), label=f"{label} netlist")
    loss = -20 * np.log10(np.interp(F_NYQUIST, sim["f"], np.abs(sim["s21"])))
    response.plot(F_NYQUIST / 1e9, -loss, "ko")
    response.annotate(f"{loss:.2f} dB at 8 GHz", (F_NYQUIST / 1e9, -loss), (5, 8),
                      textcoords="offset points", fontsize=8)
    response.set(xscale="log", xlabel="frequency (GHz)", ylabel="dB", ylim=(-60, 2))
    response.set_title("victim S21, crosstalk from aggressor 1", fontsize=9)
    response.set_xticks([0.1, 1, 8, 20], ["0.1", "1", "8", "20"])
    response.grid(True, which="both", alpha=0.3)
    response.legend(fontsize=7, ncol=3, loc="lower left")

    pulse_axis.plot(1e12 * t[window], 1e3 * reference[window], label="target, FFT of S21")
    pulse_axis.plot(1e12 * sim["t"], 1e3 * sim["pulse"], "--", label="netlist, ngspice")
    pulse_axis.set(xlabel="time (ps)", ylabel="far end (mV)", xlim=(0, 600))
    pulse_axis.set_title("62.5 ps pulse, 15 ps edges, 1 V source in 50 ohm", fontsize=9)
    pulse_axis.grid(True, alpha=0.3)
    pulse_axis.legend(fontsize=7)

    figure.suptitle("12 mm coupled package trace, target RLGC line and its ngspice netlist (budget/channel_fit.py)",
                    fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)
    plt.close(figure)


def target_line(r_dc):
    """Characteristic impedance and group delay of the victim at 8 GHz."""
    l_matrix, c_ground, c_coupling = line_constants()
    s = 2j * np.pi * F_NYQUIST
    z = skin(F_NYQUIST, r_dc) + s * l_matrix[1, 1]
    y = s * (c_ground[1] * permittivity(F_NYQUIST) + c_coupling[1, 1])
    f = F_NYQUIST + np.array([-1e6, 1e6])
    phase = np.unwrap(np.angle(target_s21(f, r_dc)))
    return abs(np.sqrt(z / y)), -(phase[1] - phase[0]) / (2 * np.pi * (f[1] - f[0]))


def build():
    r_dc = solve_r_dc()
    elements = ladder_elements(fit_branches(r_dc))
    return r_dc, elements, netlist(elements, r_dc)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    mode = parser.add_mutually_exclusive_group(required=True)
    mode.add_argument("--write", action="store_true", help="fit, write the netlist and the plot, then check")
    mode.add_argument("--check", action="store_true", help="compare the netlist with a fresh fit, then check")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="netlist to write or check")
    args = parser.parse_args()
    path = args.netlist.resolve()

    r_dc, elements, text = build()
    error_db, error_deg = fit_error(elements, r_dc)
    z0, delay = target_line(r_dc)
    print(f"r_dc_ohm_per_mm = {r_dc * 1e-3:.4f}")
    print(f"target_z0_ohm = {z0:.2f}")
    print(f"target_delay_ps = {delay * 1e12:.2f}")
    print(f"t_line_z0_ohm = {elements['t_line']['z0']:.2f}")
    print(f"t_line_delay_ps = {SECTIONS * elements['t_line']['td'] * 1e12:.2f}")
    print(f"fit_error_db = {error_db:.4f}")
    print(f"fit_error_deg = {error_deg:.3f}")
    misses = []
    if error_db > FIT_DB or error_deg > FIT_DEG:
        misses.append(f"the numpy model misses the target by {error_db:.3f} dB, {error_deg:.2f} degrees")

    if args.write:
        path.write_text(text)
    elif not path.is_file():
        misses.append(f"{path} is missing")
    elif path.read_text() != text:
        misses.append(f"{path} differs from a fresh fit, rerun with --write")

    try:
        figures, verify_misses, sim = verify(path, r_dc)
    except RuntimeError as error:
        misses.append(str(error))
    else:
        for name, value in figures.items():
            print(f"{name} = {value:.4f}")
        misses += verify_misses
        if args.write:
            plot(sim, r_dc, PLOT)

    for miss in misses:
        print(f"FAIL: {miss}")
    print("channel check " + ("failed" if misses else "passed"))
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
