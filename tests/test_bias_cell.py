import json
import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from serac_miller import elements, gmid, ngspice, support_sizing, targets
from serac_miller.stages import Device

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
RECORD = json.loads((ROOT / "designs" / "ota3" / "sizing.json").read_text())
LIMITS = targets.read_limits(ROOT / "signoff" / "ota3.limits.toml", ROOT / "signoff" / "ota3.toml")
CORNERS = [corner for corner in LIMITS.corners if corner.name in ("tt", "ss_m40_1v08")]
TT = CORNERS[0]
SHARE = 0.25
AREA, GROWTH = 2e-15, 0.15


# the bias cell alone

@pytest.fixture(scope="module")
def bias_run(tmp_path_factory):
    """The scales of the record's bias cell at tt and ss_m40_1v08, and the figures that its runs printed."""
    folder = tmp_path_factory.mktemp("bias")
    printed = []
    run_all = ngspice.run_all

    def spy(jobs, where, workers=None):
        results = run_all(jobs, where, workers=workers)
        printed.extend(results)
        return results

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(ngspice, "run_all", spy)
        scale = support_sizing.bias_cell_scale(RECORD["support"], CORNERS, SHARE, folder, workers=1)
    return scale, {result.corner: result.figures for result in printed}


@pytest.fixture(scope="module")
def plain_op(tmp_path_factory):
    """cells/ota3_bias.spice at tt in a deck of its own."""
    folder = tmp_path_factory.mktemp("plain")
    job = ngspice.Job((CASES / "bias_cell_op.sp").read_text(), "tt", name="bias_cell_op.sp",
                      files=(("corner.spice", ngspice.header(TT.process, TT.temp)), ROOT / "cells" / "ota3_bias.spice"),
                      expect=("supply_ua", "sink_ua", "tail_gate"))
    return ngspice.run_all([job], folder, workers=1)[0].figures


def test_bias_cell_agrees_with_a_plain_operating_point(bias_run, plain_op):
    scale, printed = bias_run
    assert scale["tt"]["bias_a"] * 1e6 == pytest.approx(plain_op["supply_ua"][0], rel=1e-3)
    assert printed["tt"]["tail_ua"][0] == pytest.approx(plain_op["sink_ua"][0], rel=1e-3)
    assert scale["tt"]["tail_vsg"] == pytest.approx(TT.vdd - plain_op["tail_gate"][0], abs=1e-4)


def test_bias_cell_scales_by_its_tt_values(bias_run):
    scale, printed = bias_run
    for branch in ("tail", "stage2", "stage3", "bias"):
        assert scale["tt"][branch] == 1.0
    for branch in ("tail", "stage2", "stage3"):
        ratio = printed["ss_m40_1v08"][f"{branch}_ua"][0] / printed["tt"][f"{branch}_ua"][0]
        assert scale["ss_m40_1v08"][branch] == pytest.approx(ratio, rel=1e-9)
        assert scale["ss_m40_1v08"][f"{branch}_vsg_tt"] == scale["tt"][f"{branch}_vsg"]
    ss = scale["ss_m40_1v08"]
    assert ss["bias"] == pytest.approx(ss["bias_a"] / scale["tt"]["bias_a"], rel=1e-9)


def test_bias_cell_without_tt_is_refused(tmp_path):
    with pytest.raises(elements.SizingError, match="no tt"):
        support_sizing.bias_cell_scale(RECORD["support"], CORNERS[1:], SHARE, tmp_path, workers=1)


def fake_runs(monkeypatch, name=None, value=None):
    """Runs that print 0.5 for every figure, with one figure left out (value None) or set."""
    def run_all(jobs, folder, workers=None):
        results = []
        for job in jobs:
            figures = {wanted: [0.5] for wanted in job.expect}
            if name is not None:
                if value is None:
                    del figures[name]
                else:
                    figures[name] = [value]
            results.append(ngspice.Result(job.name, job.corner, Path(folder), figures))
        return results

    monkeypatch.setattr(ngspice, "run_all", run_all)


def test_bias_cell_with_every_figure_passes(monkeypatch, tmp_path):
    fake_runs(monkeypatch)
    scale = support_sizing.bias_cell_scale(RECORD["support"], CORNERS, SHARE, tmp_path, workers=1)
    assert scale["ss_m40_1v08"]["stage3"] == 1.0


