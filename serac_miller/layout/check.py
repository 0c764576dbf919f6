"""Guard rings and implant layers of drawn cells, checked on the flattened top cell."""

from pathlib import Path

import klayout.db as kdb

from .tech import DBU, LAYERS, RULES, dbu, rule

GDS_HEADER = b"\x00\x06\x00\x02"
CHECKED = ("nwell", "diff", "tap", "poly", "licon", "npc", "nsdm", "psdm", "lvtn")
SHOWN = 3


class Unreadable(Exception):
    pass


def read_top(path):
    """The top cell name of a GDS and its merged, flattened shapes by layer name."""
    path = Path(path)
    if not path.exists():
        raise Unreadable("no such file")
    if not path.is_file():
        raise Unreadable("not a file")
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise Unreadable("not a GDS file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unreadable(f"unreadable GDS: {error}") from None
    if abs(layout.dbu - DBU) > 1e-9:
        raise Unreadable(f"database unit {layout.dbu:g} um, the rules are set for {DBU:g} um")

    tops = list(layout.top_cells())
    if not tops:
        raise Unreadable("no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise Unreadable(f"{len(tops)} top cells ({names}), expected one")
    top = tops[0]
    shapes = {}
    for name in CHECKED:
        shapes[name] = kdb.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()
    return top.name, shapes


def um(value):
    return f"{value * DBU:.3f}"


def point(p):
    return f"({um(p.x)}, {um(p.y)})"


def count(number, word):
    return f"{number} {word}" if number == 1 else f"{number} {word}s"


def where(region):
    centres = sorted((polygon.bbox().center() for polygon in region.each()), key=lambda p: (p.x, p.y))
    text = ", ".join(point(p) for p in centres[:SHOWN])
    return f"at {text}" + (" ..." if len(centres) > SHOWN else "")


def holes(polygon):
    """The holes of one merged polygon, each as a region."""
    return [kdb.Region(kdb.Polygon(list(polygon.each_point_hole(i)))) for i in range(polygon.holes())]


def ring_gap(diffusion, ring, hole):
    """Least distance from a group's diffusion to its ring's inner edge, and where it is."""
    crossing = diffusion.not_inside(hole)
    if not crossing.is_empty():
        return 0, crossing.bbox().center()
    box = hole.bbox()
    pairs = diffusion.separation_check(ring, box.width() + box.height())
    closest = min(pairs.each(), key=lambda pair: pair.distance())
    return closest.distance(), closest.bbox().center()


def rings(shapes, gates):
    nwell = shapes["nwell"]
    nmos = gates.inside(shapes["nsdm"]).outside(nwell)
    pmos = gates.inside(shapes["psdm"]).inside(nwell)
    ptap = ((shapes["tap"] & shapes["psdm"]) - nwell).merged()
    ntap = (shapes["tap"] & shapes["nsdm"] & nwell).merged()
    faults = []
    groups = []

    untyped = gates - nmos - pmos
    if not untyped.is_empty():
        faults.append(f"{count(untyped.count(), 'gate')} neither nMOS nor pMOS {where(untyped)}")

    # gates by ring hole
    space = dbu(rule("diff_space"))
    for kind, taps, members, ring_name in (("nMOS", ptap, nmos, "p+"), ("pMOS", ntap, pmos, "n+")):
        # a ring nested in another ring's hole takes its gates first
        openings = [(hole, ring) for ring in taps.each() for hole in holes(ring)]
        openings.sort(key=lambda opening: opening[0].area())
        remaining = members
        for hole, ring in openings:
            group = remaining.inside(hole)
            if group.is_empty():
                continue
            remaining = remaining.not_inside(hole)
            gap, at = ring_gap(shapes["diff"].interacting(group), kdb.Region(ring), hole)
            groups.append((gap, kind, at))
            if gap < space:
                faults.append(
                    f"{kind} group {um(gap)} um from its {ring_name} ring at {point(at)}, "
                    f"under {RULES['diff_space'].drm} {um(space)} um"
                )
        if not remaining.is_empty():
            faults.append(f"{count(remaining.count(), kind + ' gate')} outside a closed {ring_name} ring {where(remaining)}")

    # one tap per pMOS well, its n+ ring
    for well in nwell.interacting(pmos).each():
        well = kdb.Region(well)
        own = shapes["tap"].interacting(well)
        label = f"n-well at {point(well.bbox().center())}"
        if own.count() != 1:
            faults.append(f"{label} has {count(own.count(), 'tap')}, expected its n+ ring alone")
            continue
        openings = kdb.Region()
        for polygon in (own & ntap).each():
            for hole in holes(polygon):
                openings += hole
        if not pmos.inside(well).not_inside(openings).is_empty():
            faults.append(f"{label}: its tap is not a closed n+ ring around its pMOS")

    groups.sort(key=lambda group: group[0])
    if groups:
        summary = f"{count(len(groups), 'group')}, least gap {um(groups[0][0])} um"
        if len(groups) > 1:
            summary += " (" + "; ".join(f"{kind} {um(gap)} at {point(at)}" for gap, kind, at in groups) + ")"
    else:
        summary = "no group"
    if faults:
        return False, "FAIL: " + "; ".join(faults) + f"; {summary}"
    return True, f"pass, {summary}"


def implants(shapes):
    nsdm, psdm = shapes["nsdm"], shapes["psdm"]
    faults = []
    total = 0
    for layer in ("diff", "tap"):
        region = shapes[layer]
        total += region.count()
        neither = region.not_inside(nsdm).not_inside(psdm)
        if not neither.is_empty():
            faults.append(f"{count(neither.count(), layer + ' shape')} not wholly under nsdm or psdm {where(neither)}")
        both = region.overlapping(nsdm).overlapping(psdm)
        if not both.is_empty():
            faults.append(f"{count(both.count(), layer + ' shape')} under both nsdm and psdm {where(both)}")
    if faults:
        return False, "FAIL: " + "; ".join(faults)
    return True, f"pass, {count(total, 'diff and tap shape')}"


def enclosure(outer, outer_name, inner, inner_word, rule_name):
    """Faults of inner shapes that outer does not enclose by the rule."""
    faults = []
    outside = inner.not_inside(outer)
    if not outside.is_empty():
        faults.append(f"{count(outside.count(), inner_word)} outside {outer_name} {where(outside)}")
    limit = dbu(rule(rule_name))
    pairs = outer.enclosing_check(inner.inside(outer), limit)
    short = inner.interacting(pairs.second_edges())
    if not short.is_empty():
        faults.append(
            f"{count(short.count(), inner_word)} with {outer_name} enclosure under "
            f"{RULES[rule_name].drm} {um(limit)} um {where(short)}"
        )
    return faults


def npc(shapes):
    contacts = shapes["licon"].overlapping(shapes["poly"])
    faults = enclosure(shapes["npc"], "npc", contacts, "poly contact", "npc_enc_poly_licon")
    if faults:
        return False, "FAIL: " + "; ".join(faults)
    return True, f"pass, {count(contacts.count(), 'poly contact')}"


def lvtn(shapes, gates):
    # the project draws lvt devices only, so every gate needs lvtn
    faults = enclosure(shapes["lvtn"], "lvtn", gates, "gate", "lvtn_enc_gate")
    if faults:
        return False, "FAIL: " + "; ".join(faults)
    return True, f"pass, {count(gates.count(), 'gate')}"


def check_file(path):
    try:
        name, shapes = read_top(path)
    except Unreadable as error:
        print(f"{path}: FAIL: {error}")
        return False
    except OSError as error:
        print(f"{path}: FAIL: {error.strerror or error}")
        return False

    gates = shapes["poly"] & shapes["diff"]
    if gates.is_empty():
        print(f"{name}: FAIL: no MOS gates (poly over diff) in {path}")
        return False

    results = {
        "rings": rings(shapes, gates),
        "implants": implants(shapes),
        "npc": npc(shapes),
        "lvtn": lvtn(shapes, gates),
    }
    for check, (_, text) in results.items():
        print(f"{name}: {check}: {text}")
    return all(passed for passed, _ in results.values())


def main(paths):
    if not paths:
        print("check-layout: FAIL: no GDS given")
        return 1
    passed = [check_file(path) for path in paths]
    verdict = "PASS" if all(passed) else "FAIL"
    print(f"check-layout: {verdict}")
    return 0 if verdict == "PASS" else 1
