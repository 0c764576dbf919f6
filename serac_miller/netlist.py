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

CELLS = {
    "ota3_pair": (["inp", "inn", "vl", "vr", "vbp", "vdd"], PAIR),
    "ota3_mirror": (["vl", "vr", "o1p", "o1n", "vss"], MIRROR),
    "ota3_load1": (["o1p", "o1n", "vcmfb1", "vdd"], LOAD1),
}
STAGE1_PORTS = ["inp", "inn", "o1p", "o1n", "vl", "vr", "vbp", "vcmfb1", "vdd", "vss"]
STAGE1_PARTS = [("x1", "ota3_pair"), ("x2", "ota3_mirror"), ("x3", "ota3_load1")]


def _header(source):
    return f"* written by `serac-miller netlist` from {source}; rerun it to rewrite this file\n"


def _device(name, nets, device):
    drain, gate, source, body = nets
    model = MODEL.format(kind=device["kind"])
    return (
        f"X{name} {drain} {gate} {source} {body} {model} "
        f"w={device['w']:g} l={device['l']:g} nf={device['fingers']}\n"
    )


def cell_text(cell, record, source):
    devices = record["devices"]
    lines = [_header(source)]
    if cell == "ota3_stage1":
        lines.append(f".subckt {cell} {' '.join(STAGE1_PORTS)}\n")
        for instance, part in STAGE1_PARTS:
            ports = CELLS[part][0]
            lines.append(f"{instance} {' '.join(ports)} {part}\n")
    else:
        ports, rows = CELLS[cell]
        lines.append(f".subckt {cell} {' '.join(ports)}\n")
        for name, *nets in rows:
            lines.append(_device(name, nets, devices[name]))
    lines.append(".ends\n")
    return "".join(lines)


def write_all(sizing_path, out_dir):
    """Checks the record first, then writes every cell; a bad record writes nothing."""
    record = sizing.load(sizing_path)
    texts = {cell: cell_text(cell, record, Path(sizing_path).as_posix()) for cell in [*CELLS, "ota3_stage1"]}
    written = []
    for cell, text in texts.items():
        path = Path(out_dir) / f"{cell}.spice"
        write_atomic(path, text)
        written.append(path)
    return written
