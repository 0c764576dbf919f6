"""Sizing of ota3 from its design file, and the record and report that it writes."""

import math

from . import nmc, settling, stages
from .objective import JUDGED, SWING
from .plan import close
from .sizing_record import CAPACITOR_KIND
from .stage_sizing import NOMINAL_VDS, NOMINAL_VSB, ORDER, choose_mirror, mim_constants, sized
from .support_sizing import bias_cell_scale, bias_scale, replicas, size_switches, support_caps, support_loads
from .targets import SpecError

# the project row stage1_bandwidth: the stage-1 bandwidth at least this many times the planned unity-gain frequency
STAGE1_BANDWIDTH_RATIO = 3


def size(spec, limits, tables, pdk_root):
    """Every device of stages 1 to 3, Cm1 and Cm2, closing gain, phase margin and current at every corner."""
    corners = limits.corners
    area, growth = mim_constants(pdk_root)
    if spec.support:
        scale = bias_cell_scale(spec.support, corners, spec.m17_share)
        # the stage-1 tail keeps the constant-gm model: the stage-1 model finds no output stack at sf_m40_1v08
        # under the cell's own tail scale, and the stage-1 bench judges stage 1 with the cell
        for name, value in bias_scale(tables, spec, corners).items():
            scale[name]["tail"] = value
    else:
        # no bias cell drawn yet: every branch follows the constant-gm model
        scale = {name: {branch: value for branch in ("tail", "stage2", "stage3", "bias")}
                 for name, value in bias_scale(tables, spec, corners).items()}
    loads = support_loads(spec.support, area, growth)
    caps = support_caps(spec.support, area, growth)
    choices = spec.choices

    devices = {
        "M1": sized(tables, "M1", choices["M1"], choices["M1"]["l"][0], spec.tail / 2, NOMINAL_VDS, NOMINAL_VSB),
        "M0": sized(tables, "M0", choices["M0"], choices["M0"]["l"][0], spec.tail, NOMINAL_VDS, 0.0),
        "M7": sized(tables, "M7", choices["M7"], choices["M7"]["l"][0], spec.tail / 2, 0.6, 0.0),
    }
    devices, tried = choose_mirror(tables, spec, limits, corners, scale, devices)

    attempts = []
    for l13 in choices["M13"]["l"]:
        for l15 in choices["M15"]["l"]:
            for l9 in choices["M9"]["l"]:
                for l11 in choices["M11"]["l"]:
                    try:
                        result = close(tables, spec, limits, corners, scale, devices, (l13, l15, l9, l11), area, growth, loads, caps)
                    except (stages.StageError, nmc.NmcError, ValueError) as error:
                        attempts.append((math.inf, f"lengths {l13}/{l15}/{l9}/{l11} um of M13/M15/M9/M11: {error}", ""))
                        continue
                    if not result.binding["misses"]:
                        result.mirror_candidates = tried
                        result.support = replicas(spec.support, result.devices)
                        if spec.support:
                            result.support, switches = size_switches(result.support, corners, scale, area, growth)
                            result.checks = result.checks + switches
                        result.predictions = [settling.predict(tables, item) for item in result.operating]
                        return result
                    attempts.append(result.binding["misses"][0])
    short, row, corner = min(attempts, key=lambda item: item[0])
    if not math.isfinite(short):
        raise SpecError(f"infeasible: no length choice could be evaluated; the first: {row}")
    raise SpecError(f"infeasible: {row} binds at {corner}, {100 * short:.3g} % short of its target at the best length choice")


# the record and the report

