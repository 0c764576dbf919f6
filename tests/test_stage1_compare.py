"""The stage-1 model's mirror gain and mirror pole against the stage-1 bench on the schematic."""

import math
from pathlib import Path

import pytest

from serac_miller import ngspice, sizing_record, stage_sizing, stages, targets

ROOT = Path(__file__).resolve().parents[1]
BENCH = (ROOT / "benches" / "stage1.sp").read_text()
CELLS = tuple(ROOT / "cells" / f"{name}.spice" for name in ("ota3_pair", "ota3_mirror", "ota3_load1", "ota3_stage1"))
RECORD = sizing_record.load(ROOT / "designs" / "ota3" / "sizing.json")
LIMITS = ROOT / "signoff" / "ota3.limits.toml"
PROJECT = ROOT / "signoff" / "ota3.toml"
CORNERS = ("tt", "ss_m40_1v08", "sf_m40_1v08")
FIGURES = ("gm_us", "bw_mhz", "gm_pair_us", "mirror_gain")
TOLERANCE = 0.10


def agrees(model, bench, tolerance):
    """True when bench lies within tolerance of model, as a fraction of model."""
    for name, value in (("model", model), ("bench", bench), ("tolerance", tolerance)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"agrees: {name} {value!r} must be a positive number")
    return abs(bench - model) <= tolerance * model


def corner(name):
    return {entry.name: entry for entry in targets.read_limits(LIMITS, PROJECT).corners}[name]


def model_figures(tables, at):
    devices = {name: stages.Device(entry["kind"], entry["l"], entry["w"] / entry["fingers"], entry["fingers"])
               for name, entry in RECORD["devices"].items()}
    return stage_sizing.stage1_at(tables, at, devices, RECORD["bias"]["tail_ua"] * 1e-6)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    jobs = [ngspice.bench_job(BENCH, corner(name), CELLS, FIGURES, "stage1.sp") for name in CORNERS]
    results = ngspice.run_all(jobs, tmp_path_factory.mktemp("stage1"))
    return {name: result.figures for name, result in zip(CORNERS, results, strict=True)}


# model against bench

@pytest.mark.parametrize("name", CORNERS)
def test_mirror_gain_agrees_with_the_bench(tables, bench, name):
    model = float(model_figures(tables, corner(name))["mirror_gain"])
    measured = bench[name]["mirror_gain"][0]
    print(f"{name}: mirror gain, model {model:.4f}, bench {measured:.4f}")
    assert agrees(model, measured, TOLERANCE), f"{name}: model {model:.4g}, bench {measured:.4g}"


@pytest.mark.parametrize("name", CORNERS)
def test_mirror_pole_agrees_with_the_bench_bandwidth(tables, bench, name):
    model = float(model_figures(tables, corner(name))["mirror_pole"]) / 1e6
    measured = bench[name]["bw_mhz"][0]
    print(f"{name}: stage-1 bandwidth, model {model:.2f} MHz, bench {measured:.2f} MHz")
    assert agrees(model, measured, TOLERANCE), f"{name}: model {model:.4g} MHz, bench {measured:.4g} MHz"


# the comparison itself

@pytest.mark.parametrize("model, bench, holds", [
    (100.0, 109.9, True), (100.0, 110.1, False),
    (100.0, 90.1, True), (100.0, 89.9, False),
    (110.1, 100.0, True),
    (90.5, 100.0, False), (100.0, 90.5, True),
])
def test_agreement_just_past_each_end(model, bench, holds):
    assert agrees(model, bench, TOLERANCE) == holds


@pytest.mark.parametrize("model, bench, tolerance", [
    (None, 1.0, 0.1), (1.0, "1.0", 0.1), (True, 1.0, 0.1), (1.0, math.nan, 0.1), (math.inf, 1.0, 0.1),
    (0.0, 1.0, 0.1), (1.0, 0.0, 0.1), (-1.0, 1.0, 0.1), (1.0, -1.0, 0.1), (1.0, 1.0, 0.0), (1.0, 1.0, -0.1),
])
def test_a_figure_that_is_not_positive_fails(model, bench, tolerance):
    with pytest.raises(ValueError, match="agrees"):
        agrees(model, bench, tolerance)


