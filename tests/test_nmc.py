import math
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
import sympy as sp

from serac_miller import cli, ngspice, nmc, nmc_record, si

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
ACCEPTANCE = ["--gm1", "1m", "--gm2", "2m", "--zeta", "0.7", "--pm", "64", "--cl", "2p", "--cm1", "0.964p"]


def figures(text):
    values = {}
    for line in text.splitlines():
        name, _, rest = line.partition(" = ")
        values[name] = float(rest.split()[0])
    return values


def command(capsys, *args):
    code = cli.main(list(args))
    captured = capsys.readouterr()
    return code, figures(captured.out) if code == 0 else {}, captured.err


def first_plan_point(c1=50e-15, c2=50e-15, cm1=0.8e-12):
    gm3 = 6.7e-3
    gm2 = gm3 / 4
    cm2 = nmc.cm2_for("exact", 0.7, gm2, gm3, 2e-12)
    return nmc.Point.with_gains((25.0,), gm1=0.6e-3, gm2=gm2, gm3=gm3, cm1=cm1, cm2=cm2, cl=2e-12, c1=c1, c2=c2)


# derivation

def test_derived_forms_match_the_closed_forms():
    forms = nmc.derived()
    exact = (nmc.gm3 - nmc.gm2) / (2 * sp.sqrt(nmc.gm2 * nmc.gm3)) * sp.sqrt(nmc.Cm2 / nmc.CL)
    leading = sp.sqrt(nmc.Cm2 / nmc.CL * nmc.gm3 / nmc.gm2) / 2
    assert sp.simplify(forms["zeta_exact"] - exact) == 0
    assert sp.simplify(forms["zeta_leading"] - leading) == 0
    assert sp.simplify(forms["wn"] - nmc.PRINTED_WN) == 0
    assert sp.simplify(forms["cm2_leading"] - nmc.PRINTED_CM2) == 0
    assert sp.simplify(forms["cm1_eq9"] - nmc.PRINTED_CM1) == 0


def test_printed_damping_differs_from_the_derivation():
    assert sp.simplify(nmc.derived()["zeta_leading"] - nmc.PRINTED_ZETA) != 0


def test_factored_form_is_equation_3():
    parts = nmc.factored()
    assert sp.simplify(parts["numerator"] - nmc.PRINTED_NUMERATOR) == 0
    denominator = (1 + nmc.s / parts["p1"]) * (1 + parts["a"] * nmc.s + parts["b"] * nmc.s**2)
    assert sp.simplify(denominator - nmc.PRINTED_DENOMINATOR) == 0
    assert sp.simplify(parts["dc"] + nmc.gm1 * nmc.R1 * nmc.gm2 * nmc.R2 * nmc.gm3 * nmc.R3) == 0


def test_unfactored_dc_gain_is_negative_and_exact():
    point = first_plan_point()
    num, den = nmc.coefficients(point)
    gain = point.gm1 * point.r1 * point.gm2 * point.r2 * point.gm3 * point.r3
    assert num[-1] / den[-1] == pytest.approx(-gain, rel=1e-12)


# acceptance

def test_acceptance_case_through_the_command():
    result = subprocess.run(
        [sys.executable, "-m", "serac_miller.cli", "nmc", *ACCEPTANCE], cwd=ROOT, capture_output=True, text=True
    )
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["gm3"] == pytest.approx(9.25e-3, rel=0.01)
    assert values["cm2"] == pytest.approx(0.85e-12, rel=0.02, abs=0)
    for name in ("cm1", "cm2_exact", "cm2_printed", "zeta_exact", "wn", "gbw", "pm_full", "cm1_paper", "cm2_paper"):
        assert name in values
    assert re.search(r"^gm3 = \S+e-3 S$", result.stdout, re.M)
    assert re.search(r"^pm_full = \S+ deg$", result.stdout, re.M)


