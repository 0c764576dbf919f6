"""Slew, settling and held error of ota3 in the flip-around S/H, from the NMC model and the gm/ID tables.

A step is taken in two parts. While the input pair is steered to one side, the mirror nodes, the stage-1 output CM
and the output are integrated in time with the devices taken from the tables. The rest settles as the linear
closed-loop response of the NMC model at the feedback factor, around the operating point that the edge holds.
"""

import math
import warnings
from dataclasses import dataclass, replace

import numpy as np
from scipy import linalg, optimize, signal

from . import nmc, stages
from .gmid import TableError


class SettlingError(ValueError):
    pass


@dataclass(frozen=True)
class SampleHold:
    """The flip-around S/H of the sh bench, per side."""

    cs: float = 1e-12
    step: float = 1.0             # differential, from reset
    hold: float = 44e-9           # from the flip to the held sample
    band: float = 0.0005          # of the step
    limit: float = 0.0005         # held_error
    injection: float = 0.000125   # share of the held-error limit left to charge injection
    reset_switch: tuple = (("nfet_01v8_lvt", 0.15, 20.0), ("pfet_01v8_lvt", 0.35, 40.0))
    times: tuple = (5e-9, 10e-9, 15e-9, 20e-9, 30e-9)


SH = SampleHold()
STEP_TIME = 0.1e-9
LONG = 400e-9
SIDE_ITERATIONS = 60
TABLE_VGS, TABLE_VDS, TABLE_VSB = 1.318, 1.348, 0.398


# gain that held_error needs

def gain_target_db(beta, limit=SH.limit, injection=SH.injection):
    """OTA gain whose static error 1/(1 + beta A) spends the held-error limit less the injection share."""
    beta = nmc.positive("beta", beta)
    if beta > 1:
        raise SettlingError(f"beta: a feedback factor lies between 0 and 1, found {beta:g}")
    share = limit - injection
    if share <= 0:
        raise SettlingError(f"injection: {injection:g} leaves nothing of the limit {limit:g}")
    return 20 * math.log10((1 / share - 1) / beta)


# feedback factor and load in the hold

def summing_node(tables, corner, sh=SH):
    """Drain capacitance of the reset switch on each summing node, both devices off."""
    total = 0.0
    for kind, length, width in sh.reset_switch:
        finger = 4.5 if width >= 4.5 else 2.0
        total += tables.lookup(kind, corner, length, finger, 0.0, 0.01)["cdd_w"] * width * 1e-6
    return total


def feedback(tables, operating, sh=SH):
    """beta = Cs / (Cs + Cin + Cp), with Cin the input device's gate at its bias."""
    cin = operating.parts["first"]["pair"].cgg
    cp = summing_node(tables, operating.corner, sh)
    return sh.cs / (sh.cs + cin + cp), cin, cp


def hold_point(point, beta, sh=SH):
    """The OTA's point with the hold-phase load: CL and the CM networks, and Cs in series with Cin + Cp."""
    return replace(point, cl=point.cl + (1 - beta) * sh.cs)


# linear part

def _polynomials(points):
    """Numerator and denominator of the mean of the sides' gains, highest power first."""
    pairs = [nmc.coefficients(point) for point in points]
    if len(pairs) == 1:
        return pairs[0]
    (n1, d1), (n2, d2) = pairs
    return np.polyadd(np.polymul(n1, d2), np.polymul(n2, d1)) / 2, np.polymul(d1, d2)


def closed_loop(points, beta):
    """Output over the held target, H = -beta A / (1 - beta A), A the mean gain of the sides; time in ns."""
    if isinstance(points, nmc.Point):
        points = [points]
    num, den = _polynomials(points)
    num, den = -beta * num, np.polysub(den, beta * num)
    order = len(den) - 1
    scale = 1e9 ** np.arange(order, -1, -1)
    num = np.concatenate([np.zeros(len(den) - len(num)), num]) * scale
    den = den * scale
    return num / den[0], den / den[0]


