"""SPICE schematics of the ota3 cells, written from the sizing record."""

import re
from pathlib import Path

from . import device_voltage, sizing_record
from .elements import SizingError
from .files import write_atomic
from .support_cells import MODEL, SUPPORT_CELLS, device_line, header, support_text

# device name, drain, gate, source, body
PAIR = [
    ("M0", "tail", "vbp", "vdd", "vdd"),
    ("M1", "vl", "inp", "tail", "vdd"),
    ("M2", "vr", "inn", "tail", "vdd"),
]
MIRROR = [
    ("M3a", "vl", "vl", "x3", "vss"),
    ("M4a", "vr", "vr", "x4", "vss"),
    ("M5a", "o1p", "vl", "x5", "vss"),
    ("M6a", "o1n", "vr", "x6", "vss"),
    ("M3b", "x3", "vr", "vss", "vss"),
    ("M4b", "x4", "vl", "vss", "vss"),
    ("M5b", "x5", "vl", "vss", "vss"),
    ("M6b", "x6", "vr", "vss", "vss"),
]
LOAD1 = [
    ("M7", "o1p", "vcmfb1", "vdd", "vdd"),
    ("M8", "o1n", "vcmfb1", "vdd", "vdd"),
]
STAGE2 = [
    ("M17", "tail2", "vbp2", "vdd", "vdd"),
    ("M9", "o2n", "o1p", "tail2", "vdd"),
    ("M10", "o2p", "o1n", "tail2", "vdd"),
    ("M11", "o2n", "vcmfb2", "vss", "vss"),
    ("M12", "o2p", "vcmfb2", "vss", "vss"),
]
STAGE3 = [
    ("M13", "outn", "o2p", "vss", "vss"),
    ("M14", "outp", "o2n", "vss", "vss"),
    ("M15", "outn", "vbp3", "vdd", "vdd"),
    ("M16", "outp", "vbp3", "vdd", "vdd"),
]

# the latch bench drives the triode gates apart from the diode nodes
MIRROR_OPEN = [
    (name, drain, {"M3b": "g3b", "M4b": "g4b"}.get(name, gate), source, body)
    for name, drain, gate, source, body in MIRROR
]

# instance, capacitor, top plate, bottom plate
# The top plate goes on the high-impedance node, because the bottom plate carries the
# plate's parasitic to the substrate and the low-impedance output can drive it.
COMP = [
    ("Cm1a", "Cm1", "o1p", "outn"),
    ("Cm1b", "Cm1", "o1n", "outp"),
    ("Cm2a", "Cm2", "o2p", "outn"),
    ("Cm2b", "Cm2", "o2n", "outp"),
]

CELLS = {
    "ota3_pair": (["inp", "inn", "vl", "vr", "vbp", "vdd"], PAIR),
    "ota3_mirror": (["vl", "vr", "o1p", "o1n", "vss"], MIRROR),
    "ota3_load1": (["o1p", "o1n", "vcmfb1", "vdd"], LOAD1),
    "ota3_stage2": (["o1p", "o1n", "o2p", "o2n", "vbp2", "vcmfb2", "vdd", "vss"], STAGE2),
    "ota3_stage3": (["o2p", "o2n", "outp", "outn", "vbp3", "vdd", "vss"], STAGE3),
    "ota3_mirror_open": (["vl", "vr", "g3b", "g4b", "o1p", "o1n", "vss"], MIRROR_OPEN),
}
COMP_PORTS = ["o1p", "o1n", "o2p", "o2n", "outp", "outn"]
TEST_VIEWS = {"ota3_mirror_open": "benches/latch.sp"}
STAGE1_PORTS = ["inp", "inn", "o1p", "o1n", "vl", "vr", "vbp", "vcmfb1", "vdd", "vss"]
STAGE1_PARTS = [("x1", "ota3_pair"), ("x2", "ota3_mirror"), ("x3", "ota3_load1")]
NAMES = [*CELLS, "ota3_stage1", "ota3_comp"]


def _capacitor(instance, top, bottom, capacitor):
    model = MODEL.format(kind=capacitor["kind"])
    return f"X{instance} {top} {bottom} {model} w={capacitor['w']:g} l={capacitor['l']:g}\n"


