from pathlib import Path

import klayout.db as kdb
import pytest

from serac_miller.layout import check, write
from serac_miller.layout.tech import DBU, LAYERS, TAP_WIDTH, rule

REPO = Path(__file__).resolve().parents[1]
TAP = TAP_WIDTH * DBU
SDM = rule("sdm_enc_diff")


def write_gds(path, boxes, cells=("top",)):
    layout = kdb.Layout()
    layout.dbu = DBU
    for name in cells:
        cell = layout.create_cell(name)
    for layer, left, bottom, right, top in boxes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(kdb.DBox(left, bottom, right, top))
    layout.write(str(path))
    return path


def mos(x, implant="nsdm", npc_enc=rule("npc_enc_poly_licon"), lvtn=True):
    """A one-gate strip with its diff at (x, 0) to (x + 2, 1) and a poly contact above."""
    boxes = [
        ("diff", x, 0, x + 2, 1),
        ("poly", x + 0.9, -0.13, x + 1.1, 1.3),
        ("poly", x + 0.85, 1.3, x + 1.15, 1.6),
        ("licon", x + 0.915, 1.365, x + 1.085, 1.535),
        ("npc", x + 0.915 - npc_enc, 1.365 - npc_enc, x + 1.085 + npc_enc, 1.535 + npc_enc),
    ]
    if implant:
        boxes.append((implant, x - SDM, -SDM, x + 2 + SDM, 1 + SDM))
    if lvtn:
        enc = rule("lvtn_enc_gate")
        boxes.append(("lvtn", x - enc, -enc, x + 2 + enc, 1 + enc))
    return boxes


def ring(implant, left, bottom, right, top, opening=0.0):
    """A tap ring around the inside box; opening cuts the right side short of the top."""
    sides = [
        (left - TAP, bottom - TAP, right + TAP, bottom),
        (left - TAP, top, right + TAP, top + TAP),
        (left - TAP, bottom, left, top),
        (right, bottom, right + TAP, top - opening),
    ]
    boxes = [("tap", *side) for side in sides]
    boxes += [(implant, l - SDM, b - SDM, r + SDM, t + SDM) for l, b, r, t in sides]
    return boxes


def group(x, gap, kind="n", opening=0.0):
    """A strip at x in its own ring, gap from the diff on three sides and farther above."""
    inside = (x - gap, -gap, x + 2 + gap, 1.9 + gap)
    if kind == "n":
        return mos(x) + ring("psdm", *inside, opening=opening)
    left, bottom, right, top = inside
    well = rule("nwell_enc_ntap") + TAP
    nwell = ("nwell", left - well, bottom - well, right + well, top + well)
    return mos(x, implant="psdm") + ring("nsdm", *inside) + [nwell]


def run(capsys, *paths):
    code = check.main([str(path) for path in paths])
    return code, capsys.readouterr().out.splitlines()


def line(lines, check_name):
    return next(text for text in lines if f": {check_name}: " in text)


def test_clean_nmos_group_passes(tmp_path, capsys):
    code, lines = run(capsys, write_gds(tmp_path / "a.gds", group(0, 0.5)))
    assert code == 0
    assert "top: rings: pass, 1 group, least gap 0.500 um" in lines
    assert lines[-1] == "check-layout: PASS"


def test_ring_open_by_one_grid_step_fails(tmp_path, capsys):
    code, lines = run(capsys, write_gds(tmp_path / "a.gds", group(0, 0.5, opening=0.005)))
    assert code != 0
    assert "1 nMOS gate outside a closed p+ ring" in line(lines, "rings")
    assert lines[-1] == "check-layout: FAIL"


@pytest.mark.parametrize("gaps", [(0.5, 1.0), (1.0, 0.5), (1.0, 0.5, 0.8)])
def test_least_gap_whatever_the_order(tmp_path, capsys, gaps):
    boxes = [box for i, gap in enumerate(gaps) for box in group(6 * i, gap)]
    code, lines = run(capsys, write_gds(tmp_path / "a.gds", boxes))
    assert code == 0
    assert f"{len(gaps)} groups, least gap 0.500 um" in line(lines, "rings")


