"""SPICE text of the bias cell and the CM loop cells, written from the support table of a sizing record."""

from .elements import SUPPORT_KINDS, TERMINALS, SizingError

MODEL = "sky130_fd_pr__{kind}"


def header(source, bench=None):
    if bench:
        return (
            f"* written by `serac-miller netlist` from {source} as a test view for {bench}, "
            "not a cell of the OTA; rerun it to rewrite this file\n"
        )
    return f"* written by `serac-miller netlist` from {source}; rerun it to rewrite this file\n"


def device_line(name, nets, device):
    drain, gate, source, body = nets
    model = MODEL.format(kind=device["kind"])
    return (
        f"X{name} {drain} {gate} {source} {body} {model} "
        f"w={device['w']:g} l={device['l']:g} nf={device['fingers']}\n"
    )


def _switches(prefix, size, pairs, vdd="vdd", vss="vss"):
    """Transmission gates, each an nfet and a pfet between a and b, on when the clock is high."""
    rows = []
    for index, (a, b, clock) in enumerate(pairs, start=1):
        rows.append((f"{prefix}{index}n", f"{size}n", a, clock, b, vss))
        rows.append((f"{prefix}{index}p", f"{size}p", a, f"{clock}b", b, vdd))
    return rows


# instance, size in the record's support table, nets (mos: drain gate source body; capacitor: top bottom)
CMFB1 = [
    ("Cc1a", "Cc1", "cmfb1", "o1p"), ("Cc1b", "Cc1", "cmfb1", "o1n"),
    ("Cs1a", "Cs1", "sbp", "sap"), ("Cs1b", "Cs1", "sbn", "san"),
    *_switches("S1", "MS1", [("sap", "vref1", "phi1"), ("sbp", "vc1", "phi1"), ("san", "vref1", "phi1"),
                             ("sbn", "vc1", "phi1"), ("sap", "o1p", "phi2"), ("sbp", "cmfb1", "phi2"),
                             ("san", "o1n", "phi2"), ("sbn", "cmfb1", "phi2")]),
]
CMFB2 = [
    ("Cc2a", "Cc2", "cmfb2", "outp"), ("Cc2b", "Cc2", "cmfb2", "outn"),
    ("Cd2a", "Cd2", "cmfb2", "vdd"), ("Cd2b", "Cd2", "cmfb2", "vdd"),
    ("Cf2a1", "Cf2", "cmfb2", "o1p"), ("Cf2a2", "Cf2", "cmfb2", "o1p"),
    ("Cf2b1", "Cf2", "cmfb2", "o1n"), ("Cf2b2", "Cf2", "cmfb2", "o1n"),
    ("Cs2a", "Cs2", "sbp", "sap"), ("Cs2b", "Cs2", "sbn", "san"),
    *_switches("S2", "MS2", [("sap", "vocm", "phi1"), ("san", "vocm", "phi1"), ("sap", "outp", "phi2"),
                             ("san", "outn", "phi2")]),
    *_switches("S3", "MS3", [("sbp", "vc2", "phi1"), ("sbn", "vc2", "phi1"), ("sbp", "cmfb2", "phi2"),
                             ("sbn", "cmfb2", "phi2")]),
]
CMINV = [
    ("MI1", "MI1", "vgn", "cmfb2", "vdd", "vdd"),
    ("MI2", "MI2", "vgn", "vgn", "vss", "vss"),
]
# the bias cell: constant-gm core with start-up, unit mirrors, gate replicas of M0, M17, M15, M7 and the CMFB 2
# inverting stage, and replica servos for vicm and the CMFB 1 reference
BIAS = [
    ("MR", "BMR", "nref", "nref", "vss", "vss"),
    ("MB", "BMB", "nc", "nref", "ns", "vss"),
    ("RS", "BRS", "ns", "vss", "vss"),
    ("MC", "BMC", "nb", "nh", "nc", "vss"),
    ("RH", "BRH", "nh", "nref", "vss"),
    ("PB", "BPB", "nb", "nb", "vdd", "vdd"),
    ("PR", "BPR", "nh", "nb", "vdd", "vdd"),
    ("S1", "BS1", "su", "vss", "vdd", "vdd"),
    ("S2", "BS2", "su", "nref", "vss", "vss"),
    ("S3", "BS3", "nb", "su", "vss", "vss"),
    ("PN", "BPN", "vbn", "nb", "vdd", "vdd"),
    ("MN", "BMN", "vbn", "vbn", "vss", "vss"),
    ("PM", "BPM", "nm", "nb", "vdd", "vdd"),
    ("NM", "BNM", "nm", "nm", "vss", "vss"),
    ("N0", "BN0", "vbp", "nm", "vss", "vss"),
    ("B0", "BB0", "vbp", "vbp", "vdd", "vdd"),
    ("N2", "BN2", "vbp2", "nm", "vss", "vss"),
    ("B2", "BB2", "vbp2", "vbp2", "vdd", "vdd"),
    ("N3", "BN3", "vbp3", "nm", "vss", "vss"),
    ("B3", "BB3", "vbp3", "vbp3", "vdd", "vdd"),
    ("R0", "BR0", "t1", "vbp", "vdd", "vdd"),
    ("R1", "BR1", "vl1", "vicm", "t1", "vdd"),
    ("R3a", "BR3a", "vl1", "vl1", "x1", "vss"),
    ("R3b", "BR3b", "x1", "vl1", "vss", "vss"),
    ("D1a", "BD1a", "vdd", "d1", "vss"),
    ("D1b", "BD1b", "d1", "e1", "vss"),
    ("D1c", "BD1c", "e1", "vl1", "vss"),
    ("A1t", "BA1t", "a1t", "nm", "vss", "vss"),
    ("A1a", "BA1a", "a1x", "t1", "a1t", "vss"),
    ("A1b", "BA1b", "a1y", "d1", "a1t", "vss"),
    ("A1c", "BA1c", "a1x", "a1x", "vdd", "vdd"),
    ("A1d", "BA1d", "a1y", "a1x", "vdd", "vdd"),
    ("A1o", "BA1o", "vicm", "a1y", "vdd", "vdd"),
    ("A1s", "BA1s", "vicm", "nm", "vss", "vss"),
    ("A1r", "BA1r", "a1y", "a1z", "vss"),
    ("A1c2", "BA1c2", "a1z", "vicm"),
    ("Q13", "BQ13", "o2", "o2", "vss", "vss"),
    ("Q13s", "BQ13s", "o2", "nb", "vdd", "vdd"),
    ("D2a", "BD2a", "vdd", "d2", "vss"),
    ("D2b", "BD2b", "d2", "e2", "vss"),
    ("D2c", "BD2c", "e2", "f2", "vss"),
    ("D2d", "BD2d", "f2", "o2", "vss"),
    ("D2x", "BD2x", "d2", "nm", "vss", "vss"),
    ("Q9", "BQ9", "x9", "vref1s", "n2", "vdd"),
    ("Q9k", "BQ9k", "x9", "x9", "vss", "vss"),
    ("Q9p", "BQ9p", "n2", "vbp2", "vdd", "vdd"),
    ("A2t", "BA2t", "a2t", "nm", "vss", "vss"),
    ("A2a", "BA2a", "a2x", "n2", "a2t", "vss"),
    ("A2b", "BA2b", "a2y", "d2", "a2t", "vss"),
    ("A2c", "BA2c", "a2x", "a2x", "vdd", "vdd"),
    ("A2d", "BA2d", "a2y", "a2x", "vdd", "vdd"),
    ("A2o", "BA2o", "vref1s", "a2y", "vdd", "vdd"),
    ("A2s", "BA2s", "vref1s", "nm", "vss", "vss"),
    ("A2r", "BA2r", "a2y", "a2z", "vss"),
    ("A2c2", "BA2c2", "a2z", "vref1s"),
    ("F1r", "BF1r", "vref1s", "vref1", "vss"),
    ("F1c", "BF1c", "vref1", "vss"),
    ("C5a", "BC5a", "vc1", "vl1", "c1x", "vss"),
    ("C5b", "BC5b", "c1x", "vl1", "vss", "vss"),
    ("C7", "BC7", "vc1", "vc1", "vdd", "vdd"),
    ("F2c", "BF2c", "vc1", "vss"),
    ("C2", "BC2", "c2d", "vc2", "vdd", "vdd"),
    ("C2c", "BC2c", "vc2", "vss", "c2d", "vdd"),
    ("NC2", "BNC2", "vc2", "x9", "vss", "vss"),
    ("F3c", "BF3c", "vc2", "vss"),
]