def step_response(points, beta, times):
    """Output for a unit target at each time (s), zero state at 0."""
    times = np.asarray(times, dtype=float)
    if np.any(times < 0):
        raise SettlingError("times: must not be negative")
    num, den = closed_loop(points, beta)
    poles = np.roots(den)
    if np.any(poles.real >= 0):
        raise SettlingError("closed loop: a pole lies in the right half-plane, so the S/H does not settle")
    # scipy flags the numerator's tiny leading terms as badly conditioned; the state-space form below agrees with
    # an ngspice run of the same model within 1e-4 of the step (tests/test_sh_linear_model.py)
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", signal.BadCoefficients)
        a, b, c, d = signal.tf2ss(num, den)
    grid = np.arange(0.0, times.max() * 1e9 + 2 * STEP_TIME * 1e9, STEP_TIME * 1e9)
    size = a.shape[0]
    block = np.zeros((size + 1, size + 1))
    block[:size, :size] = a
    block[:size, size:] = b
    transition = linalg.expm(block * STEP_TIME * 1e9)
    phi, gamma = transition[:size, :size], transition[:size, size:]
    state = np.zeros((size, 1))
    output = np.empty(len(grid))
    for index in range(len(grid)):
        output[index] = (c @ state)[0, 0] + d[0, 0]
        state = phi @ state + gamma
    return np.interp(times * 1e9, grid, output), grid * 1e-9, output


def dc_gain(points):
    num, den = _polynomials(points)
    return -num[-1] / den[-1]


def linear_errors(points, beta, times):
    """Error of a small step at each time, a fraction of the target: 1 - output / target."""
    values, _, _ = step_response(points, beta, times)
    return 1 - values


# the output devices at the held point of an edge

def held_side(tables, operating, vout):
    """The half circuit whose output sits at vout: M15 on its gate at rest, M13 at the current that M15 gives, and
    stage 2 driving the M13 gate. None when M13 cannot carry that current within the tables."""
    parts = operating.parts
    name, vdd = operating.corner, parts["vdd"]
    devices = parts["devices"]
    m15_rest, m13_rest = parts["m15"], parts["m13"]
    try:
        m15 = stages.operate(tables, name, devices["M15"], m15_rest.vgs, vdd - vout)
        m13 = stages.at_current(tables, name, devices["M13"], m15.id, vout)
        m9_rest, m11_rest = parts["m9"], parts["m11"]
        m11 = stages.at_current(tables, name, devices["M11"], m11_rest.id, m13.vgs)
        m9 = stages.at_current(tables, name, devices["M9"], m9_rest.id, parts["node2"] - m13.vgs, vdd - parts["node2"])
    except (stages.StageError, TableError):
        return None
    point = replace(operating.point, gm2=m9.gm, r2=1 / (m9.gds + m11.gds), gm3=m13.gm, r3=1 / (m13.gds + m15.gds),
                    cl=operating.point.cl - m13_rest.cdd - m15_rest.cdd + m13.cdd + m15.cdd,
                    c2=operating.point.c2 - m13_rest.cgg + m13.cgg)
    return {"point": point, "m13": m13, "m15": m15, "vout": vout}


def held_sides(tables, operating, swing):
    """Both half circuits of an edge that ends at vocm +/- swing, the lower side first; a side that cannot reach its
    output is taken at the nearest output it reaches."""
    vocm, vdd = operating.parts["vocm"], operating.parts["vdd"]
    sides = []
    for target, sense in ((vocm - swing, -1), (vocm + swing, 1)):
        side = held_side(tables, operating, target)
        reached = target
        if side is None:
            # walk back towards vocm until the devices hold the output
            low, high = (target, vocm) if sense < 0 else (vocm, target)
            for _ in range(SIDE_ITERATIONS):
                middle = (low + high) / 2
                if held_side(tables, operating, middle) is None:
                    low, high = (middle, high) if sense < 0 else (low, middle)
                else:
                    low, high = (low, middle) if sense < 0 else (middle, high)
                if high - low < 1e-4:
                    break
            reached = high if sense < 0 else low
            side = held_side(tables, operating, reached)
            if side is None:
                raise SettlingError(f"{operating.corner}: no output near vocm holds the output devices")
        side["short"] = abs(target - reached)
        sides.append(side)
    return sides


# slewing part

def stack_current(tables, corner, top, bottom, gate_top, gate_bottom, drain):
    """Current of Mxa over the triode Mxb with their own gate voltages and the Mxa drain held."""

    def error(x):
        return (within(tables, corner, bottom, gate_bottom, x).id
                - within(tables, corner, top, gate_top - x, drain - x, x).id)

    high = min(drain - stages.LOWEST_VDS, stages.HIGHEST_VSB)
    low = stages.LOWEST_VDS
    if high <= low:
        return 0.0
    try:
        if error(high) < 0:
            x = high
        elif error(low) > 0:
            x = low
        else:
            x = optimize.brentq(error, low, high, xtol=1e-6, maxiter=stages.SOLVE_ITERATIONS)
    except TableError:
        return 0.0
    # at a clipped end the device that cannot follow sets the current
    return min(within(tables, corner, bottom, gate_bottom, x).id, within(tables, corner, top, gate_top - x, drain - x, x).id)


