"""The bias cell and the CM networks as the sizing sees them: the bias cell's own run, its scale of each stage,
the CMFB switches, the replicas and the CM loop."""

import math
from pathlib import Path

from . import ngspice, stages, support_cells
from .elements import SUPPORT_KINDS, SizingError
from .targets import Check

# constant-gm bias model

def bias_scale(tables, spec, corners):
    """Currents at each corner over their tt values, under a bias that holds the reference device's gm."""
    device = spec.reference
    vds = 0.6

    def bias_at(corner, vgs):
        return stages.operate(tables, corner, device, vgs, vds)

    vgs_tt = tables.vgs_for(device.kind, "tt", device.l, device.w_finger, vds, 0.0, "gm_id", spec.reference_gm_id)
    reference = bias_at("tt", vgs_tt)
    scale = {}
    for corner in corners:
        vgs = stages._root(f"bias at {corner.name}", lambda value: bias_at(corner.name, value).gm - reference.gm, 0.05, 1.3)
        scale[corner.name] = bias_at(corner.name, vgs).id / reference.id
    return scale


# switches of the CM networks: size in the support table, the bias cell's outputs that set their nodes (the
# stage-1 outputs sit at vref1 and cmfb1 at vc1, the outputs at vocm and cmfb2 at vc2), and the capacitor that
# each one charges within a clock phase
SWITCH_NODES = ("vref1", "vc1", "vc2")
SWITCHES = (("MS1", ("vref1", "vc1"), "Cs1"), ("MS2", ("vocm",), "Cs2"), ("MS3", ("vc2",), "Cs2"))
SWITCH_PHASE = 43e-9     # the benches' clock high time
SWITCH_TAUS = 1          # a time constant within a phase: a slower switch leaves a step 63 % settled and slows the refresh
                         # by that factor, not its end point, as no charge moves at equilibrium; the op bench judges the rest


# branches of the bias cell: the diode that each stage's current source copies
BRANCHES = (("tail", "b0", "pfet_01v8_lvt", "vbp"), ("stage2", "b2", "pfet_01v8_lvt", "vbp2"),
            ("stage3", "b3", "pfet_01v8_lvt", "vbp3"))
BIAS_RUNS = Path("build/sizing/bias")