def test_acceptance_case_by_hand():
    tangent = math.tan(math.radians(64))
    gm3 = 2 * 0.7 * (0.7 * tangent + math.sqrt(0.49 * tangent**2 + 1)) * 1e-3 * 2e-12 / 0.964e-12
    results = nmc.acceptance(1e-3, 2e-3, 0.7, 64, 2e-12, cm1_value=0.964e-12)
    assert results["gm3"] == pytest.approx(gm3, rel=1e-9)
    assert results["cm2"] == pytest.approx(4 * 0.49 * 2e-3 / gm3 * 2e-12, rel=1e-9, abs=0)
    assert results["cm2_exact"] == pytest.approx(4 * 0.49 * 2e-3 * gm3 / (gm3 - 2e-3) ** 2 * 2e-12, rel=1e-9, abs=0)
    assert results["cm2_printed"] == pytest.approx(4 * 0.49 * 2e-12 / math.sqrt(gm3 / 2e-3), rel=1e-9, abs=0)
    assert results["zeta_exact"] == pytest.approx((gm3 - 2e-3) / (2 * math.sqrt(2e-3 * gm3)) * math.sqrt(results["cm2"] / 2e-12), rel=1e-9)
    assert results["zeta_printed"] == pytest.approx(0.5 * math.sqrt(results["cm2"] / 2e-12 * math.sqrt(gm3 / 2e-3)), rel=1e-9)
    assert results["wn"] == pytest.approx(math.sqrt(2e-3 * gm3 / (results["cm2"] * 2e-12)), rel=1e-9)
    assert results["pm_eq9"] == pytest.approx(64, abs=1e-9)


# pytest.approx with rel alone keeps an absolute tolerance of 1e-12, which passes any two capacitances under 1 pF
@pytest.mark.parametrize("scale, passes", [(1, True), (2, False)])
def test_capacitance_comparison_refuses_a_factor_of_2(scale, passes):
    tangent = math.tan(math.radians(64))
    gm3 = 2 * 0.7 * (0.7 * tangent + math.sqrt(0.49 * tangent**2 + 1)) * 1e-3 * 2e-12 / 0.964e-12
    cm2 = nmc.acceptance(1e-3, 2e-3, 0.7, 64, 2e-12, cm1_value=0.964e-12)["cm2"]
    expected = 4 * 0.49 * 2e-3 / gm3 * 2e-12
    assert (scale * cm2 == pytest.approx(expected, rel=1e-9, abs=0)) == passes
    assert scale * cm2 == pytest.approx(expected, rel=1e-9)


def test_gbw_in_place_of_cm1(capsys):
    code, values, _ = command(capsys, "nmc", "--gm1", "1m", "--gm2", "2m", "--zeta", "0.7", "--pm", "64", "--cl", "2p", "--gbw", "150meg")
    assert code == 0
    assert values["cm1"] == pytest.approx(1e-3 / (2 * math.pi * 150e6), rel=1e-4, abs=0)
    assert values["gbw"] == pytest.approx(150e6, rel=1e-4)


def test_input_file_gives_the_same_figures(capsys):
    _, from_options, _ = command(capsys, "nmc", *ACCEPTANCE)
    code, from_file, _ = command(capsys, "nmc", "--from", str(CASES / "nmc_acceptance.toml"))
    assert code == 0
    assert from_file == from_options


def test_paper_values_only_at_the_paper_point(capsys):
    _, values, _ = command(capsys, "nmc", "--gm1", "1m", "--gm2", "1.5m", "--zeta", "0.7", "--pm", "64", "--cl", "2p", "--cm1", "1p")
    assert "cm2_paper" not in values


def test_stage_gains_and_parasitics_reach_the_full_response(capsys):
    _, plain, _ = command(capsys, "nmc", *ACCEPTANCE)
    _, loaded, _ = command(capsys, "nmc", *ACCEPTANCE, "--c1", "50f", "--c2", "50f", "--stage-gain", "25,30,35")
    assert loaded["gain_db"] == pytest.approx(90, abs=1e-3)
    assert loaded["pm_full"] < plain["pm_full"]