@pytest.mark.parametrize("name", ["tail_ua", "stage3_gate", "cell_ua", "tail_node", "stage2_out", "node_vc2", "cm_gain"])
def test_bias_cell_missing_a_figure_is_refused(monkeypatch, tmp_path, name):
    fake_runs(monkeypatch, name)
    with pytest.raises(elements.SizingError, match=f"bias cell at tt: {name} missing from its operating point"):
        support_sizing.bias_cell_scale(RECORD["support"], CORNERS, SHARE, tmp_path, workers=1)


@pytest.mark.parametrize("name, value", [("stage2_ua", 0.0), ("cell_ua", -1e-3), ("node_vref1", math.nan),
                                         ("tail_gate", math.inf)])
def test_bias_cell_with_a_figure_not_positive_is_refused(monkeypatch, tmp_path, name, value):
    fake_runs(monkeypatch, name, value)
    with pytest.raises(elements.SizingError, match=f"{name} missing from its operating point"):
        support_sizing.bias_cell_scale(RECORD["support"], CORNERS, SHARE, tmp_path, workers=1)


def test_bias_cell_without_a_device_is_refused(tmp_path):
    support = {name: entry for name, entry in RECORD["support"].items() if name != "BB0"}
    with pytest.raises(elements.SizingError, match=r"support\.BB0: missing"):
        support_sizing.bias_cell_scale(support, CORNERS, SHARE, tmp_path, workers=1)


# supply current of the cell

SPEC = SimpleNamespace(bias_current=0.2e-3)


def test_bias_supply_takes_the_simulated_current():
    assert support_sizing.bias_supply(SPEC, {"bias": 0.5, "bias_a": 130e-6}) == 130e-6


def test_bias_supply_scales_the_budget_without_a_simulation():
    assert support_sizing.bias_supply(SPEC, {"bias": 0.5}) == pytest.approx(0.1e-3, rel=1e-12, abs=0)


def test_bias_supply_scales_the_budget_by_a_number():
    assert support_sizing.bias_supply(SPEC, 1.25) == pytest.approx(0.25e-3, rel=1e-12, abs=0)


# mirror outputs away from the diode's VDS

@pytest.fixture(scope="module")
def tables():
    return gmid.Tables(ROOT / gmid.TABLES)


M17 = Device("pfet_01v8_lvt", 0.5, 4.5, 310)


@pytest.mark.parametrize("corner", ["tt", "ss_m40_1v08", "ff_125_1v32"])
def test_mirror_output_above_the_diode_carries_more(tables, corner):
    vsg = 0.45
    assert support_sizing.mirror_factor(tables, corner, M17, vsg, vsg) == pytest.approx(1.0)
    assert support_sizing.mirror_factor(tables, corner, M17, vsg, vsg + 0.3) > 1.0
    assert support_sizing.mirror_factor(tables, corner, M17, vsg, vsg - 0.2) < 1.0


@pytest.mark.parametrize("first, second", [(0.25, 0.8), (0.8, 0.25)])
def test_mirror_factor_grows_with_vds_in_either_order(tables, first, second):
    one = support_sizing.mirror_factor(tables, "tt", M17, 0.45, first)
    other = support_sizing.mirror_factor(tables, "tt", M17, 0.45, second)
    assert (one > other) == (first > second)


BRANCH = {"stage2": 0.8, "stage2_vsg": 0.45, "stage2_vsg_tt": 0.45}


def test_mirrored_at_tt_is_the_branch_scale(tables):
    assert support_sizing.mirrored(tables, "tt", M17, BRANCH, "stage2", 0.3, 0.3) == pytest.approx(0.8, rel=1e-12)


@pytest.mark.parametrize("vds, vds_tt", [(0.6, 0.3), (0.3, 0.6)])
def test_mirrored_follows_vds_against_tt_in_either_order(tables, vds, vds_tt):
    value = support_sizing.mirrored(tables, "tt", M17, BRANCH, "stage2", vds, vds_tt)
    swapped = support_sizing.mirrored(tables, "tt", M17, BRANCH, "stage2", vds_tt, vds)
    assert (value > 0.8) == (vds > vds_tt)
    assert value * swapped == pytest.approx(0.8 ** 2, rel=1e-9)


def test_mirrored_normalises_to_the_tt_factor(tables):
    scale = {"stage2": 0.7, "stage2_vsg": 0.6, "stage2_vsg_tt": 0.45}
    value = support_sizing.mirrored(tables, "ss_m40_1v08", M17, scale, "stage2", 0.35, 0.6)
    here = support_sizing.mirror_factor(tables, "ss_m40_1v08", M17, 0.6, 0.35)
    there = support_sizing.mirror_factor(tables, "tt", M17, 0.45, 0.6)
    assert value == pytest.approx(0.7 * here / there, rel=1e-12)
    assert here < 1.0 < there


