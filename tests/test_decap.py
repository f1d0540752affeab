"""Tests of the decap capacitance measurement in benches/decap.py."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import decap  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def source_current(capacitance, frequency):
    """Imaginary current into a 1 V AC source that drives `capacitance`, in ngspice's sense."""
    return -2 * math.pi * frequency * capacitance


def points_log(values, skip=None, garble=None):
    lines = ["Circuit: * rx_term decap capacitance around vmid"]
    for offset in decap.OFFSETS:
        for frequency in decap.FREQUENCIES:
            if (offset, frequency) == skip:
                continue
            current = source_current(values[offset], frequency)
            text = f"point = {offset:.3f} {frequency:.6g} {current!r}"
            if (offset, frequency) == garble:
                text = text.replace("e", "x")
            lines.append(text)
    lines.append("DECAP_DONE")
    return "\n".join(lines)


VALUES = {-0.1: 40e-12, -0.03: 56e-12, 0.0: 63e-12, 0.03: 68e-12, 0.1: 75e-12}


# Capacitance

def test_capacitance_known_answer():
    assert decap.capacitance(100e6, source_current(70e-12, 100e6)) == pytest.approx(70e-12, rel=1e-9)
    assert decap.capacitance(1e9, source_current(35e-12, 1e9), amplitude=0.5) == pytest.approx(70e-12, rel=1e-9)


def test_capacitance_rejects_a_swapped_sign():
    with pytest.raises(MeasureError):
        decap.capacitance(100e6, -source_current(70e-12, 100e6))


def test_capacitance_rejects_a_zero_frequency():
    with pytest.raises(MeasureError):
        decap.capacitance(0.0, source_current(70e-12, 100e6))


# Logs

def test_points_read_each_bias():
    points = decap.read_points(points_log(VALUES))
    assert points[(-0.03, 100e6)] == pytest.approx(56e-12, rel=1e-6)
    assert points[(0.0, 1e9)] == pytest.approx(63e-12, rel=1e-6)
    assert points[(0.03, 8e9)] == pytest.approx(68e-12, rel=1e-6)


def test_points_reject_a_missing_point():
    with pytest.raises(MeasureError):
        decap.read_points(points_log(VALUES, skip=(0.0, 1e9)))


def test_points_reject_a_garbled_point():
    with pytest.raises(MeasureError):
        decap.read_points(points_log(VALUES, garble=(0.03, 100e6)))


def test_points_reject_an_unfinished_run():
    with pytest.raises(MeasureError):
        decap.read_points(points_log(VALUES).replace("DECAP_DONE", ""))


def test_points_reject_an_error_in_the_log():
    with pytest.raises(MeasureError):
        decap.read_points(points_log(VALUES) + "\nError: no such vector")


def test_vmid_read_and_rejected():
    assert decap.read_vmid("vmid_v = 0.3238\nDECAP_DONE\n") == pytest.approx(0.3238)
    with pytest.raises(MeasureError):
        decap.read_vmid("DECAP_DONE\n")
    with pytest.raises(MeasureError):
        decap.read_vmid("vmid_v = 0.3x38\nDECAP_DONE\n")


# Device and corner

def test_device_line_of_rx_term():
    model, fins, length = decap.device_line((ROOT / "circuits" / "rx_term.sp").read_text())
    assert model == "nmos_lvt"
    assert fins == 1440000
    assert length == "21n"


def test_device_line_missing_or_garbled():
    with pytest.raises(decap.DecapError):
        decap.device_line("Nrep_n vmid vmid vss vss nmos_lvt l=21n nfin=80\n")
    with pytest.raises(decap.DecapError):
        decap.device_line("Ndec_n vss vmid vss vss nmos_lvt l=21n nfin=many\n")
    with pytest.raises(decap.DecapError):
        decap.device_line("Ndec_n vdd vmid vdd vdd pmos_lvt l=21n nfin=1440000\n")


def test_corner_settings():
    limits = (ROOT / "signoff" / "khodielane.limits.toml").read_text()
    settings = decap.corner_settings("ss_cold", limits)
    assert settings["process"] == "ss"
    assert settings["vdd"] == pytest.approx(0.665)
    assert settings["temp"] == 0
    with pytest.raises(decap.DecapError):
        decap.corner_settings("nokit_cold", limits)
    with pytest.raises(decap.DecapError):
        decap.corner_settings("tt", "[[corner]\nname = ")
