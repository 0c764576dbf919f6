import errno
import os
import stat
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import klayout.db as kdb
import pytest

from serac_miller import elements, files, netlist, sizing_record
from serac_miller.layout import write

ROOT = Path(__file__).resolve().parents[1]
GOOD = ROOT / "designs" / "ota3" / "sizing.json"
CASES = Path(__file__).parent / "cases"
LAYOUTS = ("ota3_pair", "ota3_mirror", "ota3_load1", "ota3_stage1")
SCHEMATICS = (*LAYOUTS, "ota3_stage2", "ota3_stage3", "ota3_comp", "ota3_mirror_open", "ota3_bias", "ota3_cmfb1",
              "ota3_cmfb2", "ota3_cminv", "ota3")
WRITERS = {"netlist": netlist.write_all, "layout": write.write_all}

BAD = [
    "sizing_missing_device.json",
    "sizing_narrow_finger.json",
    "sizing_unmatched_mirror.json",
    "sizing_missing_tail.json",
    "sizing_unmatched_output.json",
    "sizing_missing_capacitor.json",
    "sizing_large_capacitor.json",
    "sizing_truncated.json",
    "sizing_empty.json",
    None,
]


def snapshot(folder):
    return {path.name: path.read_bytes() for path in folder.iterdir()}


def run(*args):
    command = [sys.executable, "-m", "serac_miller.cli", *args]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)


def full_disk():
    return OSError(errno.ENOSPC, os.strerror(errno.ENOSPC))


def refuse_rename(source, destination):
    raise OSError(errno.EXDEV, os.strerror(errno.EXDEV))


