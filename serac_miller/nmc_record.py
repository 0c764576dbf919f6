"""doc/nmc_model.rst: the derivation of the NMC model beside the paper's printed forms."""

from pathlib import Path

import sympy as sp

from . import nmc, si
from .files import write_atomic

HEADER = ".. written by `serac-miller nmc-record` from serac_miller/nmc.py; rerun it to rewrite this file"
PAPER = '"A three-stage NMC operational amplifier with enhanced slew rate for switched-capacitor circuits"'


def math_block(*lines):
    return [".. math::", ""] + [f"   {line}" for line in lines] + [""]


def latex(expression):
    return sp.latex(expression)


def difference(left, right):
    return sp.simplify(left - right)


def ratio(left, right):
    return sp.simplify(sp.powsimp(left / right, force=True))


def table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines + [""]


def inline(expression):
    return f":math:`{latex(expression)}`"


def quantity(value, unit):
    return f"{si.engineering(value, 4)} {unit}"


def worked(name, point, cm2_used, note):
    gm1_value, gm2_value, gm3_value = point["gm1"], point["gm2"], point["gm3"]
    cm1_value, cl_value = point["cm1"], point["cl"]
    zeta_value = 0.7
    forms = ("leading", "exact", "printed")
    dampings = {form: nmc.damping(form, gm2_value, gm3_value, cm2_used, cl_value) for form in forms}
    cm2s = {form: nmc.cm2_for(form, zeta_value, gm2_value, gm3_value, cl_value) for form in forms}
    full = {}
    for form in forms:
        values = dict(gm1=gm1_value, gm2=gm2_value, gm3=gm3_value, cm1=cm1_value, cm2=cm2s[form], cl=cl_value)
        full[form] = nmc.full_response(nmc.Point.with_gains((40.0,), **values)).pm
    used = nmc.full_response(
        nmc.Point.with_gains((40.0,), gm1=gm1_value, gm2=gm2_value, gm3=gm3_value, cm1=cm1_value, cm2=cm2_used, cl=cl_value)
    )
    promised = nmc.pm_eq9(gm1_value, gm3_value, cm1_value, cl_value, dampings["leading"])
    return {
        "name": name,
        "note": note,
        "given": (
            f"gm1 = {quantity(gm1_value, 'S')}, gm2 = {quantity(gm2_value, 'S')}, gm3 = {quantity(gm3_value, 'S')}, "
            f"Cm1 = {quantity(cm1_value, 'F')}, Cm2 = {quantity(cm2_used, 'F')}, CL = {quantity(cl_value, 'F')}"
        ),
        "dampings": dampings,
        "cm2s": cm2s,
        "full": full,
        "used": used,
        "promised": promised,
    }