def bias_cell_scale(support, corners, share, folder=BIAS_RUNS, workers=None):
    """Each stage's current and the bias cell's own supply current at each corner over their tt values.

    Also the step (V) by which the cell's tail reference d2 lies below its share of vdd - vo2.

    The bias cell is written from the support table and its operating point is simulated alone at every corner,
    so that its resistors, mirrors and replicas scale the stages as they will in the OTA.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "ota3_bias.spice"
    cell.write_text(support_cells.support_text("ota3_bias", {"support": support}, "the sizing tool's bias run"))
    cells = [cell]
    lines = ["bias cell alone for the sizing tool",
             "xb vbp vbp2 vbp3 vicm vref1 vc1 vc2 vbn vdd 0 ota3_bias",
             "vsup vdd 0 {vdd}"]
    inverter = all(name in support for name in ("MI1", "MI2"))
    if inverter:
        # the inverting stage of CMFB 2 on vc2, where the CM loop holds its gate, for its small-signal gain
        cells.append(folder / "ota3_cminv.spice")
        cells[-1].write_text(support_cells.support_text("ota3_cminv", {"support": support}, "the sizing tool's bias run"))
        lines += ["xi vc2 vgn vddi 0 ota3_cminv", "vsupi vddi 0 {vdd}"]
    lines += [".control", "op"]
    names = []
    for branch, device, kind, gate in BRANCHES:
        lines += [f"let {branch}_ua = abs(@m.xb.x{device}.msky130_fd_pr__{kind}[id]) * 1e6", f'echo "{branch}_ua = $&{branch}_ua"',
                  f"let {branch}_gate = v({gate})", f'echo "{branch}_gate = $&{branch}_gate"']
        names += [f"{branch}_ua", f"{branch}_gate"]
    lines += ["let cell_ua = -i(vsup) * 1e6", 'echo "cell_ua = $&cell_ua"',
              "let tail_node = v(xb.d2)", 'echo "tail_node = $&tail_node"', "let stage2_out = v(xb.o2)",
              'echo "stage2_out = $&stage2_out"']
    names += ["cell_ua", "tail_node", "stage2_out"]
    for node in SWITCH_NODES:
        lines += [f"let node_{node} = v({node})", f'echo "node_{node} = $&node_{node}"']
        names.append(f"node_{node}")
    if inverter:
        lines += ["let cm_gain = @m.xi.xmi1.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xi.xmi2.msky130_fd_pr__nfet_01v8_lvt[gm]",
                  'echo "cm_gain = $&cm_gain"']
        names.append("cm_gain")
    lines += [".endc", ".end"]
    deck = "\n".join(lines) + "\n"
    jobs = [ngspice.bench_job(deck, corner, cells, names, "bias") for corner in corners]
    results = ngspice.run_all(jobs, folder / "runs", workers=workers)
    currents = {}
    for corner, result in zip(corners, results):
        values = {}
        for name in names:
            found = result.figures.get(name)
            if not found or not math.isfinite(found[0]) or found[0] <= 0 or found[0] >= 1e3:
                raise SizingError(f"bias cell at {corner.name}: {name} missing from its operating point or not between 0 and 1000")
            values[name] = found[0]
        currents[corner.name] = values
    if "tt" not in currents:
        raise SizingError("bias cell: the corners hold no tt to scale by")
    base = currents["tt"]
    scale = {}
    for name, values in currents.items():
        vdd = next(corner.vdd for corner in corners if corner.name == name)
        scale[name] = {branch: values[f"{branch}_ua"] / base[f"{branch}_ua"] for branch, *_ in BRANCHES}
        scale[name].update({f"{branch}_vsg": vdd - values[f"{branch}_gate"] for branch, *_ in BRANCHES})
        scale[name]["bias"] = values["cell_ua"] / base["cell_ua"]
        scale[name]["bias_a"] = values["cell_ua"] * 1e-6
        scale[name].update({f"node_{node}": values[f"node_{node}"] for node in SWITCH_NODES})
        if "cm_gain" in values:
            scale[name]["cm_gain"] = values["cm_gain"]
        scale[name]["step"] = vdd - values["tail_node"] - share * (vdd - values["stage2_out"])
    tt = next(corner for corner in corners if corner.name == "tt")
    for values in scale.values():
        values["stage2_vds_tt"] = tt.vdd - currents["tt"]["tail_node"]
        values.update({f"{branch}_vsg_tt": scale["tt"][f"{branch}_vsg"] for branch, *_ in BRANCHES})
    return scale


def switch_checks(support, corners, scale, area, growth, folder=BIAS_RUNS / "switches", workers=None):
    """On-resistance of each transmission gate at each of its nodes at every corner, against its phase.

    Each gate is simulated alone at its node voltage, which the bias cell's own operating point gives, with 1 mV
    across it; the limit is the resistance that charges its capacitor in SWITCH_TAUS time constants.
    """
    present = []
    for name, nodes, capacitor in SWITCHES:
        devices = [part for part in (f"{name}n", f"{name}p") if part in support]
        if not devices:
            continue
        # a gate with one device, or without the capacitor it charges, cannot be checked
        missing = [part for part in (f"{name}n", f"{name}p", capacitor) if part not in support]
        if missing:
            raise SizingError(f"switch {name}: the support table has {', '.join(devices)} but not {', '.join(missing)}")
        present.append((name, nodes, capacitor))
    if not present:
        return []
    lines = ["transmission gates alone for the sizing tool", "vsup vdd 0 {vdd}"]
    names = []
    for name, nodes, _ in present:
        for node in nodes:
            tag = f"{name.lower()}_{node}"
            for side, gate, body in (("n", "vdd", "0"), ("p", "0", "vdd")):
                entry = support[f"{name}{side}"]
                kind = f"sky130_fd_pr__{entry['kind']}"
                lines.append(f"x{tag}{side} {tag}_a {gate} {tag}_b {body} {kind} w={entry['w']:g} l={entry['l']:g} nf={entry['fingers']}")
            lines += [f"v{tag}_a {tag}_a 0 {{v_{node}}}", f"v{tag}_b {tag}_b 0 {{v_{node} - 1m}}"]
            names.append(tag)
    lines += [".control", "op"]
    for tag in names:
        lines += [f"let {tag}_kohm = 1m / abs(i(v{tag}_a)) / 1e3", f'echo "{tag}_kohm = $&{tag}_kohm"']
    lines += [".endc", ".end"]
    deck = "\n".join(lines) + "\n"
    jobs = []
    for corner in corners:
        values = scale.get(corner.name, {})
        if any(f"node_{node}" not in values for node in SWITCH_NODES):
            raise SizingError(f"switches at {corner.name}: the bias cell's run gives no node voltages")
        nodes = {node: values[f"node_{node}"] for node in SWITCH_NODES}
        nodes["vocm"] = corner.vdd / 2
        params = "".join(f".param v_{node}={value:.6g}\n" for node, value in nodes.items())
        title, _, body = deck.partition("\n")
        jobs.append(ngspice.bench_job(title + "\n" + params + body, corner, [], [f"{tag}_kohm" for tag in names], "switches"))
    results = ngspice.run_all(jobs, Path(folder), workers=workers)
    checks = []
    for corner, result in zip(corners, results):
        for name, nodes, capacitor in present:
            entry = support[capacitor]
            limit = SWITCH_PHASE / SWITCH_TAUS / (area * (entry["w"] + growth) * (entry["l"] + growth)) / 1e3
            for node in nodes:
                found = result.figures.get(f"{name.lower()}_{node}_kohm")
                if not found or not math.isfinite(found[0]) or found[0] <= 0:
                    raise SizingError(f"switch {name} at {node}, {corner.name}: no on-resistance in its run")
                checks.append(Check(f"switch {name} at {node}", corner.name, limit - found[0], "kohm",
                                    f"on-resistance at most {limit:.3g} kohm, {SWITCH_TAUS} time constants of "
                                    f"{capacitor} within {SWITCH_PHASE * 1e9:g} ns"))
    return checks


SWITCH_STEPS = (1, 2, 3, 4, 6, 8)


def size_switches(support, corners, scale, area, growth):
    """The support table with each transmission gate widened, by whole fingers in both devices, until it
    charges its capacitor in time at every node and corner, and the checks of the sizes chosen.

    A gate is never made narrower than the support table gives it; one that still misses at eight times its
    width keeps that width and its failed checks.
    """
    support = {name: dict(entry) for name, entry in support.items()}
    base = {name: dict(support[name]) for group, *_ in SWITCHES for name in (f"{group}n", f"{group}p") if name in support}
    steps = {group: 0 for group, *_ in SWITCHES}
    while True:
        checks = switch_checks(support, corners, scale, area, growth)
        missing = {check.name.split()[1] for check in checks if check.margin < 0}
        grow = [group for group in missing if steps[group] + 1 < len(SWITCH_STEPS)]
        if not grow:
            return support, checks
        for group in grow:
            steps[group] += 1
            factor = SWITCH_STEPS[steps[group]]
            for side in "np":
                entry, first = support[f"{group}{side}"], base[f"{group}{side}"]
                entry.update(w=first["w"] * factor, fingers=first["fingers"] * factor)


# bias currents

def bias_supply(spec, scale):
    """Supply current of the bias cell (A): simulated when the cell exists, else the budget under the model's scale.

    scale is a corner's branch table, or one number for every branch.
    """
    if not isinstance(scale, dict):
        return spec.bias_current * scale
    if "bias_a" in scale:
        return scale["bias_a"]
    return spec.bias_current * scale["bias"]


def mirror_factor(tables, corner, device, vsg, vds):
    """Current of a mirror output at its own VDS over its current at the diode's VDS (= VSG)."""
    at_vds = tables.lookup(device.kind, corner, device.l, device.w_finger, vsg, vds)["id_w"]
    at_diode = tables.lookup(device.kind, corner, device.l, device.w_finger, vsg, vsg)["id_w"]
    return at_vds / at_diode