def record_of(result, command, spec_path, limits_path, project_path, tables_key):
    devices = {}
    for name in ORDER:
        device = result.devices[name]
        devices[name] = {"kind": device.kind, "w": round(device.w, 3), "l": device.l, "fingers": device.fingers}
    tt = next(item for item in result.operating if item.corner == "tt")
    (side1, count1, cm1), (side2, count2, cm2) = result.cm1, result.cm2
    return {
        "origin": f"written by `{command}` from {spec_path}, {limits_path}, {project_path} and the gm/ID tables "
                  f"of key {tables_key[:12]}; rerun it to rewrite this file",
        "bias": {
            "tail_ua": round(result.currents["tail"] * 1e6, 3),
            "stage2_tail_ua": round(result.currents["stage2"] * 1e6, 3),
            "stage3_ua": round(result.currents["stage3"] * 1e6, 3),
        },
        "devices": devices,
        "capacitors": {
            "Cm1": {"kind": CAPACITOR_KIND, "w": side1, "l": side1, "count": count1},
            "Cm2": {"kind": CAPACITOR_KIND, "w": side2, "l": side2, "count": count2},
        },
        **({"support": result.support} if result.support else {}),
        "plan": {
            "ugf_mhz": round(tt.figures["ugf"] * 1e-6, 3),
            "pm_deg": round(tt.figures["pm"], 3),
            "zeta": round(tt.figures["zeta"], 4),
            "gain_db": round(tt.figures["gain_db"], 3),
            "cm1_pf": round(cm1 * 1e12, 4),
            "cm2_pf": round(cm2 * 1e12, 4),
            "gm1_us": round(tt.figures["gm1"] * 1e6, 2),
            "gm2_us": round(tt.figures["gm2"] * 1e6, 2),
            "gm3_us": round(tt.figures["gm3"] * 1e6, 2),
            "gm3_over_gm2": round(result.ratio, 4),
            "pm_target_tt_deg": round(result.pm_target, 3),
            "mirror_pole_mhz": round(tt.figures["mirror_pole"] * 1e-6, 3),
            "stage1_bandwidth_min_mhz": round(STAGE1_BANDWIDTH_RATIO * tt.figures["ugf"] * 1e-6, 3),
            "binds": result.binding["binds"],
            **settling_plan(result.predictions),
        },
    }


def _finite(value, digits):
    return round(float(value), digits) if math.isfinite(value) else None


def settling_plan(predictions):
    """The S/H figures at their worst corners, as the record keeps them; null where the model finds no value."""
    if not predictions:
        return {}
    worst = settling.worst(predictions)
    slew = min(predictions, key=lambda item: settling.least_slew(item))
    held = max(predictions, key=lambda item: item.held_error_pct)
    return {
        "predicted_settle_ns": _finite(worst.settle_ns, 1), "predicted_settle_corner": worst.corner,
        "predicted_slew_vus": _finite(settling.least_slew(slew) or math.nan, 1), "predicted_slew_corner": slew.corner,
        "predicted_held_error_pct": _finite(held.held_error_pct, 3), "predicted_held_error_corner": held.corner,
    }


REPORT_COLUMNS = (
    ("corner", None), ("gain dB", "gain_db"), ("ugf MHz", "ugf"), ("pm deg", "pm"), ("zeta", "zeta"),
    ("slew V/us", "slew"), ("idd mA", "idd"),
)
CHECK_COLUMNS = (
    ("saturation mV", "saturation"), ("swing mV", "swing"), ("latch", "latch gain"),
    ("ratio", "stage-1 ratio"), ("ratio OTA", "stage-1 ratio ota"), ("boost", "stage-1 boost"),
    ("bandwidth", "stage-1 bandwidth"),
)
ROW_OF = {"gain_db": "dc_gain", "pm": "phase_margin", "idd": "supply_current", "slew": "slew_rate"}


def _figure(key, value):
    if key == "ugf":
        return f"{value * 1e-6:.1f}"
    if key == "zeta":
        return f"{value:.3f}"
    if key == "idd":
        return f"{value:.3f}"
    return f"{value:.1f}"


def _least(checks, corner, prefix):
    """The check of a kind with the least margin at a corner: margin and the device or name that holds it."""
    found = [check for check in checks if check.corner == corner and
             (check.name.startswith(prefix + " ") if prefix in ("saturation", "swing") else check.name == prefix)]
    return min(found, key=lambda check: check.margin)


