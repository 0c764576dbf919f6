import json
import os
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from serac_miller import cli, gmid, ngspice, stages

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LIMITS = ROOT / "signoff" / "ota3.limits.toml"
FOLDER = ROOT / "build" / "tables"
NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"


@pytest.fixture(scope="session")
def tables():
    gmid.build(FOLDER, limits=LIMITS)
    return gmid.Tables(FOLDER)


def copy_tables(target, drop=()):
    """The index and links to every table file, so a test can spoil its own copy."""
    target.mkdir()
    shutil.copy(FOLDER / gmid.INDEX, target / gmid.INDEX)
    for path in FOLDER.glob("*.npz"):
        if path.name not in drop:
            (target / path.name).symlink_to(path)
    return target


def edit_index(folder, change):
    index = json.loads((folder / gmid.INDEX).read_text())
    change(index)
    (folder / gmid.INDEX).write_text(json.dumps(index))


# conditions and kit data

def test_conditions_come_from_the_corner_table():
    found, corners = gmid.conditions(LIMITS)
    assert len(found) == 11
    assert [condition.name for condition in found[:3]] == ["tt_27", "tt_m40", "tt_125"]
    assert {condition.process for condition in found} == {"tt", "ss", "ff", "sf", "fs"}
    assert len(corners) == 21
    assert corners["ss_m40_1v08"] == corners["ss_m40_1v32"] == "ss_m40"


def test_corners_that_differ_only_in_supply_share_a_condition():
    found, corners = gmid.conditions(CASES / "gmid_limits_tt.toml")
    assert found == [gmid.Condition("tt", 27.0)]
    assert corners == {"tt": "tt_27", "tt_1v32": "tt_27"}


@pytest.mark.parametrize(
    "case, message",
    [
        ("gmid_limits_garbled.toml", "not valid TOML"),
        ("gmid_limits_no_process.toml", "needs a name and a process"),
        ("gmid_limits_text_temp.toml", "temp must be a number"),
        ("absent.toml", "cannot be read"),
    ],
)
def test_a_bad_corner_table_fails(case, message):
    with pytest.raises(gmid.TableError, match=message):
        gmid.conditions(CASES / case)


def test_bin_edges_come_from_the_model_file():
    models = gmid.fet_models("tt")
    assert gmid.model_bins(NFET, models) == ([0.15, 0.18, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0, 20.2], [0.42, 1.0, 3.0, 5.0, 7.0, 1010.0])
    assert gmid.model_bins(PFET, models) == ([0.35, 0.5, 1.0, 1.5, 2.0, 4.0, 8.0, 20.2], [0.42, 0.55, 1.0, 3.0, 5.0, 7.0, 1010.0])


def test_table_widths_lie_in_two_width_bins():
    _, widths = gmid.model_bins(NFET, gmid.fet_models("tt"))
    assert gmid.bin_index(widths, 2.0) != gmid.bin_index(widths, 4.5)


def test_a_length_on_a_bin_edge_takes_the_upper_bin(tmp_path):
    job = ngspice.Job(CASES / "gmid_bin_edge.sp", "tt", files=(("corner.spice", ngspice.header("tt", 27)),))
    result = ngspice.run_all([job], tmp_path, workers=1)[0]
    listing = (result.folder / "run.out").read_text()
    bins = [tuple(float(value) for value in group) for group in
            re.findall(r"lmin\s+(\S+)\s+lmax\s+(\S+)\s+wmin\s+(\S+)\s+wmax\s+(\S+)", listing)]
    assert bins == [(5e-7, 1e-6, 1e-6, 3e-6), (2e-6, 4e-6, 3e-6, 5e-6), (1e-6, 1.5e-6, 1e-6, 3e-6)]
    models = gmid.fet_models("tt")
    edges, _ = gmid.model_bins(NFET, models)
    assert edges[gmid.bin_index(edges, 0.5)] == 0.5
    assert edges[gmid.bin_index(edges, 2.0)] == 2.0
    assert edges[gmid.bin_index(edges, 0.4999)] == 0.25


