import json
import math
import os
import re
import tomllib
from pathlib import Path

import pytest

from serac_miller import cli, elements, gmid, objective, plan, sizing, sizing_record, stage_sizing, stages, targets

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SPEC = ROOT / "designs" / "ota3" / "spec.toml"
LIMITS = ROOT / "signoff" / "ota3.limits.toml"
PROJECT = ROOT / "signoff" / "ota3.toml"
LIVE = ROOT / "designs" / "ota3" / "sizing.json"
REPORT = ROOT / "doc" / "ota3_sizing.rst"
AREA, GROWTH = 2e-15, 0.15
FORMER = {"sizing.json": "former record\n", "ota3_sizing.rst": "former report\n"}


@pytest.fixture(scope="module")
def tables():
    return gmid.Tables(ROOT / gmid.TABLES)


@pytest.fixture(scope="module")
def spec():
    return targets.read_spec(SPEC)


@pytest.fixture(scope="module")
def limits():
    return targets.read_limits(LIMITS, PROJECT)


# the command and its outputs

@pytest.fixture
def outputs(tmp_path):
    folder = tmp_path / "out"
    folder.mkdir()
    for name, text in FORMER.items():
        (folder / name).write_text(text)
    return folder


def size_command(folder, *options):
    return cli.main(["size", *options, "--out", str(folder / "sizing.json"), "--report", str(folder / "ota3_sizing.rst")])


def assert_untouched(folder):
    assert sorted(path.name for path in folder.iterdir()) == sorted(FORMER)
    for name, text in FORMER.items():
        assert (folder / name).read_bytes() == text.encode()


BAD_INPUTS = {
    "missing_spec": (("--spec", "{tmp}/absent/spec.toml"), r"spec\.toml: cannot be read"),
    "garbled_spec": (("--spec", CASES / "size_spec_garbled.toml"), r"not valid TOML"),
    "missing_key": (("--spec", CASES / "size_spec_no_zeta.toml"), r"targets\.zeta: missing"),
    "zero_current": (("--spec", CASES / "size_spec_zero_tail.toml"), r"stage1\.tail_ua: expected a positive number, found 0\.0"),
    "negative_load": (("--spec", CASES / "size_spec_negative_load.toml"), r"load\.cl_pf: expected a positive number, found -2\.0"),
    "unknown_device": (("--spec", CASES / "size_spec_unknown_device.toml"), r"stage2\.M19: not a device that the tool sizes"),
    "share_of_1": (("--spec", CASES / "size_spec_share_1.toml"), r"stage2\.m17_share: a share of the headroom must be under 1"),
    "missing_tables": (("--tables", "{tmp}/absent"), r"absent: no table folder"),
    "off_grid_length": (("--spec", CASES / "size_spec_off_grid_length.toml"), r"pfet_01v8_lvt: L 0\.4 um is not a table length"),
    "limits_without_tt": (("--limits", CASES / "size_limits_no_tt.toml"), r"no corner named tt"),
    "limits_without_gain_min": (("--limits", CASES / "size_limits_no_gain_min.toml"), r"dc_gain: no min limit"),
    "limit_as_text": (("--limits", CASES / "size_limits_text_limit.toml"), r"phase_margin"),
}


@pytest.mark.parametrize("case", BAD_INPUTS)
def test_bad_input_is_refused_and_writes_nothing(case, outputs, tmp_path, monkeypatch, capsys):
    options, message = BAD_INPUTS[case]
    monkeypatch.chdir(ROOT)
    options = [str(option).format(tmp=tmp_path) for option in options]
    assert size_command(outputs, *options) == 2
    error = capsys.readouterr().err
    assert error.startswith("serac-miller: ")
    assert re.search(message, error), error
    assert_untouched(outputs)


# an empty kit folder is refused first by the table key, which reads the kit's model files
@pytest.mark.parametrize("kit, message", [(None, r"PDK_ROOT is not set"), ("empty", r"kit model file missing")], ids=["unset", "empty"])
def test_missing_kit_is_refused_and_writes_nothing(kit, message, outputs, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    if kit is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        (tmp_path / kit).mkdir()
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / kit))
    assert size_command(outputs) == 2
    error = capsys.readouterr().err
    assert error.startswith("serac-miller: ")
    assert re.search(message, error), error
    assert_untouched(outputs)


