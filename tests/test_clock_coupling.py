"""The clock lane's replica amplifier takes the forwarded clock through clk_couple in every deck that holds it."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import clock_char  # noqa: E402
import delay_line  # noqa: E402
import mismatch  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PARK = {"trim": 0.45, "xdcc.integ": 0.23, "xdcc.parked": 0.7}


def coupled(text, ground):
    """True when padk_rx reaches the replica amplifier only through clk_couple."""
    lines = [line.split() for line in text.splitlines() if line.strip() and not line.startswith(("*", "+"))]
    coupling = [fields for fields in lines if fields[-1] == "clk_couple"]
    amplifier = [fields for fields in lines if fields[0] == "Xampk1"]
    return (len(coupling) == 1 and coupling[0][1:4] == ["padk_rx", "padk_in", ground]
            and len(amplifier) == 1 and amplifier[0][1] == "padk_in")


def test_lane_couples_the_clock_lane():
    assert coupled((ROOT / "circuits" / "lane.sp").read_text(), "vss")


def test_delay_line_deck_couples_the_clock_lane():
    assert coupled(delay_line.deck_body(0.7, 0.33, PARK), "0")


def test_clock_path_deck_couples_the_clock_lane():
    body, _, _ = clock_char.clock_path_deck(0.7, 0.33, PARK)
    assert coupled(body, "0")


def test_mismatch_path_couples_the_clock_lane():
    text = "\n".join(f"{name} {nodes} {cell}" for name, cell, nodes in mismatch.PATH)
    assert coupled(text, "0")


def test_coupling_has_no_dc_path():
    text = (ROOT / "circuits" / "clk_couple.sp").read_text()
    elements = [line.split()[0] for line in text.splitlines() if re.match(r"^[A-Za-z]", line)]
    assert elements and all(name[0] in "Cc" for name in elements)


def test_uncoupled_lane_is_caught():
    text = (ROOT / "circuits" / "lane.sp").read_text()
    direct = text.replace("Xampk1 padk_in", "Xampk1 padk_rx")
    assert not coupled(direct, "vss")
