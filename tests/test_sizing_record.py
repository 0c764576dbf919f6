import json
from pathlib import Path

import pytest

from serac_miller import elements, sizing_record

ROOT = Path(__file__).resolve().parents[1]
GOOD = ROOT / "tests" / "cases" / "sizing_record.json"
LIVE = ROOT / "designs" / "ota3" / "sizing.json"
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
    "sizing_unmatched_output.json": "devices.M14.l",
    "sizing_missing_capacitor.json": "capacitors.Cm2",
    "sizing_large_capacitor.json": "capacitors.Cm1.w",
    "sizing_missing_stage3_bias.json": "bias.stage3_ua",
}
UNREADABLE = ["sizing_truncated.json", "sizing_empty.json"]


def good_record():
    return json.loads(GOOD.read_text())


def test_good_record_loads():
    assert sizing_record.load(GOOD) == good_record()


@pytest.mark.parametrize("case, field", BAD_FIELDS.items(), ids=list(BAD_FIELDS))
def test_bad_record_names_the_field(case, field):
    with pytest.raises(elements.SizingError) as error:
        sizing_record.load(CASES / case)
    assert f"{field}:" in str(error.value)


@pytest.mark.parametrize("case", UNREADABLE)
def test_unreadable_record_names_the_file(case):
    path = CASES / case
    with pytest.raises(elements.SizingError, match="not valid JSON") as error:
        sizing_record.load(path)
    assert str(path) in str(error.value)


def test_missing_file_is_named(tmp_path):
    path = tmp_path / "sizing.json"
    with pytest.raises(elements.SizingError, match="cannot be read") as error:
        sizing_record.load(path)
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
    assert sizing_record.check(record) is record


# stages 2 and 3

NEW_DEVICES = ["M9", "M10", "M17", "M11", "M12", "M13", "M14", "M15", "M16"]
NEW_PAIRS = [("M9", "M10"), ("M11", "M12"), ("M13", "M14"), ("M15", "M16")]
OTHER_KIND = {"nfet_01v8_lvt": "pfet_01v8_lvt", "pfet_01v8_lvt": "nfet_01v8_lvt"}


def refused(record, message):
    with pytest.raises(elements.SizingError) as error:
        sizing_record.check(record)
    assert str(error.value).startswith(message), str(error.value)
    return str(error.value)


@pytest.mark.parametrize("name", NEW_DEVICES)
def test_new_device_missing(name):
    record = good_record()
    del record["devices"][name]
    refused(record, f"devices.{name}: missing")


@pytest.mark.parametrize("name", NEW_DEVICES)
def test_new_device_of_the_wrong_kind(name):
    record = good_record()
    device = record["devices"][name]
    device["kind"] = OTHER_KIND[device["kind"]]
    stage = "stage 2" if name in sizing_record.STAGE2 else "stage 3"
    message = refused(record, f"devices.{name}.kind:")
    assert f"{stage} draws it as" in message


@pytest.mark.parametrize("name", NEW_DEVICES)
def test_new_device_fingers_off_pattern(name):
    record = good_record()
    multiple = ({**sizing_record.STAGE2, **sizing_record.STAGE3})[name][1]
    # half a pattern more, so 6 of a multiple of 4 is refused too
    record["devices"][name]["fingers"] += multiple // 2
    refused(record, f"devices.{name}.fingers: the row pattern needs a multiple of {multiple}")


@pytest.mark.parametrize("names, fingers", [(("M17",), 2), (("M9", "M10"), 4), (("M13", "M14"), 4)])
def test_new_device_fingers_at_one_pattern_pass(names, fingers):
    record = good_record()
    for name in names:
        record["devices"][name]["fingers"] = fingers
    assert sizing_record.check(record) is record


@pytest.mark.parametrize("changed", [0, 1], ids=["first larger", "second larger"])
@pytest.mark.parametrize("field, step", [("w", 1.0), ("l", 0.05), ("fingers", 4)])
@pytest.mark.parametrize("pair", NEW_PAIRS, ids="-".join)
def test_unmatched_pair_is_refused(pair, field, step, changed):
    first, second = pair
    record = good_record()
    record["devices"][pair[changed]][field] += step
    refused(record, f"devices.{second}.{field}: must equal devices.{first}.{field}")


def test_unknown_device_is_refused():
    record = good_record()
    record["devices"]["M18"] = dict(record["devices"]["M17"])
    refused(record, "devices.M18: not a device of the record")


@pytest.mark.parametrize(
    "names, field, value, passes",
    [
        (("M15", "M16"), "l", 0.35, True),
        (("M15", "M16"), "l", 0.349, False),
        # 1.68 um over 4 fingers is 0.42 um each
        (("M11", "M12"), "w", 1.68, True),
        (("M11", "M12"), "w", 1.679, False),
    ],
    ids=["pfet l at 0.35 um", "pfet l at 0.349 um", "nfet finger at 0.42 um", "nfet finger under 0.42 um"],
)
def test_new_device_limits(names, field, value, passes):
    record = good_record()
    for name in names:
        record["devices"][name][field] = value
    if passes:
        assert sizing_record.check(record) is record
    else:
        refused(record, f"devices.{names[0]}.{field}:")


# Miller capacitors

@pytest.mark.parametrize("name", sizing_record.CAPACITORS)
def test_capacitor_missing(name):
    record = good_record()
    del record["capacitors"][name]
    refused(record, f"capacitors.{name}: missing")


