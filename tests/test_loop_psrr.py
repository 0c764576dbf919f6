import math
import re
from pathlib import Path

import pytest

from serac_miller import ngspice

ROOT = Path(__file__).resolve().parents[1]
LOOP = (ROOT / "benches" / "loop.sp").read_text()
NETWORK = (Path(__file__).parent / "cases" / "psrr_linear.sp").read_text()
AMPLIFIER_GAIN = 1e4


def psrr_lines():
    """The loop bench's supply rejection lines, up to the end of its .control block."""
    match = re.search(r"^(\* supply rejection at 1 kHz\n.*?)^\.endc$", LOOP, re.M | re.S)
    assert match, "the loop bench has no supply rejection lines"
    return match.group(1)


def run(folder, couple_p, couple_n, network=NETWORK):
    parameters = f".param a={AMPLIFIER_GAIN!r} couple_p={couple_p!r} couple_n={couple_n!r}"
    deck = f"{network}{parameters}\n.control\nop\n{psrr_lines()}.endc\n.end\n"
    job = ngspice.Job(deck, "linear", expect=("psrr_db",), name="psrr_linear.sp")
    figures = ngspice.run_all([job], folder, workers=1)[0].figures
    assert len(figures["psrr_db"]) == 1
    return figures["psrr_db"][0]


def hand_psrr_db(couple_p, couple_n, inductance=1e-3):
    """Amplifier gain over the differential supply gain, which is the supply gain referred to the input.

    The supply reaches the coupling through the divider of 1 kohm and the servo inductor at 1 kHz.
    """
    reactance = 2j * math.pi * 1e3 * inductance
    held = abs(reactance / (1e3 + reactance))
    return 20 * math.log10(AMPLIFIER_GAIN / (abs(couple_p - couple_n) * held))


def test_taken_at_1_khz():
    analyses = [line.split() for line in psrr_lines().splitlines() if line.startswith("ac ")]
    assert analyses == [["ac", "lin", "1", "1k", "1k"]]


@pytest.mark.parametrize("couple_p, couple_n", [(0.5, 0.49), (0.49, 0.5)])
def test_reads_the_differential_output_in_either_order(tmp_path, couple_p, couple_n):
    # a single-ended reading of this network would give about 6 dB
    assert run(tmp_path, couple_p, couple_n) == pytest.approx(hand_psrr_db(couple_p, couple_n), abs=0.01)


def test_one_sided_coupling(tmp_path):
    assert run(tmp_path, 0.1, 0.0) == pytest.approx(hand_psrr_db(0.1, 0.0), abs=0.01)


def test_servos_are_closed_for_the_supply_run(tmp_path):
    # with the servo inductor left at 1e20 H the network would read 44 dB less
    open_servo = hand_psrr_db(0.1, 0.0, inductance=1e20)
    closed_servo = hand_psrr_db(0.1, 0.0)
    assert closed_servo - open_servo > 40
    assert run(tmp_path, 0.1, 0.0) == pytest.approx(closed_servo, abs=0.01)


@pytest.mark.parametrize("line", ["lservo1 idle 0 1e20\n", "lservo2 hold 0 1e20\n"])
def test_deck_without_a_servo_inductor_fails(tmp_path, line):
    assert NETWORK.count(line) == 1
    with pytest.raises(ngspice.NgspiceError, match="no such device"):
        run(tmp_path, 0.1, 0.0, NETWORK.replace(line, ""))


def test_deck_without_the_supply_source_fails(tmp_path):
    renamed = NETWORK.replace("vsup vdd", "vsupply vdd")
    assert renamed != NETWORK
    with pytest.raises(ngspice.NgspiceError):
        run(tmp_path, 0.1, 0.0, renamed)
