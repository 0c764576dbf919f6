import json
import re
import tomllib
from pathlib import Path

import pytest

from serac_miller import cli, gmid, sizing, stages, targets

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LIMITS = ROOT / "signoff" / "ota3.limits.toml"
PROJECT = ROOT / "signoff" / "ota3.toml"
LIVE = ROOT / "designs" / "ota3" / "sizing.json"
REPORT = ROOT / "doc" / "ota3_sizing.rst"
FORMER = {"sizing.json": "former record\n", "ota3_sizing.rst": "former report\n"}


@pytest.fixture(scope="module")
def tables():
    return gmid.Tables(ROOT / gmid.TABLES)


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



# the stage1_bandwidth row follows the record

def test_stage1_bandwidth_row_follows_the_plan():
    rows = {entry["name"]: entry for entry in tomllib.loads(PROJECT.read_text())["spec"]}
    plan = json.loads(LIVE.read_text())["plan"]
    assert rows["stage1_bandwidth"]["min"] == plan["stage1_bandwidth_min_mhz"]
    assert abs(plan["stage1_bandwidth_min_mhz"] - sizing.STAGE1_BANDWIDTH_RATIO * plan["ugf_mhz"]) <= 0.01
    assert sizing.STAGE1_BANDWIDTH_RATIO == 3
