import json
from pathlib import Path

import pytest

from serac_miller import sizing

ROOT = Path(__file__).resolve().parents[1]
GOOD = ROOT / "designs" / "ota3" / "sizing.json"
CASES = Path(__file__).parent / "cases"

BAD_FIELDS = {
    "sizing_missing_device.json": "devices.M4b",
    "sizing_narrow_finger.json": "devices.M3a.w",
    "sizing_short_pfet.json": "devices.M1.l",
    "sizing_negative_width.json": "devices.M7.w",
    "sizing_width_as_text.json": "devices.M2.w",
    "sizing_missing_length.json": "devices.M8.l",
    "sizing_unknown_kind.json": "devices.M6b.kind",
    "sizing_wrong_kind.json": "devices.M0.kind",
    "sizing_unmatched_mirror.json": "devices.M5a.w",
    "sizing_fingers_off_pattern.json": "devices.M1.fingers",
    "sizing_missing_tail.json": "bias.tail_ua",
}
UNREADABLE = ["sizing_truncated.json", "sizing_empty.json"]


def good_record():
    return json.loads(GOOD.read_text())


def test_good_record_loads():
    assert sizing.load(GOOD) == good_record()


@pytest.mark.parametrize("case, field", BAD_FIELDS.items(), ids=list(BAD_FIELDS))
def test_bad_record_names_the_field(case, field):
    with pytest.raises(sizing.SizingError) as error:
        sizing.load(CASES / case)
    assert f"{field}:" in str(error.value)


@pytest.mark.parametrize("case", UNREADABLE)
def test_unreadable_record_names_the_file(case):
    path = CASES / case
    with pytest.raises(sizing.SizingError, match="not valid JSON") as error:
        sizing.load(path)
    assert str(path) in str(error.value)


def test_missing_file_is_named(tmp_path):
    path = tmp_path / "sizing.json"
    with pytest.raises(sizing.SizingError, match="cannot be read") as error:
        sizing.load(path)
    assert str(path) in str(error.value)


@pytest.mark.parametrize(
    "names, field, value",
    [
        # 1.68 um over 4 fingers is 0.42 um each
        (("M3a", "M4a", "M5a", "M6a"), "w", 1.68),
        (("M1", "M2"), "l", 0.35),
    ],
    ids=["nfet finger at 0.42 um", "pfet l at 0.35 um"],
)
def test_values_at_the_limit_pass(names, field, value):
    record = good_record()
    for name in names:
        record["devices"][name][field] = value
    assert sizing.check(record) is record
