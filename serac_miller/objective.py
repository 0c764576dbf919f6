"""The rows that the sizing closes, judged at their worst corners, and the checks of every corner."""

from .support_sizing import bias_supply
from .targets import Check

# output swing about vocm that M13 and M15 must hold in saturation (V)
SWING = 0.5

# row, figure, least (a min row), unit
JUDGED = (
    ("dc_gain", "gain_db", True, "dB"),
    ("phase_margin", "pm", True, "deg"),
    ("supply_current", "idd", False, "mA"),
    ("slew_rate", "slew", True, "V/us"),
)


def worst_corner(operating, figure, least=True):
    """The corner with the least (or greatest) figure; the first corner on a tie."""
    best = operating[0]
    for item in operating[1:]:
        value, held = item.figures[figure], best.figures[figure]
        if (value < held) if least else (value > held):
            best = item
    return best


def checks_of(spec, limits, operating):
    """Every window, swing, latch, ratio and bandwidth check at every corner, with its margin (negative when it fails)."""
    ratio_row = limits.rows["stage1_ratio"]
    checks = []
    for item in operating:
        figures = item.figures
        for device, margin in item.margins.items():
            kind = "swing" if device.endswith("swing") else "saturation"
            checks.append(Check(f"{kind} {device.split()[0]}", item.corner, margin, "V",
                                "VDS - VDSsat at least 0" + (f" at vocm +/- {SWING:g} V" if kind == "swing" else " at rest")))
        checks.append(Check("latch gain", item.corner, spec.latch_gain - figures["latch"], "",
                            f"at most {spec.latch_gain:g}"))
        for key, where in (("ratio", "outputs at vicm, as the stage-1 bench"), ("ratio_ota", "outputs at the stage-1 output CM")):
            value = figures[key]
            checks.append(Check(f"stage-1 {key.replace('_', ' ')}", item.corner,
                                min(value - ratio_row["min"], ratio_row["max"] - value), "",
                                f"{ratio_row['min']:g} to {ratio_row['max']:g}, {where}"))
        boost = limits.rows["stage1_boost"]["min"]
        checks.append(Check("stage-1 boost", item.corner, figures["boost"] - boost, "",
                            f"estimate at least {boost:g}, gates of the output stack raised to the tail node"))
        checks.append(Check("stage-1 bandwidth", item.corner, figures["bandwidth_ratio"] - spec.bandwidth_ratio, "",
                            f"mirror pole at least {spec.bandwidth_ratio:g} times the planned unity-gain frequency"))
        if "cm_net_us" in figures:
            checks.append(Check("cm loop sign", item.corner, figures["cm_net_us"], "uS",
                                "net CM transconductance into the stage-2 outputs above 0 (negative feedback)"))
            checks.append(Check("cm feed-forward", item.corner, figures["cm_cancel"] - 1, "",
                                "stage-1 CM fed through Cf2 at least the stage-2 tail's CM current"))
    return checks


def judge(spec, limits, operating, scale):
    """Rows at their worst corners against the limits and against the design's targets for closing, and every check."""
    rows = limits.rows
    tt = next(item for item in operating if item.corner == "tt")
    ugf_plan = tt.figures["ugf"]
    for item in operating:
        item.figures["idd"] = (item.figures["idd"] + bias_supply(spec, scale[item.corner])) * 1e3
        sr3 = (2 * item.figures["stage3_ua"] - item.figures["stage2_ua"]) * 1e-6 / spec.cl
        item.figures["slew"] = min(item.figures["sr2"], sr3) * 1e-6
        item.figures["bandwidth_ratio"] = item.figures["mirror_pole"] / ugf_plan
    targets = {
        "dc_gain": spec.gain_db,
        "phase_margin": rows["phase_margin"]["min"] + spec.pm_margin,
        "supply_current": rows["supply_current"]["max"] - spec.current_margin * 1e3,
        "slew_rate": rows["slew_rate"]["min"],
    }
    binding, misses = {}, []
    for row, figure, least, unit in JUDGED:
        worst = worst_corner(operating, figure, least)
        value = worst.figures[figure]
        limit = rows[row]["min" if least else "max"]
        target = targets[row]
        margin = value - limit if least else limit - value
        short = target - value if least else value - target
        binding[row] = {"corner": worst.corner, "value": value, "limit": limit, "target": target, "margin": margin,
                        "unit": unit, "relative": margin / abs(limit)}
        # slew waits for the S/H bench: predicted and printed, not closed here
        if short > 0 and row != "slew_rate":
            misses.append((short / abs(target), row, worst.corner))
    binding["binds"] = min((row for row, *_ in JUDGED if row != "slew_rate"), key=lambda row: binding[row]["relative"])
    binding["misses"] = sorted(misses, reverse=True)
    return binding, checks_of(spec, limits, operating)
