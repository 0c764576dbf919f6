"""The sizing's planned unity-gain frequency and damping against the loop bench at tt, on the schematic."""

import math
import os
import tomllib
from pathlib import Path

import numpy as np
import pytest

from serac_miller import loop_fit, ngspice, nmc, plan, sizing_record, targets

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
BENCH = (ROOT / "benches" / "loop.sp").read_text()
RECORD = sizing_record.load(ROOT / "designs" / "ota3" / "sizing.json")
LIMITS = ROOT / "signoff" / "ota3.limits.toml"
PROJECT = ROOT / "signoff" / "ota3.toml"
FIGURES = ("gain_db", "ugf_mhz", "pm_deg")
SWEEP = np.logspace(0, 10, 501)


def corner(name):
    return {entry.name: entry for entry in targets.read_limits(LIMITS, PROJECT).corners}[name]


def cells():
    names = tomllib.loads(PROJECT.read_text())["library"]["cells"]
    return tuple(ROOT / "cells" / f"{name}.spice" for name in names)


def run_bench(folder, at):
    job = ngspice.bench_job(BENCH, at, cells(), FIGURES, "loop.sp")
    result = ngspice.run_all([job], folder, workers=1)[0]
    return result.folder, {name: values[0] for name, values in result.figures.items()}


# against the bench

def test_plan_agrees_with_the_loop_bench_at_tt(tmp_path):
    folder, printed = run_bench(tmp_path, corner("tt"))
    fitted = loop_fit.fit(*loop_fit.read_loop_gain(folder / "loop_gain.txt"))
    plan = RECORD["plan"]
    print(f"tt: plan ugf {plan['ugf_mhz']} MHz, zeta {plan['zeta']}; bench ugf {printed['ugf_mhz']:.3f} MHz printed, "
          f"{fitted.ugf / 1e6:.3f} MHz fitted, zeta {fitted.zeta:.3f}, natural {fitted.natural / 1e6:.1f} MHz, "
          f"mirror {fitted.mirror / 1e6:.1f} MHz, residual {fitted.rms:.2g}")

    # the file holds the loop gain that the bench measured
    assert fitted.ugf / 1e6 == pytest.approx(printed["ugf_mhz"], rel=0.01)

    misses = [f"{name}: plan {planned:.4g}, bench {bench:.4g}"
              for name, planned, bench in (("ugf_mhz", plan["ugf_mhz"], fitted.ugf / 1e6), ("zeta", plan["zeta"], fitted.zeta))
              if not loop_fit.agrees(name, planned, bench)]
    assert not misses, "; ".join(misses)


# the tool's corner figures against the loop bench at the cold 1.08 V corners, where the mirror gain is largest

@pytest.mark.parametrize("name", ["ss_m40_1v08", "sf_m40_1v08"])
def test_corner_figures_agree_with_the_loop_bench(name, tables, tmp_path):
    spec = targets.read_spec(ROOT / "designs" / "ota3" / "spec.toml")
    limits = targets.read_limits(LIMITS, PROJECT)
    operating = plan.from_record(tables, RECORD, spec, limits, [name], os.environ["PDK_ROOT"], tmp_path / "bias")[0]
    folder, printed = run_bench(tmp_path, corner(name))
    fitted = loop_fit.fit(*loop_fit.read_loop_gain(folder / "loop_gain.txt"))
    tool = {"ugf_mhz": operating.figures["ugf"] / 1e6, "zeta": operating.figures["zeta"]}
    bench = {"ugf_mhz": fitted.ugf / 1e6, "zeta": fitted.zeta}
    print(f"{name}: tool ugf {tool['ugf_mhz']:.3f} MHz, zeta {tool['zeta']:.3f}; bench ugf {bench['ugf_mhz']:.3f} MHz, "
          f"zeta {bench['zeta']:.3f}, mirror {fitted.mirror / 1e6:.1f} MHz against the tool's "
          f"{operating.figures['mirror_pole'] / 1e6:.1f} MHz")
    misses = [f"{key}: tool {tool[key]:.4g}, bench {bench[key]:.4g}" for key in tool if not loop_fit.agrees(key, tool[key], bench[key])]
    assert not misses, "; ".join(misses)


# the fit on known responses

def equation_3(frequency, gm1, gm2, gm3, cm1, cm2, cl, gain_per_stage, mirror):
    """Loop gain -A(s) at unity feedback, A(s) as printed in equation (3), times 1/(1 + s/wm)."""
    r1, r2, r3 = (gain_per_stage / gm for gm in (gm1, gm2, gm3))
    s = 2j * math.pi * np.asarray(frequency)
    dc = -gm1 * r1 * gm2 * r2 * gm3 * r3
    numerator = 1 - cm2 / gm3 * s - cm1 * cm2 / (gm2 * gm3) * s**2
    pair = 1 + s * cm2 * (gm3 - gm2) / (gm2 * gm3) + s**2 * cm2 * cl / (gm2 * gm3)
    dominant = 1 + s * r1 * gm2 * r2 * gm3 * r3 * cm1
    return -dc * numerator / (dominant * pair * (1 + s / (2 * math.pi * mirror)))