@pytest.mark.parametrize("case, row", [("size_spec_supply.toml", "supply_current"), ("size_spec_gain.toml", "dc_gain")],
                         ids=["supply_current", "dc_gain"])
def test_infeasible_spec_names_row_and_corner(case, row, outputs, limits, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert size_command(outputs, "--spec", str(CASES / case)) == 2
    error = capsys.readouterr().err
    assert error.startswith("serac-miller: infeasible: "), error
    found = re.search(r"(\w+) binds at (\w+),", error)
    assert found, error
    assert found.group(1) == row
    assert found.group(2) in {corner.name for corner in limits.corners}
    assert_untouched(outputs)


def test_size_rewrites_the_record_and_report_exactly(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert size_command(tmp_path) == 0
    assert (tmp_path / "sizing.json").read_bytes() == LIVE.read_bytes()
    assert (tmp_path / "ota3_sizing.rst").read_bytes() == REPORT.read_bytes()


# spec and table inputs

@pytest.mark.parametrize("case, accepted", [("size_spec_share_1.toml", False), ("size_spec_share_0999.toml", True)])
def test_m17_share_is_under_1(case, accepted):
    if accepted:
        assert targets.read_spec(CASES / case).m17_share == 0.999
    else:
        with pytest.raises(targets.SpecError, match=r"stage2\.m17_share"):
            targets.read_spec(CASES / case)


@pytest.mark.parametrize("vgs, vds, vsb, inside", [
    (1.32, 0.6, 0.0, True),
    (2.0, 0.6, 0.0, False),
    (0.6, 1.4, 0.0, False),
    (0.6, 0.6, 0.41, False),
])
def test_interpolated_lookup_stays_in_the_table(tables, vgs, vds, vsb, inside):
    lookup = stages.Interpolated(tables).lookup
    if inside:
        assert lookup("nfet_01v8_lvt", "tt", 0.5, 4.5, vgs, vds, vsb)["id_w"] > 0
    else:
        with pytest.raises(gmid.TableError, match="lies outside the table"):
            lookup("nfet_01v8_lvt", "tt", 0.5, 4.5, vgs, vds, vsb)


@pytest.mark.parametrize("kind, l", [("nfet_01v8_lvt", 0.3), ("pfet_01v8_lvt", 0.4)])
def test_interpolated_lookup_takes_table_lengths_only(tables, kind, l):
    with pytest.raises(gmid.TableError, match=rf"L {l:g} um is not a table length"):
        stages.Interpolated(tables).lookup(kind, "tt", l, 4.5, 0.6, 0.6)


# worst corner

def item(corner, margins=None, **figures):
    return plan.Operating(corner, figures, margins or {}, None)


@pytest.mark.parametrize("order", [("tt", "ss_125_1v08"), ("ss_125_1v08", "tt")])
@pytest.mark.parametrize("least, expected", [(True, "tt"), (False, "ss_125_1v08")])
def test_worst_picks_least_or_greatest_in_either_order(order, least, expected):
    values = {"tt": 60.0, "ss_125_1v08": 61.0}
    operating = [item(corner, pm=values[corner]) for corner in order]
    assert objective.worst_corner(operating, "pm", least).corner == expected


@pytest.mark.parametrize("least", [True, False])
def test_worst_takes_the_first_corner_on_a_tie(least):
    operating = [item(corner, idd=2.0e-3) for corner in ("ff_m40_1v32", "tt", "ss_125_1v08")]
    assert objective.worst_corner(operating, "idd", least).corner == "ff_m40_1v32"


# checks

def quiet(spec, margins=None, **figures):
    """An operating point that passes every check, with the changes given."""
    values = {"latch": spec.latch_gain - 0.1, "ratio": 1.0, "ratio_ota": 1.0, "boost": 10.0,
              "bandwidth_ratio": spec.bandwidth_ratio + 1}
    values.update(figures)
    return item("ss_125_1v08", {"M1": 0.1, "M13 swing": 0.1, **(margins or {})}, **values)


def check_named(checks, name):
    found = [check for check in checks if check.name == name]
    assert len(found) == 1
    return found[0]


def test_quiet_point_fails_no_check(spec, limits):
    checks = objective.checks_of(spec, limits, [quiet(spec)])
    assert checks
    assert all(check.margin >= 0 for check in checks)


@pytest.mark.parametrize("device, name", [("M1", "saturation M1"), ("M13 swing", "swing M13")])
@pytest.mark.parametrize("margin", [-0.001, 0.001])
def test_saturation_margin_fails_below_zero(spec, limits, device, name, margin):
    check = check_named(objective.checks_of(spec, limits, [quiet(spec, {device: margin})]), name)
    assert check.margin == margin
    assert check.corner == "ss_125_1v08"
    assert (check.margin < 0) == (margin < 0)


@pytest.mark.parametrize("step", [0.001, -0.001])
def test_latch_gain_fails_above_its_target(spec, limits, step):
    check = check_named(objective.checks_of(spec, limits, [quiet(spec, latch=spec.latch_gain + step)]), "latch gain")
    assert check.margin == pytest.approx(-step)
    assert (check.margin < 0) == (step > 0)


def test_ratio_row_is_the_project_window(limits):
    assert (limits.rows["stage1_ratio"]["min"], limits.rows["stage1_ratio"]["max"]) == (0.95, 1.05)


@pytest.mark.parametrize("figure, name", [("ratio", "stage-1 ratio"), ("ratio_ota", "stage-1 ratio ota")])
@pytest.mark.parametrize("bound, step, passes", [
    ("min", -0.001, False), ("min", 0.001, True), ("max", -0.001, True), ("max", 0.001, False),
])
def test_stage1_ratio_window(spec, limits, figure, name, bound, step, passes):
    value = limits.rows["stage1_ratio"][bound] + step
    check = check_named(objective.checks_of(spec, limits, [quiet(spec, **{figure: value})]), name)
    assert check.margin == pytest.approx(0.001 if passes else -0.001)
    assert (check.margin >= 0) == passes


@pytest.mark.parametrize("step", [-0.001, 0.001])
def test_stage1_boost_fails_below_the_row(spec, limits, step):
    value = limits.rows["stage1_boost"]["min"] + step
    check = check_named(objective.checks_of(spec, limits, [quiet(spec, boost=value)]), "stage-1 boost")
    assert check.margin == pytest.approx(step)
    assert (check.margin >= 0) == (step > 0)


@pytest.mark.parametrize("step", [-0.001, 0.001])
def test_stage1_bandwidth_fails_below_its_ratio(spec, limits, step):
    value = spec.bandwidth_ratio + step
    check = check_named(objective.checks_of(spec, limits, [quiet(spec, bandwidth_ratio=value)]), "stage-1 bandwidth")
    assert (check.margin >= 0) == (step > 0)


# rows against limits and targets

def judged(spec, limits, **changes):
    """Rows judged over tt and ss_125_1v32, with the changes at ss_125_1v32 only."""
    operating = []
    for corner in ("tt", "ss_125_1v32"):
        figures = {
            "ugf": 40e6, "gain_db": 80.0, "pm": 70.0, "idd": 2.0e-3 - spec.bias_current, "sr2": 200e6,
            "stage2_ua": 150.0, "stage3_ua": 600.0, "mirror_pole": 200e6,
            "latch": 0.3, "ratio": 1.0, "ratio_ota": 1.0, "boost": 10.0,
        }
        if corner != "tt":
            figures.update(changes)
        operating.append(item(corner, {"M1": 0.1}, **figures))
    scale = {"tt": 1.0, "ss_125_1v32": 1.0}
    binding, _ = objective.judge(spec, limits, operating, scale)
    return binding


def figure_at(spec, row, value):
    """The raw figure that gives a row its value once judge has added the bias current and scaled it."""
    if row == "dc_gain":
        return {"gain_db": value}
    if row == "phase_margin":
        return {"pm": value}
    if row == "supply_current":
        return {"idd": value * 1e-3 - spec.bias_current}
    return {"sr2": value * 1e6}


def bound_of(limits, row):
    entry = limits.rows[row]
    return ("min", entry["min"]) if "min" in entry else ("max", entry["max"])


def missed(binding):
    return [(row, corner) for _, row, corner in binding["misses"]]


def test_quiet_rows_miss_nothing(spec, limits):
    binding = judged(spec, limits)
    assert binding["misses"] == []
    assert all(binding[row]["margin"] > 0 for row, *_ in objective.JUDGED)


@pytest.mark.parametrize("row", ["dc_gain", "phase_margin", "supply_current", "slew_rate"])
def test_row_just_past_its_limit_binds(spec, limits, row):
    bound, limit = bound_of(limits, row)
    value = limit - 0.001 if bound == "min" else limit + 0.001
    binding = judged(spec, limits, **figure_at(spec, row, value))
    assert binding[row]["corner"] == "ss_125_1v32"
    assert binding[row]["margin"] == pytest.approx(-0.001, abs=1e-6)
    assert ((row, "ss_125_1v32") in missed(binding)) == (row != "slew_rate")


@pytest.mark.parametrize("row", ["dc_gain", "phase_margin", "supply_current"])
@pytest.mark.parametrize("past", [True, False])
def test_row_past_the_target_inside_the_limit_misses(spec, limits, row, past):
    bound, _ = bound_of(limits, row)
    target = judged(spec, limits)[row]["target"]
    step = 0.001 if past else -0.001
    value = target - step if bound == "min" else target + step
    binding = judged(spec, limits, **figure_at(spec, row, value))
    assert binding[row]["margin"] > 0
    assert missed(binding) == ([(row, "ss_125_1v32")] if past else [])


def test_slew_never_misses(spec, limits):
    binding = judged(spec, limits, sr2=50e6)
    assert binding["slew_rate"]["margin"] < 0
    assert binding["misses"] == []


# Miller capacitors

@pytest.mark.parametrize("side, count", [(30.0, 1), (30.01, 2)])
def test_mim_split_at_the_largest_side(side, count):
    found, split = stage_sizing.mim_split(stage_sizing.mim_value(side, AREA, GROWTH), AREA, GROWTH)
    assert found == count
    assert split <= sizing_record.MAX_MIM_SIDE


def test_mim_split_at_the_largest_count():
    assert stage_sizing.mim_split(stage_sizing.mim_value(30.0, AREA, GROWTH, 8), AREA, GROWTH) == (8, 30.0)
    with pytest.raises(targets.SpecError, match="more than 8 MIM devices"):
        stage_sizing.mim_split(stage_sizing.mim_value(30.01, AREA, GROWTH, 8), AREA, GROWTH)


@pytest.mark.parametrize("capacitance", [0.3e-12, 1e-12, 2.1013e-12, 6e-12])
def test_mim_value_returns_within_the_grid(capacitance):
    count, side = stage_sizing.mim_split(capacitance, AREA, GROWTH)
    assert side == round(side, 2)
    step = stage_sizing.mim_value(side + 0.005, AREA, GROWTH, count) - stage_sizing.mim_value(side, AREA, GROWTH, count)
    assert abs(stage_sizing.mim_value(side, AREA, GROWTH, count) - capacitance) <= step


def test_mim_side_of_1pf():
    assert math.sqrt(500) - 0.15 == pytest.approx(22.2107, abs=1e-4)
    assert stage_sizing.mim_side(1e-12, AREA, GROWTH) == pytest.approx(22.21, abs=1e-9)


def test_mim_constants_from_the_kit():
    assert stage_sizing.mim_constants(os.environ["PDK_ROOT"]) == pytest.approx((2e-15, 0.15))


def test_mim_constants_refuse_a_kit_without_growth(tmp_path):
    path = tmp_path / stage_sizing.KIT_MIM
    path.parent.mkdir(parents=True)
    path.write_text(".param sw_cap_mim_ca = {2e-15+corner_factor*0.0}\n")
    with pytest.raises(elements.SizingError, match="no sw_cap_mim_dw"):
        stage_sizing.mim_constants(tmp_path)


# the stage1_bandwidth row follows the record

def test_stage1_bandwidth_row_follows_the_plan():
    rows = {entry["name"]: entry for entry in tomllib.loads(PROJECT.read_text())["spec"]}
    plan = json.loads(LIVE.read_text())["plan"]
    assert rows["stage1_bandwidth"]["min"] == plan["stage1_bandwidth_min_mhz"]
    assert abs(plan["stage1_bandwidth_min_mhz"] - sizing.STAGE1_BANDWIDTH_RATIO * plan["ugf_mhz"]) <= 0.01
    assert sizing.STAGE1_BANDWIDTH_RATIO == 3
