import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from serac_miller import ngspice, si

ROOT = Path(__file__).resolve().parents[1]
FRAGMENT = ROOT / "benches" / "loop_measure.sp"
NETWORK = (Path(__file__).parent / "cases" / "loop_linear.sp").read_text()
FIGURES = ("gain_db", "ugf_mhz", "pm_deg")
PHASE_LIMIT = 10.0

# stage gains 100 and 10, then stage 3 into 1 kohm at the break
R1, R2, RBREAK = 1e5, 1e4, 1e3


def network(gain, poles, zeros=(None, None), lead_hz=1e-7, sign=1.0):
    """Element values of the linear loop for a DC loop gain, poles on n1, n2 and the break, lag zeros on n1 and n2.

    A pole of None leaves that node without capacitance, and lead_hz is the high-pass corner ahead of stage 1.
    """
    values = {"gm1": 100 / R1, "r1": R1, "gm2": 10 / R2, "r2": R2}
    values["gm3"] = sign * gain / 1000 / RBREAK
    values["rin"] = values["rout"] = 2 * RBREAK
    values["chp"], values["rhp"] = 1.0, 1 / (2 * math.pi * lead_hz)
    for stage, resistance, pole, zero in ((1, R1, poles[0], zeros[0]), (2, R2, poles[1], zeros[1])):
        values[f"c{stage}"], values[f"rz{stage}"], values[f"cz{stage}"] = 0.0, 1.0, 0.0
        if zero is not None:
            lag = (1 / pole - 1 / zero) / (2 * math.pi * resistance)
            values[f"cz{stage}"], values[f"rz{stage}"] = lag, 1 / (2 * math.pi * zero * lag)
        elif pole is not None:
            values[f"c{stage}"] = 1 / (2 * math.pi * resistance * pole)
    load = 0.0 if poles[2] is None else 1 / (2 * math.pi * RBREAK * poles[2])
    values["cin"], values["cout"] = load / 3, 2 * load / 3
    return values


def loop_gain(values, frequency):
    """T and its unwrapped phase in deg, from the element values; each factor's angle stays within +-90 deg."""
    v = values
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    highpass = s * v["chp"] * v["rhp"] / (1 + s * v["chp"] * v["rhp"])

    def node(stage):
        lag = s * v[f"cz{stage}"] / (1 + s * v[f"rz{stage}"] * v[f"cz{stage}"])
        return 1 / v[f"r{stage}"] + s * v[f"c{stage}"] + lag

    break_node = 1 / v["rin"] + 1 / v["rout"] + s * (v["cin"] + v["cout"])
    factors = (highpass, v["gm1"] / node(1), v["gm2"] / node(2), v["gm3"] / break_node)
    gain = np.prod(factors, axis=0)
    phase = sum(np.degrees(np.angle(factor)) for factor in factors)
    return gain, phase


def hand_figures(values):
    """gain_db at 1 Hz, ugf_mhz at the first fall through 1 and pm_deg by the bench's rule."""
    frequency = np.logspace(0, 10, 40001)
    gain, phase = loop_gain(values, frequency)
    below = np.nonzero(np.abs(gain) < 1)[0]
    assert abs(gain[0]) > 1 and len(below), "the hand case must cross 1 inside the sweep"
    index = below[0]

    def log_gain(log_f):
        return math.log(abs(loop_gain(values, 10**log_f)[0]))

    ugf = 10 ** brentq(log_gain, math.log10(frequency[index - 1]), math.log10(frequency[index]), xtol=1e-12)
    margin = 180 + float(loop_gain(values, ugf)[1])
    dip = 180 + phase[:index].min()
    if dip <= 0:
        margin = min(margin, dip)
    return 20 * math.log10(abs(gain[0])), ugf / 1e6, margin, float(phase[0])


def measure_lines():
    lines = FRAGMENT.read_text().splitlines()
    assert lines[0] == "*ng_script"
    return lines


def deck(values, network=NETWORK, control=None):
    parameters = " ".join(f"{name}={value!r}" for name, value in values.items())
    control = "\n".join(measure_lines()) if control is None else control
    return f"{network}.param {parameters}\n.control\n{control}\n.endc\n.end\n"


