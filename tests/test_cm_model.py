"""The sizing report's CM loop crossing against the cm loop bench at tt, on the schematic."""
import re
import tomllib
from pathlib import Path

import pytest

from serac_miller import ngspice, targets

ROOT = Path(__file__).resolve().parents[1]
BENCH = (ROOT / "benches" / "cmloop.sp").read_text()
REPORT = ROOT / "doc" / "ota3_sizing.rst"
LIMITS = ROOT / "signoff" / "ota3.limits.toml"
PROJECT = ROOT / "signoff" / "ota3.toml"
FIGURES = ("cm_gain_db", "cm_ugf_mhz", "cm_pm_deg")
# the model keeps the mid-band integrator only, so it may sit within this factor of the bench either way
AGREEMENT = 1.3


def reported_crossing(text, corner):
    """Crossing (MHz) at a corner from the report's CM loop table."""
    section = text.partition("CM loop of CMFB 2\n")[2]
    if not section:
        raise ValueError("the report has no CM loop table")
    match = re.search(rf"^{re.escape(corner)}\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s*$", section, re.M)
    if not match:
        raise ValueError(f"the CM loop table has no row for {corner}")
    return float(match.group(2))


def agrees(model, bench):
    if not (model > 0 and bench > 0):
        return False
    return 1 / AGREEMENT <= model / bench <= AGREEMENT


def test_model_crossing_agrees_with_the_bench_at_tt(tmp_path):
    at = {entry.name: entry for entry in targets.read_limits(LIMITS, PROJECT).corners}["tt"]
    names = tomllib.loads(PROJECT.read_text())["library"]["cells"]
    cells = tuple(ROOT / "cells" / f"{name}.spice" for name in names)
    result = ngspice.run_all([ngspice.bench_job(BENCH, at, cells, FIGURES, "cmloop.sp")], tmp_path, workers=1)[0]
    bench = result.figures["cm_ugf_mhz"][0]
    model = reported_crossing(REPORT.read_text(), "tt")
    print(f"tt: cm crossing {model} MHz in the report, {bench:.2f} MHz from the bench")
    assert agrees(model, bench)


@pytest.mark.parametrize("model, bench, expected", [
    (10.0, 10.0 * AGREEMENT * 0.999, True), (10.0, 10.0 * AGREEMENT * 1.001, False),
    (10.0 * AGREEMENT * 0.999, 10.0, True), (10.0 * AGREEMENT * 1.001, 10.0, False),
    (20.0, 10.0, False), (10.0, 20.0, False), (-5.0, 10.0, False), (10.0, 0.0, False),
])
def test_agreement_in_both_orders(model, bench, expected):
    assert agrees(model, bench) is expected


def test_report_without_the_table_fails():
    with pytest.raises(ValueError, match="no CM loop table"):
        reported_crossing("ota3 sizing report\n\nnothing else\n", "tt")


def test_report_without_the_corner_fails():
    text = "CM loop of CMFB 2\n\ncorner  net uS  crossing MHz  feed-forward\nss      100     12.0          2.0\n"
    with pytest.raises(ValueError, match="no row for tt"):
        reported_crossing(text, "tt")


def test_garbled_row_fails():
    text = "CM loop of CMFB 2\n\ntt      100     twelve        2.0\n"
    with pytest.raises(ValueError):
        reported_crossing(text, "tt")