@pytest.mark.parametrize("value", [None, [], "Cm1"], ids=["absent", "a list", "text"])
def test_capacitors_absent_or_not_an_object(value):
    record = good_record()
    if value is None:
        del record["capacitors"]
    else:
        record["capacitors"] = value
    refused(record, "capacitors: missing or not an object")


@pytest.mark.parametrize("kind", ["cap_mim_m3_2", "nokit_mim", None], ids=["m3_2", "unknown", "absent"])
@pytest.mark.parametrize("name", sizing_record.CAPACITORS)
def test_capacitor_of_the_wrong_kind(name, kind):
    record = good_record()
    if kind is None:
        del record["capacitors"][name]["kind"]
    else:
        record["capacitors"][name]["kind"] = kind
    refused(record, f"capacitors.{name}.kind: expected cap_mim_m3_1")


@pytest.mark.parametrize(
    "value, passes",
    [(1.0, True), (0.999, False), (30.0, True), (30.001, False), (0, False), ("20", False)],
    ids=["at 1 um", "under 1 um", "at 30 um", "over 30 um", "zero", "text"],
)
@pytest.mark.parametrize("field", ["w", "l"])
@pytest.mark.parametrize("name", sizing_record.CAPACITORS)
def test_capacitor_side_limits(name, field, value, passes):
    record = good_record()
    record["capacitors"][name][field] = value
    if passes:
        assert sizing_record.check(record) is record
    else:
        refused(record, f"capacitors.{name}.{field}:")


@pytest.mark.parametrize("field", ["w", "l"])
def test_capacitor_side_missing(field):
    record = good_record()
    del record["capacitors"]["Cm2"][field]
    refused(record, f"capacitors.Cm2.{field}: missing")


def test_unknown_capacitor_is_refused():
    record = good_record()
    record["capacitors"]["Cm3"] = dict(record["capacitors"]["Cm1"])
    refused(record, "capacitors.Cm3: not a capacitor of the record")


@pytest.mark.parametrize("name", ["stage2_tail_ua", "stage3_ua"])
@pytest.mark.parametrize("value", [None, -300, "300"], ids=["absent", "negative", "text"])
def test_new_bias_current(name, value):
    record = good_record()
    if value is None:
        del record["bias"][name]
    else:
        record["bias"][name] = value
    refused(record, f"bias.{name}:")


# canonical text

def test_dump_reproduces_the_committed_record():
    assert sizing_record.dump(sizing_record.load(GOOD)) == GOOD.read_text()


def test_dump_fixes_the_key_order():
    record = good_record()
    shuffled = {key: record[key] for key in reversed(list(record))}
    shuffled["bias"] = dict(reversed(list(record["bias"].items())))
    shuffled["devices"] = {name: dict(reversed(list(device.items()))) for name, device in reversed(list(record["devices"].items()))}
    shuffled["capacitors"] = dict(reversed(list(record["capacitors"].items())))
    assert sizing_record.dump(shuffled) == GOOD.read_text()


def test_dump_rounds_sizes_to_1_nm():
    record = good_record()
    for name in ("M9", "M10"):
        record["devices"][name]["w"] = 36.00000000001
        record["devices"][name]["l"] = 0.1 + 0.25
    record["capacitors"]["Cm1"]["w"] = 20.0004
    text = sizing_record.dump(record)
    assert '"M9":  {"kind": "pfet_01v8_lvt", "w": 36.0,  "l": 0.35, "fingers": 8},' in text
    assert '"Cm1": {"kind": "cap_mim_m3_1", "w": 20.0, "l": 20.0, "count": 1},' in text
    assert text == GOOD.read_text()


def test_dump_keeps_the_plan_and_reads_back():
    record = good_record()
    record["plan"] = {"gbw_hz": 115e6, "pm_deg": 60.25, "corners": ["tt", "ss_m40_1v08"], "gm": {"gm3": 0.01}}
    text = sizing_record.dump(record)
    assert text.endswith('  "plan": {\n    "gbw_hz": 115000000.0,\n    "pm_deg": 60.25,\n    "corners": [\n      "tt",\n      "ss_m40_1v08"\n    ],\n    "gm": {\n      "gm3": 0.01\n    }\n  }\n}\n')
    assert json.loads(text) == json.loads(json.dumps(record))
    assert sizing_record.dump(json.loads(text)) == text


def test_dump_leaves_out_what_is_absent():
    record = good_record()
    del record["origin"]
    text = sizing_record.dump(record)
    assert text.startswith('{\n  "bias": {\n')
    assert '"plan"' not in text


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda record: record.update(note="x"), "note: the writer has no place for it"),
        (lambda record: record["bias"].update(stage4_ua=1), "bias.stage4_ua: the writer has no place for it"),
        (lambda record: record["devices"]["M13"].update(mult=2), "devices.M13.mult: the writer has no place for it"),
        (lambda record: record["capacitors"]["Cm2"].update(mf=2), "capacitors.Cm2.mf: the writer has no place for it"),
        (lambda record: record.update(plan={"pm_deg": float("nan")}), "plan: cannot be written as JSON"),
        (lambda record: record["devices"].pop("M15"), "devices.M15: missing"),
    ],
    ids=["record", "bias", "device", "capacitor", "plan", "bad record"],
)
def test_dump_refuses_what_it_cannot_write(change, message):
    record = good_record()
    change(record)
    with pytest.raises(elements.SizingError) as error:
        sizing_record.dump(record)
    assert str(error.value).startswith(message), str(error.value)