def _shown(value, digits):
    return f"{value:.{digits}f}" if math.isfinite(value) else "none"


def settling_section(predictions):
    """Predicted slew, settling and held error of the S/H at each corner, with the figures behind them."""
    lines = ["Settling in the S/H", "-------------------", "",
             "Predicted by the settling model (serac_miller/settling.py) for the flip-around S/H of the sh bench, Cs 1 pF",
             "and CL 2 pF per side, a 1 V differential step from reset and a 44 ns hold. Slew follows the bench's 10 to",
             "90 % rule on the modelled edge (none: 90 % is not reached within 400 ns), settle is the time to 0.05 %",
             "of the step around the model's final value (none: not within 400 ns), and held is the gain error at the",
             "end of the hold. CM is the stage-1 output CM fall, peak the boosted output device's largest current,",
             "gain the OTA gain at the held outputs against the gain that held_error needs at the model's beta, and",
             "release the time that the boosted diode node takes to return within 50 mV of rest once the tail turns",
             "to the other side. The two edges give the same figures in this symmetric model.", ""]
    rows = []
    for item in predictions:
        rows.append([item.corner, _shown(settling.least_slew(item) or math.nan, 1), _shown(item.settle_ns, 1), f"{item.held_error_pct:.3f}",
                     f"{item.cm1_excursion_mv:.0f}", f"{item.m5a_peak_ua:.0f}", f"{item.gain_db:.1f}",
                     f"{item.gain_target_db:.1f}", f"{item.beta:.3f}", _shown(item.release_ns, 1)])
    header = ["corner", "slew V/us", "settle ns", "held %", "CM mV", "peak uA", "gain dB", "needed dB", "beta",
              "release ns"]
    lines += [_rst_table(header, rows), ""]
    return lines


