"""SPICE schematics of the ota3 cells, written from the sizing record."""

from pathlib import Path

from . import sizing
from .files import write_atomic

MODEL = "sky130_fd_pr__{kind}"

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


def _header(source, bench=None):
    if bench:
        return (
            f"* written by `serac-miller netlist` from {source} as a test view for {bench}, "
            "not a cell of the OTA; rerun it to rewrite this file\n"
        )
    return f"* written by `serac-miller netlist` from {source}; rerun it to rewrite this file\n"


def _device(name, nets, device):
    drain, gate, source, body = nets
    model = MODEL.format(kind=device["kind"])
    return (
        f"X{name} {drain} {gate} {source} {body} {model} "
        f"w={device['w']:g} l={device['l']:g} nf={device['fingers']}\n"
    )


def _capacitor(instance, top, bottom, capacitor):
    model = MODEL.format(kind=capacitor["kind"])
    return f"X{instance} {top} {bottom} {model} w={capacitor['w']:g} l={capacitor['l']:g}\n"


def cell_text(cell, record, source):
    devices = record["devices"]
    lines = [_header(source, TEST_VIEWS.get(cell))]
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
            lines.append(_device(name, nets, devices[name]))
    lines.append(".ends\n")
    return "".join(lines)


# bench lines that follow the record: the ideal tail current and replicas of sized devices,
# each a device name of the record with the nets of the replica
BENCH_REPLICAS = {
    "stage1.sp": [("ibias", "vbp", "0"), ("xbias", "M0", "vbp", "vbp", "bsup", "bsup"),
                  ("xr3b", "M3b", "d3", "g3", "0", "0"), ("xr4b", "M4b", "d4", "g4", "0", "0"),
                  ("xr5b", "M5b", "d5", "g5", "0", "0"), ("xr6b", "M6b", "d6", "g6", "0", "0")],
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
        raise sizing.SizingError(f"{bench}: expected one '{BEGIN}' line and one '{END}' line after it")
    return "".join(lines[: begins[0]]) + replica_lines(bench, record, source) + "".join(lines[ends[0] + 1:])


def _shown(path):
    """The record's path as the header prints it: relative to the working folder when it lies below it."""
    try:
        return Path(path).resolve().relative_to(Path.cwd().resolve()).as_posix()
    except ValueError:
        return Path(path).as_posix()


def write_all(sizing_path, out_dir, bench_dir=None):
    """Checks the record and the benches first, then writes every cell and bench block; a bad input writes nothing."""
    record = sizing.load(sizing_path)
    source = _shown(sizing_path)
    texts = {Path(out_dir) / f"{cell}.spice": cell_text(cell, record, source) for cell in NAMES}
    if bench_dir is not None:
        for bench in BENCH_REPLICAS:
            path = Path(bench_dir) / bench
            try:
                text = path.read_text()
            except OSError as error:
                raise sizing.SizingError(f"{path}: cannot be read ({error.strerror})") from error
            texts[path] = bench_text(bench, text, record, source)
    written = []
    for path, text in texts.items():
        write_atomic(path, text)
        written.append(path)
    return written
