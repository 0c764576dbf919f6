"""Operating points and small-signal figures of the ota3 stages, from the gm/ID tables."""

import bisect
import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize
from scipy.interpolate import RegularGridInterpolator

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


def latch_gain(stack):
    """Gain around the cross-coupled triode devices at rest, k squared.

    A change of V_L moves the other side's triode drain by gm_b/gds_b, and the diode above, which carries a fixed
    current, passes it on to V_R raised by the body effect of the diode.
    """
    top, bottom = stack.top, stack.bottom
    k = bottom.gm / bottom.gds * (1 + top.gmb / (top.gm + top.gds))
    return k * k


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
    """Linear interpolation on a regular grid of three axes, each point a row of quantities; outside raises ValueError."""

    def __init__(self, axes, values):
        self.axes = [np.asarray(axis, dtype=float) for axis in axes]
        self.lists = [list(axis) for axis in self.axes]
        self.values = values
        self.grid = RegularGridInterpolator(self.axes, values, bounds_error=True)

    def _cell(self, axis, value):
        points = self.lists[axis]
        if not points[0] - 1e-12 <= value <= points[-1] + 1e-12:
            raise ValueError(f"{value} outside {points[0]} to {points[-1]}")
        index = min(max(bisect.bisect_right(points, value) - 1, 0), len(points) - 2)
        return index, (value - points[index]) / (points[index + 1] - points[index])

    def __call__(self, point):
        point = np.asarray(point, dtype=float)
        if point.ndim > 1:
            return self.grid(point)
        (i, a), (j, b), (k, c) = (self._cell(axis, float(value)) for axis, value in enumerate(point))
        cube = self.values[i:i + 2, j:j + 2, k:k + 2]
        plane = cube[0] * (1 - a) + cube[1] * a
        line = plane[0] * (1 - b) + plane[1] * b
        return line[0] * (1 - c) + line[1] * c


class Interpolated:
    """Fast lookups for the sizing loops: linear in VSB, VGS and VDS (ID/W in its logarithm), at table lengths only.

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
        made = (quantities, _Trilinear(axes, np.stack(stacked, axis=-1)))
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
        points = np.column_stack([np.full(len(gmid.VGS), vsb), gmid.VGS, np.full(len(gmid.VGS), vds)])
        try:
            curve = function(points)[:, quantities.index(quantity)]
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