def within(tables, corner, device, vgs, vds, vsb=0.0):
    """The device at a bias clipped into the tables, where a step of the time loop can briefly leave them."""
    vgs = min(max(vgs, 0.0), TABLE_VGS)
    vds = min(max(vds, stages.LOWEST_VDS), TABLE_VDS)
    vsb = min(max(vsb, 0.0), TABLE_VSB)
    return stages.operate(tables, corner, device, vgs, vds, vsb)


def pair_split(tables, corner, device, tail, vicm, vid, drain_on, drain_off, vdd):
    """Currents of the input devices, the one on the lower gate first, sharing the tail at one source node."""
    low, high = vicm - abs(vid) / 2, vicm + abs(vid) / 2

    def current(gate, source, drain):
        # below the tables' least VDS the current falls to 0 with VDS, as in triode
        fraction = min(max((source - drain) / stages.LOWEST_VDS, 0.0), 1.0)
        return within(tables, corner, device, source - gate, source - drain, vdd - source).id * fraction

    def error(source):
        return current(low, source, drain_on) + current(high, source, drain_off) - tail

    top = vdd
    if error(top) < 0:
        return current(low, top, drain_on), current(high, top, drain_off)
    source = optimize.brentq(error, low, top, xtol=1e-6, maxiter=stages.SOLVE_ITERATIONS)
    return current(low, source, drain_on), current(high, source, drain_off)


@dataclass
class Edge:
    times: np.ndarray
    vod: np.ndarray
    cm: np.ndarray
    on: np.ndarray
    nodes: np.ndarray
    end_of_slew: float
    final: float


def cmfb1_divider(caps, m7):
    """Share of a stage-1 output CM step that reaches the M7/M8 gates through Cc1 and Cs1 (Cs1 as in phi2)."""
    coupling = caps.get("Cc1", 0.0) + caps.get("Cs1", 0.0)
    return coupling, (2 * coupling / (2 * coupling + 2 * m7.cgg) if coupling else 0.0)


def cm_capacitance(cm1, c1, coupling, divider):
    """Capacitance of each stage-1 output to the CM current, the outputs moving differentially."""
    return cm1 + c1 - coupling * divider


def advance(vod, cm, rate, loads, sink, capacitance):
    """One time step of the output and of the stage-1 output CM, which the loads raise and the outputs sink."""
    return vod + STEP_TIME * rate, cm + STEP_TIME * (loads - sink) / (2 * capacitance)


def frozen_fall(step, quiescent, peak, cm1, c1):
    """The CM fall over a slew of step at peak / cm1 with the loads frozen at their quiescent sum, integrated as the
    model integrates it: (step / 2) (1 - quiescent / peak) cm1 / (cm1 + c1)."""
    vod = cm = 0.0
    while vod < step:
        rate = min(peak / cm1, (step - vod) / STEP_TIME)
        vod, cm = advance(vod, cm, rate, quiescent, rate * cm1, cm_capacitance(cm1, c1, 0.0, 0.0))
    return -cm