# full-response phase margin

def test_first_plan_point_misses_55_deg_while_equation_9_promises_64():
    point = first_plan_point()
    assert nmc.full_response(point).pm < 55
    assert nmc.pm_eq9(point.gm1, point.gm3, point.cm1, point.cl, 0.7) == pytest.approx(64, abs=0.5)


@pytest.mark.parametrize("scale, sign", [(1.0, 1), (0.25, -1)])
def test_equation_9_margin_keeps_its_sign(scale, sign):
    gm3 = nmc.gm3_eq9(1e-3, 0.964e-12, 2e-12, 0.7, 64.0)
    promised = nmc.pm_eq9(1e-3, gm3, 0.964e-12 * scale, 2e-12, 0.7)
    assert promised * sign > 0
    if scale == 1.0:
        assert promised == pytest.approx(64, abs=1e-9)


def test_quarter_cm1_gives_a_negative_margin():
    stable = first_plan_point()
    assert nmc.full_response(stable).pm > 0
    assert nmc.full_response(replace(stable, cm1=stable.cm1 / 4)).pm < 0


def test_acceptance_point_margin_below_equation_9():
    results = nmc.acceptance(1e-3, 2e-3, 0.7, 64, 2e-12, cm1_value=0.964e-12)
    assert 55 < results["pm_full"] < 64


def synthetic(magnitude_db, phase_deg, points=2001):
    frequencies = np.logspace(0, 10, points)
    position = np.linspace(0, 1, points)
    magnitude = np.interp(position, np.linspace(0, 1, len(magnitude_db)), magnitude_db)
    phase = np.interp(position, np.linspace(0, 1, len(phase_deg)), phase_deg)
    return frequencies, 10 ** (magnitude / 20) * np.exp(1j * np.radians(phase))


def test_margin_of_a_single_pole_loop():
    frequencies = np.logspace(0, 10, 4001)
    gain = 1e4 / (1 + 1j * frequencies / 1e3)
    result = nmc.margin(frequencies, gain)
    assert result.gain_db == pytest.approx(80, abs=1e-3)
    assert result.ugf == pytest.approx(1e7, rel=1e-3)
    assert result.pm == pytest.approx(90, abs=0.1)


def test_wrong_sign_is_refused():
    frequencies = np.logspace(0, 10, 4001)
    gain = -1e4 / (1 + 1j * frequencies / 1e3)
    with pytest.raises(nmc.LoopError, match="sign"):
        nmc.margin(frequencies, gain)


@pytest.mark.parametrize("start, refused", [(44.9, False), (45.1, True), (-44.9, False), (-45.1, True)])
def test_start_phase_limit(start, refused):
    frequencies, gain = synthetic([40, -40], [start, -120])
    if refused:
        with pytest.raises(nmc.LoopError, match="not near 0 deg"):
            nmc.margin(frequencies, gain)
    else:
        nmc.margin(frequencies, gain)


@pytest.mark.parametrize("dip, expected", [(-200, -20), (-181, -1), (-179, 60)])
def test_phase_past_180_before_crossing_is_negative(dip, expected):
    frequencies, gain = synthetic([40, 20, 0, -40], [0, dip, -120, -150])
    assert nmc.margin(frequencies, gain).pm == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("phases, expected", [((-100, -150), 30), ((-150, -100), 30)])