TOP_PORTS = ["inp", "inn", "outp", "outn", "vdd", "vss", "vocm", "vicm", "phi1", "phi1b", "phi2", "phi2b", "cmfb1", "cmfb2"]
TOP_PARTS = [
    ("xs1", "ota3_stage1", ["inp", "inn", "o1p", "o1n", "vl", "vr", "vbp", "cmfb1", "vdd", "vss"]),
    ("xs2", "ota3_stage2", ["o1p", "o1n", "o2p", "o2n", "vbp2", "vgn", "vdd", "vss"]),
    ("xs3", "ota3_stage3", ["o2p", "o2n", "outp", "outn", "vbp3", "vdd", "vss"]),
    ("xc", "ota3_comp", ["o1p", "o1n", "o2p", "o2n", "outp", "outn"]),
    ("xb", "ota3_bias", ["vbp", "vbp2", "vbp3", "vicm", "vref1", "vc1", "vc2", "vbn", "vdd", "vss"]),
    ("xf1", "ota3_cmfb1", ["o1p", "o1n", "vref1", "vc1", "cmfb1", "phi1", "phi1b", "phi2", "phi2b", "vdd", "vss"]),
    ("xf2", "ota3_cmfb2", ["outp", "outn", "o1p", "o1n", "vocm", "vc2", "cmfb2", "phi1", "phi1b", "phi2", "phi2b", "vdd", "vss"]),
    ("xi2", "ota3_cminv", ["cmfb2", "vgn", "vdd", "vss"]),
]


def top_text(record, source):
    lines = [header(source), f".subckt ota3 {' '.join(TOP_PORTS)}\n"]
    for instance, cell, nets in TOP_PARTS:
        lines.append(f"{instance} {' '.join(nets)} {cell}\n")
    lines.append(".ends\n")
    return "".join(lines)


def cell_text(cell, record, source):
    if cell in SUPPORT_CELLS:
        return support_text(cell, record, source)
    if cell == "ota3":
        return top_text(record, source)
    devices = record["devices"]
    lines = [header(source, TEST_VIEWS.get(cell))]
    if cell == "ota3_stage1":
        lines.append(f".subckt {cell} {' '.join(STAGE1_PORTS)}\n")
        for instance, part in STAGE1_PARTS:
            ports = CELLS[part][0]
            lines.append(f"{instance} {' '.join(ports)} {part}\n")
    elif cell == "ota3_comp":
        lines.append(f".subckt {cell} {' '.join(COMP_PORTS)}\n")
        for instance, name, top, bottom in COMP:
            capacitor = record["capacitors"][name]
            count = capacitor.get("count", 1)
            # parallel devices are repeated instances, never m=
            for index in range(count):
                lines.append(_capacitor(instance if count == 1 else f"{instance}_{index + 1}", top, bottom, capacitor))
    else:
        ports, rows = CELLS[cell]
        lines.append(f".subckt {cell} {' '.join(ports)}\n")
        for name, *nets in rows:
            lines.append(device_line(name, nets, devices[name]))
    lines.append(".ends\n")
    return "".join(lines)


# bench lines that follow the record: the ideal tail current and replicas of sized devices,
# each a device name of the record with the nets of the replica
BENCH_REPLICAS = {
    "stage1.sp": [("ibias", "vbp", "0"), ("xbias", "M0", "vbp", "vbp", "bsup", "bsup"),
                  ("xr3b", "M3b", "d3", "g3", "0", "0"), ("xr4b", "M4b", "d4", "g4", "0", "0"),
                  ("xr5b", "M5b", "d5", "g5", "0", "0"), ("xr6b", "M6b", "d6", "g6", "0", "0"),
                  ("xr1", "M1", "d1", "g1", "s1", "b1")],
    "stage1_bias.sp": [("xr3b", "M3b", "d3", "g3", "0", "0"), ("xr4b", "M4b", "d4", "g4", "0", "0"),
                       ("xr5b", "M5b", "d5", "g5", "0", "0"), ("xr6b", "M6b", "d6", "g6", "0", "0"),
                       ("xr1", "M1", "d1", "g1", "s1", "b1")],
    "latch.sp": [("ibias", "vbp", "0"), ("xbias", "M0", "vbp", "vbp", "bsup", "bsup")],
}
BEGIN = "* begin replicas"
END = "* end replicas"


def replica_lines(bench, record, source):
    devices = record["devices"]
    lines = [f"{BEGIN}: written by `serac-miller netlist` from {source}; rerun it to rewrite these lines\n"]
    for instance, *rest in BENCH_REPLICAS[bench]:
        if instance == "ibias":
            plus, minus = rest
            lines.append(f"ibias {plus} {minus} {record['bias']['tail_ua']:g}u\n")
        else:
            name, *nets = rest
            device = devices[name]
            lines.append(
                f"{instance} {' '.join(nets)} {MODEL.format(kind=device['kind'])} "
                f"w={device['w']:g} l={device['l']:g} nf={device['fingers']}\n"
            )
    lines.append(f"{END}\n")
    return "".join(lines)


def bench_text(bench, text, record, source):
    """The bench with its replica block rewritten; the block must be there once."""
    lines = text.splitlines(keepends=True)
    begins = [index for index, line in enumerate(lines) if line.startswith(BEGIN)]
    ends = [index for index, line in enumerate(lines) if line.startswith(END)]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise SizingError(f"{bench}: expected one '{BEGIN}' line and one '{END}' line after it")
    return "".join(lines[: begins[0]]) + replica_lines(bench, record, source) + "".join(lines[ends[0] + 1:])