def edge(tables, operating, beta, sides, sh=SH, frozen=False):
    """One edge from reset: the output, the diode nodes and the stage-1 output CM in time over the hold.

    The input devices share the tail at the input that the output leaves, beta (final - vod). The output devices
    sink what their gates and their drains allow, and the loads follow the CMFB 1 divider (frozen: held at rest).
    While the output moves at the least of the stage-1 rate so found, I17 / Cm2 and (2 I15 - I1 - I17) / CL, it
    slews; from where the linear response of the remaining step would first move faster than that rate, it follows
    that response.
    """
    parts, point = operating.parts, operating.point
    name, vdd = operating.corner, parts["vdd"]
    devices, first = parts["devices"], parts["first"]
    top, bottom, pair = devices["M3a"], devices["M3b"], devices["M1"]
    tail, node, vicm = first["tail"], first["node_capacitance"], first["vicm"]
    vo1 = operating.figures["vo1"]
    cm1, cm2 = point.cm1, point.cm2
    points = [hold_point(side["point"], beta, sh) for side in sides]
    load = points[0].cl
    m7 = parts["m7"]
    coupling, divider = cmfb1_divider(parts["caps"], m7)
    if frozen:
        divider = 0.0
    capacitance = cm_capacitance(cm1, point.c1, coupling, divider)

    # stage 2 takes an input difference that drives Cm2 at the output's rate, at most the sqrt(2) overdrives of M9 that
    # steer its pair fully; this lowers the drain of the boosted output device
    m9 = parts["m9"]
    steered = math.sqrt(2) * 2 * m9.id / m9.gm
    sr2 = parts["stage2"] / cm2
    stage3 = parts["m15"].id

    gain = dc_gain(points)
    final = sh.step * beta * gain / (1 + beta * gain)
    _, grid, output = step_response(points, beta, [sh.hold])
    unit = float(np.max(np.diff(output) / np.diff(grid)))
    normal = output / (beta * gain / (1 + beta * gain))

    v_on = v_off = first["vl"]
    cm = vod = 0.0
    slewing, switch, start, rate = True, sh.hold, 0.0, 0.0
    times, vods, cms, ons, nodes = [], [], [], [], []
    for index in range(int(round(sh.hold / STEP_TIME)) + 1):
        t = index * STEP_TIME
        if not slewing:
            vod = final - (final - start) * (1 - np.interp(t - switch, grid, normal))
        spread = min(cm2 * rate / m9.gm, steered) if slewing else 0.0
        drain_on, drain_off = max(vo1 + cm - spread / 2, 0.01), max(vo1 + cm + spread / 2, 0.01)
        into_on, into_off = pair_split(tables, name, pair, tail, vicm, beta * (final - vod), v_on, v_off, vdd)
        diode_on = stack_current(tables, name, top, bottom, v_on, v_off, v_on)
        diode_off = stack_current(tables, name, top, bottom, v_off, v_on, v_off)
        out_on = stack_current(tables, name, top, bottom, v_on, v_on, drain_on)
        out_off = stack_current(tables, name, top, bottom, v_off, v_off, drain_off)
        if frozen:
            loads = 2 * m7.id
        else:
            gate7 = m7.vgs - divider * cm
            loads = sum(within(tables, name, devices["M7"], gate7, vdd - drain).id for drain in (drain_on, drain_off))
        times.append(t)
        vods.append(vod)
        cms.append(cm)
        ons.append(out_on)
        nodes.append((v_on, v_off))
        if slewing:
            sr1 = (out_on - out_off) / cm1
            sr3 = (2 * stage3 - out_on - parts["stage2"]) / load
            rate = max(min(sr1, sr2, sr3), 0.0)
            if rate > 0 and (final - vod) * unit <= rate:
                slewing, switch, start, rate = False, t, vod, 0.0
        vod, cm = advance(vod, cm, rate if slewing else 0.0, loads, out_on + out_off, capacitance)
        v_on += STEP_TIME * (into_on - diode_on) / node
        v_off += STEP_TIME * (into_off - diode_off) / node
    return Edge(np.array(times), np.array(vods), np.array(cms), np.array(ons), np.array(nodes), switch, final)


def release(tables, operating, v_on, v_off, settle=0.05, sh=SH):
    """Time for a boosted diode node to fall within settle of its rest once the whole tail turns to the other side.

    The node discharges through its own stack, whose triode device's gate is the other node, so a low other node
    holds it up; inf when it does not come back within LONG.
    """
    parts = operating.parts
    name, vdd = operating.corner, parts["vdd"]
    devices, first = parts["devices"], parts["first"]
    top, bottom = devices["M3a"], devices["M3b"]
    tail, node, rest = first["tail"], first["node_capacitance"], first["vl"]
    t = 0.0
    while v_on - rest > settle:
        if t >= LONG:
            return math.inf
        diode_on = stack_current(tables, name, top, bottom, v_on, v_off, v_on)
        diode_off = stack_current(tables, name, top, bottom, v_off, v_on, v_off)
        v_on -= STEP_TIME * diode_on / node
        v_off += STEP_TIME * (tail - diode_off) / node
        v_off = min(v_off, vdd)
        t += STEP_TIME
    return t


# the whole edge