PLAN_LIKE = dict(gm1=656e-6, gm2=943e-6, gm3=9.02e-3, cm1=5.21e-12, cm2=0.675e-12, cl=2.15e-12, gain_per_stage=40.0, mirror=63e6)
PAPER = dict(gm1=1e-3, gm2=2e-3, gm3=9.25e-3, cm1=1e-12, cm2=0.8e-12, cl=2e-12, gain_per_stage=100.0, mirror=600e6)


@pytest.mark.parametrize("values", [PLAN_LIKE, PAPER], ids=["plan_like", "paper"])
def test_fit_recovers_equation_3(values):
    gm2, gm3, cm2, cl = (values[key] for key in ("gm2", "gm3", "cm2", "cl"))
    natural = math.sqrt(gm2 * gm3 / (cm2 * cl))
    zeta = cm2 * (gm3 - gm2) / (gm2 * gm3) * natural / 2
    gain = equation_3(SWEEP, **values)
    fitted = loop_fit.fit(SWEEP, gain)

    assert fitted.zeta == pytest.approx(zeta, rel=1e-4)
    assert fitted.natural == pytest.approx(natural / (2 * math.pi), rel=1e-4)
    assert fitted.mirror == pytest.approx(values["mirror"], rel=1e-4)
    ratios = fitted.equation3()
    assert ratios["gm3_over_gm2"] == pytest.approx(gm3 / gm2, rel=1e-4)
    assert ratios["cm1_over_cm2"] == pytest.approx(values["cm1"] / cm2, rel=1e-4)
    assert ratios["cl_over_cm2"] == pytest.approx(cl / cm2, rel=1e-4)
    assert ratios["gbw"] == pytest.approx(values["gm1"] / (2 * math.pi * values["cm1"]), rel=1e-4)

    dense = np.logspace(6, 9, 300001)
    crossing = dense[np.argmax(np.abs(equation_3(dense, **values)) < 1)]
    assert fitted.ugf == pytest.approx(crossing, rel=1e-4)


def test_fit_reads_the_tool_damping_from_the_tool_response():
    # the tt point of the sizing, with node capacitances and the mirror pole, so not of the printed form
    point = nmc.Point(gm1=656.4e-6, gm2=943.2e-6, gm3=9.019e-3, cm1=5.2144e-12, cm2=0.6749e-12, cl=2.152e-12,
                      r1=171e3, r2=16.47e3, r3=2869.0, c1=0.2696e-12, c2=0.1927e-12, mirror=63.18e6)
    fitted = loop_fit.fit(SWEEP, nmc.loop_gain(point, SWEEP))
    assert fitted.zeta == pytest.approx(nmc.damping_full(point), rel=1e-4)
    assert fitted.ugf == pytest.approx(nmc.full_response(point).ugf, rel=1e-3)


# inputs that must fail

@pytest.mark.parametrize("case, message", [
    ("loop_gain_text_value.txt", "line 3 is not three numbers"),
    ("loop_gain_no_header.txt", "expected the header"),
    ("loop_gain_two_columns.txt", "line 2 holds 2 values"),
    ("loop_gain_missing.txt", "cannot be read"),
])
def test_garbled_or_missing_loop_gain_is_refused(case, message):
    with pytest.raises(loop_fit.FitError, match=message):
        loop_fit.read_loop_gain(CASES / case)


def test_positive_feedback_is_refused():
    with pytest.raises(loop_fit.FitError, match="loop sign is wrong"):
        loop_fit.fit(SWEEP, -equation_3(SWEEP, **PLAN_LIKE))


def test_value_that_is_not_finite_is_refused():
    gain = equation_3(SWEEP, **PLAN_LIKE)
    gain[200] = complex(math.nan, 0.0)
    with pytest.raises(loop_fit.FitError, match="not finite"):
        loop_fit.fit(SWEEP, gain)


def test_sweep_that_ends_inside_the_band_is_refused():
    short = SWEEP[SWEEP <= 100e6]
    with pytest.raises(loop_fit.FitError, match="below the band's top"):
        loop_fit.fit(short, equation_3(short, **PLAN_LIKE))


def test_response_that_equation_3_does_not_describe_is_refused():
    # a 5 ns delay adds 36 deg at 20 MHz that no pole or zero of the model follows
    delayed = equation_3(SWEEP, **PLAN_LIKE) * np.exp(-2j * math.pi * SWEEP * 5e-9)
    with pytest.raises(loop_fit.FitError, match="does not describe the loop"):
        loop_fit.fit(SWEEP, delayed)


def test_pole_that_the_band_does_not_fix_is_refused():
    values = dict(PLAN_LIKE, mirror=1e15)
    with pytest.raises(loop_fit.FitError, match="mirror ran to its bound"):
        loop_fit.fit(SWEEP, equation_3(SWEEP, **values))


# the 25 % agreement

@pytest.mark.parametrize("plan, bench, holds", [
    (12.49, 10.0, True), (12.51, 10.0, False),
    (7.51, 10.0, True), (7.49, 10.0, False),
])
def test_agreement_just_inside_and_just_past_25_percent(plan, bench, holds):
    assert loop_fit.agrees("ugf_mhz", plan, bench) == holds


@pytest.mark.parametrize("plan, bench", [(0.7, 0.0), (-0.7, 0.7), (0.7, None), ("0.7", 0.7), (0.7, math.nan), (True, 1.0)])
def test_agreement_refuses_what_is_not_a_figure(plan, bench):
    with pytest.raises(loop_fit.FitError, match="zeta"):
        loop_fit.agrees("zeta", plan, bench)
