import math
import re
import shutil
import subprocess
from dataclasses import fields, replace
from pathlib import Path

import numpy as np
import pytest

from serac_miller import ngspice, nmc, settling

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
FAULTS = Path(__file__).parent / "faults"
ONE_SIDE = CASES / "sh_linear_model.sp"
TWO_SIDES = CASES / "sh_linear_model_sides.sp"

TIMES = {"error_5ns": 5e-9, "error_10ns": 10e-9, "error_15ns": 15e-9, "error_20ns": 20e-9, "error_30ns": 30e-9}
END = 40e-9
TOLERANCE = 0.002
FIGURES = (*TIMES, "final_value")

TT = nmc.Point(gm1=6.524e-4, gm2=1.2612e-3, gm3=6.9419e-3, cm1=7.2096e-12, cm2=1.33644e-12, cl=2.4492e-12,
               r1=172418.0, r2=11508.0, r3=3778.9, c1=4.9525e-12, c2=1.724e-13, mirror=63.16e6)
BETA = 0.887
HOLD = settling.hold_point(TT, BETA)

# half of Cm1 takes the unity-feedback phase margin from 67 to 42 deg; a smaller Cm2 would raise it here
RINGING = replace(HOLD, cm1=HOLD.cm1 / 2)
WEAK_OUTPUT = replace(HOLD, gm3=HOLD.gm3 / 4, r3=HOLD.r3 / 4)


def render(deck, points, beta):
    """The deck's text with every .param value taken from the points and beta; names must match the deck's."""
    if isinstance(beta, bool) or not isinstance(beta, (int, float)) or not math.isfinite(beta):
        raise ValueError(f"beta: expected a number, found {beta!r}")
    if not 0 < beta <= 1:
        raise ValueError(f"beta: a feedback factor lies in (0, 1], found {beta:g}")
    if isinstance(points, nmc.Point):
        points = [points]
    if len(points) not in (1, 2):
        raise ValueError(f"points: expected one side or two, found {len(points)}")

    values = {"beta": float(beta)}
    suffixes = [""] if len(points) == 1 else ["_a", "_b"]
    for point, suffix in zip(points, suffixes):
        for field in fields(nmc.Point):
            value = getattr(point, field.name)
            if not math.isfinite(value) or value <= 0:
                raise ValueError(f"{field.name}{suffix}: the deck needs a finite value above 0, found {value:g}")
            values[field.name + suffix] = value

    lines, named = [], set()
    for line in deck.read_text().splitlines():
        if line.lower().startswith(".param"):
            names = re.findall(r"(\w+)\s*=", line)
            unknown = [name for name in names if name not in values]
            if unknown:
                raise ValueError(f"{deck.name}: no value for {', '.join(unknown)}")
            named.update(names)
            line = ".param " + " ".join(f"{name}={values[name]:.10g}" for name in names)
        lines.append(line)
    unused = sorted(set(values) - named)
    if unused:
        raise ValueError(f"{deck.name}: no .param for {', '.join(unused)}")
    return "\n".join(lines) + "\n"


def deviations(deck, points, beta, folder):
    """Deck minus model for each printed figure."""
    folder.mkdir(parents=True)
    rendered = folder / deck.name
    rendered.write_text(render(deck, points, beta))
    printed = ngspice.run(rendered, folder / "run", expect=FIGURES)
    model = settling.linear_errors(points, beta, list(TIMES.values()))
    final, _, _ = settling.step_response(points, beta, [END])
    found = {name: printed[name][0] - value for name, value in zip(TIMES, model)}
    found["final_value"] = printed["final_value"][0] - final[0]
    return found