def mirrored(tables, corner, device, scale, branch, vds, vds_tt):
    """A stage's current scale at a corner: its bias branch's, corrected for the output's own VDS against tt."""
    if f"{branch}_vsg" not in scale:
        return scale[branch]
    here = mirror_factor(tables, corner, device, scale[f"{branch}_vsg"], vds)
    there = mirror_factor(tables, "tt", device, scale[f"{branch}_vsg_tt"], vds_tt)
    return scale[branch] * here / there


# CM networks

def support_caps(support, area, growth):
    """Every capacitor of the support table (F), by name."""
    return {name: area * (entry["w"] + growth) * (entry["l"] + growth) for name, entry in support.items()
            if SUPPORT_KINDS.get(entry["kind"]) == "capacitor"}


def cm_loop(figures, caps, gain, cm1, cm2, c1, m9, m17, m11):
    """The CMFB 2 loop at mid band, where it integrates on Cm2, and how far the stage-1 CM fed forward through
    Cf2 outweighs the CM current of the stage-2 tail.

    Per side, the stage-2 outputs take r gm11 (a_c + a_f k1) v_out from M11 and lose k1 gm2cm / 2 v_out through
    the tail, where a_c and a_f divide v_out and the stage-1 CM onto cmfb2, k1 = Cm1 / (Cm1 + C1) carries v_out to
    the stage-1 outputs, and gm2cm is the tail conductance seen through the pair.
    """
    total = 2 * (caps["Cc2"] + caps["Cs2"] + 2 * caps["Cf2"] + caps["Cd2"])
    a_c, a_f = 2 * (caps["Cc2"] + caps["Cs2"]) / total, 4 * caps["Cf2"] / total
    k1 = cm1 / (cm1 + c1)
    gm2cm = 2 * m9.gm * m17.gds / (2 * m9.gm + m17.gds)
    net = gain * m11.gm * (a_c + a_f * k1) - k1 * gm2cm / 2
    figures["cm_ugf"] = net / (2 * math.pi * cm2)
    figures["cm_cancel"] = 2 * gain * m11.gm * a_f / gm2cm
    figures["cm_net_us"] = net * 1e6