def _rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def report_text(result, record, spec, limits, command):
    """The per-corner table of predicted figures and least check margins, and every failed check."""
    binding = result.binding
    lines = [
        ".. generated by `" + command + "` (serac_miller/sizing.py, report_text) with designs/ota3/sizing.json;",
        "   rerun the command to rewrite it",
        "",
        "ota3 sizing report",
        "==================",
        "",
        "Predicted by the sizing tool from the gm/ID tables at the 21 corners of the specification. Each stage's",
        "current is scaled at each corner as its branch of the bias cell, whose operating point alone is simulated",
        "from the support table, and the CM networks' capacitors load the stage-1 outputs and the outputs. Nothing",
        "else is simulated; the benches judge the rows.",
        "",
        "Rows at their worst corners",
        "---------------------------",
        "",
    ]
    header = ["row", "worst corner", "predicted", "limit", "target of the tool", "unit"]
    rows = []
    for row, figure, least, unit in JUDGED:
        entry = binding[row]
        mark = " (binds)" if row == binding["binds"] else ""
        rows.append([row + mark, entry["corner"], f"{entry['value']:.3g}", f"{'min' if least else 'max'} {entry['limit']:g}",
                     f"{entry['target']:g}", unit])
    lines += [_rst_table(header, rows), "",
              "slew_rate is the smaller of the stage-2 and stage-3 slew rates, I17/Cm2 and (2 I15 - I17)/CL; the row",
              "is judged by the S/H bench, and the tool does not close it. The settling model's slew of a whole edge",
              "is listed under Settling in the S/H.", ""]
    lines += ["Per corner", "----------", "",
              "Saturation and swing give the least VDS - VDSsat of the devices checked and the device; the swing",
              f"check holds M13 and M15 at vocm - {SWING:g} V. Latch is the loop gain of the triode pair at rest,",
              "ratio the stage-1 quiescent ratio with the outputs at vicm (as the stage-1 bench) and at the stage-1",
              "output CM (as in the OTA), boost the estimate of the stage-1 bench's boost (the output stack with its",
              "gates raised from V_L to the tail node at rest), and bandwidth the mirror pole over the planned",
              "unity-gain frequency.",
              f"A star marks the worst corner of each row.", ""]
    header = [name for name, _ in REPORT_COLUMNS] + [name for name, _ in CHECK_COLUMNS]
    rows = []
    for item in result.operating:
        cells = [item.corner]
        for _, key in REPORT_COLUMNS[1:]:
            text = _figure(key, item.figures[key])
            row = ROW_OF.get(key)
            if row and binding[row]["corner"] == item.corner:
                text += "*"
            cells.append(text)
        for name, prefix in CHECK_COLUMNS:
            check = _least(result.checks, item.corner, prefix)
            if prefix in ("saturation", "swing"):
                device = next(c.name.split()[1] for c in [check])
                cells.append(f"{check.margin * 1e3:.0f} {device}")
            elif prefix == "latch gain":
                cells.append(f"{item.figures['latch']:.3f}")
            elif prefix == "stage-1 ratio":
                cells.append(f"{item.figures['ratio']:.3f}")
            elif prefix == "stage-1 ratio ota":
                cells.append(f"{item.figures['ratio_ota']:.3f}")
            elif prefix == "stage-1 boost":
                cells.append(f"{item.figures['boost']:.2f}")
            else:
                cells.append(f"{item.figures['bandwidth_ratio']:.2f}")
        rows.append(cells)
    lines += [_rst_table(header, rows), ""]
    if all("cm_ugf" in item.figures for item in result.operating):
        lines += ["CM loop of CMFB 2",
                  "-----------------", "",
                  "At mid band the CM loop integrates on Cm2, so it crosses near the net CM transconductance into the",
                  "stage-2 outputs over 2 pi Cm2. Feed-forward is the CM current that the stage-1 CM drives through Cf2",
                  "and the inverting stage over the CM current of the stage-2 tail (at least 1 keeps the inner loop",
                  "through Cm1 negative feedback). The gain of the inverting stage comes from the bias cell's run.", ""]
        rows = [[item.corner, f"{item.figures['cm_net_us']:.0f}", f"{item.figures['cm_ugf'] * 1e-6:.1f}",
                 f"{item.figures['cm_cancel']:.2f}"] for item in result.operating]
        lines += [_rst_table(["corner", "net uS", "crossing MHz", "feed-forward"], rows), ""]
    if result.predictions:
        lines += settling_section(result.predictions)
    failed = [check for check in result.checks if check.margin < 0]
    lines += ["Failed checks", "-------------", ""]
    if failed:
        lines += ["Each check that fails, by device or name, corner and margin (VDS - VDSsat in mV for saturation",
                  "and swing).", ""]
        rows = []
        for check in failed:
            margin = f"{check.margin * 1e3:.0f} mV" if check.unit == "V" else f"{check.margin:.3g}"
            rows.append([check.name, check.corner, margin, check.limit])
        lines += [_rst_table(["check", "corner", "margin", "limit"], rows), ""]
    else:
        lines += ["None.", ""]
    plan = record["plan"]
    lines += ["Plan at tt", "----------", "",
              f"gm1 {plan['gm1_us']:g} uS, gm2 {plan['gm2_us']:g} uS, gm3 {plan['gm3_us']:g} uS, Cm1 {plan['cm1_pf']:g} pF, "
              f"Cm2 {plan['cm2_pf']:g} pF;",
              f"unity-gain frequency {plan['ugf_mhz']:g} MHz, phase margin {plan['pm_deg']:g} deg, damping {plan['zeta']:g}, "
              f"mirror pole {plan['mirror_pole_mhz']:g} MHz.",
              f"The project row stage1_bandwidth asks at least {plan['stage1_bandwidth_min_mhz']:g} MHz of the stage-1 bench,",
              f"{STAGE1_BANDWIDTH_RATIO} times the planned unity-gain frequency.",
              f"The mirror came from {result.mirror_candidates} candidate sizes.", ""]
    return "\n".join(lines)