def faulty_copy(deck, fault, folder):
    copy = folder / "tests" / "cases" / deck.name
    copy.parent.mkdir(parents=True)
    shutil.copy(deck, copy)
    result = subprocess.run(["patch", "-p1", "-d", str(folder), "-i", str(fault)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return copy


# deck against model

@pytest.mark.parametrize("deck, points", [
    (ONE_SIDE, HOLD),
    (ONE_SIDE, RINGING),
    (TWO_SIDES, [HOLD, WEAK_OUTPUT]),
    (TWO_SIDES, [WEAK_OUTPUT, HOLD]),
], ids=["tt_hold", "ringing", "sides", "sides_swapped"])
def test_deck_agrees_with_the_settling_model(tmp_path, deck, points):
    found = deviations(deck, points, BETA, tmp_path / "case")
    assert max(abs(value) for value in found.values()) <= TOLERANCE, found


def test_ringing_case_overshoots():
    errors = settling.linear_errors(RINGING, BETA, list(TIMES.values()))
    assert errors.min() < -0.1
    assert nmc.full_response(RINGING).pm < 45


def test_sides_differ_enough_to_matter():
    both = settling.linear_errors([HOLD, WEAK_OUTPUT], BETA, list(TIMES.values()))
    alone = settling.linear_errors(HOLD, BETA, list(TIMES.values()))
    assert np.max(np.abs(both - alone)) > 10 * TOLERANCE


@pytest.mark.parametrize("name", ["c1", "c2", "cm1", "cm2", "cl"])
def test_a_doubled_capacitor_moves_the_model_past_the_tolerance(name):
    doubled = replace(HOLD, **{name: 2 * getattr(HOLD, name)})
    moved = settling.linear_errors(doubled, BETA, list(TIMES.values()))
    base = settling.linear_errors(HOLD, BETA, list(TIMES.values()))
    assert np.max(np.abs(moved - base)) > 2 * TOLERANCE


@pytest.mark.parametrize("fault", ["sh_linear_feedback_sign.patch", "sh_linear_c2_doubled.patch"])
def test_a_faulty_deck_is_caught(tmp_path, fault):
    copy = faulty_copy(ONE_SIDE, FAULTS / fault, tmp_path / "faulty")
    found = deviations(copy, HOLD, BETA, tmp_path / "case")
    assert max(abs(value) for value in found.values()) > TOLERANCE


def test_fault_patches_say_so():
    for fault in ("sh_linear_feedback_sign.patch", "sh_linear_c2_doubled.patch"):
        assert (FAULTS / fault).read_text().startswith("deliberate test bug:")


# missing and garbled input

def test_a_deck_without_an_output_line_fails(tmp_path):
    deck = tmp_path / "sh_linear_model.sp"
    text = render(ONE_SIDE, HOLD, BETA)
    deck.write_text("\n".join(line for line in text.splitlines() if "echo \"error_20ns" not in line) + "\n")
    with pytest.raises(ngspice.NgspiceError, match="no error_20ns"):
        ngspice.run(deck, tmp_path / "run", expect=FIGURES)


@pytest.mark.parametrize("beta", [0.0, -0.5, 1.000001, 2.0, math.nan, math.inf, "0.887", True])
def test_renderer_refuses_a_beta_outside_the_range(beta):
    with pytest.raises(ValueError, match="beta"):
        render(ONE_SIDE, HOLD, beta)


@pytest.mark.parametrize("beta", [1.0, 1e-6])
def test_renderer_takes_a_beta_at_the_range_edges(beta):
    assert f"beta={beta:.10g}" in render(ONE_SIDE, HOLD, beta)


def test_renderer_writes_the_point():
    text = render(ONE_SIDE, RINGING, BETA)
    assert ".param gm1=0.0006524 gm2=0.0012612 gm3=0.0069419" in text
    assert f"cm1={RINGING.cm1:.10g}" in text
    assert f"cl={HOLD.cl:.10g}" in text


def test_renderer_refuses_a_point_without_a_mirror_pole():
    with pytest.raises(ValueError, match="mirror"):
        render(ONE_SIDE, replace(HOLD, mirror=math.inf), BETA)


def test_renderer_refuses_the_wrong_number_of_sides():
    with pytest.raises(ValueError, match="no value for gm1"):
        render(ONE_SIDE, [HOLD, HOLD], BETA)
    with pytest.raises(ValueError, match="no value for gm1_a"):
        render(TWO_SIDES, HOLD, BETA)
    with pytest.raises(ValueError, match="found 3"):
        render(TWO_SIDES, [HOLD, HOLD, HOLD], BETA)


def test_renderer_refuses_a_deck_without_a_parameter(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(ONE_SIDE.read_text().replace(".param mirror=63160000\n", ""))
    with pytest.raises(ValueError, match="no .param for mirror"):
        render(deck, HOLD, BETA)