def test_mirrored_without_a_gate_is_the_branch_scale(tables):
    assert support_sizing.mirrored(tables, "tt", M17, {"stage2": 0.8}, "stage2", 0.6, 0.3) == 0.8


# capacitors of the CM networks on the stage outputs

def mim(w, l):
    return {"kind": "cap_mim_m3_1", "w": w, "l": l}


def test_support_loads_from_a_small_table():
    support = {"Cc1": mim(10.0, 20.0), "Cs1": mim(5.0, 5.0), "Cf2": mim(8.0, 8.0), "Cc2": mim(6.0, 6.0),
               "Cs2": mim(4.0, 3.0), "Cd2": mim(30.0, 30.0), "MS1n": {"kind": "nfet_01v8_lvt"}}
    stage1, output = support_sizing.support_loads(support, AREA, GROWTH)
    # 2 fF/um2 on (w + 0.15 um) (l + 0.15 um): 10.15 x 20.15 + 5.15^2 + 2 x 8.15^2 um2, then 6.15^2 + 4.15 x 3.15 um2
    assert stage1 == pytest.approx(2e-15 * (204.5225 + 26.5225 + 132.845), rel=1e-12, abs=0)
    assert output == pytest.approx(2e-15 * (37.8225 + 13.0725), rel=1e-12, abs=0)


def test_support_loads_without_capacitors_are_zero():
    assert support_sizing.support_loads({}, AREA, GROWTH) == (0.0, 0.0)
    stage1, output = support_sizing.support_loads({"Cc2": mim(6.0, 6.0)}, AREA, GROWTH)
    assert stage1 == 0.0
    assert output == pytest.approx(2e-15 * 37.8225, rel=1e-12, abs=0)


# replicas that follow M17 and M11

def nfet(w, l, fingers):
    return {"kind": "nfet_01v8_lvt", "w": w, "l": l, "fingers": fingers}


def pfet(w, l, fingers):
    return {"kind": "pfet_01v8_lvt", "w": w, "l": l, "fingers": fingers}


REPLICA = {
    "BQ9p": pfet(9.0, 0.5, 2),
    "BQ9k": nfet(18.0, 8.0, 12),
    "BNC2": nfet(4.5, 1.0, 1),
    "MI2": nfet(9.0, 1.0, 2),
    "MI1": pfet(16.0, 1.0, 4),
    "BC2": pfet(4.0, 1.0, 1),
}
M11 = Device("nfet_01v8_lvt", 1.0, 4.5, 4)


def chosen(m17_fingers):
    return {"M17": Device("pfet_01v8_lvt", 0.5, 4.5, m17_fingers), "M11": M11}


def test_replica_follows_m17_and_the_inverter_ratio():
    # M17 36 um over BQ9p 9 um, halved, times MI2 9 over M11 18: one BQ9k of 12 fingers
    support = support_sizing.replicas(REPLICA, chosen(8))
    assert support["BNC2"] == nfet(18.0, 8.0, 12)
    assert support["BC2"] == REPLICA["MI1"] and support["BC2"] is not support["MI1"]
    assert REPLICA["BNC2"] == nfet(4.5, 1.0, 1) and REPLICA["BC2"] == pfet(4.0, 1.0, 1)


@pytest.mark.parametrize("first, second", [(8, 16), (16, 8)])
def test_replica_fingers_are_proportional_to_m17_in_either_order(first, second):
    one = support_sizing.replicas(REPLICA, chosen(first))["BNC2"]
    other = support_sizing.replicas(REPLICA, chosen(second))["BNC2"]
    assert one["fingers"] * second == other["fingers"] * first
    assert one["w"] / one["fingers"] == other["w"] / other["fingers"] == 1.5


@pytest.mark.parametrize("name", ["BQ9p", "BQ9k", "BNC2", "MI2"])
def test_support_without_the_replica_comes_back_unchanged(name):
    support = {key: dict(entry) for key, entry in REPLICA.items() if key != name}
    assert support_sizing.replicas(support, chosen(8)) is support
    assert support == {key: entry for key, entry in REPLICA.items() if key != name}


def test_replica_never_drops_under_one_finger():
    assert support_sizing.replicas(REPLICA, chosen(2))["BNC2"]["fingers"] == 3
    support = dict(REPLICA, BQ9k=nfet(1.5, 8.0, 1))
    assert support_sizing.replicas(support, chosen(2))["BNC2"]["fingers"] == 1