def test_probes_sit_one_percent_below_each_edge_inside_the_grid():
    assert gmid.probes(NFET, [0.15, 0.18, 0.25, 0.5, 1.0, 2.0, 4.0]) == [[0.18, 0.1782], [0.25, 0.2475], [0.5, 0.495], [1.0, 0.99], [2.0, 1.98]]
    assert gmid.probes(PFET, [0.35, 0.5, 1.0, 1.5, 2.0, 4.0]) == [[0.5, 0.495], [1.0, 0.99], [1.5, 1.485], [2.0, 1.98]]


def test_a_missing_kit_file_fails_the_key(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(gmid.TableError, match="missing"):
        gmid.describe([gmid.Condition("tt", 27.0)])


def test_a_changed_model_file_changes_the_key(tmp_path, monkeypatch):
    condition = [gmid.Condition("tt", 27.0)]
    key, _, hashes = gmid.describe(condition)
    for name in hashes:
        target = tmp_path / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(Path(os.environ["PDK_ROOT"]) / name, target)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert gmid.describe(condition)[0] == key
    parameters = tmp_path / ngspice.KIT / "continuous" / "parameters_fet_tt.spice"
    parameters.write_text(parameters.read_text() + "* changed\n")
    assert gmid.describe(condition)[0] != key


# flags

def smooth_quantities(lengths=1):
    shape = (len(gmid.WIDTHS), lengths, len(gmid.VSB), len(gmid.VGS), len(gmid.VDS))
    ramp = gmid.VGS[None, None, None, :, None]
    current = np.broadcast_to(1e-4 * np.exp(ramp / 0.05), shape).copy()
    ratio = np.broadcast_to(20 - 10 * ramp, shape).copy()
    return {"id_w": current, "gm_id": ratio}


def flags_of(quantities):
    return gmid.monotony_flags(NFET, "tt_27", [0.5] * quantities["id_w"].shape[1], gmid.monotony(quantities))


def test_smooth_curves_raise_no_flag():
    assert flags_of(smooth_quantities()) == []


@pytest.mark.parametrize("rise, flagged", [(0.0101, True), (0.0099, False)])
def test_gm_id_rising_past_its_peak_is_flagged_past_one_percent(rise, flagged):
    quantities = smooth_quantities()
    quantities["gm_id"][0, 0, 1, 41, 5] = quantities["gm_id"][0, 0, 1, 40, 5] * (1 + rise)
    flags = flags_of(quantities)
    assert bool(flags) == flagged
    if flagged:
        assert flags[0]["size"] == pytest.approx(rise, rel=1e-6)
        assert "VGS 0.8 to 0.82 V" in flags[0]["where"] and "VDS 0.06 V" in flags[0]["where"]


def test_gm_id_rising_below_its_peak_is_not_flagged():
    quantities = smooth_quantities()
    quantities["gm_id"][..., :3, :] = np.array([1.0, 5.0, 30.0])[:, None]
    assert flags_of(quantities) == []


@pytest.mark.parametrize("level, flagged", [(1.01e-3, True), (0.99e-3, False)])
def test_a_falling_current_is_flagged_above_one_na_per_um(level, flagged):
    quantities = smooth_quantities()
    curve = level * 2 ** (np.arange(len(gmid.VGS)) / 10)
    curve[1] = level * 0.9
    quantities["id_w"][1, 0, 0, :, 0] = curve
    flags = [flag for flag in flags_of(quantities) if flag["quantity"] == "id_w"]
    assert bool(flags) == flagged


@pytest.mark.parametrize("first, second", [(0.03, 0.05), (0.05, 0.03)])
def test_the_worst_of_two_rises_is_reported(first, second):
    quantities = smooth_quantities()
    ratio = quantities["gm_id"]
    ratio[0, 0, 0, 31, 3] = ratio[0, 0, 0, 30, 3] * (1 + first)
    ratio[0, 0, 2, 51, 20] = ratio[0, 0, 2, 50, 20] * (1 + second)
    flags = flags_of(quantities)
    assert len(flags) == 1
    assert flags[0]["size"] == pytest.approx(max(first, second), rel=1e-6)
    assert "2 VGS steps" in flags[0]["where"]


def edge_pair(gm_scale=1.0, current_scale=1.0):
    quantities = smooth_quantities(lengths=2)
    quantities["id_w"][:, 1] *= 0.5 / 0.495
    quantities["gm_id"][:, 1] *= gm_scale
    quantities["id_w"][:, 1] *= current_scale
    return quantities


@pytest.mark.parametrize("scale, flagged", [(1 / 1.0501, True), (1 / 1.0499, False), (1 / 0.9499, True), (1 / 0.9501, False)])
def test_a_gm_id_jump_at_a_bin_edge_is_flagged_past_five_percent(scale, flagged):
    flags = gmid.edge_flags(NFET, "tt_27", edge_pair(gm_scale=scale), [0.5, 0.495], [[0.5, 0.495]])
    assert bool(flags) == flagged
    if flagged:
        assert {flag["quantity"] for flag in flags} == {"gm_id"}
        assert {flag["width"] for flag in flags} == set(gmid.WIDTHS)
        assert flags[0]["size"] == pytest.approx(abs(1 / scale - 1), rel=1e-3)


@pytest.mark.parametrize("scale, flagged", [(1.0501, True), (1.0499, False), (0.9499, True), (0.9501, False)])
def test_an_id_l_jump_at_a_bin_edge_is_flagged_past_five_percent(scale, flagged):
    flags = gmid.edge_flags(NFET, "tt_27", edge_pair(current_scale=1 / scale), [0.5, 0.495], [[0.5, 0.495]])
    assert bool(flags) == flagged
    if flagged:
        assert {flag["quantity"] for flag in flags} == {"id_w*L"}


def test_an_edge_jump_below_one_na_per_um_is_not_flagged():
    quantities = edge_pair()
    quantities["id_w"][:] = 0.9e-3
    quantities["id_w"][:, 1] = 0.5e-3
    assert gmid.edge_flags(NFET, "tt_27", quantities, [0.5, 0.495], [[0.5, 0.495]]) == []


# second simulation

POINTS = [
    (NFET, "tt", 0.5, 2.0, 0.7, 0.6, 0.0),
    (NFET, "tt", 0.5, 2.0, 0.71, 0.625, 0.0),
    (NFET, "tt", 0.3, 2.0, 0.55, 0.045, 0.1),
    (PFET, "ss_m40_1v08", 0.5, 4.5, 0.75, 0.6, 0.2),
    (PFET, "ss_m40_1v08", 0.5, 4.5, 0.73, 0.575, 0.2),
]
CHECKED = ("gm_id", "id_w", "gds_id", "cgg_w")


# the sizing's fast lookups at a triode point of the mirror (VDS between the first two grid points)
TRIODE_POINTS = [(NFET, "tt", 0.35, 4.5, 0.6, 0.015, 0.0), (NFET, "tt", 0.5, 4.5, 0.59, 0.013, 0.0)]


def simulate(points, folder):
    """Each point as one plain device in its own deck, small-signal values from an AC run."""
    found, corners = gmid.conditions(LIMITS)
    by_name = {condition.name: condition for condition in found}
    jobs = []
    for kind, corner, l, w, vgs, vds, vsb in points:
        condition = by_name[corners[corner]]
        text = (CASES / f"gmid_{kind[:4]}_point.sp").read_text()
        text = re.sub(r"^\.param .*$", f".param l={l} w={w} vgs={vgs} vds={vds} vsb={vsb}", text, count=1, flags=re.M)
        header = ngspice.header(condition.process, condition.temp)
        jobs.append(ngspice.Job(text, corner, files=(("corner.spice", header),), expect=("id", "gm", "gds", "cgg"), name=f"{kind}.sp"))
    results = ngspice.run_all(jobs, folder, workers=2)
    values = []
    for (kind, corner, l, w, vgs, vds, vsb), result in zip(points, results):
        figures = {name: abs(result.figures[name][0]) for name in ("id", "gm", "gds", "cgg")}
        values.append(
            {
                "gm_id": figures["gm"] / figures["id"],
                "id_w": figures["id"] / (w * 1e-6),
                "gds_id": figures["gds"] / figures["id"],
                "cgg_w": figures["cgg"] / (w * 1e-6),
            }
        )
    return values


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    return simulate(POINTS, tmp_path_factory.mktemp("points"))


@pytest.fixture(scope="module")
def simulated_triode(tmp_path_factory):
    return simulate(TRIODE_POINTS, tmp_path_factory.mktemp("triode"))


@pytest.mark.parametrize("number", range(len(TRIODE_POINTS)), ids=[f"L{point[2]}-vgs{point[4]}-vds{point[5]}" for point in TRIODE_POINTS])
def test_sizing_lookup_agrees_with_a_plain_device_in_triode(tables, simulated_triode, number):
    kind, corner, l, w, vgs, vds, vsb = TRIODE_POINTS[number]
    looked_up = stages.Interpolated(tables).lookup(kind, corner, l, w, vgs, vds, vsb)
    assert gmid.compare(looked_up, simulated_triode[number], ("gm_id", "id_w", "gds_id")) == []


@pytest.mark.parametrize("number", range(len(POINTS)), ids=[f"{point[0]}-L{point[2]}-vgs{point[4]}-vds{point[5]}" for point in POINTS])
def test_table_agrees_with_a_plain_device(tables, simulated, number):
    kind, corner, l, w, vgs, vds, vsb = POINTS[number]
    looked_up = tables.lookup(kind, corner, l, w, vgs, vds, vsb)
    assert gmid.compare(looked_up, simulated[number], CHECKED) == []


@pytest.mark.parametrize("factor", [1.0201, 0.9799])
def test_comparison_fails_just_past_two_percent(factor):
    simulated = {"gm_id": 10.0}
    misses = gmid.compare({"gm_id": 10.0 * factor}, simulated, ["gm_id"])
    assert [miss[0] for miss in misses] == ["gm_id"]


@pytest.mark.parametrize("factor", [1.0199, 0.9801])
def test_comparison_passes_just_inside_two_percent(factor):
    assert gmid.compare({"gm_id": 10.0 * factor}, {"gm_id": 10.0}, ["gm_id"]) == []


@pytest.mark.parametrize(
    "table, simulated",
    [({}, {"gm_id": 10.0}), ({"gm_id": 10.0}, {}), ({"gm_id": math.nan}, {"gm_id": 10.0}), ({"gm_id": 10.0}, {"gm_id": 0.0}), ({"gm_id": "10"}, {"gm_id": 10.0})],
)
def test_comparison_refuses_missing_or_garbled_values(table, simulated):
    with pytest.raises(gmid.TableError, match="gm_id"):
        gmid.compare(table, simulated, ["gm_id"])


# lookups

def test_lookup_on_the_grid_returns_every_quantity(tables):
    values = tables.lookup(NFET, "tt", 0.5, 2.0, 0.7, 0.6)
    assert set(values) == set(gmid.QUANTITIES) | {"flagged"}
    assert values["ft"] == pytest.approx(values["gm_id"] * values["id_w"] / (2 * math.pi * values["cgg_w"]))
    assert 1 < values["gm_id"] < 30 and values["id_w"] > 0 and values["gds_id"] > 0


def test_corner_and_condition_name_give_the_same_table(tables):
    by_corner = tables.lookup(PFET, "ss_m40_1v08", 0.5, 4.5, 0.75, 0.6, 0.2)
    assert tables.lookup(PFET, "ss_m40_1v32", 0.5, 4.5, 0.75, 0.6, 0.2) == by_corner
    assert tables.lookup(PFET, "ss_m40", 0.5, 4.5, 0.75, 0.6, 0.2) == by_corner
    assert tables.lookup(PFET, ("ss", -40), 0.5, 4.5, 0.75, 0.6, 0.2) == by_corner
    assert tables.lookup(PFET, "ff_m40", 0.5, 4.5, 0.75, 0.6, 0.2) != by_corner


@pytest.mark.parametrize(
    "arguments, message",
    [
        ((NFET, "tt", 0.5, 2.0, 1.34, 0.6), "VGS 1.34 V lies outside"),
        ((NFET, "tt", 0.5, 2.0, -0.01, 0.6), "VGS -0.01 V lies outside"),
        ((NFET, "tt", 0.5, 2.0, 0.7, 0.005), "VDS 0.005 V lies outside"),
        ((NFET, "tt", 0.5, 2.0, 0.7, 1.36), "VDS 1.36 V lies outside"),
        ((NFET, "tt", 0.5, 2.0, 0.7, 0.6, 0.41), "VSB 0.41 V lies outside"),
        ((NFET, "tt", 0.14, 2.0, 0.7, 0.6), "L 0.14 um lies outside"),
        ((NFET, "tt", 2.01, 2.0, 0.7, 0.6), "L 2.01 um lies outside"),
        ((PFET, "tt", 0.3, 2.0, 0.7, 0.6), "L 0.3 um lies outside"),
        ((NFET, "tt", 0.5, 3.0, 0.7, 0.6), "W 3 um is not a table width \\(2, 4.5 um\\)"),
        (("xfet_01v8", "tt", 0.5, 2.0, 0.7, 0.6), "unknown device"),
        ((NFET, "nokit", 0.5, 2.0, 0.7, 0.6), "nokit: not a corner"),
        ((NFET, ("tt", "warm"), 0.5, 2.0, 0.7, 0.6), "a process and a temperature"),
        ((NFET, ("nokit", 27), 0.5, 2.0, 0.7, 0.6), "not a corner"),
    ],
)
def test_lookup_outside_the_grid_raises(tables, arguments, message):
    with pytest.raises(gmid.TableError, match=message):
        tables.lookup(*arguments)


def test_lookup_on_the_grid_bounds_is_allowed(tables):
    tables.lookup(NFET, "tt", 2.0, 4.5, 1.32, 1.35, 0.4)
    tables.lookup(PFET, "fs_125", 0.35, 2.0, 0.0, 0.01, 0.0)


@pytest.mark.parametrize("kind, l, edge", [(NFET, 0.4, 0.5), (NFET, 0.8, 1), (NFET, 1.7, 2), (PFET, 0.9, 1), (PFET, 0.4, 0.5)])
def test_interpolation_across_a_bin_edge_raises(tables, kind, l, edge):
    with pytest.raises(gmid.TableError, match=f"bin edge at {edge:g} um; interpolation stays within one bin"):
        tables.lookup(kind, "tt", l, 2.0, 0.7, 0.6)


def test_interpolation_within_a_bin_lies_between_its_lengths(tables):
    short = tables.lookup(NFET, "tt", 0.25, 2.0, 0.7, 0.6)
    long = tables.lookup(NFET, "tt", 0.35, 2.0, 0.7, 0.6)
    middle = tables.lookup(NFET, "tt", 0.3, 2.0, 0.7, 0.6)
    for name in ("gm_id", "cgg_w"):
        assert min(short[name], long[name]) < middle[name] < max(short[name], long[name])


def test_vgs_for_inverts_the_lookup(tables):
    target = tables.lookup(NFET, "tt", 0.5, 2.0, 0.63, 0.6)
    assert tables.vgs_for(NFET, "tt", 0.5, 2.0, 0.6, 0.0, "id_w", target["id_w"]) == pytest.approx(0.63, abs=1e-6)
    assert tables.vgs_for(NFET, "tt", 0.5, 2.0, 0.6, 0.0, "gm_id", target["gm_id"]) == pytest.approx(0.63, abs=1e-6)


@pytest.mark.parametrize("quantity, value, message", [("gm_id", 60.0, "not reached"), ("id_w", 1e6, "not reached"), ("ft", 1e9, "id_w or gm_id"), ("gm_id", -1.0, "positive")])
def test_vgs_for_refuses_what_the_table_cannot_give(tables, quantity, value, message):
    with pytest.raises(gmid.TableError, match=message):
        tables.vgs_for(PFET, "tt", 0.5, 2.0, 0.6, 0.0, quantity, value)


def test_a_non_monotone_curve_refuses_vgs_for(tables, monkeypatch):
    curve = np.concatenate([np.linspace(1, 10, 40), np.linspace(10, 5, 10), np.linspace(5, 20, 17)])
    real = tables.curves

    def bent(*arguments):
        combined, steps, name, weights = real(*arguments)
        return dict(combined, id_w=curve), steps, name, weights

    monkeypatch.setattr(tables, "curves", bent)
    with pytest.raises(gmid.TableError, match="not monotone"):
        tables.vgs_for(NFET, "tt", 0.5, 2.0, 0.6, 0.0, "id_w", 8.0)


def test_flagged_vgs_step_and_bin_edge_mark_the_lookup(tables):
    fresh = gmid.Tables(FOLDER)
    assert not fresh.lookup(NFET, "tt", 0.5, 2.0, 0.71, 0.6)["flagged"]
    mask = fresh.table(NFET, "tt_27")["flagged"]
    mask[0, 4, 0, 35, :] = True
    assert fresh.lookup(NFET, "tt", 0.5, 2.0, 0.71, 0.6)["flagged"]
    assert fresh.lookup(NFET, "tt", 0.5, 2.0, 0.7, 0.6)["flagged"]
    assert not fresh.lookup(NFET, "tt", 0.5, 2.0, 0.69, 0.6)["flagged"]
    assert not fresh.lookup(NFET, "tt", 0.5, 4.5, 0.71, 0.6)["flagged"]
    fresh.index["flags"].append({"device": NFET, "condition": "tt_27", "where": "", "what": "", "size": 0.1, "edge": 1.0, "width": 4.5})
    assert fresh.lookup(NFET, "tt", 1.0, 4.5, 0.5, 0.6)["flagged"]
    assert not fresh.lookup(NFET, "tt", 1.0, 2.0, 0.5, 0.6)["flagged"]
    assert not fresh.lookup(NFET, "tt", 1.5, 4.5, 0.5, 0.6)["flagged"]


# cache

def test_a_current_key_reuses_the_tables(tables):
    built = gmid.build(FOLDER, limits=LIMITS)
    assert built.reused and built.runs == 0
    assert built.key == tables.index["key"]


class Stopped(Exception):
    pass


@pytest.fixture
def refused_runs(monkeypatch):
    started = []

    def refuse(jobs, folder, workers=None, max_runs=ngspice.MAX_RUNS):
        started.append(len(jobs))
        raise Stopped

    monkeypatch.setattr(ngspice, "run_all", refuse)
    return started


def test_a_stale_key_rebuilds(tables, tmp_path, refused_runs):
    folder = copy_tables(tmp_path / "tables")
    edit_index(folder, lambda index: index.update(key="0" * 64))
    with pytest.raises(gmid.TableError, match="stale"):
        gmid.Tables(folder)
    with pytest.raises(Stopped):
        gmid.build(folder, limits=LIMITS)
    assert refused_runs == [22]


def test_force_rebuilds_a_current_key(tables, tmp_path, refused_runs):
    folder = copy_tables(tmp_path / "tables")
    with pytest.raises(Stopped):
        gmid.build(folder, limits=LIMITS, force=True)
    assert refused_runs == [22]


def test_a_garbled_index_fails_and_rebuilds(tables, tmp_path, refused_runs):
    folder = copy_tables(tmp_path / "tables")
    (folder / gmid.INDEX).write_text('{"key": "')
    with pytest.raises(gmid.TableError, match="not valid JSON"):
        gmid.Tables(folder)
    with pytest.raises(Stopped):
        gmid.build(folder, limits=LIMITS)
    edit_index(copy_tables(tmp_path / "second"), lambda index: index.pop("files"))
    with pytest.raises(gmid.TableError, match="'files' is missing"):
        gmid.Tables(tmp_path / "second")


def test_a_missing_table_file_fails_and_rebuilds(tables, tmp_path, refused_runs):
    folder = copy_tables(tmp_path / "tables", drop=("pfet_01v8_lvt_ss_m40.npz",))
    spoiled = gmid.Tables(folder)
    spoiled.lookup(PFET, "tt", 0.5, 2.0, 0.7, 0.6)
    with pytest.raises(gmid.TableError, match="pfet_01v8_lvt_ss_m40.npz: table file missing"):
        spoiled.lookup(PFET, "ss_m40_1v08", 0.5, 2.0, 0.7, 0.6)
    with pytest.raises(Stopped):
        gmid.build(folder, limits=LIMITS)


def test_a_garbled_table_file_fails(tables, tmp_path):
    folder = copy_tables(tmp_path / "tables", drop=("nfet_01v8_lvt_tt_27.npz",))
    (folder / "nfet_01v8_lvt_tt_27.npz").write_bytes(b"PK\x03\x04 not a table")
    with pytest.raises(gmid.TableError, match="nfet_01v8_lvt_tt_27.npz: not a readable table"):
        gmid.Tables(folder).lookup(NFET, "tt", 0.5, 2.0, 0.7, 0.6)


def test_a_table_file_of_another_build_fails(tables, tmp_path):
    folder = copy_tables(tmp_path / "tables", drop=("nfet_01v8_lvt_tt_27.npz",))
    with np.load(FOLDER / "nfet_01v8_lvt_tt_27.npz") as stored:
        arrays = {name: stored[name] for name in stored.files}
    arrays["key"] = np.array("0" * 64)
    np.savez_compressed(folder / "nfet_01v8_lvt_tt_27.npz", **arrays)
    with pytest.raises(gmid.TableError, match="another key"):
        gmid.Tables(folder).lookup(NFET, "tt", 0.5, 2.0, 0.7, 0.6)


def test_a_missing_folder_fails(tmp_path):
    with pytest.raises(gmid.TableError, match="no table folder"):
        gmid.Tables(tmp_path / "absent")
    (tmp_path / "empty").mkdir()
    with pytest.raises(gmid.TableError, match="index.json: cannot be read"):
        gmid.Tables(tmp_path / "empty")


def test_the_index_records_grid_hashes_and_flags(tables):
    index = tables.index
    assert len(index["models"]) == 13 + 4 * 3
    assert all(re.fullmatch(r"[0-9a-f]{64}", digest) for digest in index["models"].values())
    assert index["grid"]["vds"][:11] == pytest.approx([0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07, 0.08, 0.09, 0.1, 0.15])
    assert index["grid"]["vds"][-1] == pytest.approx(1.35) and len(index["grid"]["vds"]) == 35
    assert len(index["grid"]["vgs"]) == 67 and index["grid"]["vgs"][-1] == pytest.approx(1.32)
    assert index["grid"]["devices"][NFET]["probes"][0] == [0.18, 0.1782]
    assert all(len(row) == 5 for row in tables.flags)


# command line

def command(capsys, *arguments):
    code = cli.main(list(arguments))
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def test_gmid_command_prints_every_quantity(tables, capsys):
    code, out, _ = command(capsys, "gmid", NFET, "--l", "0.5", "--vgs", "0.7", "--vds", "0.6", "--corner", "ss_m40_1v08", "--tables", str(FOLDER))
    assert code == 0
    lines = dict(line.split(" = ") for line in out.splitlines())
    for name, unit in gmid.UNITS.items():
        value, printed_unit = lines[name].split()
        assert printed_unit == unit
        assert float(value) == pytest.approx(tables.lookup(NFET, "ss_m40", 0.5, 2.0, 0.7, 0.6)[name], rel=1e-4, abs=0)
    assert lines["flagged"] in ("yes", "no")


@pytest.mark.parametrize(
    "arguments, message",
    [
        (("xfet", "--l", "0.5", "--vgs", "0.7", "--vds", "0.6", "--corner", "tt"), "unknown device"),
        ((NFET, "--l", "0.5", "--vgs", "0.7", "--vds", "0.6", "--corner", "nokit"), "not a corner"),
        ((NFET, "--l", "3", "--vgs", "0.7", "--vds", "0.6", "--corner", "tt"), "L 3 um lies outside"),
        ((NFET, "--l", "0.5", "--vgs", "high", "--vds", "0.6", "--corner", "tt"), "vgs: expected a number"),
    ],
)
def test_gmid_command_refuses_bad_input_in_one_line(tables, capsys, arguments, message):
    code, out, err = command(capsys, "gmid", *arguments, "--tables", str(FOLDER))
    assert code != 0 and out == ""
    assert len(err.splitlines()) == 1 and message in err


def test_gmid_command_without_tables_fails_in_one_line(capsys, tmp_path):
    code, _, err = command(capsys, "gmid", NFET, "--l", "0.5", "--vgs", "0.7", "--vds", "0.6", "--corner", "tt", "--tables", str(tmp_path / "none"))
    assert code != 0 and len(err.splitlines()) == 1 and "make tables" in err


def test_tables_command_reports_key_runs_and_flags(tables, capsys):
    code, out, _ = command(capsys, "tables", "--out", str(FOLDER), "--limits", str(LIMITS))
    assert code == 0
    assert f"key = {tables.index['key']}" in out.splitlines()
    assert "runs = 0" in out.splitlines()
    count = int(re.search(r"^flags = (\d+)$", out, re.M).group(1))
    assert count == len(tables.flags) == len(re.findall(r"^flag = ", out, re.M))
