import math
from pathlib import Path

import pytest

from serac_miller import elements, ngspice, support_sizing, targets

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LIMITS = targets.read_limits(ROOT / "signoff" / "ota3.limits.toml", ROOT / "signoff" / "ota3.toml")
CORNERS = [corner for corner in LIMITS.corners if corner.name in ("tt", "ss_m40_1v08")]
AREA, GROWTH = 2e-15, 0.15
# node voltages as the bias cell gives them; MS2 sits at vocm, half the corner's supply
SCALE = {corner.name: {"node_vref1": 0.45, "node_vc1": 0.55, "node_vc2": 0.5} for corner in CORNERS}


def mos(kind, w, l, fingers):
    return {"kind": f"{kind}_01v8_lvt", "w": w, "l": l, "fingers": fingers}


def mim(side):
    return {"kind": "cap_mim_m3_1", "w": side, "l": side}


def limit_of(side):
    """On-resistance (kohm) that charges a square MIM device of this side in SWITCH_TAUS time constants."""
    return support_sizing.SWITCH_PHASE / support_sizing.SWITCH_TAUS / (AREA * (side + GROWTH) ** 2) / 1e3


def side_for(limit):
    return math.sqrt(support_sizing.SWITCH_PHASE / support_sizing.SWITCH_TAUS / (AREA * limit * 1e3)) - GROWTH


# a narrow MS2 to be sized, as drawn in tests/cases/switch_on.sp, and an MS1 wide enough for its small Cs1
NARROW = {"MS2n": mos("nfet", 0.5, 0.5, 1), "MS2p": mos("pfet", 1.0, 0.5, 1)}
WIDE = {"MS1n": mos("nfet", 8.0, 0.5, 2), "MS1p": mos("pfet", 16.0, 0.5, 4), "Cs1": mim(2.0)}


@pytest.fixture(scope="module")
def narrow_resistance(tmp_path_factory):
    """On-resistance (kohm) of the narrow MS2 at vocm at each corner, from a deck of its own."""
    folder = tmp_path_factory.mktemp("plain")
    deck = (CASES / "switch_on.sp").read_text()
    jobs = [ngspice.bench_job(deck, corner, [], ["on_kohm"], "switch_on.sp") for corner in CORNERS]
    return {result.corner: result.figures["on_kohm"][0] for result in ngspice.run_all(jobs, folder, workers=1)}


def margins(checks):
    return {(check.name, check.corner): check.margin for check in checks}


def test_switch_resistance_agrees_with_a_plain_run(narrow_resistance, tmp_path):
    checks = support_sizing.switch_checks(dict(NARROW, Cs2=mim(5.0)), CORNERS, SCALE, AREA, GROWTH, tmp_path, workers=1)
    assert [check.name for check in checks] == ["switch MS2 at vocm"] * len(CORNERS)
    for check in checks:
        assert limit_of(5.0) - check.margin == pytest.approx(narrow_resistance[check.corner], rel=1e-3)


@pytest.mark.parametrize("over, passes", [(1.01, True), (0.99, False)])
def test_switch_just_inside_or_past_its_limit(narrow_resistance, tmp_path, over, passes):
    worst = max(narrow_resistance, key=narrow_resistance.get)
    side = side_for(narrow_resistance[worst] * over)
    checks = support_sizing.switch_checks(dict(NARROW, Cs2=mim(side)), CORNERS, SCALE, AREA, GROWTH, tmp_path, workers=1)
    found = margins(checks)
    assert (found["switch MS2 at vocm", worst] >= 0) == passes
    assert abs(found["switch MS2 at vocm", worst]) < 0.02 * narrow_resistance[worst]
    assert all(check.unit == "kohm" and "Cs2" in check.limit for check in checks)


def test_switch_checks_every_node_of_each_gate(tmp_path):
    checks = support_sizing.switch_checks(dict(WIDE, **NARROW, Cs2=mim(5.0)), CORNERS, SCALE, AREA, GROWTH, tmp_path, workers=1)
    names = sorted({check.name for check in checks})
    assert names == ["switch MS1 at vc1", "switch MS1 at vref1", "switch MS2 at vocm"]
    assert len(checks) == 3 * len(CORNERS)


def test_support_without_switches_gives_no_checks(tmp_path):
    assert support_sizing.switch_checks({"Cs1": mim(5.0)}, CORNERS, SCALE, AREA, GROWTH, tmp_path, workers=1) == []


