import math
import re
from pathlib import Path

import pytest

from serac_miller import ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCH = (ROOT / "benches" / "noise.sp").read_text()
LOOP = (ROOT / "benches" / "loop.sp").read_text()
NETWORK = (Path(__file__).parent / "cases" / "noise_linear.sp").read_text()

BOLTZMANN = 1.380649e-23
KELVIN = 300.15
RESISTANCE = 10e3
AMPLIFIER_GAIN = 1e4


def control(bench=BENCH):
    match = re.search(r"^\.control\n(.*?)^\.endc$", bench, re.M | re.S)
    assert match, "the bench has no .control block"
    return match.group(1)


def run(folder, reach=1.0, network=NETWORK, block=None):
    block = control() if block is None else block
    parameters = f".param reach={reach!r} r={RESISTANCE!r} a={AMPLIFIER_GAIN!r}"
    deck = f"{network}{parameters}\n.control\n{block}.endc\n.end\n"
    job = ngspice.Job(deck, "linear", expect=("noise_nv",), name="noise_linear.sp")
    figures = ngspice.run_all([job], folder, workers=1)[0].figures
    for name in figures:
        assert len(figures[name]) == 1, f"{name} printed more than once"
    return {name: values[0] for name, values in figures.items()}


def thermal_nv(reach):
    """The resistor's noise referred back through the reach of the reference source, in nV/rtHz."""
    return math.sqrt(4 * BOLTZMANN * KELVIN * RESISTANCE) / reach * 1e9


def closed_loop(reach):
    return reach * AMPLIFIER_GAIN / (1 + AMPLIFIER_GAIN)


def circuit_lines(bench, prefix):
    return [line for line in bench.splitlines() if line.startswith(prefix)]


# set-up shared with the loop bench

def test_cm_servos_and_loads_are_those_of_the_loop_bench():
    for prefix in ("bservo", "lservo", "cl", "eshift", "vphi", "vcm", "xdut"):
        assert circuit_lines(BENCH, prefix) == circuit_lines(LOOP, prefix), prefix


def test_noise_and_gain_are_taken_at_1_mhz():
    analyses = [line.split() for line in control().splitlines() if line.startswith(("noise ", "ac "))]
    assert [words[0] for words in analyses] == ["noise", "ac"]
    for words in analyses:
        assert words[-3:] == ["1", "1meg", "1meg"] and words[-4] == "lin"


# hand figures

def test_resistor_noise_is_read_through_the_reference_source(tmp_path):
    figures = run(tmp_path)
    assert figures["signal_gain"] == pytest.approx(closed_loop(1.0), rel=1e-4)
    assert figures["noise_nv"] == pytest.approx(thermal_nv(1.0), rel=1e-3)


@pytest.mark.parametrize("reach", [0.51, 1.98])
def test_gain_just_inside_the_bounds_is_measured(tmp_path, reach):
    assert 0.5 < closed_loop(reach) < 2
    figures = run(tmp_path, reach)
    assert figures["signal_gain"] == pytest.approx(closed_loop(reach), rel=1e-4)
    assert figures["noise_nv"] == pytest.approx(thermal_nv(reach), rel=1e-3)


@pytest.mark.parametrize("reach", [0.49, 2.02])
def test_gain_just_past_the_bounds_fails(tmp_path, reach):
    assert not 0.5 < closed_loop(reach) < 2
    with pytest.raises(ngspice.NgspiceError, match="not near 1"):
        run(tmp_path, reach)


# missing or broken inputs

def test_noiseless_network_fails(tmp_path):
    quiet = NETWORK.replace("rnoise drive inp {r}\n", "rnoise drive inp {r} noisy=0\n")
    assert quiet != NETWORK
    with pytest.raises(ngspice.NgspiceError, match="not a positive number"):
        run(tmp_path, network=quiet)


def test_deck_without_the_reference_source_fails(tmp_path):
    line = "vsignal signal 0 dc 0 ac 1\n"
    assert NETWORK.count(line) == 1
    with pytest.raises(ngspice.NgspiceError):
        run(tmp_path, network=NETWORK.replace(line, ""))


def test_noise_taken_off_1_mhz_fails(tmp_path):
    moved = control().replace("vsignal lin 1 1meg 1meg", "vsignal lin 1 1.1meg 1.1meg")
    assert moved != control()
    with pytest.raises(ngspice.NgspiceError, match="not at 1 MHz"):
        run(tmp_path, block=moved)