# the measurement fragments pasted into the benches: loop_measure.sp into loop.sp once per loop with its names
# changed, and sh_measure.sp into sh.sp
MEASURE = "loop_measure.sp"
MEASURED = {
    "loop.sp": [("loop measure", {})],
    "cmloop.sp": [
        ("cm loop measure", {"vprobe": "vprobe_cm", "iprobe": "iprobe_cm", "loop_in": "cm_loop_in",
                             "loop_out": "cm_loop_out", "gain_db": "cm_gain_db", "ugf_mhz": "cm_ugf_mhz",
                             "pm_deg": "cm_pm_deg"}),
    ],
}
SH_MEASURE = "sh_measure.sp"
SH_MEASURED = {"sh.sp": [("sh measure", {})]}


def measure_text(bench, text, fragment, blocks=None, source=MEASURE):
    """The bench with each measure block replaced by the fragment under its names; each block must be there once."""
    for block, names in (MEASURED[bench] if blocks is None else blocks):
        begin, end = f"* begin {block}\n", f"* end {block}\n"
        if text.count(begin) != 1 or text.count(end) != 1 or text.index(end) < text.index(begin):
            raise SizingError(f"{bench}: expected one '{begin.strip()}' line and one '{end.strip()}' line after it")
        body = fragment
        for old, new in names.items():
            body = re.sub(rf"\b{old}\b", new, body)
        head, _, rest = text.partition(begin)
        _, _, tail = rest.partition(end)
        note = f"* written by `serac-miller netlist` from benches/{source}; rerun it to rewrite these lines\n"
        text = head + begin + note + body + end + tail
    return text


# the device voltage blocks, written from the hierarchy of the cell that each bench holds and the bench's own devices
DEVICE_VOLTAGE = {"op.sp": "ota3", "sh.sp": "ota3", "startup.sp": "ota3"}


def _hierarchy(texts, out_dir):
    """The cells about to be written, and those already in out_dir that are not rewritten."""
    hierarchy = {path: text for path, text in texts.items() if path.suffix == ".spice"}
    for path in sorted(Path(out_dir).glob("*.spice")):
        if path not in hierarchy:
            try:
                hierarchy[path] = path.read_text()
            except OSError as error:
                raise SizingError(f"{path}: cannot be read ({error.strerror})") from error
    return device_voltage.read_cells(hierarchy)


def _shown(path):
    """The record's path as the header prints it: relative to the working folder when it lies below it."""
    try:
        return Path(path).resolve().relative_to(Path.cwd().resolve()).as_posix()
    except ValueError:
        return Path(path).as_posix()


def write_all(sizing_path, out_dir, bench_dir=None):
    """Checks the record and the benches first, then writes every cell and bench block; a bad input writes nothing."""
    record = sizing_record.load(sizing_path)
    source = _shown(sizing_path)
    texts = {Path(out_dir) / f"{cell}.spice": cell_text(cell, record, source) for cell in NAMES}
    if "support" in record:
        texts.update({Path(out_dir) / f"{cell}.spice": cell_text(cell, record, source) for cell in [*SUPPORT_CELLS, "ota3"]})
    if bench_dir is not None:
        for bench in BENCH_REPLICAS:
            path = Path(bench_dir) / bench
            try:
                text = path.read_text()
            except OSError as error:
                raise SizingError(f"{path}: cannot be read ({error.strerror})") from error
            texts[path] = bench_text(bench, text, record, source)
    if bench_dir is not None:
        for name, measured in ((MEASURE, MEASURED), (SH_MEASURE, SH_MEASURED)):
            try:
                fragment = (Path(bench_dir) / name).read_text()
            except OSError as error:
                raise SizingError(f"{Path(bench_dir) / name}: cannot be read ({error.strerror})") from error
            for bench, blocks in measured.items():
                path = Path(bench_dir) / bench
                try:
                    text = path.read_text()
                except OSError as error:
                    raise SizingError(f"{path}: cannot be read ({error.strerror})") from error
                texts[path] = measure_text(bench, text, fragment, blocks, name)
        cells = _hierarchy(texts, out_dir)
        for bench, top in DEVICE_VOLTAGE.items():
            path = Path(bench_dir) / bench
            try:
                text = texts[path] if path in texts else path.read_text()
            except OSError as error:
                raise SizingError(f"{path}: cannot be read ({error.strerror})") from error
            texts[path] = device_voltage.block_text(bench, text, cells, top, f"the cell {top} and its subcells")
    written = []
    for path, text in texts.items():
        write_atomic(path, text)
        written.append(path)
    return written
