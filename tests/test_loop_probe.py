import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from serac_miller import ngspice

ROOT = Path(__file__).resolve().parents[1]
LOOP = (ROOT / "benches" / "loop.sp").read_text()
CASES = Path(__file__).parent / "cases"
NETWORK = (CASES / "loop_probe_linear.sp").read_text()
ONE_LEG = (CASES / "loop_probe_one_leg.sp").read_text()
FIGURES = ("offset_mv", "gain_db", "ugf_mhz", "pm_deg")

VALUES = {"gm": 1e-3, "gcm": -0.7e-6, "gcd": 50e-6, "rl": 1e6, "cl": 10e-12, "ci": 5e-12, "ri": 10e6,
          "cpole": 1 / (2 * math.pi * 1e3 * 20e6), "vos": 2e-3}
RPOLE = 1e3


def probe_lines():
    """The loop bench's feedback legs and probe, from the legs' comment up to the .control line."""
    match = re.search(r"^(\* feedback legs.*?)^\.control$", LOOP, re.M | re.S)
    assert match, "the loop bench has no feedback legs"
    return match.group(1)


def control():
    match = re.search(r"^\.control\n(.*?)^\.endc$", LOOP, re.M | re.S)
    assert match, "the loop bench has no .control block"
    return match.group(1)


def run(folder, coupling, lines=None):
    lines = probe_lines() if lines is None else lines
    values = dict(VALUES, gdc=coupling)
    parameters = " ".join(f"{name}={value!r}" for name, value in values.items())
    deck = f"{NETWORK}{lines}.param {parameters}\n.control\n{control()}.endc\n.end\n"
    job = ngspice.Job(deck, "linear", expect=FIGURES, name="loop_probe_linear.sp")
    figures = ngspice.run_all([job], folder, workers=1)[0].figures
    for name in figures:
        assert len(figures[name]) == 1, f"{name} printed more than once"
    return {name: values[0] for name, values in figures.items()}


def loop_gain(frequency, coupling):
    """Differential loop gain with the common-mode path closed, and the common-mode share k of the differential input.

    Each output node is rl || cl, and each input ri || ci, which loads the differential path by half its admittance and
    the common-mode path by twice it.
    """
    v = VALUES
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    pole = 1 / (1 + s * RPOLE * v["cpole"])
    output = v["rl"] / (1 + s * v["rl"] * v["cl"])
    inputs = 1 / v["ri"] + s * v["ci"]
    share = output * coupling * pole / (1 - output * (v["gcm"] - inputs))
    gain = output * (v["gm"] * pole + 2 * v["gcd"] * share) / (1 + output * inputs)
    return gain, share


def hand_figures(coupling):
    frequency = np.logspace(0, 10, 20001)
    gain, _ = loop_gain(frequency, coupling)
    index = np.nonzero(np.abs(gain) < 1)[0][0]

    def log_gain(log_f):
        return math.log(abs(loop_gain(10**log_f, coupling)[0]))

    ugf = 10 ** brentq(log_gain, math.log10(frequency[index - 1]), math.log10(frequency[index]), xtol=1e-12)
    dc_gain = abs(gain[0])
    return {
        "offset_mv": VALUES["vos"] * dc_gain / (1 + dc_gain) * 1e3,
        "gain_db": 20 * math.log10(dc_gain),
        "ugf_mhz": ugf / 1e6,
        "pm_deg": 180 + math.degrees(np.angle(loop_gain(ugf, coupling)[0])),
    }


def assert_matches(figures, coupling):
    hand = hand_figures(coupling)
    assert figures["offset_mv"] == pytest.approx(hand["offset_mv"], rel=1e-4)
    assert figures["gain_db"] == pytest.approx(hand["gain_db"], abs=0.01)
    assert figures["ugf_mhz"] == pytest.approx(hand["ugf_mhz"], rel=0.01)
    assert figures["pm_deg"] == pytest.approx(hand["pm_deg"], abs=1.0)


# hand figures

@pytest.mark.parametrize("coupling", [5e-6, -5e-6])
def test_differential_loop_gain_with_the_output_cm_moving(tmp_path, coupling):
    # the output cm moves by 5 V per volt of differential input, either way
    assert abs(2 * loop_gain(1.0, coupling)[1]) > 5
    assert_matches(run(tmp_path, coupling), coupling)


def test_cm_to_dm_path_enters_the_loop_gain_in_both_orders():
    up, down = hand_figures(5e-6)["gain_db"], hand_figures(-5e-6)["gain_db"]
    assert up - down > 4


# the earlier probe in one leg

def test_one_leg_probe_loses_the_loop_sign(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="loop sign is wrong"):
        run(tmp_path, 5e-6, ONE_LEG)


def test_one_leg_probe_reads_the_wrong_gain(tmp_path):
    figures = run(tmp_path, -5e-6, ONE_LEG)
    assert hand_figures(-5e-6)["gain_db"] - figures["gain_db"] > 10


# broken transformers

@pytest.mark.parametrize("line, broken", [
    ("finn loop_in 0 vinn 0.5\n", "finn 0 loop_in vinn 0.5\n"),
    ("fdmp fbp 0 vdm 1\n", "fdmp 0 fbp vdm 1\n"),
    ("fcmp fbp 0 vcommon 0.5\n", "fcmp 0 fbp vcommon 0.5\n"),
])
def test_reflected_current_of_the_wrong_sign_is_caught(tmp_path, line, broken):
    lines = probe_lines()
    assert lines.count(line) == 1
    try:
        figures = run(tmp_path, 5e-6, lines.replace(line, broken))
    except ngspice.NgspiceError:
        return
    with pytest.raises(AssertionError):
        assert_matches(figures, 5e-6)


def test_open_common_mode_path_fails(tmp_path):
    line = "vcommon cm_out cm_in 0\n"
    assert probe_lines().count(line) == 1
    with pytest.raises(ngspice.NgspiceError):
        run(tmp_path, 5e-6, probe_lines().replace(line, ""))
