import math
import re
from pathlib import Path

import pytest

from serac_miller import netlist, ngspice, sizing_record

ROOT = Path(__file__).resolve().parents[1]
BENCH = (ROOT / "benches" / "latch.sp").read_text()
STAND_IN = (ROOT / "cells" / "ota3_mirror_open.spice").read_text()
NETWORK = (Path(__file__).parent / "cases" / "latch_loop_network.sp").read_text()
RECORD = sizing_record.load(ROOT / "designs" / "ota3" / "sizing.json")
BEGIN = "* loop break"
END = "* end of loop break"
PASSES = 40
SETTLED = 1e-6
START_ERROR = 0.1
FIGURES = ("gate_passes", "latch_gain", "latch_phase_deg", "latch_left", "latch_right")


def size(device):
    entry = RECORD["devices"][device]
    return entry["w"], entry["l"], entry["fingers"]


def loop_lines():
    lines = BENCH.splitlines()
    assert lines.count(BEGIN) == 1 and lines.count(END) == 1, "loop-break markers missing from the bench"
    start, stop = lines.index(BEGIN), lines.index(END)
    assert start < stop
    return lines[start + 1 : stop]


def passes_needed(gain):
    # the step of pass n is (1 - T) T^(n - 1) times the starting error
    n = 1
    while abs((1 - gain) * gain ** (n - 1) * START_ERROR) >= SETTLED:
        n += 1
    return n


def gain_for(passes):
    """A loop gain that settles in exactly this many passes, halfway between its neighbours."""

    def edge(n):
        low, high = 0.0, 0.97
        for _ in range(200):
            middle = (low + high) / 2
            if (1 - middle) * middle ** (n - 1) * START_ERROR < SETTLED:
                low = middle
            else:
                high = middle
        return low

    return math.sqrt(edge(passes - 1) * edge(passes))


def run_loop(folder, left, right, pole_hz=1e12, network=NETWORK, expect=FIGURES):
    left_offset, right_offset = 0.3, 0.4
    fixed = (right_offset + right * left_offset) / (1 - left * right)
    deck = folder / "loop.sp"
    deck.write_text(
        network
        + f".param left={left!r} right={right!r} left_offset={left_offset!r} right_offset={right_offset!r}\n"
        + f".param gate_start={fixed + START_ERROR!r} rpole=1e3 cpole={1 / (2 * math.pi * 1e3 * pole_hz)!r}\n"
        + ".control\n"
        + "\n".join(loop_lines())
        + "\n.endc\n.end\n"
    )
    return ngspice.run(deck, folder / "run", expect=expect)


# stand-in cell and bias

def test_stand_in_mirror_follows_the_sizing_with_both_gates_open():
    match = re.search(r"^\.subckt ota3_mirror_open (.*)$", STAND_IN, re.M)
    assert match and match.group(1).split() == ["vl", "vr", "g3b", "g4b", "o1p", "o1n", "vss"]
    rows = re.findall(r"^X(\S+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(\S+) w=(\S+) l=(\S+) nf=(\d+)$", STAND_IN, re.M)
    found = {row[0]: (row[1:5], row[5], float(row[6]), float(row[7]), int(row[8])) for row in rows}
    gates = {"M3b": "g3b", "M4b": "g4b"}
    expected = {}
    for name, drain, gate, source, body in netlist.MIRROR:
        device = RECORD["devices"][name]
        nets = (drain, gates.get(name, gate), source, body)
        expected[name] = (nets, device["kind"], *size(name))
    assert found == expected


def test_tail_replica_and_bias_follow_the_sizing():
    match = re.search(r"^xbias .* w=(\S+) l=(\S+) nf=(\d+)$", BENCH, re.M)
    assert match and (float(match.group(1)), float(match.group(2)), int(match.group(3))) == size("M0")
    current = re.search(r"^ibias vbp 0 (\S+)u$", BENCH, re.M)
    assert current and float(current.group(1)) == RECORD["bias"]["tail_ua"]


# loop-break lines on a linear loop

def test_two_inversions_with_a_pole_at_1k(tmp_path):
    figures = run_loop(tmp_path, -0.6, -0.6, pole_hz=1e3)
    assert figures["latch_gain"] == [pytest.approx(0.18, rel=1e-3)]
    assert figures["latch_phase_deg"] == [pytest.approx(-45, abs=0.05)]
    assert figures["latch_left"] == [pytest.approx(-0.6, rel=1e-3)]
    assert figures["latch_right"] == [pytest.approx(-0.3, rel=1e-3)]
    assert figures["gate_passes"] == [passes_needed(0.36)]


def test_negative_loop_gain_keeps_its_sign(tmp_path):
    figures = run_loop(tmp_path, -0.6, 0.6)
    assert figures["latch_gain"] == [pytest.approx(-0.36, rel=1e-3)]
    assert abs(figures["latch_phase_deg"][0]) == pytest.approx(180, abs=0.05)
    assert figures["gate_passes"] == [passes_needed(-0.36)]


def test_gate_settling_on_the_last_pass_is_measured(tmp_path):
    gain = gain_for(PASSES)
    assert passes_needed(gain) == PASSES
    figures = run_loop(tmp_path, -math.sqrt(gain), -math.sqrt(gain))
    assert figures["gate_passes"] == [PASSES]
    assert figures["latch_gain"] == [pytest.approx(gain, rel=1e-3)]


def test_gate_settling_one_pass_late_fails(tmp_path):
    gain = gain_for(PASSES + 1)
    assert passes_needed(gain) == PASSES + 1
    with pytest.raises(ngspice.NgspiceError, match="broken gate still moved"):
        run_loop(tmp_path, -math.sqrt(gain), -math.sqrt(gain))


def test_latching_loop_fails(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="broken gate still moved"):
        run_loop(tmp_path, -1.1, -1.1)


def test_missing_gate_source_fails(tmp_path):
    network = re.sub(r"^vg3 ", "vgate ", NETWORK, flags=re.M)
    assert network != NETWORK
    with pytest.raises(ngspice.NgspiceError):
        run_loop(tmp_path, -0.6, -0.6, network=network)
