"""The settling model against the sh bench on the schematic at tt, ss_m40_1v08, sf_m40_1v08 and the model's worst
corner: a 1 V step for the slew, the stage-1 CM fall, the held error and the output devices at the end of the hold, and
a 50 mV step for the linear part, as the error at fixed times in the hold."""

import math
import os
import tomllib
from pathlib import Path

import pytest

from serac_miller import ngspice, plan, settling, sizing_record, targets

ROOT = Path(__file__).resolve().parents[1]
BENCH = (ROOT / "benches" / "sh.sp").read_text()
RECORD = sizing_record.load(ROOT / "designs" / "ota3" / "sizing.json")
SPEC = ROOT / "designs" / "ota3" / "spec.toml"
LIMITS = ROOT / "signoff" / "ota3.limits.toml"
PROJECT = ROOT / "signoff" / "ota3.toml"
TOLERANCE = 0.25
SMALL = 0.05
FIXED = ("tt", "ss_m40_1v08", "sf_m40_1v08")
TIMES = (5, 10, 15, 20, 30)
LARGE = ("slew_vus", "held_error_pct", "cm1_excursion_pos_mv", "m13_vds_pos_v", "m14_vds_pos_v", "m15_vds_pos_v",
         "m16_vds_pos_v")
SMALL_FIGURES = tuple(f"error_{time}ns_pct" for time in TIMES)


# the model's worst corner by the sizing record; it is compared once when it is one of the fixed corners
WORST = RECORD["plan"]["predicted_settle_corner"]
CORNERS = FIXED if WORST in FIXED else (*FIXED, WORST)


def agrees(model, bench, tolerance=TOLERANCE):
    """The model within tolerance of the bench, relative to the bench."""
    for name, value in (("model", model), ("bench", bench)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name}: expected a finite number, found {value!r}")
    if bench == 0:
        raise ValueError("bench: a figure of 0 leaves no relative tolerance")
    return abs(model - bench) <= tolerance * abs(bench)


def corner(name):
    return {entry.name: entry for entry in targets.read_limits(LIMITS, PROJECT).corners}[name]


def cells():
    names = tomllib.loads(PROJECT.read_text())["library"]["cells"]
    return tuple(ROOT / "cells" / f"{name}.spice" for name in names)


def bench_text(step):
    text = BENCH.replace(".param step = 1\n", f".param step = {step!r}\n")
    assert text != BENCH or step == 1
    return text


@pytest.fixture(scope="session")
def predicted(tables, tmp_path_factory):
    spec = targets.read_spec(SPEC)
    limits = targets.read_limits(LIMITS, PROJECT)
    folder = tmp_path_factory.mktemp("bias")
    operating = plan.from_record(tables, RECORD, spec, limits, CORNERS, os.environ["PDK_ROOT"], folder)
    return {item.corner: settling.predict(tables, item) for item in operating}


@pytest.fixture(scope="session")
def measured(tmp_path_factory):
    jobs = []
    for name in CORNERS:
        at = corner(name)
        large = ngspice.bench_job(bench_text(1.0), at, cells(), LARGE, "sh.sp")
        jobs.append(ngspice.Job(large.deck, name, files=large.files, expect=LARGE, name="sh.sp", may_fail=("slew_vus",)))
        small = ngspice.bench_job(bench_text(SMALL), at, cells(), SMALL_FIGURES, "sh.sp")
        jobs.append(ngspice.Job(small.deck, name, files=small.files, expect=SMALL_FIGURES, name="sh.sp", may_fail=("slew_vus",)))
    results = ngspice.run_all(jobs, tmp_path_factory.mktemp("sh"), workers=2)
    figures = {}
    for index, name in enumerate(CORNERS):
        figures[name, "large"] = results[2 * index].figures
        figures[name, "small"] = results[2 * index + 1].figures
    return figures


def side_by_side(name, model, bench):
    print(f"{name}: model {model:.4g}, bench {bench:.4g}")
    return agrees(model, bench)


# the large step

@pytest.mark.parametrize("at", CORNERS)
def test_slew_of_the_positive_edge(at, predicted, measured):
    bench = measured[at, "large"]["slew_vus"][0]
    model = predicted[at].slew_vus["pos"]
    assert math.isfinite(bench), f"{at}: the bench's positive edge never reaches 90 % of its step within the hold"
    assert side_by_side(f"{at} slew_vus", model, bench)


@pytest.mark.parametrize("at", CORNERS)
def test_stage1_cm_fall_of_the_positive_edge(at, predicted, measured):
    bench = measured[at, "large"]["cm1_excursion_pos_mv"][0]
    assert side_by_side(f"{at} cm1_excursion_mv", predicted[at].cm1_excursion_mv, bench)


@pytest.mark.parametrize("at", CORNERS)
def test_held_error(at, predicted, measured):
    bench = measured[at, "large"]["held_error_pct"][0]
    assert side_by_side(f"{at} held_error_pct", predicted[at].held_error_pct, bench)


@pytest.mark.parametrize("device", ["M13", "M14", "M15", "M16"])
@pytest.mark.parametrize("at", CORNERS)
def test_output_device_at_the_end_of_the_positive_hold(at, device, predicted, measured):
    bench = measured[at, "large"][f"{device.lower()}_vds_pos_v"][0]
    assert side_by_side(f"{at} {device} vds", predicted[at].held_vds[device], bench)


# the small step

@pytest.mark.parametrize("time", TIMES)
@pytest.mark.parametrize("at", CORNERS)
def test_small_step_error(at, time, predicted, measured):
    bench = measured[at, "small"][f"error_{time}ns_pct"][0] / 100
    assert side_by_side(f"{at} error at {time} ns", predicted[at].errors[time], bench)


# the comparison itself

@pytest.mark.parametrize("model, bench, holds", [
    (75.1, 100.0, True), (74.9, 100.0, False), (124.9, 100.0, True), (125.1, 100.0, False),
    (100.0, 75.1, False), (100.0, 133.0, True), (-0.9, -1.0, True), (0.9, -1.0, False),
])
def test_agreement_just_past_each_end(model, bench, holds):
    assert agrees(model, bench) == holds


@pytest.mark.parametrize("model, bench", [(1.0, 0.0), (math.nan, 1.0), (1.0, math.inf), (None, 1.0), ("1", 1.0), (True, 1.0)])
def test_a_figure_that_is_not_a_number_is_refused(model, bench):
    with pytest.raises(ValueError):
        agrees(model, bench)
