"""Channel router: met1 stubs down to met2 buses, met1 trunks joining buses of one net.

It knows pins as (net, box) pairs and nothing of the devices behind them.
Buses run in x on met2, stubs and trunks in y on met1, so a bus crosses a
trunk or stub of another net without touching it.
"""

from collections import defaultdict
from dataclasses import dataclass, field

import klayout.db as kdb

from . import devices
from .tech import M1_VIA_PAD, M2_BUS, VIA, dbu, rule

# source and drain buses carry the device currents; the triode devices sit at
# a few tens of mV, so their wiring must stay well under an ohm per micron
WIDE_BUS = dbu(0.8)
BUS_SPACE = dbu(0.2)
TRUNK_SPACE = dbu(0.24)
FIRST_GAP = dbu(0.27)
BAND_MARGIN = dbu(0.3)
VIA_REACH = VIA // 2 + dbu(rule("m2_enc_via_end"))


@dataclass
class Bus:
    net: str
    y: int
    width: int
    xs: list = field(default_factory=list)


def band_depth(count, width):
    return FIRST_GAP + count * width + (count - 1) * BUS_SPACE + BAND_MARGIN


def via_array(builder, cell, box):
    """Fills box with via1 cuts and covers it on met1 and met2 with end enclosure all round."""
    enclosure = dbu(rule("m1_enc_via_end"))
    space = dbu(rule("via_space"))
    inner = box.enlarged(-enclosure, -enclosure)
    columns = devices.stack(inner.left, inner.right, VIA, space)
    rows = devices.stack(inner.bottom, inner.top, VIA, space)
    for x in columns:
        for y in rows:
            builder.box(cell, "via1", x, y, x + VIA, y + VIA)
    left = min(box.left, columns[0] - enclosure)
    right = max(box.right, columns[-1] + VIA + enclosure)
    bottom = min(box.bottom, rows[0] - enclosure)
    top = max(box.top, rows[-1] + VIA + enclosure)
    for layer in ("met1", "met2"):
        builder.box(cell, layer, left, bottom, right, top)


class Wiring:
    def __init__(self, builder, cell):
        self.builder = builder
        self.cell = cell
        self.buses = []

    def band(self, pins, edge, direction, order=None, width=M2_BUS):
        """Buses for pins whose facing edge is at y=edge; direction -1 lays the band below.

        Returns the far edge of the band.
        """
        nets = order or sorted({net for net, _ in pins})
        ys = {}
        for i, net in enumerate(nets):
            ys[net] = edge + direction * (FIRST_GAP + width // 2 + i * (width + BUS_SPACE))
        buses = {net: Bus(net, ys[net], width) for net in nets}
        half = M1_VIA_PAD // 2
        reach = VIA // 2 + dbu(rule("m1_enc_via_end"))
        for net, box in pins:
            y = ys[net]
            x = box.center().x
            if direction < 0:
                stub = kdb.Box(x - half, y - reach, x + half, box.bottom + 1)
            else:
                stub = kdb.Box(x - half, box.top - 1, x + half, y + reach)
            self.cell.shapes(self.builder.layers["met1"]).insert(stub)
            devices.via1(self.builder, self.cell, x, y)
            buses[net].xs.append(x)
        self.buses += buses.values()
        return edge + direction * band_depth(len(nets), width)

    def joined(self):
        """Nets that need a trunk: those with more than one bus."""
        count = defaultdict(int)
        for bus in self.buses:
            count[bus.net] += 1
        return sorted(net for net in count if count[net] > 1)

    def trunk_widths(self, nets):
        widths = defaultdict(int)
        for bus in self.buses:
            if bus.net in nets:
                widths[bus.net] = max(widths[bus.net], bus.width, M1_VIA_PAD)
        return dict(widths)

    def finish(self, trunk_x, trunk_width, exports=(), export_x=None, taps=None):
        """Draws buses and trunks.

        trunk_x maps a net to the centre x of its met1 trunk, trunk_width to
        its width. Each net in exports runs one bus out to export_x, where it
        is labelled. taps maps a net to a met1 box (a guard ring's side) that
        its buses drop vias onto. Returns the export pins as (net, box) pairs.
        """
        taps = taps or {}
        pins = []
        exported = set()
        trunk_span = defaultdict(list)
        for bus in sorted(self.buses, key=lambda b: -b.y):
            half = bus.width // 2
            xs = list(bus.xs)
            if bus.net in trunk_x:
                x = trunk_x[bus.net]
                w = trunk_width[bus.net] // 2
                xs += [x - w + VIA_REACH, x + w - VIA_REACH]
                trunk_span[bus.net].append((bus.y - half, bus.y + half))
                via_array(self.builder, self.cell, kdb.Box(x - w, bus.y - half, x + w, bus.y + half))
            if bus.net in taps:
                tap = taps[bus.net]
                xs += [tap.left + VIA_REACH, tap.right - VIA_REACH]
                via_array(self.builder, self.cell, kdb.Box(tap.left, bus.y - half, tap.right, bus.y + half))
            left = min(xs) - VIA_REACH
            right = max(xs) + VIA_REACH
            if bus.net in exports and bus.net not in exported:
                exported.add(bus.net)
                left = export_x
                end = kdb.Box(export_x, bus.y - half, export_x + bus.width, bus.y + half)
                pins.append((bus.net, end))
                self.builder.label(self.cell, "met2", bus.net, export_x + bus.width // 2, bus.y)
            box = kdb.Box(left, bus.y - half, right, bus.y + half)
            self.cell.shapes(self.builder.layers["met2"]).insert(box)
        for net, spans in trunk_span.items():
            x = trunk_x[net]
            w = trunk_width[net] // 2
            bottom = min(low for low, _ in spans)
            top = max(high for _, high in spans)
            self.cell.shapes(self.builder.layers["met1"]).insert(kdb.Box(x - w, bottom, x + w, top))
        missing = set(exports) - exported
        if missing:
            raise ValueError(f"exported nets without a bus: {sorted(missing)}")
        return pins


def trunk_positions(nets, right_x, widths):
    """Centre x of each net's trunk, placed leftwards from right_x (the right edge of the first)."""
    positions = {}
    edge = right_x
    for net in nets:
        positions[net] = edge - widths[net] // 2
        edge -= widths[net] + TRUNK_SPACE
    return positions