@pytest.mark.parametrize("gap, passes", [(0.265, False), (0.27, True), (0.275, True)])
def test_gap_against_diff_space(tmp_path, capsys, gap, passes):
    code, lines = run(capsys, write_gds(tmp_path / "a.gds", group(0, gap)))
    assert (code == 0) == passes
    assert f"least gap {gap:.3f} um" in line(lines, "rings")


def test_pmos_taps(tmp_path, capsys):
    clean = group(0, 0.5, kind="p")
    code, _ = run(capsys, write_gds(tmp_path / "clean.gds", clean))
    assert code == 0

    bare = [box for box in clean if box[0] != "tap"]
    code, lines = run(capsys, write_gds(tmp_path / "bare.gds", bare))
    assert code != 0
    assert "1 pMOS gate outside a closed n+ ring" in line(lines, "rings")
    assert "has 0 taps" in line(lines, "rings")

    extra = [("nwell", 2.5, -1.2, 5.0, 3.6), ("tap", 3.5, 0, 3.91, 1), ("nsdm", 3.375, -0.125, 4.035, 1.125)]
    code, lines = run(capsys, write_gds(tmp_path / "extra.gds", clean + extra))
    assert code != 0
    assert "has 2 taps" in line(lines, "rings")


@pytest.mark.parametrize(
    "boxes, fault",
    [
        (mos(0) + [("psdm", -0.125, -0.125, 2.125, 1.125)], "under both nsdm and psdm"),
        (mos(0, implant=None), "not wholly under nsdm or psdm"),
    ],
)
def test_implants(tmp_path, capsys, boxes, fault):
    boxes += ring("psdm", -0.5, -0.5, 2.5, 2.4)
    code, lines = run(capsys, write_gds(tmp_path / "a.gds", boxes))
    assert code != 0
    assert fault in line(lines, "implants")


@pytest.mark.parametrize("enc, passes", [(0.095, False), (0.10, True)])
def test_npc_enclosure(tmp_path, capsys, enc, passes):
    boxes = mos(0, npc_enc=enc) + ring("psdm", -0.5, -0.5, 2.5, 2.4)
    code, lines = run(capsys, write_gds(tmp_path / "a.gds", boxes))
    assert (code == 0) == passes
    assert line(lines, "npc").startswith("top: npc: pass" if passes else "top: npc: FAIL: 1 poly contact with npc")


def test_gate_without_lvtn_fails(tmp_path, capsys):
    boxes = mos(0, lvtn=False) + ring("psdm", -0.5, -0.5, 2.5, 2.4)
    code, lines = run(capsys, write_gds(tmp_path / "a.gds", boxes))
    assert code != 0
    assert "1 gate outside lvtn" in line(lines, "lvtn")


@pytest.mark.parametrize(
    "make, message",
    [
        (lambda path: None, "no such file"),
        (lambda path: path.write_bytes(bytes(range(256)) * 8), "not a GDS file"),
        (lambda path: path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xff" * 64), "unreadable GDS"),
        (lambda path: write_gds(path, []), "no MOS gates"),
        (lambda path: write_gds(path, [], cells=()), "no top cell"),
        (lambda path: write_gds(path, group(0, 0.5), cells=("a", "b")), "2 top cells"),
    ],
)
def test_unusable_input_fails(tmp_path, capsys, make, message):
    path = tmp_path / "bad.gds"
    make(path)
    code, lines = run(capsys, path)
    assert code != 0
    assert str(path) in lines[0] and "FAIL" in lines[0] and message in lines[0]
    assert lines[-1] == "check-layout: FAIL"


def test_real_cells_pass(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(REPO)
    paths = write.write_all("designs/ota3/sizing.json", tmp_path)
    assert len(paths) == 4
    code, lines = run(capsys, *paths)
    assert code == 0, "\n".join(lines)
    for path in paths:
        assert f"{path.stem}: rings: pass" in "\n".join(lines)
