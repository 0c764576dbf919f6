"""Operating points and small-signal figures of the ota3 stages, from the gm/ID tables."""

import bisect
import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize

from . import gmid

SOLVE_ITERATIONS = 100
LOWEST_VDS = 0.01
HIGHEST_VSB = 0.39


class StageError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    kind: str
    l: float
    w_finger: float
    fingers: int

    @property
    def w(self):
        return self.w_finger * self.fingers

    @property
    def width_m(self):
        return self.w * 1e-6

    @property
    def pmos(self):
        return self.kind.startswith("pfet")


@dataclass(frozen=True)
class Bias:
    """A device at one bias; voltages are magnitudes, so a pfet's vgs is its VSG."""

    id: float
    vgs: float
    vds: float
    vsb: float
    gm: float
    gds: float
    gmb: float
    cgg: float
    cgd: float
    cdd: float
    vdsat: float
    vth: float
    flagged: bool

    @property
    def margin(self):
        """VDS - VDSsat, positive in saturation."""
        return self.vds - self.vdsat


def operate(tables, corner, device, vgs, vds, vsb=0.0):
    point = tables.lookup(device.kind, corner, device.l, device.w_finger, vgs, vds, vsb)
    width = device.width_m
    current = point["id_w"] * width
    return Bias(
        id=current,
        vgs=vgs,
        vds=vds,
        vsb=vsb,
        gm=point["gm_id"] * current,
        gds=point["gds_id"] * current,
        gmb=point["gmb_id"] * current,
        cgg=point["cgg_w"] * width,
        cgd=point["cgd_w"] * width,
        cdd=point["cdd_w"] * width,
        vdsat=point["vdsat"],
        vth=point["vth"],
        flagged=bool(point.get("flagged", False)),
    )


def at_current(tables, corner, device, current, vds, vsb=0.0):
    """The device carrying a current at a given VDS and VSB."""
    if current <= 0:
        raise StageError(f"{device.kind}: current must be above 0, found {current:g} A")
    vgs = tables.vgs_for(device.kind, corner, device.l, device.w_finger, vds, vsb, "id_w", current / device.width_m)
    return operate(tables, corner, device, vgs, vds, vsb)


def diode(tables, corner, device, current, vdd):
    """The device as a diode (VDS = VGS) carrying a current, as the replica that biases a mirror."""

    def error(vgs):
        return operate(tables, corner, device, vgs, vgs).id - current

    vgs = _root(f"{device.kind} diode at {corner}", error, LOWEST_VDS, vdd)
    return operate(tables, corner, device, vgs, vgs)


def _root(name, function, low, high):
    try:
        low_value, high_value = function(low), function(high)
    except ValueError as error:
        raise StageError(f"{name}: {error}") from error
    if low_value * high_value > 0:
        raise StageError(f"{name}: no solution between {low:g} V and {high:g} V")
    return optimize.brentq(function, low, high, xtol=1e-7, maxiter=SOLVE_ITERATIONS)


@dataclass(frozen=True)
class Stack:
    """Mxa over the triode Mxb, for the nonlinear mirror."""

    top: Bias
    bottom: Bias
    node: float


def diode_stack(tables, corner, top, bottom, current, vdd):
    """M3a (diode) over M3b at rest, where the triode gate sits at the diode voltage of the other side, equal to its own.

    Solved on the triode drain x: M3b sets V_L for its current at VDS = x, and M3a must carry the same current
    from V_L - x.  Returns the stack and V_L.
    """

    def diode_voltage(x):
        return tables.vgs_for(bottom.kind, corner, bottom.l, bottom.w_finger, x, 0.0, "id_w", current / bottom.width_m)

    def error(x):
        try:
            vl = diode_voltage(x)
        except ValueError:
            return current
        if vl - x <= 0:
            return -current
        return operate(tables, corner, top, vl - x, vl - x, x).id - current

    x = _root(f"mirror at {corner}", error, LOWEST_VDS, min(0.4, vdd / 2))
    vl = diode_voltage(x)
    return Stack(
        top=operate(tables, corner, top, vl - x, vl - x, x),
        bottom=operate(tables, corner, bottom, vl, x),
        node=x,
    ), vl