@pytest.mark.parametrize("name", ["MS2p", "Cs2"])
def test_a_switch_missing_a_part_is_refused(tmp_path, name):
    support = dict(NARROW, Cs2=mim(5.0))
    del support[name]
    with pytest.raises(elements.SizingError, match="MS2"):
        support_sizing.switch_checks(support, CORNERS, SCALE, AREA, GROWTH, tmp_path, workers=1)


def fake_runs(monkeypatch, figures):
    def run_all(jobs, folder, workers=None):
        return [ngspice.Result(job.name, job.corner, Path(folder), dict(figures)) for job in jobs]

    monkeypatch.setattr(ngspice, "run_all", run_all)


@pytest.mark.parametrize("figures", [{}, {"ms2_vocm_kohm": [0.0]}, {"ms2_vocm_kohm": [-3.0]},
                                     {"ms2_vocm_kohm": [math.nan]}, {"ms2_vocm_kohm": [math.inf]}])
def test_a_run_without_an_on_resistance_is_refused(monkeypatch, tmp_path, figures):
    fake_runs(monkeypatch, figures)
    with pytest.raises(elements.SizingError, match="switch MS2 at vocm, tt: no on-resistance"):
        support_sizing.switch_checks(dict(NARROW, Cs2=mim(5.0)), CORNERS, SCALE, AREA, GROWTH, tmp_path, workers=1)


def test_size_switches_without_an_on_resistance_is_refused(monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    fake_runs(monkeypatch, {"ms2_vocm_kohm": [0.0]})
    with pytest.raises(elements.SizingError, match="no on-resistance"):
        support_sizing.size_switches(dict(NARROW, Cs2=mim(5.0)), CORNERS, SCALE, AREA, GROWTH)


# widening by whole fingers

@pytest.fixture
def sized_here(monkeypatch, tmp_path):
    """size_switches with its runs under tmp_path, one at a time."""
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SERAC_WORKERS", "1")

    def size(support):
        return support_sizing.size_switches(support, CORNERS, SCALE, AREA, GROWTH)

    return size


def widened(support, name, factor):
    return {side: {**support[name + side], "w": support[name + side]["w"] * factor,
                   "fingers": support[name + side]["fingers"] * factor} for side in "np"}


def test_a_gate_that_misses_is_widened_by_whole_fingers(narrow_resistance, sized_here):
    # the limit lies between the resistances of two and three times the width
    side = side_for(max(narrow_resistance.values()) / 2.5)
    support = dict(WIDE, **NARROW, Cs2=mim(side))
    result, checks = sized_here(support)
    assert {side: result["MS2" + side] for side in "np"} == widened(support, "MS2", 3)
    assert all(result[name] == support[name] for name in WIDE)
    assert all(check.margin >= 0 for check in checks)
    assert support["MS2n"] == NARROW["MS2n"]


def test_a_gate_that_passes_is_never_narrowed(sized_here):
    support = dict(WIDE, MS2n=mos("nfet", 16.0, 0.5, 4), MS2p=mos("pfet", 32.0, 0.5, 8), Cs2=mim(2.0))
    result, checks = sized_here(support)
    assert result == support
    assert min(check.margin for check in checks) > 0


def test_a_gate_that_misses_at_eight_times_keeps_that_width(narrow_resistance, sized_here):
    side = side_for(max(narrow_resistance.values()) / 12)
    support = dict(WIDE, **NARROW, Cs2=mim(side))
    result, checks = sized_here(support)
    assert {side: result["MS2" + side] for side in "np"} == widened(support, "MS2", 8)
    assert all(result[name] == support[name] for name in WIDE)
    failed = {(check.name, check.corner) for check in checks if check.margin < 0}
    assert ("switch MS2 at vocm", max(narrow_resistance, key=narrow_resistance.get)) in failed
    assert all(name == "switch MS2 at vocm" for name, _ in failed)


def test_a_scale_without_node_voltages_is_refused(tmp_path):
    bare = {name: {key: value for key, value in values.items() if not key.startswith("node_")} for name, values in SCALE.items()}
    with pytest.raises(elements.SizingError, match="no node voltages"):
        support_sizing.switch_checks(dict(NARROW, Cs2=mim(5.0)), CORNERS, bare, AREA, GROWTH, tmp_path, workers=1)
