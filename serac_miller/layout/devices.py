"""Own SKY130 primitives: multi-finger MOS strips, tap rings, vias and labels."""

from dataclasses import dataclass, field

import klayout.db as kdb

from .tech import DBU, LAYERS, LICON, MCON, VIA, LI_PAD, M1_VIA_PAD, TAP_WIDTH, dbu, rule

KINDS = {
    "nfet_01v8_lvt": {"implant": "nsdm", "licon_to_diff": "n"},
    "pfet_01v8_lvt": {"implant": "psdm", "licon_to_diff": "p"},
}


@dataclass
class Drawn:
    cell: kdb.Cell
    pins: dict = field(default_factory=dict)


class Builder:
    """One layout and the primitives already drawn in it."""

    def __init__(self):
        self.layout = kdb.Layout()
        self.layout.dbu = DBU
        self.layers = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.drawn = {}

    def new_cell(self, name):
        if self.layout.has_cell(name):
            raise ValueError(f"cell {name} drawn twice")
        return self.layout.create_cell(name)

    def box(self, cell, layer, left, bottom, right, top):
        cell.shapes(self.layers[layer]).insert(kdb.Box(left, bottom, right, top))

    def label(self, cell, layer, text, x, y):
        cell.shapes(self.layers[layer + "_label"]).insert(kdb.Text(text, kdb.Trans(x, y)))


def _name_um(value):
    return f"{value:g}".replace(".", "p").replace("-", "m")


