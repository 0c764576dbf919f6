"""The sizing's boost estimate against the stage-1 bench on the schematic, at the corner where boost is least."""

from pathlib import Path

import pytest

from serac_miller import ngspice, sizing_record, stage_sizing, stages, targets

ROOT = Path(__file__).resolve().parents[1]
BENCH = (ROOT / "benches" / "stage1.sp").read_text()
CELLS = tuple(ROOT / "cells" / f"{name}.spice" for name in ("ota3_pair", "ota3_mirror", "ota3_load1", "ota3_stage1"))
RECORD = sizing_record.load(ROOT / "designs" / "ota3" / "sizing.json")
LIMITS = ROOT / "signoff" / "ota3.limits.toml"
PROJECT = ROOT / "signoff" / "ota3.toml"
# the estimate stood 1.09 to 1.36 times below the bench for ten mirror sizes at fs_125_1v08
LOWEST, HIGHEST = 1.0, 1.5


def corner(name):
    return {entry.name: entry for entry in targets.read_limits(LIMITS, PROJECT).corners}[name]


def bench_boost(folder, at, bench=BENCH):
    job = ngspice.bench_job(bench, at, CELLS, ("boost",), "stage1.sp")
    return min(ngspice.run_all([job], folder, workers=1)[0].figures["boost"])


def tool_boost(tables, at):
    devices = {name: stages.Device(entry["kind"], entry["l"], entry["w"] / entry["fingers"], entry["fingers"])
               for name, entry in RECORD["devices"].items()}
    return stage_sizing.stage1_at(tables, at, devices, RECORD["bias"]["tail_ua"] * 1e-6)["boost"]


def under(tool, bench):
    """bench over tool, which must lie between LOWEST and HIGHEST for the estimate to stand as a lower bound."""
    if not (isinstance(tool, float) and tool > 0 and isinstance(bench, float) and bench > 0):
        raise ValueError(f"boost: tool {tool!r} and bench {bench!r} must be positive numbers")
    return LOWEST <= bench / tool <= HIGHEST


def test_boost_estimate_stands_below_the_bench_at_fs_125_1v08(tables, tmp_path):
    at = corner("fs_125_1v08")
    bench, tool = bench_boost(tmp_path, at), tool_boost(tables, at)
    assert under(tool, bench), f"tool {tool:.3g}, bench {bench:.3g}"


@pytest.mark.parametrize("tool, bench, holds", [(5.0, 4.99, False), (5.0, 5.01, True), (5.0, 7.49, True), (5.0, 7.51, False)])
def test_estimate_just_past_each_end(tool, bench, holds):
    assert under(tool, bench) == holds


@pytest.mark.parametrize("tool, bench", [(5.0, 0.0), (0.0, 5.0), (5.0, None), ("5", 6.0)])
def test_a_figure_that_is_not_a_boost_fails(tool, bench):
    with pytest.raises(ValueError, match="boost"):
        under(tool, bench)


PRINTED = 'echo "boost = $&boost_p"\necho "boost = $&boost_n"\n'


def test_missing_boost_line_fails(tmp_path):
    assert BENCH.count(PRINTED) == 1
    with pytest.raises(ngspice.NgspiceError, match="no boost in the output"):
        bench_boost(tmp_path, corner("tt"), BENCH.replace(PRINTED, ""))
