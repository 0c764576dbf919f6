"""A device group: one or two rows, their channels, side trunks and a closed guard ring."""

import klayout.db as kdb

from . import devices, placement, router
from .tech import M1_VIA_PAD, M2_BUS, TAP_WIDTH, DBU, dbu, rule

MARGIN = dbu(0.6)
EXPORT_GAP = dbu(0.5)


def build(builder, name, rows, ring_kind, ring_net, exports):
    """Draws the group as cell `name`: rows[0] with gates up, rows[1] (if any) below it with gates down.

    ring_kind is "p" (p+ ring, nMOS group) or "n" (n+ ring in n-well, pMOS
    group); its met1 joins ring_net. Nets in exports leave on met2 at the
    left edge.
    """
    cell = builder.new_cell(name)
    wiring = router.Wiring(builder, cell)

    upper = rows[0]
    sd_pins, gate_pins = placement.place_row(builder, cell, upper, 0, False)
    gate_edge = max(box.top for _, box in gate_pins)
    top = wiring.band(gate_pins, gate_edge, +1)
    sd_edge = min(box.bottom for _, box in sd_pins)
    bottom = wiring.band(sd_pins, sd_edge, -1, width=router.WIDE_BUS)
    right = upper.width

    if len(rows) > 1:
        lower = rows[1]
        lower_nets = sorted({net for island in lower.islands for net in island.sd_nets})
        height = lower.islands[0].strip.pins["diff"].top
        # flipped, the S/D strips face up and their top edge lies height - strip_bottom above y
        strip_bottom = min(box.bottom for box in lower.islands[0].strip.pins["sd"])
        reach = height - strip_bottom
        y = bottom - router.band_depth(len(lower_nets), router.WIDE_BUS) - reach
        sd_low, gate_low = placement.place_row(builder, cell, lower, y, True)
        edge = max(box.top for _, box in sd_low)
        wiring.band(sd_low, edge, +1, lower_nets, width=router.WIDE_BUS)
        gate_edge = min(box.bottom for _, box in gate_low)
        bottom = wiring.band(gate_low, gate_edge, -1)
        right = max(right, lower.width)

    trunk_nets = wiring.joined()
    widths = wiring.trunk_widths(trunk_nets)
    trunks = router.trunk_positions(trunk_nets, -dbu(0.6), widths)
    leftmost = min((trunks[net] - widths[net] // 2 for net in trunk_nets), default=-dbu(0.6))
    inner = kdb.Box(leftmost - MARGIN, bottom - MARGIN, right + MARGIN, top + MARGIN)
    ring_side = kdb.Box(inner.left - TAP_WIDTH, inner.bottom, inner.left, inner.top)
    outer_left = inner.left - TAP_WIDTH
    if ring_kind == "n":
        outer_left -= dbu(rule("nwell_enc_ntap"))
    export_x = outer_left - EXPORT_GAP

    pins = wiring.finish(trunks, widths, exports, export_x, {ring_net: ring_side})

    if ring_kind == "n":
        well = dbu(rule("nwell_enc_ntap")) + TAP_WIDTH
        cell.shapes(builder.layers["nwell"]).insert(inner.enlarged(well, well))
    drawn = devices.tap_ring(builder, ring_kind, inner.width() * DBU, inner.height() * DBU)
    cell.insert(kdb.CellInstArray(drawn.cell.cell_index(), kdb.Trans(inner.left, inner.bottom)))

    drawn = devices.Drawn(cell, {"exports": pins, "inner": inner})
    builder.drawn[name] = drawn
    return drawn