def stack(low, high, size, space):
    """Centred positions of as many cuts of `size` as fit between low and high."""
    count = max(1, (high - low + space) // (size + space))
    used = count * size + (count - 1) * space
    start = low + (high - low - used) // 2
    start -= start % 5
    return [start + i * (size + space) for i in range(count)]


def finger_pitch(l_um):
    """Gate pitch of a strip, set by the gate, its contact pad and the S/D contact."""
    pad = max(l_um, rule("licon_size") + 2 * rule("poly_enc_licon"))
    li_pad = rule("licon_size") + 2 * rule("li_enc_licon_end")
    return max(
        l_um + 2 * rule("licon_to_gate") + rule("licon_size"),
        pad + rule("poly_space"),
        li_pad + rule("li_space"),
    )


def mos(builder, kind, w_um, l_um, nf):
    """A strip of nf gates on one diffusion, every S/D and gate contacted to met1.

    Gate contacts lie above the diffusion. Pins: "sd" lists the met1 strip of
    each S/D region from left to right, "gate" the met1 pad of each gate.
    """
    if kind not in KINDS:
        raise ValueError(f"unknown device kind {kind}")
    name = f"{kind}_w{_name_um(w_um)}_l{_name_um(l_um)}_nf{nf}"
    if name in builder.drawn:
        return builder.drawn[name]
    cell = builder.new_cell(name)
    info = KINDS[kind]

    w = dbu(w_um)
    l = dbu(l_um)
    pitch = dbu(finger_pitch(l_um))
    end = dbu(rule("diff_ext_gate") + 0.035)
    length = 2 * end + nf * l + (nf - 1) * (pitch - l)

    # diffusion, implant, threshold adjust
    builder.box(cell, "diff", 0, 0, length, w)
    sdm = dbu(rule("sdm_enc_diff"))
    builder.box(cell, info["implant"], -sdm, -sdm, length + sdm, w + sdm)

    # gate contact row
    if info["licon_to_diff"] == "n":
        gap = dbu(rule("poly_licon_to_ndiff"))
    else:
        gap = sdm + dbu(rule("poly_licon_to_psdm"))
    licon_y = w + gap
    poly_end = dbu(rule("poly_enc_licon_end"))
    poly_top = licon_y + LICON + poly_end
    lvt = dbu(rule("lvtn_enc_gate"))
    builder.box(cell, "lvtn", -lvt, -lvt, length + lvt, w + lvt)

    gates = []
    sd_centres = []
    ext = dbu(rule("poly_ext_diff"))
    pad_half = max(l, LICON + 2 * dbu(rule("poly_enc_licon"))) // 2
    for i in range(nf):
        left = end + i * pitch
        centre = left + l // 2
        builder.box(cell, "poly", left, -ext, left + l, licon_y - poly_end)
        builder.box(cell, "poly", centre - pad_half, licon_y - poly_end, centre + pad_half, poly_top)
        builder.box(cell, "licon", centre - LICON // 2, licon_y, centre + LICON // 2, licon_y + LICON)
        builder.box(cell, "li1", centre - LI_PAD // 2, licon_y, centre + LI_PAD // 2, licon_y + LICON + 5)
        builder.box(cell, "mcon", centre - MCON // 2, licon_y, centre + MCON // 2, licon_y + MCON)
        m1_top = licon_y + MCON + dbu(0.15)
        pad = kdb.Box(centre - M1_VIA_PAD // 2, licon_y - dbu(rule("m1_enc_mcon_end")), centre + M1_VIA_PAD // 2, m1_top)
        cell.shapes(builder.layers["met1"]).insert(pad)
        gates.append(pad)
        if i == 0:
            sd_centres.append(left - dbu(rule("licon_to_gate")) - LICON // 2)
        else:
            sd_centres.append(left - (pitch - l) // 2)
    sd_centres.append(end + (nf - 1) * pitch + l + dbu(rule("licon_to_gate")) + LICON // 2)

    npc = dbu(rule("npc_enc_poly_licon"))
    first = end + l // 2
    last = end + (nf - 1) * pitch + l // 2
    builder.box(cell, "npc", first - LICON // 2 - npc, licon_y - npc, last + LICON // 2 + npc, licon_y + LICON + npc)

    # source and drain contacts
    licon_low = dbu(rule("diff_enc_licon_end"))
    licons = stack(licon_low, w - licon_low, LICON, dbu(rule("licon_space")))
    li_end = dbu(rule("li_enc_licon_end"))
    li_low = licons[0] - li_end
    li_high = licons[-1] + LICON + li_end
    m1_end = dbu(rule("m1_enc_mcon_end"))
    mcon_high = w - dbu(0.07)
    mcons = stack(max(li_low, licons[0]), min(li_high, mcon_high), MCON, dbu(rule("mcon_space")))
    sds = []
    for centre in sd_centres:
        for y in licons:
            builder.box(cell, "licon", centre - LICON // 2, y, centre + LICON // 2, y + LICON)
        builder.box(cell, "li1", centre - LICON // 2, li_low, centre + LICON // 2, li_high)
        for y in mcons:
            builder.box(cell, "mcon", centre - MCON // 2, y, centre + MCON // 2, y + MCON)
        strip = kdb.Box(centre - M1_VIA_PAD // 2, mcons[0] - m1_end, centre + M1_VIA_PAD // 2, mcons[-1] + MCON + m1_end)
        cell.shapes(builder.layers["met1"]).insert(strip)
        sds.append(strip)

    pins = {
        "sd": sds,
        "gate": gates,
        "diff": kdb.Box(0, 0, length, w),
        "implant": kdb.Box(-sdm, -sdm, length + sdm, w + sdm),
        "implant_layer": info["implant"],
    }
    drawn = Drawn(cell, pins)
    builder.drawn[name] = drawn
    return drawn


def tap_ring(builder, kind, inner_w_um, inner_h_um):
    """A closed tap ring whose inside is inner_w by inner_h, origin at the inside's lower left.

    kind "p" is a p+ ring for the substrate, kind "n" an n+ ring for an n-well
    that the caller draws.
    """
    name = f"ring_{kind}_{_name_um(inner_w_um)}x{_name_um(inner_h_um)}"
    if name in builder.drawn:
        return builder.drawn[name]
    cell = builder.new_cell(name)
    iw = dbu(inner_w_um)
    ih = dbu(inner_h_um)
    t = TAP_WIDTH
    outer = kdb.Box(-t, -t, iw + t, ih + t)
    inner = kdb.Box(0, 0, iw, ih)
    ring = kdb.Region(outer) - kdb.Region(inner)
    cell.shapes(builder.layers["tap"]).insert(ring)

    sdm = dbu(rule("sdm_enc_diff"))
    implant = kdb.Region(outer.enlarged(sdm, sdm)) - kdb.Region(inner.enlarged(-sdm, -sdm))
    cell.shapes(builder.layers["psdm" if kind == "p" else "nsdm"]).insert(implant)

    li = kdb.Region(outer) - kdb.Region(inner)
    cell.shapes(builder.layers["li1"]).insert(li)
    cell.shapes(builder.layers["met1"]).insert(kdb.Region(outer) - kdb.Region(inner))

    # contacts along the centre line of each side
    half = t // 2
    space = dbu(rule("licon_space"))
    mspace = dbu(rule("mcon_space"))
    runs = [
        (True, -half, -t, iw + t),
        (True, ih + half, -t, iw + t),
        (False, -half, 0, ih),
        (False, iw + half, 0, ih),
    ]
    for horizontal, line, low, high in runs:
        margin = dbu(rule("tap_enc_licon"))
        for position in stack(low + margin, high - margin, LICON, space):
            _cut(builder, cell, "licon", horizontal, line, position, LICON)
        margin = dbu(0.06)
        for position in stack(low + margin, high - margin, MCON, mspace):
            _cut(builder, cell, "mcon", horizontal, line, position, MCON)

    drawn = Drawn(cell, {"ring": ring, "outer": outer, "inner": inner})
    builder.drawn[name] = drawn
    return drawn


def _cut(builder, cell, layer, horizontal, line, position, size):
    if horizontal:
        builder.box(cell, layer, position, line - size // 2, position + size, line + size // 2)
    else:
        builder.box(cell, layer, line - size // 2, position, line + size // 2, position + size)


def via1(builder, cell, x, y):
    """A via1 at (x, y) with its met1 and met2 pads; the pads are long in y and x."""
    half = VIA // 2
    builder.box(cell, "via1", x - half, y - half, x + half, y + half)
    side = dbu(rule("m1_enc_via"))
    end = dbu(rule("m1_enc_via_end"))
    builder.box(cell, "met1", x - half - side, y - half - end, x + half + side, y + half + end)
    side = dbu(rule("m2_enc_via"))
    end = dbu(rule("m2_enc_via_end"))
    builder.box(cell, "met2", x - half - end, y - half - side, x + half + end, y + half + side)