def support_loads(support, area, growth):
    """Capacitance (F) that the CM networks put on each stage-1 output and each output in differential mode.

    The control nets cmfb1 and cmfb2 sit midway between the two sides, so a capacitor from either side to them
    loads that side fully; Cs counts as in phi2, where the ac benches hold the clocks.
    """
    def value(name, count=1):
        entry = support.get(name)
        if entry is None:
            return 0.0
        return count * area * (entry["w"] + growth) * (entry["l"] + growth)

    return value("Cc1") + value("Cs1") + value("Cf2", 2), value("Cc2") + value("Cs2")


def replicas(support, devices):
    """The support table with the replica that sets vc2 scaled to the chosen M17 and M11, and BC2 a copy of MI1.

    BNC2 copies the current of the M17 replica BQ9p (through the diode BQ9k) into the replica of MI1, which
    carries M11's current over the M11 to MI2 ratio, that is I17 / 2 times that ratio.
    """
    needed = ("BQ9p", "BQ9k", "BNC2", "MI2")
    if not all(name in support for name in needed):
        return support
    support = {name: dict(entry) for name, entry in support.items()}
    m17, m11, mi2 = devices["M17"], devices["M11"], support["MI2"]
    ratio = m17.w / support["BQ9p"]["w"] / 2 * (mi2["w"] / mi2["l"]) / (m11.w / m11.l)
    diode, copy = support["BQ9k"], support["BNC2"]
    fingers = max(1, round(diode["fingers"] * ratio))
    copy.update(w=round(diode["w"] / diode["fingers"] * fingers, 3), l=diode["l"], fingers=fingers)
    if "BC2" in support and "MI1" in support:
        support["BC2"] = dict(support["MI1"])
    return support
