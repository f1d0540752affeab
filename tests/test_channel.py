"""Package channel fit and its ngspice check."""

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "budget" / "channel_fit.py"

spec = importlib.util.spec_from_file_location("channel_fit", SCRIPT)
channel_fit = importlib.util.module_from_spec(spec)
spec.loader.exec_module(channel_fit)


@pytest.fixture(scope="module")
def r_dc():
    return channel_fit.solve_r_dc()


def run_script(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True, timeout=300)


def test_committed_netlist_is_current():
    result = run_script("--check")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "channel check passed" in result.stdout


def test_target_loses_4_db_at_8_ghz(r_dc):
    loss = -20 * np.log10(abs(channel_fit.target_s21(np.array(8e9), r_dc)))
    assert loss == pytest.approx(4.0, abs=1e-3)


def test_target_at_dc_is_a_resistive_divider(r_dc):
    expected = 2 * 50 / (100 + r_dc * 12e-3)
    assert abs(channel_fit.target_s21(np.array(1e3), r_dc)) == pytest.approx(expected, rel=1e-4)


def test_lossless_uncoupled_target_is_a_pure_delay(monkeypatch):
    for name in ("TAN_DELTA", "K_NEIGHBOUR", "K_SECOND", "C_NEIGHBOUR"):
        monkeypatch.setattr(channel_fit, name, 0.0)
    f = np.array([1e9, 8e9, 16e9])
    s21 = channel_fit.target_s21(f, 0.0)
    delay = 12e-3 * np.sqrt(3.8) / 299792458.0
    assert np.allclose(s21, np.exp(-2j * np.pi * f * delay), atol=1e-9)


def test_half_rise_of_a_known_ramp():
    t = np.arange(0, 40e-12, 1e-12)
    ramp = np.interp(t, [10e-12, 20e-12, 30e-12], [0.0, 2.0, 0.0])
    assert channel_fit.half_rise(t, ramp) == pytest.approx(15e-12, abs=1e-15)


def test_missing_netlist_fails(tmp_path, r_dc):
    with pytest.raises(RuntimeError, match="no netlist"):
        channel_fit.verify(tmp_path / "channel.sp", r_dc)


def test_missing_netlist_fails_the_check(tmp_path):
    result = run_script("--check", "--netlist", str(tmp_path / "channel.sp"))
    assert result.returncode != 0
    assert "channel check failed" in result.stdout


def check_fails(path, r_dc):
    try:
        _, misses, _ = channel_fit.verify(path, r_dc)
    except RuntimeError:
        return True
    return bool(misses)