# bench figures that go missing

PAIR_LINE = 'echo "gm_pair_us = $gm_pair_us"\n'
REPLICA_LINE = "xr1 d1 g1 s1 b1 "


def run_tt(folder, bench):
    job = ngspice.bench_job(bench, corner("tt"), CELLS, FIGURES, "stage1.sp")
    return ngspice.run_all([job], folder, workers=1)[0].figures


def test_missing_gm_pair_line_fails(tmp_path):
    assert BENCH.count(PAIR_LINE) == 1
    with pytest.raises(ngspice.NgspiceError, match="no gm_pair_us in the output"):
        run_tt(tmp_path, BENCH.replace(PAIR_LINE, ""))


def test_missing_input_replica_fails(tmp_path):
    lines = BENCH.splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(REPLICA_LINE)]
    assert len(kept) == len(lines) - 1
    with pytest.raises(ngspice.NgspiceError, match="gm_pair_us"):
        run_tt(tmp_path, "".join(kept))


# square-law stack at the class AB mirror ratio of the paper

def square_law_stack(ratio, current=20e-6, overdrive=0.15, threshold=0.4):
    """Diode M3a in saturation over the triode M3b, both gates at V_L, M3b of ratio times the W/L of M3a.

    M3a has no output conductance or body effect, so x = VDS of M3b over Vov of M3a solves 2 ratio (x + x^2 / 2) = 1.
    """
    x = math.sqrt(1 + 1 / ratio) - 1
    beta_a = 2 * current / overdrive**2
    beta_b = ratio * beta_a
    vds_b = x * overdrive
    overdrive_b = overdrive + vds_b
    top = stages.Bias(
        id=current, vgs=threshold + overdrive, vds=threshold + overdrive, vsb=vds_b, gm=2 * current / overdrive,
        gds=1e-12, gmb=0.0, cgg=0.0, cgd=0.0, cdd=0.0, vdsat=overdrive, vth=threshold, flagged=False,
    )
    bottom = stages.Bias(
        id=beta_b * (overdrive_b * vds_b - vds_b**2 / 2), vgs=threshold + overdrive_b, vds=vds_b, vsb=0.0,
        gm=beta_b * vds_b, gds=beta_b * (overdrive_b - vds_b), gmb=0.0, cgg=0.0, cgd=0.0, cdd=0.0,
        vdsat=overdrive_b, vth=threshold, flagged=False,
    )
    return stages.Stack(top=top, bottom=bottom, node=vds_b), x


def mirror_gain(stack):
    # the square-law pair has no output conductance, and M5a in saturation repeats the diode stack
    self_term, cross = stages.diode_conductances(stack)
    return stages.output_transconductance(stack) / (self_term - cross)


def test_square_law_stack_carries_one_current():
    stack, _ = square_law_stack(2.0)
    assert stack.bottom.id == pytest.approx(stack.top.id, rel=1e-9)


def test_mirror_gain_at_twice_the_diode_w_over_l():
    stack, x = square_law_stack(2.0)
    assert x == pytest.approx(0.2247, abs=1e-4)
    assert stack.bottom.gm / stack.bottom.gds == pytest.approx(x, rel=1e-9)
    assert mirror_gain(stack) == pytest.approx(1.58, rel=0.01)


def test_mirror_gain_matches_the_paper_gbw():
    # Table 1 of "A three-stage NMC operational amplifier with enhanced slew rate for switched-capacitor circuits":
    # 193.6 MHz GBW against gm1 / (2 pi Cm1) with gm1 = 0.62 mA/V and Cm1 = 0.8 pF
    pair_only = 0.62e-3 / (2 * math.pi * 0.8e-12) / 1e6
    assert pair_only == pytest.approx(123.3, abs=0.1)
    stack, _ = square_law_stack(2.0)
    assert mirror_gain(stack) == pytest.approx(193.6 / pair_only, rel=0.02)