def test_least_margin_over_several_crossings(phases, expected):
    first, later = phases
    frequencies, gain = synthetic([20, 0, -5, 0, 5, 0, -20], [0, first, first, later, later, later, later])
    assert nmc.margin(frequencies, gain).pm == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize(
    "frequencies, gain, message",
    [
        (np.logspace(0, 9, 100), np.full(100, 0.5 + 0j), "never crosses"),
        (np.logspace(0, 9, 100), np.full(100, 10 + 0j), "still above 1"),
        (np.logspace(0, 9, 100), np.concatenate([[np.nan], np.full(99, 10 + 0j)]), "not finite"),
        (np.logspace(0, 9, 100), np.full(99, 10 + 0j), "equal-length"),
        (np.logspace(9, 0, 100), np.full(100, 10 + 0j), "rising"),
        (np.array([]), np.array([]), "equal-length"),
    ],
    ids=["below 1", "never falls", "nan", "lengths", "falling frequencies", "empty"],
)
def test_bad_sweeps_are_refused(frequencies, gain, message):
    with pytest.raises(nmc.LoopError, match=message):
        nmc.margin(frequencies, gain)


# search

def test_search_reaches_margin_and_damping():
    design = nmc.search(0.6e-3, 6.7e-3, 2e-12, 0.7, 60, c1=50e-15, c2=50e-15, gains_db=(25.0,))
    assert design.pm == pytest.approx(60, abs=0.01)
    assert design.zeta == pytest.approx(0.7, abs=1e-4)
    arguments = (0.6e-3, 6.7e-3, 2e-12, 0.7, 60, 50e-15, 50e-15, (25.0,))
    for neighbour in (design.ratio / 1.2, design.ratio * 1.2):
        assert nmc.design_at(neighbour, *arguments).ugf < design.ugf
    point = nmc.Point.with_gains(
        (25.0,), gm1=0.6e-3, gm2=design.gm2, gm3=6.7e-3, cm1=design.cm1, cm2=design.cm2, cl=2e-12, c1=50e-15, c2=50e-15
    )
    assert nmc.full_response(point).pm == pytest.approx(60, abs=0.01)


def test_search_prints_what_equation_9_says(capsys):
    code, values, _ = command(
        capsys, "nmc-search", "--gm1", "0.6m", "--gm3", "6.7m", "--cl", "2p", "--zeta", "0.7", "--pm", "55",
        "--c1", "50f", "--c2", "50f", "--stage-gain", "25", "--ratio", "4",
    )
    assert code == 0
    assert values["ratio"] == pytest.approx(4)
    assert values["pm_full"] == pytest.approx(55, abs=0.01)
    assert values["pm_eq9"] > values["pm_full"]
    assert values["cm1_eq9"] < values["cm1"]


@pytest.mark.parametrize("order", [(1e8, 2e8), (2e8, 1e8)])
def test_fastest_picks_the_higher_unity_gain_frequency(order):
    designs = [nmc.Design(ratio=index + 2, gm2=1, cm1=1, cm2=1, ugf=ugf, pm=60, gain_db=60, zeta=0.7) for index, ugf in enumerate(order)]
    assert nmc.fastest(designs).ugf == 2e8


def test_fastest_of_nothing_is_refused():
    with pytest.raises(nmc.SearchError, match="ratio"):
        nmc.fastest([])


# second simulation

def deck_parameters(path):
    values = {}
    for line in path.read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                values[name] = si.parse(name, value)
    return values


def test_macromodel_in_ngspice_agrees(tmp_path):
    deck = CASES / "nmc_macromodel.sp"
    point = nmc.Point(**deck_parameters(deck))
    printed = ngspice.run(deck, tmp_path / "run", expect=("gain_db", "ugf_hz", "pm_deg", "phase_start_deg"))
    tool = nmc.full_response(point)
    assert abs(printed["phase_start_deg"][0]) < 1
    assert printed["gain_db"][0] == pytest.approx(tool.gain_db, rel=0.01)
    assert printed["ugf_hz"][0] == pytest.approx(tool.ugf, rel=0.01)
    assert printed["pm_deg"][0] == pytest.approx(tool.pm, abs=0.5)

    poles = [complex(real, imaginary) for real, imaginary in zip(printed["pole_re"], printed["pole_im"])]
    assert len(poles) == 3
    upper = max(poles, key=lambda pole: pole.imag)
    assert nmc.damping_full(point) == pytest.approx(-upper.real / abs(upper), rel=0.01)

    # the tolerances are tight enough to see a doubled gm1 and swapped node capacitances
    assert nmc.full_response(replace(point, gm1=2 * point.gm1)).ugf > tool.ugf * 1.01
    assert abs(nmc.full_response(replace(point, c1=point.c2, c2=point.c1)).pm - tool.pm) > 0.5