def text():
    num, den = nmc.transfer()
    parts = nmc.factored()
    forms = nmc.derived()

    lines = [
        HEADER,
        "",
        "NMC small-signal model",
        "======================",
        "",
        f"The sizing core models the three-stage nested-Miller amplifier of Fig. 3 of {PAPER} (Section 3.2). "
        "Each stage is a transconductor gm_i with an output resistance R_i. C1 and C2 load the stage-1 and stage-2 outputs, "
        "Cm1 joins the stage-1 output to the output, Cm2 joins the stage-2 output to the output, and CL loads the output. "
        "Stages 1 and 2 do not invert and stage 3 does, so A(0) is negative and the loop gain at unity feedback is -A(s). "
        "Every expression below is computed by sympy in ``serac_miller/nmc.py``.",
        "",
        "Node equations",
        "--------------",
        "",
        "Currents leaving the stage-1 output, the stage-2 output and the output:",
        "",
    ]
    for equation in nmc.node_equations():
        lines += math_block(f"{latex(equation.lhs)} = 0")

    lines += [
        "Transfer function",
        "-----------------",
        "",
        "Solving the node equations gives A(s) = N(s)/D(s) with D(0) = 1, three poles and two zeros:",
        "",
    ]
    rows = [[f"s^{power}" if power else "1", inline(num[power]) if power < len(num) else "", inline(den[power])] for power in range(len(den))]
    lines += table("Coefficients of A(s)", ["power", "N(s)", "D(s)"], rows)

    lines += [
        "Factored form",
        "-------------",
        "",
        "The paper's assumptions are applied by scaling every R_i as 1/epsilon and C1, C2 as epsilon and keeping the "
        "lowest order in epsilon of each coefficient (gm_i R_i much larger than 1, Cm1, Cm2 and CL much larger than C1 and C2). "
        "The denominator then splits into the dominant pole and a second-order factor:",
        "",
    ]
    lines += math_block(
        f"A(s) \\approx A_{{dc}} \\frac{{{latex(parts['numerator'])}}}{{(1 + s/p_1)(1 + a s + b s^{{2}})}}",
    )
    lines += table(
        "Leading-order terms",
        ["term", "derived", "equation (3)"],
        [
            ["A_dc", inline(parts["dc"]), inline(-nmc.gm1 * nmc.R1 * nmc.gm2 * nmc.R2 * nmc.gm3 * nmc.R3)],
            ["p_1", inline(parts["p1"]), inline(1 / (nmc.R1 * nmc.gm2 * nmc.R2 * nmc.gm3 * nmc.R3 * nmc.Cm1))],
            ["a", inline(parts["a"]), inline(nmc.Cm2 * (nmc.gm3 - nmc.gm2) / (nmc.gm2 * nmc.gm3))],
            ["b", inline(parts["b"]), inline(nmc.Cm2 * nmc.CL / (nmc.gm2 * nmc.gm3))],
        ],
    )
    printed_factor = difference(
        (1 + nmc.s / parts["p1"]) * (1 + parts["a"] * nmc.s + parts["b"] * nmc.s**2), nmc.PRINTED_DENOMINATOR
    )
    lines += [
        f"The derived numerator differs from that of equation (3) by {inline(difference(parts['numerator'], nmc.PRINTED_NUMERATOR))}, "
        f"and the factored denominator by {inline(printed_factor)}. "
        f"The zeros keep C2 beside Cm2 in the full response (the s^2 term of N(s) above), which the factored form drops.",
        "",
    ]

    zeta_exact, zeta_leading = forms["zeta_exact"], forms["zeta_leading"]
    lines += [
        "Natural frequency and damping",
        "-----------------------------",
        "",
        "From 1 + a s + b s^2 = 1 + 2 zeta s/wn + s^2/wn^2, the natural frequency is 1/sqrt(b) and the damping is a wn/2. "
        "The exact damping keeps gm3 - gm2. The leading-order form is the first term of its series in gm2/gm3.",
        "",
    ]
    lines += table(
        "Derived and printed forms",
        ["quantity", "derived", "printed", "derived over printed"],
        [
            ["wn", inline(forms["wn"]), inline(nmc.PRINTED_WN) + " (6)", inline(ratio(forms["wn"], nmc.PRINTED_WN))],
            ["zeta, exact", inline(zeta_exact), inline(nmc.PRINTED_ZETA) + " (7)", inline(ratio(zeta_exact, nmc.PRINTED_ZETA))],
            ["zeta, gm3 >> gm2", inline(zeta_leading), inline(nmc.PRINTED_ZETA) + " (7)", inline(ratio(zeta_leading, nmc.PRINTED_ZETA))],
            ["Cm2, exact", inline(forms["cm2_exact"]), "", ""],
            ["Cm2, gm3 >> gm2", inline(forms["cm2_leading"]), inline(nmc.PRINTED_CM2) + " (8)", inline(ratio(forms["cm2_leading"], nmc.PRINTED_CM2))],
            ["Cm2, (7) inverted", "", inline(forms["cm2_printed"]), ""],
        ],
    )
    lines += [
        "Equation (6) is reproduced, and equation (8) is the leading-order form inverted. "
        "The printed equation (7) has the square root of gm3/gm2 under the outer root, where the derivation has gm3/gm2 itself, "
        "so it gives a lower damping for gm3 > gm2 and a larger Cm2 for a given damping. "
        "The tool never sizes with the printed form. The acceptance case uses the leading-order form, which equation (8) inverts, "
        "the search holds the damping of the full response, and all three forms are printed beside each other.",
        "",
    ]

    lines += [
        "Equation (9)",
        "------------",
        "",
        "With the zeros neglected, as in the paper, the loop gain near crossover is wu/s over the second-order factor, "
        "with wu = gm1/Cm1. Setting 180 deg plus its phase at wu to the phase margin phi_m gives a quadratic in wn/wu, whose positive root is",
        "",
    ]
    lines += math_block(f"\\frac{{\\omega_n}}{{\\omega_u}} = {latex(forms['wn_over_wu'])}")
    lines += ["so that, for any natural frequency,", ""]
    lines += math_block(f"C_{{m1}} = {latex(forms['cm1_general'])}")
    lines += [
        "Equation (9) follows when wn is taken from equation (6) at the leading-order Cm2 of equation (8), which makes wn = gm3/(2 zeta CL):",
        "",
    ]
    lines += math_block(f"C_{{m1}} = {latex(forms['cm1_eq9'])}")
    lines += [
        f"Its difference from the printed equation (9) is {inline(difference(forms['cm1_eq9'], nmc.PRINTED_CM1))}. "
        "With the exact Cm2 the natural frequency is lower by (gm3 - gm2)/gm3, and both zeros move the crossover phase, "
        "so the tool judges the phase margin on the full response of A(s) and keeps equation (9) for the acceptance case and this record.",
        "",
    ]

    points = [
        worked(
            "acceptance case",
            {"gm1": 1e-3, "gm2": 2e-3, "gm3": nmc.gm3_eq9(1e-3, 0.964e-12, 2e-12, 0.7, 64.0), "cm1": 0.964e-12, "cl": 2e-12},
            nmc.cm2_for("leading", 0.7, 2e-3, nmc.gm3_eq9(1e-3, 0.964e-12, 2e-12, 0.7, 64.0), 2e-12),
            "gm3 from equation (9) at a phase margin of 64 deg, Cm2 from equation (8) at zeta = 0.7",
        ),
        worked(
            "Table 1 point",
            {key: nmc.TABLE1_POINT[key] for key in ("gm1", "gm2", "gm3", "cm1", "cl")},
            nmc.TABLE1_POINT["cm2"],
            "the class AB OTA's gm1, gm2 (M9/M10), gm3 (M13/M14), Cm1 and Cm2 as listed in Table 1",
        ),
    ]
    lines += [
        "Worked points",
        "-------------",
        "",
        "Both points are evaluated at C1 = C2 = 0 and 40 dB in each stage. "
        "The full-response phase margin is taken from -A(s) swept from below the dominant pole, with its phase unwrapped from there.",
        "",
    ]
    for entry in points:
        lines += [f"The {entry['name']}: {entry['given']} ({entry['note']}).", ""]
    header = ["quantity"] + [entry["name"] for entry in points]
    rows = []
    for form, label in (("leading", "gm3 >> gm2"), ("exact", "exact"), ("printed", "printed (7)")):
        rows.append([f"zeta at the Cm2 above, {label}"] + [f"{entry['dampings'][form]:.4f}" for entry in points])
    for form, label in (("leading", "gm3 >> gm2 (8)"), ("exact", "exact"), ("printed", "printed (7)")):
        rows.append([f"Cm2 for zeta = 0.7, {label}"] + [quantity(entry["cm2s"][form], "F") for entry in points])
    rows.append(["phase margin promised by (9) at the gm3 >> gm2 zeta"] + [f"{entry['promised']:.2f} deg" for entry in points])
    rows.append(["full-response phase margin at the Cm2 above"] + [f"{entry['used'].pm:.2f} deg" for entry in points])
    rows.append(["full-response unity-gain frequency at the Cm2 above"] + [quantity(entry["used"].ugf, "Hz") for entry in points])
    for form, label in (("leading", "gm3 >> gm2"), ("exact", "exact"), ("printed", "printed")):
        rows.append([f"full-response phase margin at the {label} Cm2"] + [f"{entry['full'][form]:.2f} deg" for entry in points])
    lines += table("Damping, Cm2 and phase margin", header, rows)
    lines += [
        "The paper rounds the acceptance case to Cm1 of about 1 pF and Cm2 = 0.8 pF. Those values are printed by ``serac-miller nmc`` beside the computed ones and never asserted.",
        "",
    ]
    return "\n".join(lines)


def write(out):
    path = Path(out)
    write_atomic(path, text())
    return path