def output_stack(tables, corner, top, bottom, vl, vout):
    """M5a over M5b with both gates at V_L and the drain held at vout."""

    def error(x):
        return operate(tables, corner, bottom, vl, x).id - operate(tables, corner, top, vl - x, vout - x, x).id

    x = _root(f"mirror output at {corner}", error, LOWEST_VDS, min(vl - 0.05, vout - 0.05, HIGHEST_VSB))
    return Stack(top=operate(tables, corner, top, vl - x, vout - x, x), bottom=operate(tables, corner, bottom, vl, x), node=x)


def latch_gain(stack, pair, source):
    """Gain around the cross-coupled triode devices at rest, broken at the M3b gate, as the latch bench measures it.

    Five nodes at low frequency: V_L, V_R, the two triode drains and the tail. The pair's output conductance and its
    body effect (bodies at vdd) couple each side to the tail node, which M0's output conductance holds; the diodes
    carry the body effect of their raised sources. The returned V_R over the driven gate is the whole loop gain.
    """
    top, bottom = stack.top, stack.bottom
    ga, gb = top.gm + top.gds, top.gm + top.gds + top.gmb
    pair_source = pair.gm + pair.gmb + pair.gds
    # unknowns vl, x3, vr, x4, vt; rows are currents leaving each node; the M3b gate carries 1 V
    matrix = np.array([
        [ga + pair.gds, -gb, 0.0, 0.0, -pair_source],
        [-ga, gb + bottom.gds, 0.0, 0.0, 0.0],
        [0.0, 0.0, ga + pair.gds, -gb, -pair_source],
        [bottom.gm, 0.0, -ga, gb + bottom.gds, 0.0],
        [-pair.gds, 0.0, -pair.gds, 0.0, 2 * pair_source + source.gds],
    ])
    drive = np.array([0.0, -bottom.gm, 0.0, 0.0, 0.0])
    vl, x3, vr, x4, vt = np.linalg.solve(matrix, drive)
    return float(vr)


def diode_conductances(stack):
    """Conductance of the diode stack from the diode gate (Gs) and from the triode gate (Gc)."""
    top, bottom = stack.top, stack.bottom
    diode = top.gm + top.gds
    through = diode + top.gmb
    self_term = diode * bottom.gds / (bottom.gds + through)
    cross = bottom.gm * through / (through + bottom.gds)
    return self_term, cross


def output_transconductance(stack):
    """Current of the output stack per volt of V_L, both gates driven, drain held."""
    top, bottom = stack.top, stack.bottom
    through = top.gm + top.gmb + top.gds
    return (bottom.gm * through + bottom.gds * top.gm) / (through + bottom.gds)


def output_conductance(stack):
    """Output conductance of Mxa degenerated by the triode device under it."""
    top, bottom = stack.top, stack.bottom
    resistance = 1 / top.gds + 1 / bottom.gds + (top.gm + top.gmb) / (top.gds * bottom.gds)
    return 1 / resistance


class _Trilinear:
    """Linear interpolation on a regular grid of VSB, VGS and VDS, each point a row of quantities; outside raises ValueError.

    Column `log` holds ln(ID/W), linear in VSB and VGS (exponential in weak inversion); along VDS the current itself
    is linear, as it is in triode, and the `per_current` columns (gm/ID, gds/ID, gmb/ID) are taken as gm, gds and gmb
    per width there, which the ratios are not at the lowest VDS.
    """

    def __init__(self, axes, values, log, per_current):
        self.axes = [np.asarray(axis, dtype=float) for axis in axes]
        self.lists = [list(axis) for axis in self.axes]
        self.values = values
        self.log = log
        self.per_current = list(per_current)

    def _cell(self, axis, value):
        points = self.lists[axis]
        if not points[0] - 1e-12 <= value <= points[-1] + 1e-12:
            raise ValueError(f"{value} outside {points[0]} to {points[-1]}")
        index = min(max(bisect.bisect_right(points, value) - 1, 0), len(points) - 2)
        return index, (value - points[index]) / (points[index + 1] - points[index])

    def _along_vds(self, low, high, c):
        """Rows at the two VDS grid points (last axis before the quantities) mixed at fraction c."""
        out = low * (1 - c) + high * c
        current_low, current_high = np.exp(low[..., self.log]), np.exp(high[..., self.log])
        current = current_low * (1 - c) + current_high * c
        out[..., self.log] = np.log(current)
        for column in self.per_current:
            out[..., column] = (low[..., column] * current_low * (1 - c) + high[..., column] * current_high * c) / current
        return out

    def __call__(self, point):
        (i, a), (j, b), (k, c) = (self._cell(axis, float(value)) for axis, value in enumerate(point))
        cube = self.values[i:i + 2, j:j + 2, k:k + 2]
        plane = cube[0] * (1 - a) + cube[1] * a
        line = plane[0] * (1 - b) + plane[1] * b
        return self._along_vds(line[0], line[1], c)

    def curve(self, vsb, vds):
        """Rows at every VGS grid point for one VSB and VDS."""
        (i, a), (k, c) = self._cell(0, float(vsb)), self._cell(2, float(vds))
        block = self.values[i:i + 2, :, k:k + 2]
        plane = block[0] * (1 - a) + block[1] * a
        return self._along_vds(plane[:, 0], plane[:, 1], c)


