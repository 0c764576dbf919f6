"""The sizing record, designs/<block>/sizing.json: reading and checking it."""

import json
import math
from pathlib import Path

KINDS = ("nfet_01v8_lvt", "pfet_01v8_lvt")
MIN_PFET_L = 0.35
MIN_NFET_FINGER_W = 0.42
MIN_L = 0.15

# devices of the input stage, their kind and the finger multiple that their row pattern needs
STAGE1 = {
    "M0": ("pfet_01v8_lvt", 2),
    "M1": ("pfet_01v8_lvt", 4),
    "M2": ("pfet_01v8_lvt", 4),
    "M3a": ("nfet_01v8_lvt", 4),
    "M4a": ("nfet_01v8_lvt", 4),
    "M5a": ("nfet_01v8_lvt", 4),
    "M6a": ("nfet_01v8_lvt", 4),
    "M3b": ("nfet_01v8_lvt", 4),
    "M4b": ("nfet_01v8_lvt", 4),
    "M5b": ("nfet_01v8_lvt", 4),
    "M6b": ("nfet_01v8_lvt", 4),
    "M7": ("pfet_01v8_lvt", 4),
    "M8": ("pfet_01v8_lvt", 4),
}

# devices drawn side by side in one pattern, which must be equal
MATCHED = (("M1", "M2"), ("M3a", "M4a", "M5a", "M6a"), ("M3b", "M4b", "M5b", "M6b"), ("M7", "M8"))


class SizingError(ValueError):
    pass


def _number(field, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{field}: expected a number, found {value!r}")
    if value <= 0:
        raise SizingError(f"{field}: must be positive, found {value}")
    return float(value)


def check(record):
    """Raises SizingError naming the first bad field; returns the record."""
    if not isinstance(record, dict):
        raise SizingError("sizing record: expected a JSON object")
    devices = record.get("devices")
    if not isinstance(devices, dict):
        raise SizingError("devices: missing or not an object")
    for name, (expected, multiple) in STAGE1.items():
        if name not in devices:
            raise SizingError(f"devices.{name}: missing")
        device = devices[name]
        if not isinstance(device, dict):
            raise SizingError(f"devices.{name}: expected an object")
        kind = device.get("kind")
        if kind not in KINDS:
            raise SizingError(f"devices.{name}.kind: expected one of {', '.join(KINDS)}, found {kind!r}")
        if kind != expected:
            raise SizingError(f"devices.{name}.kind: the input stage draws it as {expected}, found {kind}")
        for field in ("w", "l", "fingers"):
            if field not in device:
                raise SizingError(f"devices.{name}.{field}: missing")
        w = _number(f"devices.{name}.w", device["w"])
        l = _number(f"devices.{name}.l", device["l"])
        fingers = device["fingers"]
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers <= 0:
            raise SizingError(f"devices.{name}.fingers: expected a positive integer, found {fingers!r}")
        if fingers % multiple:
            raise SizingError(f"devices.{name}.fingers: the row pattern needs a multiple of {multiple}, found {fingers}")
        if l < MIN_L:
            raise SizingError(f"devices.{name}.l: {l} um is under the kit's minimum of {MIN_L} um")
        if kind.startswith("pfet") and l < MIN_PFET_L:
            raise SizingError(f"devices.{name}.l: {l} um is under the {MIN_PFET_L} um that pfets need here")
        if kind.startswith("nfet") and w / fingers < MIN_NFET_FINGER_W - 1e-9:
            raise SizingError(
                f"devices.{name}.w: {w / fingers:g} um per finger is under the model's minimum of {MIN_NFET_FINGER_W} um"
            )
    for group in MATCHED:
        first = devices[group[0]]
        for other in group[1:]:
            for field in ("kind", "w", "l", "fingers"):
                if devices[other][field] != first[field]:
                    raise SizingError(f"devices.{other}.{field}: must equal devices.{group[0]}.{field}, drawn in one pattern")
    bias = record.get("bias")
    if not isinstance(bias, dict) or "tail_ua" not in bias:
        raise SizingError("bias.tail_ua: missing")
    _number("bias.tail_ua", bias["tail_ua"])
    return record


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"{path}: cannot be read ({error.strerror})") from error
    try:
        record = json.loads(text)
    except json.JSONDecodeError as error:
        raise SizingError(f"{path}: not valid JSON (line {error.lineno}, column {error.colno})") from error
    try:
        return check(record)
    except SizingError as error:
        raise SizingError(f"{path}: {error}") from error


def finger_width(device):
    return device["w"] / device["fingers"]