def test_runner_refuses_an_unreadable_figure(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text((CASES / "nmc_macromodel.sp").read_text().replace("when loop_db=0", "when loop_db=500"))
    with pytest.raises(ngspice.NgspiceError, match="bad.sp"):
        ngspice.run(deck, tmp_path / "run")


def test_runner_refuses_a_missing_figure(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="no noise_nv"):
        ngspice.run(CASES / "nmc_macromodel.sp", tmp_path / "run", expect=("noise_nv",))


def test_runner_refuses_a_failed_run(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\nr1 a\n.end\n")
    with pytest.raises(ngspice.NgspiceError, match="broken.sp"):
        ngspice.run(deck, tmp_path / "run")


@pytest.mark.parametrize("line", ["pm_deg = ", "pm_deg = nan", "pm_deg = 3.0.1", "Error: no such vector"])
def test_parser_refuses_garbled_lines(line):
    with pytest.raises(ngspice.NgspiceError, match="deck.sp"):
        ngspice.parse(f"gain_db = 75\n{line}\n", "deck.sp")


# slew

def test_stage_2_slew_of_the_review_case():
    sr2, _, _ = nmc.slew_rates(0.37e-3, 2e-3, 0.2e-3, 1.74e-12, 2e-12)
    assert sr2 * 1e-6 == pytest.approx(213, rel=0.005)


@pytest.mark.parametrize("i15, binding", [(2e-3, "sr2"), (0.45e-3, "sr3")])
def test_slew_rate_is_the_lesser_stage(i15, binding):
    sr2, sr3, rate = nmc.slew_rates(0.37e-3, i15, 0.2e-3, 1.74e-12, 2e-12)
    assert rate == min(sr2, sr3)
    assert rate == {"sr2": sr2, "sr3": sr3}[binding]
    assert sr3 == pytest.approx((2 * i15 - 0.2e-3 - 0.37e-3) / 2e-12)


def test_stage_3_without_current_is_refused():
    with pytest.raises(nmc.NmcError, match="i15"):
        nmc.slew_rates(0.37e-3, 0.285e-3, 0.2e-3, 1.74e-12, 2e-12)


def test_slew_ending_before_90_percent_by_hand():
    # 1 V step, 200 V/us, tau 2 ns: slewing ends 0.4 V short, at 3 ns, so 10 % is at 0.5 ns
    # and 90 % at 3 ns + 2 ns ln(0.4/0.1) = 5.7726 ns, giving 0.8 V / 5.2726 ns = 151.73 V/us
    assert nmc.rise_time(1.0, 200e6, 2e-9) == pytest.approx(5.2726e-9, rel=1e-4, abs=0)
    assert nmc.slew_vus(1.0, 200e6, 2e-9) == pytest.approx(151.73, rel=1e-4)


def test_slew_limits_of_the_model():
    assert nmc.slew_vus(1.0, 200e6, 1e-12) == pytest.approx(200, rel=1e-3)
    assert nmc.slew_vus(1.0, 200e6, 10e-9) == pytest.approx(0.8 / (10e-9 * math.log(9)) * 1e-6, rel=1e-9)


def test_slew_command(capsys):
    code, values, _ = command(
        capsys, "slew", "--i17", "0.37m", "--i15", "2m", "--i1-peak", "0.2m", "--cm2", "1.74p", "--cl", "2p", "--ugf", "100meg"
    )
    assert code == 0
    assert values["sr2"] == pytest.approx(0.37e-3 / 1.74e-12, rel=1e-4)
    assert values["tau"] == pytest.approx(1 / (2 * math.pi * 100e6), rel=1e-4, abs=0)
    assert values["slew_vus"] < values["sr"] * 1e-6


# refused inputs

GOOD = {"gm1": "1m", "gm2": "2m", "zeta": "0.7", "pm": "64", "cl": "2p", "cm1": "0.964p"}


def options(**changes):
    values = dict(GOOD, **changes)
    arguments = ["nmc"]
    for name, value in values.items():
        if value is not None:
            arguments.append(f"--{name}={value}")
    return arguments


@pytest.mark.parametrize(
    "changes, field",
    [
        ({"gm1": None}, "gm1"),
        ({"gm2": "-2m"}, "gm2"),
        ({"gm1": "0"}, "gm1"),
        ({"cl": "0"}, "cl"),
        ({"cl": "-1f"}, "cl"),
        ({"cm1": "0"}, "cm1"),
        ({"cm1": None}, "cm1"),
        ({"zeta": "0"}, "zeta"),
        ({"zeta": "-1e-9"}, "zeta"),
        ({"pm": "0"}, "pm"),
        ({"pm": "90"}, "pm"),
        ({"pm": "90.001"}, "pm"),
        ({"gm2": "9.2495m"}, "gm3"),
        ({"cl": "2pF"}, "cl"),
    ],
    ids=lambda value: str(value),
)
def test_bad_values_are_refused_by_name(capsys, changes, field):
    code, _, error = command(capsys, *options(**changes))
    assert code == 2
    assert error.startswith(f"serac-miller: {field}:")


@pytest.mark.parametrize(
    "changes",
    [{"zeta": "1e-9", "gm2": "1p"}, {"pm": "1e-6"}, {"pm": "89.999"}, {"gm2": "9.249m"}],
    ids=lambda value: str(value),
)
def test_values_just_inside_the_limits_are_taken(capsys, changes):
    code, _, error = command(capsys, *options(**changes))
    assert code == 0, error


def test_negative_node_capacitance_is_refused(capsys):
    code, _, error = command(capsys, *options(), "--c2=-1f")
    assert code == 2
    assert error.startswith("serac-miller: c2:")


def test_two_stage_gains_are_refused(capsys):
    code, _, error = command(capsys, *options(), "--stage-gain", "40,40")
    assert code == 2
    assert error.startswith("serac-miller: stage_gain:")


def test_cm1_and_gbw_together_are_refused(capsys):
    code, _, error = command(capsys, *options(), "--gbw", "150meg")
    assert code == 2
    assert "cm1" in error


@pytest.mark.parametrize(
    "gm2_value, gm3_value, refused",
    [(1e-3, 1e-3, True), (1e-3, 0.999e-3, True), (1e-3, 1.001e-3, False)],
)
def test_exact_form_needs_gm3_above_gm2(gm2_value, gm3_value, refused):
    if refused:
        with pytest.raises(nmc.NmcError, match="^gm3:"):
            nmc.cm2_for("exact", 0.7, gm2_value, gm3_value, 2e-12)
        with pytest.raises(nmc.NmcError, match="^gm3:"):
            nmc.damping("exact", gm2_value, gm3_value, 1e-12, 2e-12)
    else:
        assert nmc.cm2_for("exact", 0.7, gm2_value, gm3_value, 2e-12) > 0


def test_search_ratio_at_one_is_refused():
    with pytest.raises(nmc.NmcError, match="^ratio:"):
        nmc.search(0.6e-3, 6.7e-3, 2e-12, 0.7, 60, ratio=1.0)


@pytest.mark.parametrize(
    "case, message",
    [
        ("nmc_garbled.toml", "not valid TOML"),
        ("nmc_unknown_field.toml", "gm_2: not a field"),
        ("nmc_text_value.toml", "cl: expected a number"),
        ("nmc_missing.toml", "cannot be read"),
    ],
)
def test_bad_input_files_are_refused(capsys, case, message):
    code, _, error = command(capsys, "nmc", "--from", str(CASES / case))
    assert code == 2
    assert message in error


# record and number formats

def test_record_is_current():
    assert (ROOT / "doc" / "nmc_model.rst").read_text() == nmc_record.text()


def test_record_says_it_is_generated():
    first = (ROOT / "doc" / "nmc_model.rst").read_text().splitlines()[0]
    assert "written by `serac-miller nmc-record`" in first


@pytest.mark.parametrize(
    "text, value",
    [("1m", 1e-3), ("0.964p", 0.964e-12), ("150meg", 150e6), ("2P", 2e-12), ("64", 64.0), (".5u", 0.5e-6), ("1e-3", 1e-3)],
)
def test_suffixes(text, value):
    assert si.parse("x", text) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["1mA", "", "abc", "1..2", "nan", "inf", True])
def test_garbled_numbers_are_refused(text):
    with pytest.raises(si.ValueFormatError):
        si.parse("x", text)


@pytest.mark.parametrize(
    "value, text", [(9.2494e-3, "9.2494e-3"), (847.62e-15, "847.62e-15"), (999.999e-15, "1.0000e-12"), (64.0, "64.000")]
)
def test_engineering_notation(value, text):
    assert si.engineering(value) == text


# mirror pole of the input stage

def _single_pole_point(**extra):
    return nmc.Point(gm1=1e-3, gm2=1e-3, gm3=1e-2, cm1=1e-12, cm2=1e-12, cl=2e-12, r1=1e6, r2=1e5, r3=1e4, **extra)


def test_no_mirror_pole_changes_nothing():
    plain = nmc.full_response(_single_pole_point())
    far = nmc.full_response(_single_pole_point(mirror=math.inf))
    assert far == plain


def test_mirror_pole_costs_its_phase_by_hand():
    plain = nmc.full_response(_single_pole_point())
    pole = 4 * plain.ugf
    slowed = nmc.full_response(_single_pole_point(mirror=pole))
    frequency = np.array([slowed.ugf])
    ratio = nmc.loop_gain(_single_pole_point(mirror=pole), frequency) / nmc.loop_gain(_single_pole_point(), frequency)
    assert -np.degrees(np.angle(ratio[0])) == pytest.approx(math.degrees(math.atan(slowed.ugf / pole)), rel=1e-9)
    assert abs(ratio[0]) == pytest.approx(1 / math.hypot(1, slowed.ugf / pole), rel=1e-9)
    assert plain.pm - slowed.pm == pytest.approx(12.6, abs=0.1)
    assert slowed.gain_db == pytest.approx(plain.gain_db, abs=1e-9)


def test_mirror_pole_leaves_the_damping_of_the_pair():
    assert nmc.damping_full(_single_pole_point(mirror=1e8)) == nmc.damping_full(_single_pole_point())


@pytest.mark.parametrize("value", [0.0, -1e8])
def test_mirror_pole_must_be_positive(value):
    with pytest.raises(nmc.NmcError, match="mirror"):
        nmc.full_response(_single_pole_point(mirror=value))


def test_search_needs_more_cm1_behind_a_mirror_pole():
    free = nmc.search(1e-3, 1e-2, 2e-12, 0.7, 60.0, c1=50e-15, c2=50e-15, gains_db=(30.0,), ratio=8.0)
    slowed = nmc.search(1e-3, 1e-2, 2e-12, 0.7, 60.0, c1=50e-15, c2=50e-15, gains_db=(30.0,), ratio=8.0, mirror=3 * free.ugf)
    assert slowed.cm1 > free.cm1
    assert slowed.pm == pytest.approx(60.0, abs=0.01)