@pytest.fixture
def old_out(tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    (out / "ota3_pair.spice").write_text("* old netlist\n")
    (out / "ota3_pair.gds").write_bytes(b"old gds")
    return out


@pytest.mark.parametrize("case", BAD, ids=lambda case: case or "missing file")
@pytest.mark.parametrize("writer", WRITERS.values(), ids=list(WRITERS))
def test_bad_record_leaves_the_folder_as_it_was(writer, case, old_out, tmp_path):
    path = CASES / case if case else tmp_path / "sizing.json"
    before = snapshot(old_out)

    with pytest.raises(elements.SizingError):
        writer(path, old_out)

    assert snapshot(old_out) == before


@pytest.mark.parametrize(
    "command, case, field",
    [
        ("netlist", "sizing_short_pfet.json", "devices.M1.l"),
        ("layout", "sizing_missing_tail.json", "bias.tail_ua"),
    ],
)
def test_command_refuses_a_bad_record(command, case, field, tmp_path):
    out = tmp_path / "out"

    result = run(command, "--sizing", str(CASES / case), "--out", str(out))

    assert result.returncode == 2
    assert result.stderr.startswith("serac-miller: ")
    assert f"{field}:" in result.stderr
    assert not out.exists()


def test_good_record_writes_every_cell(tmp_path):
    out = tmp_path / "cells"

    for command in WRITERS:
        result = run(command, "--sizing", str(GOOD), "--out", str(out))
        assert result.returncode == 0, result.stderr

    expected = {f"{cell}.spice" for cell in SCHEMATICS} | {f"{cell}.gds" for cell in LAYOUTS}
    assert {path.name for path in out.iterdir()} == expected
    for cell in SCHEMATICS:
        first, *rest = (out / f"{cell}.spice").read_text().splitlines()
        assert first.startswith("* written by `serac-miller netlist`")
        assert rest[0].split()[:2] == [".subckt", cell]
    for cell in LAYOUTS:
        layout = kdb.Layout()
        layout.read(str(out / f"{cell}.gds"))
        assert layout.top_cell().name == cell


# netlist text

STAGE2 = {
    "XM17": ("tail2", "vbp2", "vdd", "vdd"),
    "XM9": ("o2n", "o1p", "tail2", "vdd"),
    "XM10": ("o2p", "o1n", "tail2", "vdd"),
    "XM11": ("o2n", "vcmfb2", "vss", "vss"),
    "XM12": ("o2p", "vcmfb2", "vss", "vss"),
}
STAGE3 = {
    "XM13": ("outn", "o2p", "vss", "vss"),
    "XM14": ("outp", "o2n", "vss", "vss"),
    "XM15": ("outn", "vbp3", "vdd", "vdd"),
    "XM16": ("outp", "vbp3", "vdd", "vdd"),
}
COMP = {
    "XCm1a": ("Cm1", "o1p", "outn"),
    "XCm1b": ("Cm1", "o1n", "outp"),
    "XCm2a": ("Cm2", "o2p", "outn"),
    "XCm2b": ("Cm2", "o2n", "outp"),
}


def parse(text):
    """Cell name, ports and instances of a one-cell deck."""
    title, head, *body, tail = text.splitlines()
    assert title.startswith("* written by `serac-miller netlist` from designs/ota3/sizing.json")
    keyword, name, *ports = head.split()
    assert keyword == ".subckt"
    assert tail == ".ends"
    instances = {}
    for line in body:
        instance, *fields = line.split()
        nets = [field for field in fields if "=" not in field]
        params = dict(field.split("=", 1) for field in fields if "=" in field)
        assert instance not in instances
        instances[instance] = (nets[:-1], nets[-1], params)
    return name, ports, instances


@pytest.fixture(scope="module")
def written():
    source = "designs/ota3/sizing.json"
    record = sizing_record.load(ROOT / source)
    texts = {cell: netlist.cell_text(cell, record, source) for cell in SCHEMATICS}
    return record, texts


def assert_devices(instances, expected, record):
    assert set(instances) == set(expected)
    for instance, wiring in expected.items():
        nets, model, params = instances[instance]
        device = record["devices"][instance[1:]]
        assert nets == list(wiring), instance
        assert model == f"sky130_fd_pr__{device['kind']}"
        assert nets[3] == ("vdd" if device["kind"].startswith("pfet") else "vss")
        assert set(params) == {"w", "l", "nf"}
        assert float(params["w"]) == device["w"]
        assert float(params["l"]) == device["l"]
        assert int(params["nf"]) == device["fingers"]


def test_stage2_netlist(written):
    record, texts = written
    name, ports, instances = parse(texts["ota3_stage2"])
    assert name == "ota3_stage2"
    assert ports == ["o1p", "o1n", "o2p", "o2n", "vbp2", "vcmfb2", "vdd", "vss"]
    assert_devices(instances, STAGE2, record)


def test_stage3_netlist(written):
    record, texts = written
    name, ports, instances = parse(texts["ota3_stage3"])
    assert name == "ota3_stage3"
    assert ports == ["o2p", "o2n", "outp", "outn", "vbp3", "vdd", "vss"]
    assert_devices(instances, STAGE3, record)


def test_comp_netlist(written):
    record, texts = written
    name, ports, instances = parse(texts["ota3_comp"])
    assert name == "ota3_comp"
    assert ports == ["o1p", "o1n", "o2p", "o2n", "outp", "outn"]
    expected = {}
    for instance, (capacitor, top, bottom) in COMP.items():
        count = record["capacitors"][capacitor].get("count", 1)
        for index in range(count):
            expected[instance if count == 1 else f"{instance}_{index + 1}"] = (capacitor, top, bottom)
    assert set(instances) == set(expected)
    for instance, (capacitor, top, bottom) in expected.items():
        nets, model, params = instances[instance]
        size = record["capacitors"][capacitor]
        assert nets == [top, bottom], instance
        assert model == "sky130_fd_pr__cap_mim_m3_1"
        assert set(params) == {"w", "l"}
        assert (float(params["w"]), float(params["l"])) == (size["w"], size["l"])


def test_comp_repeats_parallel_capacitors_without_m():
    record = sizing_record.load(GOOD)
    record["capacitors"]["Cm1"].update(w=22.5, l=22.5, count=3)
    text = netlist.cell_text("ota3_comp", record, "designs/ota3/sizing.json")
    assert " m=" not in text
    _, _, instances = parse(text)
    assert sorted(instances) == ["XCm1a_1", "XCm1a_2", "XCm1a_3", "XCm1b_1", "XCm1b_2", "XCm1b_3", "XCm2a", "XCm2b"]
    assert {instances[name][0][1] for name in instances if name.startswith("XCm1a")} == {"outn"}


def test_comp_takes_each_size_from_its_own_capacitor():
    record = sizing_record.load(GOOD)
    record["capacitors"]["Cm1"].update(w=11.5, l=12.25, count=1)
    record["capacitors"]["Cm2"].update(w=27.0, l=26.125)
    _, _, instances = parse(netlist.cell_text("ota3_comp", record, "designs/ota3/sizing.json"))
    sizes = {instance: (params["w"], params["l"]) for instance, (_, _, params) in instances.items()}
    assert sizes == {"XCm1a": ("11.5", "12.25"), "XCm1b": ("11.5", "12.25"), "XCm2a": ("27", "26.125"), "XCm2b": ("27", "26.125")}


def test_mirror_open_differs_from_the_mirror_only_at_the_triode_gates(written):
    record, texts = written
    assert "test view for benches/latch.sp, not a cell of the OTA" in texts["ota3_mirror_open"].splitlines()[0]
    name, ports, instances = parse(texts["ota3_mirror_open"])
    _, _, mirror = parse(texts["ota3_mirror"])
    assert name == "ota3_mirror_open"
    assert ports == ["vl", "vr", "g3b", "g4b", "o1p", "o1n", "vss"]
    assert set(instances) == set(mirror)
    for instance, (nets, model, params) in instances.items():
        expected = list(mirror[instance][0])
        if instance == "XM3b":
            assert expected[1] == "vr"
            expected[1] = "g3b"
        if instance == "XM4b":
            assert expected[1] == "vl"
            expected[1] = "g4b"
        assert (nets, model, params) == (expected, *mirror[instance][1:]), instance


def test_committed_cells_match_the_writer(written):
    _, texts = written
    committed = {path.stem for path in (ROOT / "cells").glob("*.spice")}
    assert committed == set(SCHEMATICS)
    for cell, text in texts.items():
        assert (ROOT / "cells" / f"{cell}.spice").read_text() == text, cell


# atomic writes

class HalfWrittenStream:
    def __init__(self, stream):
        self.stream = stream

    def __enter__(self):
        return self

    def __exit__(self, *failure):
        self.stream.close()

    def write(self, data):
        self.stream.write(data[: len(data) // 2])
        self.stream.flush()
        raise full_disk()


class HalfWrittenLayout:
    def __init__(self, layout):
        self.layout = layout

    def write(self, path, options):
        self.layout.write(path, options)
        os.truncate(path, os.path.getsize(path) // 2)
        raise full_disk()


def small_cell():
    layout = kdb.Layout()
    cell = layout.create_cell("ota3_pair")
    cell.shapes(layout.layer(68, 20)).insert(kdb.Box(0, 0, 1000, 1000))
    return layout, cell


def test_write_atomic_replaces_the_file(tmp_path):
    target = tmp_path / "ota3_pair.spice"
    target.write_text("* old netlist\n")

    files.write_atomic(target, "* new netlist\n")

    assert snapshot(tmp_path) == {"ota3_pair.spice": b"* new netlist\n"}


def test_write_atomic_keeps_the_old_file_when_the_rename_fails(tmp_path, monkeypatch):
    target = tmp_path / "ota3_pair.spice"
    target.write_text("* old netlist\n")

    with monkeypatch.context() as patch:
        patch.setattr(os, "replace", refuse_rename)
        with pytest.raises(OSError):
            files.write_atomic(target, "* new netlist\n")

    assert snapshot(tmp_path) == {"ota3_pair.spice": b"* old netlist\n"}


def test_write_atomic_keeps_the_old_file_when_the_write_fails_midway(tmp_path, monkeypatch):
    target = tmp_path / "ota3_pair.gds"
    target.write_bytes(b"old gds")
    fdopen = os.fdopen

    with monkeypatch.context() as patch:
        patch.setattr(os, "fdopen", lambda handle, mode: HalfWrittenStream(fdopen(handle, mode)))
        with pytest.raises(OSError):
            files.write_atomic(target, b"new gds, longer than the old")

    assert snapshot(tmp_path) == {"ota3_pair.gds": b"old gds"}


def test_write_atomic_gives_the_permissions_of_a_plain_write(tmp_path):
    plain = tmp_path / "plain.spice"
    plain.write_text("* plain\n")
    target = tmp_path / "ota3_pair.spice"

    files.write_atomic(target, "* new netlist\n")

    assert stat.S_IMODE(target.stat().st_mode) == stat.S_IMODE(plain.stat().st_mode)


def test_write_cell_replaces_the_file(tmp_path):
    layout, cell = small_cell()
    target = tmp_path / "ota3_pair.gds"
    target.write_bytes(b"old gds")

    write.write_cell(SimpleNamespace(layout=layout), cell, target)

    assert [path.name for path in tmp_path.iterdir()] == ["ota3_pair.gds"]
    written = kdb.Layout()
    written.read(str(target))
    assert written.top_cell().name == "ota3_pair"


def test_write_cell_keeps_the_old_file_when_the_rename_fails(tmp_path, monkeypatch):
    layout, cell = small_cell()
    target = tmp_path / "ota3_pair.gds"
    target.write_bytes(b"old gds")

    with monkeypatch.context() as patch:
        patch.setattr(os, "replace", refuse_rename)
        with pytest.raises(OSError):
            write.write_cell(SimpleNamespace(layout=layout), cell, target)

    assert snapshot(tmp_path) == {"ota3_pair.gds": b"old gds"}


def test_write_cell_keeps_the_old_file_when_the_write_fails_midway(tmp_path):
    layout, cell = small_cell()
    target = tmp_path / "ota3_pair.gds"
    target.write_bytes(b"old gds")

    with pytest.raises(OSError):
        write.write_cell(SimpleNamespace(layout=HalfWrittenLayout(layout)), cell, target)

    assert snapshot(tmp_path) == {"ota3_pair.gds": b"old gds"}
