from pathlib import Path

import pytest

from serac_miller import objective, plan, targets

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "designs" / "ota3" / "spec.toml"
LIMITS = ROOT / "signoff" / "ota3.limits.toml"
PROJECT = ROOT / "signoff" / "ota3.toml"


@pytest.fixture(scope="module")
def spec():
    return targets.read_spec(SPEC)


@pytest.fixture(scope="module")
def limits():
    return targets.read_limits(LIMITS, PROJECT)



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