def run(folder, values, network=NETWORK, expect=FIGURES):
    job = ngspice.Job(deck(values, network), "linear", expect=expect, name="loop_linear.sp")
    figures = ngspice.run_all([job], folder, workers=1)[0].figures
    for name in figures:
        assert len(figures[name]) == 1, f"{name} printed more than once"
    return {name: values[0] for name, values in figures.items()}


def printed(folder):
    """Names printed as 'name = value' by the one run in folder, read from its log."""
    (log,) = Path(folder).glob("*/run.out")
    return {match.group(1) for match in re.finditer(r"^\s*(\w+)\s*=", log.read_text(), re.M)}


def assert_matches(figures, values):
    gain_db, ugf_mhz, pm_deg, _ = hand_figures(values)
    assert figures["gain_db"] == pytest.approx(gain_db, abs=0.01)
    assert figures["ugf_mhz"] == pytest.approx(ugf_mhz, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(pm_deg, abs=1.0)


STABLE = network(1000, (1e3, 3e6, 10e6))


# sweep

def test_both_runs_sweep_from_1_hz_to_10_ghz():
    analyses = [line.split() for line in measure_lines() if line.startswith("ac ")]
    assert len(analyses) == 2 and analyses[0] == analyses[1]
    _, kind, points, first, last = analyses[0]
    assert kind == "dec" and int(points) >= 50
    assert si.parse("start", first) == 1.0
    assert si.parse("stop", last) == 10e9


# hand figures

def test_stable_three_pole_loop(tmp_path):
    _, _, pm_deg, _ = hand_figures(STABLE)
    assert 45 < pm_deg < 90
    assert_matches(run(tmp_path, STABLE), STABLE)


def test_three_coincident_poles_at_60_db_read_a_negative_margin(tmp_path):
    values = network(1000, (1e5, 1e5, 1e5))
    _, _, pm_deg, _ = hand_figures(values)
    assert pm_deg < -60
    assert_matches(run(tmp_path, values), values)


@pytest.mark.parametrize("gain, side", [(8.5, -1), (7.5, 1)])
def test_crossing_just_past_and_just_short_of_180_deg(tmp_path, gain, side):
    values = network(gain, (1e5, 1e5, 1e5))
    _, _, pm_deg, _ = hand_figures(values)
    assert 0.5 < side * pm_deg < 5
    assert_matches(run(tmp_path, values), values)


@pytest.mark.parametrize("ratio, side", [(10.5, -1), (7.5, 1)])
def test_phase_dip_around_180_deg_above_unity(tmp_path, ratio, side):
    # three poles at 1 kHz and two zeros above them: the phase dips near -180 deg and recovers before the crossing
    values = network(1e5, (1e3, 1e3, 1e3), zeros=(ratio * 1e3, ratio * 1e3))
    frequency = np.logspace(0, 10, 40001)
    _, phase = loop_gain(values, frequency)
    _, ugf_mhz, pm_deg, _ = hand_figures(values)
    crossing_margin = 180 + float(loop_gain(values, ugf_mhz * 1e6)[1])
    assert crossing_margin > 60
    assert 1 < side * (180 + phase.min()) < 10
    figures = run(tmp_path, values)
    assert_matches(figures, values)
    if side < 0:
        assert figures["pm_deg"] < 0
    else:
        assert figures["pm_deg"] == pytest.approx(crossing_margin, abs=1.0)


# the 10 deg bound on the phase at 1 Hz

def lag_at_1_hz(degrees):
    return network(1000, (1 / math.tan(math.radians(degrees)), 3e6, 10e6))


def lead_at_1_hz(degrees):
    return network(1000, (1e3, 3e6, 10e6), lead_hz=math.tan(math.radians(degrees)))


@pytest.mark.parametrize("values", [lag_at_1_hz(9), lead_at_1_hz(9)], ids=["lag", "lead"])
def test_9_deg_at_1_hz_is_measured(tmp_path, values):
    assert 8.5 < abs(hand_figures(values)[3]) < PHASE_LIMIT
    assert_matches(run(tmp_path, values), values)


@pytest.mark.parametrize("values", [lag_at_1_hz(11), lead_at_1_hz(11)], ids=["lag", "lead"])
def test_11_deg_at_1_hz_fails(tmp_path, values):
    assert PHASE_LIMIT < abs(hand_figures(values)[3]) < 11.5
    with pytest.raises(ngspice.NgspiceError, match="not near 0 deg"):
        run(tmp_path, values)
    assert "pm_deg" not in printed(tmp_path)


# sign errors

def test_positive_feedback_fails(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="loop sign is wrong"):
        run(tmp_path, network(1000, (1e3, 3e6, 10e6), sign=-1.0))
    assert "pm_deg" not in printed(tmp_path) and "ugf_mhz" not in printed(tmp_path)


def swap_sides(text):
    return text.replace("loop_in", "loop_mid").replace("loop_out", "loop_in").replace("loop_mid", "loop_out")


def test_probe_the_wrong_way_round_fails(tmp_path):
    probe, body = NETWORK.split("\n* return side", 1)
    reversed_network = probe + "\n* return side" + swap_sides(body)
    assert reversed_network.count("loop_in 0 {rin}") == 0
    with pytest.raises(ngspice.NgspiceError, match="loop sign is wrong"):
        run(tmp_path, STABLE, reversed_network)
    assert "pm_deg" not in printed(tmp_path)


def test_probe_nodes_named_the_wrong_way_round_fail(tmp_path):
    # the fragment then reads 1/T
    with pytest.raises(ngspice.NgspiceError, match="below 1 at 1 Hz"):
        run(tmp_path, STABLE, swap_sides(NETWORK))
    assert "pm_deg" not in printed(tmp_path)


# crossings outside the sweep

def one_pole(ugf_hz):
    return network(1000, (ugf_hz / math.sqrt(1000**2 - 1), None, None))


def test_crossing_just_inside_the_sweep_is_measured(tmp_path):
    values = one_pole(0.95e10)
    figures = run(tmp_path, values)
    assert figures["ugf_mhz"] == pytest.approx(0.95e4, rel=0.01)
    assert_matches(figures, values)


@pytest.mark.parametrize("beyond", [1.05, 100.0])
def test_crossing_above_the_sweep_fails(tmp_path, beyond):
    with pytest.raises(ngspice.NgspiceError, match="still above 1 at the end of the sweep"):
        run(tmp_path, one_pole(beyond * 1e10))
    assert "pm_deg" not in printed(tmp_path) and "ugf_mhz" not in printed(tmp_path)


def test_loop_below_unity_at_1_hz_fails(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="below 1 at 1 Hz"):
        run(tmp_path, network(0.5, (1e3, 3e6, 10e6)))
    assert "pm_deg" not in printed(tmp_path)


# missing probe parts

@pytest.mark.parametrize("line", ["iprobe 0 loop_out dc 0 ac 0\n", "vprobe loop_in loop_out dc 0 ac 0\n"])
def test_deck_without_a_probe_source_fails(tmp_path, line):
    assert NETWORK.count(line) == 1
    with pytest.raises(ngspice.NgspiceError):
        run(tmp_path, STABLE, NETWORK.replace(line, ""))


def test_renamed_probe_node_fails(tmp_path):
    renamed = NETWORK.replace("loop_in", "feedback")
    with pytest.raises(ngspice.NgspiceError):
        run(tmp_path, STABLE, renamed)


# the fragment as a sourced script

def test_sourced_fragment_reads_the_same(tmp_path):
    job = ngspice.Job(
        deck(STABLE, control=f"source {FRAGMENT.name}"), "linear", files=(FRAGMENT,), expect=FIGURES, name="loop_linear.sp"
    )
    sourced = ngspice.run_all([job], tmp_path / "sourced", workers=1)[0].figures
    inline = run(tmp_path / "inline", STABLE)
    assert {name: values[0] for name, values in sourced.items()} == inline