@dataclass
class Prediction:
    corner: str
    beta: float
    cin: float
    cp: float
    slew_vus: dict
    settle_ns: float
    held_error_pct: float
    cm1_excursion_mv: float
    m5a_peak_ua: float
    gain_db: float
    gain_target_db: float
    held_vds: dict
    short_mv: float
    end_of_slew_ns: float
    release_ns: float
    errors: dict


def static_error(points, beta):
    """1 / (1 + beta A) of the held point."""
    gain = dc_gain(points)
    return 1 / (1 + beta * gain)


def predict(tables, operating, sh=SH):
    """slew_vus of each edge, settle_ns and held_error_pct of one corner's OTA in the S/H, with the figures that
    explain them. The two edges of a symmetric OTA hold the same pair of half circuits, one side high and one low,
    so they give the same figures; both are reported."""
    beta, cin, cp = feedback(tables, operating, sh)
    sides = held_sides(tables, operating, sh.step / 2)
    points = [hold_point(side["point"], beta, sh) for side in sides]
    gain = dc_gain(points)
    moved = edge(tables, operating, beta, sides, sh)

    # settling past the hold follows the linear response from where the steered part ends
    times, vod, final = moved.times, moved.vod, moved.final
    if moved.end_of_slew < sh.hold:
        _, grid, output = step_response(points, beta, [LONG])
        normal = output / (beta * gain / (1 + beta * gain))
        start = vod[np.searchsorted(times, moved.end_of_slew)]
        later = moved.end_of_slew + grid
        later_vod = final - (final - start) * (1 - normal)
        keep = later > times[-1]
        times, vod = np.concatenate([times, later[keep]]), np.concatenate([vod, later_vod[keep]])
    slew_vus = _slew(times, vod, sh.step)
    band = sh.band * sh.step
    outside = np.nonzero(np.abs(vod - final) > band)[0]
    if len(outside) and outside[-1] + 1 >= len(times):
        settle = math.inf
    else:
        settle = times[outside[-1] + 1] if len(outside) else 0.0
    short = sum(side["short"] for side in sides)
    held = np.interp(sh.hold, times, vod) - short
    held_error = abs(1 - held / sh.step) * 100
    vocm, vdd = operating.parts["vocm"], operating.parts["vdd"]
    high, low = vocm + held / 2, vocm - held / 2
    held_vds = {"M13": low, "M14": high, "M15": vdd - low, "M16": vdd - high}

    peak = int(np.argmax(moved.nodes[:, 0]))
    released = release(tables, operating, *moved.nodes[peak], sh=sh)
    rest = [hold_point(operating.point, beta, sh)]
    errors = {round(time * 1e9, 3): float(error) for time, error in zip(sh.times, linear_errors(rest, beta, sh.times))}
    return Prediction(
        corner=operating.corner, beta=beta, cin=cin, cp=cp, slew_vus={"pos": slew_vus, "neg": slew_vus},
        settle_ns=settle * 1e9, held_error_pct=held_error, cm1_excursion_mv=-float(np.min(moved.cm)) * 1e3,
        m5a_peak_ua=float(np.max(moved.on)) * 1e6, gain_db=20 * math.log10(gain),
        gain_target_db=gain_target_db(beta, sh.limit, sh.injection), held_vds=held_vds, short_mv=short * 1e3,
        end_of_slew_ns=moved.end_of_slew * 1e9, release_ns=released * 1e9, errors=errors)


def least_slew(prediction):
    """The slower edge; an edge that never reaches 90 % counts as 0."""
    values = [value if math.isfinite(value) else 0.0 for value in prediction.slew_vus.values()]
    return min(values)


def worst(predictions):
    """The prediction with the longest settling, the larger held error on a tie; the first on a full tie."""
    found = predictions[0]
    for item in predictions[1:]:
        if (item.settle_ns, item.held_error_pct) > (found.settle_ns, found.held_error_pct):
            found = item
    return found


def _slew(times, vod, step):
    """0.8 of the step over the 10 to 90 % time; nan when 90 % is not reached."""
    def crossing(level):
        index = np.nonzero(vod >= level)[0]
        if not len(index):
            return math.nan
        k = index[0]
        if k == 0:
            return times[0]
        return times[k - 1] + (level - vod[k - 1]) * (times[k] - times[k - 1]) / (vod[k] - vod[k - 1])

    rise = crossing(0.9 * step) - crossing(0.1 * step)
    return 0.8 * step / rise * 1e-6 if rise > 0 else math.nan
