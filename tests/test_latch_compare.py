import math
from pathlib import Path

import pytest

from serac_miller import ngspice, sizing_record, stage_sizing, stages, targets

ROOT = Path(__file__).resolve().parents[1]
BENCH = (ROOT / "benches" / "latch.sp").read_text()
CELLS = tuple(ROOT / "cells" / f"{name}.spice" for name in ("ota3_pair", "ota3_mirror_open", "ota3_load1"))
RECORD = sizing_record.load(ROOT / "designs" / "ota3" / "sizing.json")
LIMITS = ROOT / "signoff" / "ota3.limits.toml"
PROJECT = ROOT / "signoff" / "ota3.toml"
PRINTED = 'echo "latch_gain = $&latch_gain"'
FIGURES = ("gate_passes", "latch_gain", "itail_ua")
TOLERANCE = 0.10


def corner(name):
    corners = {entry.name: entry for entry in targets.read_limits(LIMITS, PROJECT).corners}
    return corners[name]


def run_bench(folder, at, bench=BENCH):
    job = ngspice.bench_job(bench, at, CELLS, FIGURES, "latch.sp")
    return ngspice.run_all([job], folder, workers=1)[0].figures


def tool_latch(tables, at):
    devices = {
        name: stages.Device(entry["kind"], entry["l"], entry["w"] / entry["fingers"], entry["fingers"])
        for name, entry in RECORD["devices"].items()
    }
    tail = RECORD["bias"]["tail_ua"] * 1e-6
    return stage_sizing.stage1_at(tables, at, devices, tail)["latch"]


def miss(tool, bench):
    """Relative distance of the tool's figure from the bench's; a bench figure that is not a positive number raises."""
    if not (isinstance(bench, float) and math.isfinite(bench) and bench > 0):
        raise ValueError(f"bench latch_gain {bench!r} is not a positive number")
    if not (isinstance(tool, float) and math.isfinite(tool)):
        raise ValueError(f"tool latch gain {tool!r} is not a number")
    return abs(tool - bench) / bench


# tool against the bench

def test_tool_latch_gain_agrees_with_the_bench_at_tt(tables, tmp_path):
    at = corner("tt")
    figures = run_bench(tmp_path, at)
    assert len(figures["latch_gain"]) == 1
    bench = figures["latch_gain"][0]
    tool = tool_latch(tables, at)
    assert miss(tool, bench) <= TOLERANCE, f"tool {tool:.4g}, bench {bench:.4g}"


# the bench output

def test_missing_latch_gain_line_fails(tmp_path):
    assert BENCH.count(PRINTED) == 1
    bench = BENCH.replace(PRINTED + "\n", "")
    with pytest.raises(ngspice.NgspiceError, match="no latch_gain in the output"):
        run_bench(tmp_path, corner("tt"), bench)


def test_garbled_latch_gain_line_fails(tmp_path):
    bench = BENCH.replace(PRINTED, 'echo "latch_gain = none"')
    with pytest.raises(ngspice.NgspiceError, match="cannot read 'latch_gain = none'"):
        run_bench(tmp_path, corner("tt"), bench)


# the comparison

@pytest.mark.parametrize("tool", [1.0999, 0.9001])
def test_a_figure_just_inside_ten_percent_agrees(tool):
    assert miss(tool, 1.0) <= TOLERANCE


@pytest.mark.parametrize("tool", [1.1001, 0.8999])
def test_a_figure_just_past_ten_percent_misses(tool):
    assert miss(tool, 1.0) > TOLERANCE


@pytest.mark.parametrize("tool, bench", [(0.02, 0.0), (0.02, -0.01), (0.02, math.nan), (0.02, None), (math.nan, 0.02)])
def test_a_bench_or_tool_figure_that_is_not_a_gain_fails(tool, bench):
    with pytest.raises(ValueError, match="latch"):
        miss(tool, bench)
