import errno
import os
import stat
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import klayout.db as kdb
import pytest

from serac_miller import files, netlist, sizing
from serac_miller.layout import write

ROOT = Path(__file__).resolve().parents[1]
GOOD = ROOT / "designs" / "ota3" / "sizing.json"
CASES = Path(__file__).parent / "cases"
CELLS = ("ota3_pair", "ota3_mirror", "ota3_load1", "ota3_stage1")
WRITERS = {"netlist": netlist.write_all, "layout": write.write_all}

BAD = [
    "sizing_missing_device.json",
    "sizing_narrow_finger.json",
    "sizing_unmatched_mirror.json",
    "sizing_missing_tail.json",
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

    with pytest.raises(sizing.SizingError):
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

    expected = {f"{cell}.{suffix}" for cell in CELLS for suffix in ("spice", "gds")}
    assert {path.name for path in out.iterdir()} == expected
    for cell in CELLS:
        first, *rest = (out / f"{cell}.spice").read_text().splitlines()
        assert first.startswith("* written by `serac-miller netlist`")
        assert rest[0].split()[:2] == [".subckt", cell]
        layout = kdb.Layout()
        layout.read(str(out / f"{cell}.gds"))
        assert layout.top_cell().name == cell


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
