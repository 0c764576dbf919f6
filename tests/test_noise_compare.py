"""The noise bench at tt against a thermal-noise estimate from the gm of stage 1's devices."""

import math
import tomllib
from pathlib import Path

import pytest

from serac_miller import ngspice, targets

ROOT = Path(__file__).resolve().parents[1]
BENCH = (ROOT / "benches" / "noise.sp").read_text()
LIMITS = ROOT / "signoff" / "ota3.limits.toml"
PROJECT = ROOT / "signoff" / "ota3.toml"
CELLS = tuple(ROOT / "cells" / f"{name}.spice" for name in tomllib.loads(PROJECT.read_text())["library"]["cells"])

BOLTZMANN = 1.380649e-23
GAMMA = 2 / 3
# the estimate leaves out flicker noise, the triode devices and the later stages, so it stands below the bench
LOWEST, HIGHEST = 1.0, 1.5

DEVICES = {
    "gm_m1": "m.xdut.xs1.x1.xm1.msky130_fd_pr__pfet_01v8_lvt",
    "gm_m3a": "m.xdut.xs1.x2.xm3a.msky130_fd_pr__nfet_01v8_lvt",
    "gm_m5a": "m.xdut.xs1.x2.xm5a.msky130_fd_pr__nfet_01v8_lvt",
    "gm_m7": "m.xdut.xs1.x3.xm7.msky130_fd_pr__pfet_01v8_lvt",
}


def corner(name):
    return {entry.name: entry for entry in targets.read_limits(LIMITS, PROJECT).corners}[name]


def with_gm_lines(bench):
    lines = "".join(f"let {name} = @{device}[gm]\necho \"{name} = $&{name}\"\n" for name, device in DEVICES.items())
    assert bench.count("\nop\n") == 1
    return bench.replace("\nop\n", "\nop\n" + lines)


def hand_noise_nv(gm_pair, gm_others, temp_c):
    """Differential input-referred thermal noise of stage 1: each side's drain noise currents over the pair's gm."""
    if not all(isinstance(value, float) and value > 0 for value in (gm_pair, *gm_others)):
        raise ValueError(f"noise estimate: gm values must be positive numbers, found {gm_pair!r} and {gm_others!r}")
    four_kt = 4 * BOLTZMANN * (temp_c + 273.15)
    return math.sqrt(2 * four_kt * GAMMA * (gm_pair + sum(gm_others))) / gm_pair * 1e9


def stands(estimate, bench):
    if not (isinstance(estimate, float) and estimate > 0 and isinstance(bench, float) and bench > 0):
        raise ValueError(f"noise: estimate {estimate!r} and bench {bench!r} must be positive numbers")
    return LOWEST <= bench / estimate <= HIGHEST


def test_bench_lies_just_above_the_estimate_at_tt(tmp_path):
    at = corner("tt")
    job = ngspice.bench_job(with_gm_lines(BENCH), at, CELLS, ("noise_nv", *DEVICES), "noise.sp")
    figures = {name: values[0] for name, values in ngspice.run_all([job], tmp_path, workers=1)[0].figures.items()}
    estimate = hand_noise_nv(figures["gm_m1"], [figures["gm_m3a"], figures["gm_m5a"], figures["gm_m7"]], at.temp)
    assert stands(estimate, figures["noise_nv"]), f"estimate {estimate:.3g}, bench {figures['noise_nv']:.3g} nV/rtHz"


def test_estimate_of_a_lone_pair_device():
    # 1 mA/V at 27 C: 2 * 4kT * 2/3 / gm is 2.21e-17 V^2/Hz
    assert hand_noise_nv(1e-3, [], 27.0) == pytest.approx(4.70, abs=0.01)


@pytest.mark.parametrize("bench, holds", [(9.99, False), (10.01, True), (14.99, True), (15.01, False)])
def test_bench_just_past_each_end(bench, holds):
    assert stands(10.0, bench) == holds


@pytest.mark.parametrize("gm_pair, gm_others", [(0.0, [1e-3]), (1e-3, [-1e-4]), (1e-3, [None]), ("1e-3", [])])
def test_a_gm_that_is_not_positive_fails(gm_pair, gm_others):
    with pytest.raises(ValueError, match="gm values"):
        hand_noise_nv(gm_pair, gm_others, 27.0)


@pytest.mark.parametrize("estimate, bench", [(10.0, 0.0), (0.0, 10.0), (10.0, float("nan")), (10.0, None)])
def test_a_figure_that_is_not_a_noise_fails(estimate, bench):
    with pytest.raises(ValueError, match="noise"):
        stands(estimate, bench)


def test_missing_noise_line_fails(tmp_path):
    printed = 'echo "noise_nv = $&noise_nv"\n'
    assert BENCH.count(printed) == 1
    job = ngspice.bench_job(BENCH.replace(printed, ""), corner("tt"), CELLS, ("noise_nv",), "noise.sp")
    with pytest.raises(ngspice.NgspiceError, match="no noise_nv in the output"):
        ngspice.run_all([job], tmp_path, workers=1)