class Interpolated:
    """Fast lookups for the sizing loops: linear in VSB, VGS and VDS (ID/W in its logarithm but for VDS), at table lengths only.

    The command `serac-miller gmid` and the table checks use the monotone cubic lookups of gmid.Tables; these differ
    from them by the curvature between grid points.
    """

    def __init__(self, tables):
        self.tables = tables
        self.made = {}

    def _interpolants(self, kind, corner, l, w):
        condition = self.tables.condition(corner)
        key = (kind, condition, round(l, 6), round(w, 6))
        if key in self.made:
            return self.made[key]
        width = self.tables.width_index(kind, w)
        lengths = gmid.DEVICES[kind].lengths
        matches = [index for index, length in enumerate(lengths) if abs(length - l) <= gmid.TOLERANCE]
        if not matches:
            raise gmid.TableError(f"{kind}: L {l:g} um is not a table length ({', '.join(f'{length:g}' for length in lengths)} um)")
        arrays = self.tables.table(kind, condition)
        axes = (gmid.VSB, gmid.VGS, gmid.VDS)
        quantities = [quantity for quantity in gmid.QUANTITIES if quantity != "ft"]
        stacked = []
        for quantity in quantities:
            values = arrays[quantity][width, matches[0]].astype(float)
            stacked.append(np.log(values) if quantity == "id_w" else values)
        per_current = [quantities.index(name) for name in ("gm_id", "gds_id", "gmb_id")]
        made = (quantities, _Trilinear(axes, np.stack(stacked, axis=-1), quantities.index("id_w"), per_current))
        self.made[key] = made
        return made

    def lookup(self, kind, corner, l, w, vgs, vds, vsb=0.0):
        quantities, function = self._interpolants(kind, corner, l, w)
        try:
            row = function((vsb, vgs, vds))
        except ValueError:
            raise gmid.TableError(
                f"{kind} at {corner}: VGS {vgs:.4g} V, VDS {vds:.4g} V, VSB {vsb:.4g} V lies outside the table"
            ) from None
        values = {quantity: float(value) for quantity, value in zip(quantities, row)}
        values["id_w"] = math.exp(values["id_w"])
        values["ft"] = values["gm_id"] * values["id_w"] / (2 * math.pi * values["cgg_w"])
        return values

    def vgs_for(self, kind, corner, l, w, vds, vsb, quantity, value):
        quantities, function = self._interpolants(kind, corner, l, w)
        if quantity not in quantities:
            raise gmid.TableError(f"{quantity}: not a table quantity")
        try:
            curve = function.curve(vsb, vds)[:, quantities.index(quantity)]
        except ValueError:
            raise gmid.TableError(f"{kind} at {corner}: VDS {vds:.4g} V or VSB {vsb:.4g} V lies outside the table") from None
        if quantity == "id_w":
            target, axis = math.log(value), gmid.VGS
        elif quantity == "gm_id":
            start = int(np.argmax(curve))
            curve, axis, target = curve[start:][::-1], gmid.VGS[start:][::-1], value
        else:
            raise gmid.TableError(f"{quantity}: VGS can be found for id_w or gm_id only")
        if not np.all(np.diff(curve) > 0):
            raise gmid.TableError(f"{kind} at {corner}: {quantity} is not monotone in VGS")
        if not curve[0] <= target <= curve[-1]:
            raise gmid.TableError(f"{kind} at {corner}: {quantity} {value:.4g} is not reached in the table")
        return float(np.interp(target, curve, axis))
