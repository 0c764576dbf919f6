"""Unit cases of the settling model that a wrong model fails."""

import json
import math
import os
import re
import shutil
from pathlib import Path

import pytest

from serac_miller import gmid, plan, settling, sizing_record, stages, targets
from serac_miller.elements import SizingError

ROOT = Path(__file__).resolve().parents[1]
RECORD = sizing_record.load(ROOT / "designs" / "ota3" / "sizing.json")
SPEC = ROOT / "designs" / "ota3" / "spec.toml"
LIMITS = ROOT / "signoff" / "ota3.limits.toml"
PROJECT = ROOT / "signoff" / "ota3.toml"
FOLDER = ROOT / "build" / "tables"


def operating_at(tables, names, folder, record=RECORD):
    spec = targets.read_spec(SPEC)
    limits = targets.read_limits(LIMITS, PROJECT)
    return plan.from_record(tables, record, spec, limits, names, os.environ["PDK_ROOT"], folder)


@pytest.fixture(scope="session")
def tt(tables, tmp_path_factory):
    return operating_at(tables, ["tt"], tmp_path_factory.mktemp("bias"))[0]


# gain that held_error needs

# 70.79 and 69.15 dB, given to a tenth of a dB
@pytest.mark.parametrize("beta, gain", [(0.77, 70.8), (0.93, 69.2)])
def test_gain_target_at_the_feedback_factor(beta, gain):
    assert settling.gain_target_db(beta) == pytest.approx(gain, abs=0.06)


def test_gain_target_rises_as_beta_falls():
    assert settling.gain_target_db(0.5) - settling.gain_target_db(1.0) == pytest.approx(20 * math.log10(2), abs=1e-3)


@pytest.mark.parametrize("beta", [0.0, -0.5, 1.01, math.nan, "0.8"])
def test_a_feedback_factor_outside_0_to_1_is_refused(beta):
    with pytest.raises(ValueError, match="beta"):
        settling.gain_target_db(beta)


def test_an_injection_share_that_takes_the_whole_limit_is_refused():
    with pytest.raises(settling.SettlingError, match="injection"):
        settling.gain_target_db(0.8, limit=0.0005, injection=0.0005)


# stage-1 CM fall with CMFB 1 frozen

@pytest.mark.parametrize("quiescent, peak", [(80e-6, 320e-6), (80e-6, 160e-6), (40e-6, 400e-6)])
def test_frozen_cm_fall_matches_the_closed_form(quiescent, peak):
    cm1, c1, step = 7.2e-12, 4.95e-12, 1.0
    expected = step / 2 * (1 - quiescent / peak) * cm1 / (cm1 + c1)
    assert settling.frozen_fall(step, quiescent, peak, cm1, c1) == pytest.approx(expected, rel=0.01)


def test_frozen_cm_fall_grows_with_the_boost_and_not_the_other_way():
    low = settling.frozen_fall(1.0, 80e-6, 160e-6, 7.2e-12, 4.95e-12)
    high = settling.frozen_fall(1.0, 80e-6, 640e-6, 7.2e-12, 4.95e-12)
    assert high > low > 0


def test_cmfb1_high_frequency_path_holds_back_the_fall(tables, tt):
    beta = settling.feedback(tables, tt)[0]
    sides = settling.held_sides(tables, tt, 0.5)
    frozen = settling.edge(tables, tt, beta, sides, frozen=True)
    acting = settling.edge(tables, tt, beta, sides)
    fall_frozen, fall_acting = -frozen.cm.min(), -acting.cm.min()
    print(f"tt: CM fall {fall_frozen * 1e3:.0f} mV frozen, {fall_acting * 1e3:.0f} mV with CMFB 1")
    assert fall_frozen > fall_acting > 0


# an output device near triode at the held point

@pytest.mark.parametrize("drain, above", [(0.04, True), (0.10, False)])
def test_output_device_at_40_mv_gives_a_held_error_above_the_limit(tables, tt, drain, above):
    beta = settling.feedback(tables, tt)[0]
    swing = tt.parts["vocm"] - drain
    sides = settling.held_sides(tables, tt, swing)
    points = [settling.hold_point(side["point"], beta) for side in sides]
    shortfall = sum(side["short"] for side in sides) / (2 * swing)
    error = settling.static_error(points, beta) + shortfall
    print(f"tt, M13 at {drain * 1e3:.0f} mV: static error {100 * error:.4f} %")
    assert (error > settling.SH.limit) == above


# inputs that must be refused

def test_missing_table_is_refused_with_its_file(tmp_path, tt):
    for path in FOLDER.iterdir():
        if path.is_file():
            shutil.copy(path, tmp_path / path.name)
    (tmp_path / "nfet_01v8_lvt_tt_27.npz").unlink()
    partial = stages.Interpolated(gmid.Tables(tmp_path))
    with pytest.raises(gmid.TableError, match="nfet_01v8_lvt_tt_27.npz: table file missing"):
        settling.predict(partial, tt)


def test_unknown_corner_is_refused(tables, tmp_path):
    with pytest.raises(stages.StageError, match="xx_m40_1v08: not a corner of the specification"):
        operating_at(tables, ["xx_m40_1v08"], tmp_path)


@pytest.mark.parametrize("change, message", [
    (lambda record: record["devices"].pop("M13"), "M13"),
    (lambda record: record["bias"].update(stage3_ua="454"), "stage3_ua"),
    (lambda record: record["capacitors"].pop("Cm1"), "Cm1"),
])
def test_garbled_record_is_refused(tables, tmp_path, change, message):
    record = json.loads(json.dumps(RECORD))
    change(record)
    with pytest.raises(SizingError, match=message):
        operating_at(tables, ["tt"], tmp_path, record)


# the model's S/H is the sh bench's

def test_sample_and_hold_follows_the_sh_bench():
    bench = (ROOT / "benches" / "sh.sp").read_text()
    gate = re.search(r"(?s)^\.subckt sh_gate .*?^\.ends", bench, re.M).group(0)
    devices = tuple((f"{kind}_01v8_lvt", float(l), float(w)) for kind, w, l in
                    re.findall(r"sky130_fd_pr__(nfet|pfet)_01v8_lvt w=([0-9.]+) l=([0-9.]+)", gate))
    assert devices == settling.SH.reset_switch
    assert re.search(r"^csp botp inn 1p$", bench, re.M) and re.search(r"^csn botn inp 1p$", bench, re.M)
    assert settling.SH.cs == 1e-12
    assert re.search(r"^cl1 outp 0 2p$", bench, re.M)
    starts = [float(value) for value in re.findall(r"^let hold_start\[\d\] = ([0-9.]+)n$", bench, re.M)]
    ends = [float(value) for value in re.findall(r"^let hold_end\[\d\] = ([0-9.]+)n$", bench, re.M)]
    assert len(starts) == len(ends) == 2, "the bench's hold times are not found"
    assert all(math.isclose((end - start) * 1e-9, settling.SH.hold) for start, end in zip(starts, ends))
    assert targets.read_spec(SPEC).cl == 2e-12
