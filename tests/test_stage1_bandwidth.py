import math
import re
from pathlib import Path

import pytest

from serac_miller import ngspice, si

ROOT = Path(__file__).resolve().parents[1]
NETWORK = (Path(__file__).parent / "cases" / "stage1_bandwidth_network.sp").read_text()
BEGIN = "* stage bandwidth"
END = "* end of stage bandwidth"
GSTAGE = 500e-6
RPOLE = 1e3


def bandwidth_lines():
    lines = (ROOT / "benches" / "stage1.sp").read_text().splitlines()
    assert lines.count(BEGIN) == 1 and lines.count(END) == 1, "bandwidth markers missing from the bench"
    start, stop = lines.index(BEGIN), lines.index(END)
    assert start < stop
    return lines[start + 1 : stop]


def sweep():
    analyses = [line.split() for line in bandwidth_lines() if line.startswith("ac ")]
    assert len(analyses) == 1
    _, kind, points, first, last = analyses[0]
    assert kind == "dec"
    return int(points), si.parse("start", first), si.parse("stop", last)


def three_db(pole_hz):
    # a single pole is down by exactly 3 dB slightly below the pole
    return pole_hz * math.sqrt(10**0.3 - 1)


def measure(folder, pole_hz, network=NETWORK):
    capacitance = 1 / (2 * math.pi * RPOLE * pole_hz)
    deck = folder / "bandwidth.sp"
    deck.write_text(
        network
        + f".param gstage={GSTAGE!r} rpole={RPOLE!r} cpole={capacitance!r}\n"
        + ".control\n"
        + "\n".join(bandwidth_lines())
        + "\n.endc\n.end\n"
    )
    return ngspice.run(deck, folder / "run", expect=("gm_us", "bw_mhz"))


def test_sweep_starts_at_1k_with_40_points_a_decade_or_more():
    points, first, _ = sweep()
    assert first == 1e3
    assert points >= 40


@pytest.mark.parametrize("pole_hz", [20e6, 200e6])
def test_one_pole_matches_the_hand_figures(tmp_path, pole_hz):
    figures = measure(tmp_path, pole_hz)
    assert figures["gm_us"] == [pytest.approx(GSTAGE * 1e6, rel=0.01)]
    assert figures["bw_mhz"] == [pytest.approx(three_db(pole_hz) / 1e6, rel=0.01)]


def test_corner_just_inside_the_sweep_is_measured(tmp_path):
    _, _, last = sweep()
    pole_hz = 0.95 * last / three_db(1.0)
    figures = measure(tmp_path, pole_hz)
    assert figures["bw_mhz"] == [pytest.approx(0.95 * last / 1e6, rel=0.01)]


@pytest.mark.parametrize("beyond", [1.05, 100.0])
def test_corner_above_the_sweep_fails_the_measure(tmp_path, beyond):
    _, _, last = sweep()
    with pytest.raises(ngspice.NgspiceError, match="bw_"):
        measure(tmp_path, beyond * last / three_db(1.0))


def test_missing_output_source_fails(tmp_path):
    network = re.sub(r"^von ", "vsense ", NETWORK, flags=re.M)
    assert network != NETWORK
    with pytest.raises(ngspice.NgspiceError, match="gm_us"):
        measure(tmp_path, 20e6, network)