SUPPORT_CELLS = {
    "ota3_bias": (["vbp", "vbp2", "vbp3", "vicm", "vref1", "vc1", "vc2", "vbn", "vdd", "vss"], BIAS),
    "ota3_cmfb1": (["o1p", "o1n", "vref1", "vc1", "cmfb1", "phi1", "phi1b", "phi2", "phi2b", "vdd", "vss"], CMFB1),
    "ota3_cmfb2": (["outp", "outn", "o1p", "o1n", "vocm", "vc2", "cmfb2", "phi1", "phi1b", "phi2", "phi2b", "vdd", "vss"], CMFB2),
    "ota3_cminv": (["cmfb2", "vgn", "vdd", "vss"], CMINV),
}


def element_line(name, nets, entry):
    element = SUPPORT_KINDS[entry["kind"]]
    if len(nets) != TERMINALS[element]:
        raise SizingError(f"X{name}: a {element} ({entry['kind']}) has {TERMINALS[element]} terminals, "
                          f"and the cell gives it {len(nets)}")
    if element == "mos":
        return device_line(name, nets, entry)
    model = MODEL.format(kind=entry["kind"])
    if element == "capacitor":
        top, bottom = nets
        return f"X{name} {top} {bottom} {model} w={entry['w']:g} l={entry['l']:g}\n"
    high, low, body = nets
    return f"X{name} {high} {low} {body} {model} w={entry['w']:g} l={entry['l']:g}\n"


def support_text(cell, record, source):
    """A cell of the bias or the CM loops, its devices named in the record's support table."""
    ports, rows = SUPPORT_CELLS[cell]
    support = record.get("support", {})
    lines = [header(source), f".subckt {cell} {' '.join(ports)}\n"]
    for instance, name, *nets in rows:
        if name not in support:
            raise SizingError(f"support.{name}: missing, and {cell} needs it")
        lines.append(element_line(instance, nets, support[name]))
    lines.append(".ends\n")
    return "".join(lines)