GARBLES = {
    "truncated": lambda text: text[: len(text) // 2],
    "value dropped": lambda text: re.sub(r"^(Lv_8 \S+ \S+) \S+$", r"\1", text, count=1, flags=re.M),
    "value corrupted": lambda text: re.sub(r"^(Lv_8 \S+ \S+) \S+$", r"\1 2.923x-11", text, count=1, flags=re.M),
    "node dropped": lambda text: re.sub(r"^(Rv_8) \S+ ", r"\1 ", text, count=1, flags=re.M),
    "T line delay dropped": lambda text: re.sub(r"^(Tv_8 .*) td=\S+", r"\1", text, count=1, flags=re.M),
}


@pytest.mark.parametrize("garble", GARBLES)
def test_garbled_netlist_fails(garble, tmp_path, r_dc):
    text = channel_fit.NETLIST.read_text()
    garbled = tmp_path / "channel.sp"
    garbled.write_text(GARBLES[garble](text))
    assert garbled.read_text() != text
    assert check_fails(garbled, r_dc)


def test_doubled_resistance_is_caught(tmp_path, r_dc):
    def double(match):
        return f"{match.group(1)} {2 * float(match.group(2)):.4g}"

    text = channel_fit.NETLIST.read_text()
    doubled = tmp_path / "channel.sp"
    doubled.write_text(re.sub(r"^(R\S+ \S+ \S+) (\S+)$", double, text, flags=re.M))
    figures, misses, _ = channel_fit.verify(doubled, r_dc)
    assert figures["loss_db"] > 5.5
    assert any(miss.startswith("loss_db") for miss in misses)
    assert any(miss.startswith("pulse_peak_mv") for miss in misses)


# Sections

@pytest.fixture(scope="module")
def elements(r_dc):
    return channel_fit.ladder_elements(channel_fit.fit_branches(r_dc))


def test_t_lines_and_sections_add_up_to_the_line(r_dc, elements):
    fit = channel_fit.fit_branches(r_dc)
    l_matrix, c_ground, c_coupling = channel_fit.line_constants()
    dz = 12e-3 / channel_fit.SECTIONS
    z0, td = elements["t_line"]["z0"], elements["t_line"]["td"]

    assert z0 * td + elements["series"]["l"] == pytest.approx(l_matrix[1, 1] * dz, rel=1e-3)
    assert td / z0 + elements["shunt"][1]["c"] == pytest.approx(fit["a0"] * c_ground[1] * dz, rel=1e-3)
    pure = 12e-3 * np.sqrt(l_matrix[1, 1] * (fit["a0"] * c_ground[1] + c_coupling[1, 1]))
    assert channel_fit.SECTIONS * td == pytest.approx(channel_fit.DELAY_SHARE * pure, rel=1e-3)
    assert 66e-12 < channel_fit.SECTIONS * td < 70e-12


def test_sections_keep_the_mutual_inductance(elements):
    l_matrix, _, _ = channel_fit.line_constants()
    dz = 12e-3 / channel_fit.SECTIONS
    k = elements["k"]
    assert k[(0, 1)] * elements["series"]["l"] == pytest.approx(0.08 * l_matrix[0, 0] * dz, rel=1e-3)
    assert k[(0, 2)] * elements["series"]["l"] == pytest.approx(0.02 * l_matrix[0, 0] * dz, rel=1e-3)
    assert k[(0, 1)] == k[(1, 2)] < 1


def test_quarter_wave_t_line():
    z0, td = 50.0, 5e-12
    chain = channel_fit.t_line_chain(np.array([1 / (4 * td)]), z0, td)[0]
    assert np.allclose(chain[:3, :3], 0, atol=1e-12)
    assert np.allclose(chain[:3, 3:], 1j * z0 * np.eye(3))
    assert np.allclose(chain[3:, :3], 1j / z0 * np.eye(3))


def test_t_line_is_a_pure_delay_in_its_own_impedance():
    z0, td = 50.0, 4e-12
    f = np.array([1e9, 8e9, 20e9])
    near, far = channel_fit.port_voltages(channel_fit.t_line_chain(f, z0, td))
    assert np.allclose(far[:, 1, 1], np.exp(-2j * np.pi * f * td))
    assert np.allclose(far[:, 1, 0], 0)


@pytest.mark.parametrize("share", [0.9, 0.95])
def test_too_large_delay_share_is_refused(monkeypatch, r_dc, share):
    monkeypatch.setattr(channel_fit, "DELAY_SHARE", share)
    with pytest.raises(ValueError, match="DELAY_SHARE"):
        channel_fit.ladder_elements(channel_fit.fit_branches(r_dc))


def test_netlist_t_lines_start_at_their_line_levels():
    text = channel_fit.NETLIST.read_text()
    header = next(line for line in text.splitlines() if line.startswith(".subckt channel"))
    assert header.split()[2:9] == ["vin", "vout", "a1in", "a1out", "a2in", "a2out", "vss"]
    assert {"rest_v={channel_rest_v}", "rest_a1={channel_rest_a1}", "rest_a2={channel_rest_a2}"} <= set(header.split())

    t_lines = [line.split() for line in text.splitlines() if line.startswith("T")]
    assert len(t_lines) == 3 * channel_fit.SECTIONS
    for fields in t_lines:
        line = fields[0][1:].split("_")[0]
        assert fields[2] == fields[4] == "vss"
        assert "rel=10" in fields
        assert f"ic={{rest_{line}}},0,{{rest_{line}}},0" in fields
    assert len({fields[6] for fields in t_lines}) == 1


def test_doubled_t_line_delay_is_caught(tmp_path, r_dc):
    def double(match):
        return f"td={2 * float(match.group(1)):.4g}"

    text = channel_fit.NETLIST.read_text()
    slow = tmp_path / "channel.sp"
    slow.write_text(re.sub(r"td=(\S+)", double, text))
    figures, misses, _ = channel_fit.verify(slow, r_dc)
    assert figures["pulse_delay_error_ps"] > 50
    assert any(miss.startswith("pulse_delay_error_ps") for miss in misses)
    assert any(miss.startswith("s21_error_deg") for miss in misses)
