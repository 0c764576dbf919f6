import json
from pathlib import Path

import pytest

from serac_miller import elements, sizing_record

ROOT = Path(__file__).resolve().parents[1]
GOOD = {
    "MN": {"kind": "nfet_01v8_lvt", "w": 4.5, "l": 0.5, "fingers": 1},
    "MP": {"kind": "pfet_01v8_lvt", "w": 9.0, "l": 1.0, "fingers": 2},
    "C1": {"kind": "cap_mim_m3_1", "w": 10.0, "l": 10.0},
    "R1": {"kind": "res_high_po", "w": 0.35, "l": 1.3},
}


def with_support(support):
    record = json.loads((ROOT / "designs" / "ota3" / "sizing.json").read_text())
    record["support"] = support
    return record


def changed(name, **fields):
    support = json.loads(json.dumps(GOOD))
    support[name].update(fields)
    return support


def test_support_survives_the_canonical_writer():
    text = sizing_record.dump(with_support(GOOD))
    assert json.loads(text)["support"] == GOOD
    assert sizing_record.dump(json.loads(text)) == text


@pytest.mark.parametrize("name, fields, message", [
    ("MP", {"l": 0.349}, "MP.l"),
    ("MN", {"w": 0.41, "fingers": 1}, "MN.w"),
    ("MN", {"fingers": 0}, "MN.fingers"),
    ("MN", {"fingers": 1.5}, "MN.fingers"),
    ("C1", {"w": 30.01}, "C1.w"),
    ("C1", {"l": 0.99}, "C1.l"),
    ("R1", {"l": 0.0}, "R1"),
    ("R1", {"w": 0.34}, "R1"),
    ("R1", {"fingers": 1}, "R1.fingers"),
    ("MN", {"kind": "nfet_01v8"}, "MN.kind"),
    ("MN", {"l": "0.5"}, "MN.l"),
])
def test_a_support_device_past_a_limit_is_refused(name, fields, message):
    with pytest.raises(elements.SizingError, match=message.replace(".", r"\.")):
        sizing_record.check(with_support(changed(name, **fields)))


@pytest.mark.parametrize("name, fields", [("MP", {"l": 0.35}), ("MN", {"w": 0.42}), ("C1", {"w": 30.0}), ("C1", {"l": 1.0})])
def test_a_support_device_at_a_limit_passes(name, fields):
    sizing_record.check(with_support(changed(name, **fields)))


def test_a_support_device_without_a_field_is_refused():
    support = changed("MN")
    del support["MN"]["fingers"]
    with pytest.raises(elements.SizingError, match=r"MN\.fingers: missing"):
        sizing_record.check(with_support(support))


@pytest.mark.parametrize("support", [{}, [], None])
def test_an_empty_or_garbled_support_table_is_refused(support):
    with pytest.raises(elements.SizingError, match="support"):
        sizing_record.check(with_support(support))


# the writer

from serac_miller import netlist

RECORD = sizing_record.load(ROOT / "designs" / "ota3" / "sizing.json")


def test_the_inverting_stage_follows_the_record():
    text = netlist.cell_text("ota3_cminv", RECORD, "designs/ota3/sizing.json")
    lines = text.splitlines()
    assert lines[1] == ".subckt ota3_cminv cmfb2 vgn vdd vss"
    assert lines[2].startswith("XMI1 vgn cmfb2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=")
    assert lines[3].startswith("XMI2 vgn vgn vss vss sky130_fd_pr__nfet_01v8_lvt w=")


def test_a_switch_is_an_nfet_and_a_pfet_on_complementary_clocks():
    text = netlist.cell_text("ota3_cmfb1", RECORD, "designs/ota3/sizing.json")
    assert "XS11n sap phi1 vref1 vss sky130_fd_pr__nfet_01v8_lvt" in text
    assert "XS11p sap phi1b vref1 vdd sky130_fd_pr__pfet_01v8_lvt" in text


def test_a_support_cell_without_its_device_is_refused():
    record = json.loads(json.dumps(RECORD))
    del record["support"]["MI1"]
    with pytest.raises(elements.SizingError, match=r"support\.MI1: missing, and ota3_cminv needs it"):
        netlist.cell_text("ota3_cminv", record, "x")


FRAGMENT = 'alter @vprobe[acmag] = 1\nlet back = v(loop_in)\necho "pm_deg = $&pm_deg"\n'


def test_the_cm_copy_of_the_measurement_is_renamed():
    bench = "title\n* begin cm loop measure\nold\n* end cm loop measure\n"
    text = netlist.measure_text("cmloop.sp", bench, FRAGMENT)
    assert "@vprobe_cm[acmag]" in text and "v(cm_loop_in)" in text and 'echo "cm_pm_deg = $&cm_pm_deg"' in text
    assert "old" not in text and "vprobe[" not in text


@pytest.mark.parametrize("bench", [
    "title\n",
    "title\n* begin loop measure\n",
    "title\n* end loop measure\n* begin loop measure\n",
    "title\n* begin loop measure\n* end loop measure\n* begin loop measure\n* end loop measure\n",
])
def test_a_bench_without_exactly_one_measure_block_is_refused(bench):
    with pytest.raises(elements.SizingError, match="loop.sp: expected one"):
        netlist.measure_text("loop.sp", bench, FRAGMENT)


@pytest.mark.parametrize("kind", [{"kind": "cap_mim_m3_1", "w": 5.0, "l": 5.0},
                                  {"kind": "res_high_po", "w": 0.35, "l": 2.0}])
def test_a_support_size_of_the_wrong_kind_for_its_place_is_refused(kind):
    record = json.loads(json.dumps(RECORD))
    record["support"]["MI1"] = kind
    with pytest.raises(elements.SizingError, match="XMI1: a .* has [23] terminals, and the cell gives it 4"):
        netlist.cell_text("ota3_cminv", record, "x")
