"""The sizing record, designs/<block>/sizing.json: reading, checking and writing it."""

import json
import math
from pathlib import Path

from .elements import SUPPORT_KINDS, SizingError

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
STAGE2 = {
    "M9": ("pfet_01v8_lvt", 4),
    "M10": ("pfet_01v8_lvt", 4),
    "M17": ("pfet_01v8_lvt", 2),
    "M11": ("nfet_01v8_lvt", 4),
    "M12": ("nfet_01v8_lvt", 4),
}
STAGE3 = {
    "M13": ("nfet_01v8_lvt", 4),
    "M14": ("nfet_01v8_lvt", 4),
    "M15": ("pfet_01v8_lvt", 4),
    "M16": ("pfet_01v8_lvt", 4),
}
STAGES = (("the input stage", STAGE1), ("stage 2", STAGE2), ("stage 3", STAGE3))
DEVICES = (*STAGE1, *STAGE2, *STAGE3)

# devices drawn side by side in one pattern, which must be equal
MATCHED = (
    ("M1", "M2"),
    ("M3a", "M4a", "M5a", "M6a"),
    ("M3b", "M4b", "M5b", "M6b"),
    ("M7", "M8"),
    ("M9", "M10"),
    ("M11", "M12"),
    ("M13", "M14"),
    ("M15", "M16"),
)

# Miller capacitors, each drawn once per side with the same w and l
CAPACITORS = ("Cm1", "Cm2")
CAPACITOR_KIND = "cap_mim_m3_1"

# capm.1 of the SKY130 design rule manual, as coded in the kit's KLayout and Magic decks
MIN_MIM_SIDE = 1.0

# The upper bound is the lmax and wmax of the kit's Magic device generator for
# sky130_fd_pr__cap_mim_m3_1. It is tighter than the rule decks, where only the older
# KLayout deck bounds a capm shape (capm.6 flags one over 40 um across both ways).
MAX_MIM_SIDE = 30.0

BIAS = ("tail_ua", "stage2_tail_ua", "stage3_ua")
KEYS = ("origin", "bias", "devices", "capacitors", "support", "plan")
DEVICE_FIELDS = ("kind", "w", "l", "fingers")
CAPACITOR_FIELDS = ("kind", "w", "l", "count")
# devices in parallel on each side, each drawn once; a record without count has one
MAX_MIM_COUNT = 8


def _number(field, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{field}: expected a number, found {value!r}")
    if value <= 0:
        raise SizingError(f"{field}: must be positive, found {value}")
    return float(value)


def _check_device(devices, name, stage, expected, multiple):
    if name not in devices:
        raise SizingError(f"devices.{name}: missing")
    device = devices[name]
    if not isinstance(device, dict):
        raise SizingError(f"devices.{name}: expected an object")
    kind = device.get("kind")
    if kind not in KINDS:
        raise SizingError(f"devices.{name}.kind: expected one of {', '.join(KINDS)}, found {kind!r}")
    if kind != expected:
        raise SizingError(f"devices.{name}.kind: {stage} draws it as {expected}, found {kind}")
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


def _check_capacitors(capacitors):
    if not isinstance(capacitors, dict):
        raise SizingError("capacitors: missing or not an object")
    for name in CAPACITORS:
        if name not in capacitors:
            raise SizingError(f"capacitors.{name}: missing")
        capacitor = capacitors[name]
        if not isinstance(capacitor, dict):
            raise SizingError(f"capacitors.{name}: expected an object")
        kind = capacitor.get("kind")
        if kind != CAPACITOR_KIND:
            raise SizingError(f"capacitors.{name}.kind: expected {CAPACITOR_KIND}, found {kind!r}")
        for field in ("w", "l"):
            if field not in capacitor:
                raise SizingError(f"capacitors.{name}.{field}: missing")
            side = _number(f"capacitors.{name}.{field}", capacitor[field])
            if side < MIN_MIM_SIDE - 1e-9:
                raise SizingError(
                    f"capacitors.{name}.{field}: {side:g} um is under the kit's minimum MIM width of {MIN_MIM_SIDE:g} um (capm.1)"
                )
            if side > MAX_MIM_SIDE + 1e-9:
                raise SizingError(
                    f"capacitors.{name}.{field}: {side:g} um is over the {MAX_MIM_SIDE:g} um that one MIM device may have here"
                )
        count = capacitor.get("count", 1)
        if isinstance(count, bool) or not isinstance(count, int) or not 1 <= count <= MAX_MIM_COUNT:
            raise SizingError(f"capacitors.{name}.count: expected an integer from 1 to {MAX_MIM_COUNT}, found {count!r}")
    for name in capacitors:
        if name not in CAPACITORS:
            raise SizingError(f"capacitors.{name}: not a capacitor of the record ({', '.join(CAPACITORS)})")


MIN_POLY_RESISTOR_W = 0.35
SUPPORT_FIELDS = {"mos": ("kind", "w", "l", "fingers"), "capacitor": ("kind", "w", "l"), "resistor": ("kind", "w", "l")}


def check_support(support, where="support"):
    """Raises SizingError naming the first bad entry of the support devices."""
    if not isinstance(support, dict) or not support:
        raise SizingError(f"{where}: expected a table of devices")
    for name, entry in support.items():
        at = f"{where}.{name}"
        if not isinstance(entry, dict):
            raise SizingError(f"{at}: expected an object")
        kind = entry.get("kind")
        if kind not in SUPPORT_KINDS:
            raise SizingError(f"{at}.kind: expected one of {', '.join(SUPPORT_KINDS)}, found {kind!r}")
        element = SUPPORT_KINDS[kind]
        fields = SUPPORT_FIELDS[element]
        for field in entry:
            if field not in fields:
                raise SizingError(f"{at}.{field}: not a field of a {element} ({', '.join(fields)})")
        for field in fields[1:]:
            if field not in entry:
                raise SizingError(f"{at}.{field}: missing")
            _number(f"{at}.{field}", entry[field])
        if element == "mos":
            fingers = entry["fingers"]
            if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
                raise SizingError(f"{at}.fingers: expected a whole number of at least 1, found {fingers!r}")
            if kind.startswith("pfet") and entry["l"] < MIN_PFET_L - 1e-9:
                raise SizingError(f"{at}.l: {entry['l']:g} um is under the {MIN_PFET_L:g} um that every pfet has here")
            if entry["l"] < MIN_L - 1e-9:
                raise SizingError(f"{at}.l: {entry['l']:g} um is under the kit's {MIN_L:g} um")
            if kind.startswith("nfet") and entry["w"] / fingers < MIN_NFET_FINGER_W - 1e-9:
                raise SizingError(f"{at}.w: {entry['w'] / fingers:g} um per finger has no model bin (at least {MIN_NFET_FINGER_W:g} um)")
        if element == "capacitor":
            for field in ("w", "l"):
                if not MIN_MIM_SIDE - 1e-9 <= entry[field] <= MAX_MIM_SIDE + 1e-9:
                    raise SizingError(f"{at}.{field}: {entry[field]:g} um lies outside {MIN_MIM_SIDE:g} to {MAX_MIM_SIDE:g} um")
        if element == "resistor" and (entry["l"] <= 0 or entry["w"] < MIN_POLY_RESISTOR_W - 1e-9):
            raise SizingError(f"{at}: expected a length above 0 um and a width of at least {MIN_POLY_RESISTOR_W:g} um")
    return support


def check(record):
    """Raises SizingError naming the first bad field; returns the record."""
    if not isinstance(record, dict):
        raise SizingError("sizing record: expected a JSON object")
    devices = record.get("devices")
    if not isinstance(devices, dict):
        raise SizingError("devices: missing or not an object")
    for stage, table in STAGES:
        for name, (expected, multiple) in table.items():
            _check_device(devices, name, stage, expected, multiple)
    for name in devices:
        if name not in DEVICES:
            raise SizingError(f"devices.{name}: not a device of the record ({', '.join(DEVICES)})")
    for group in MATCHED:
        first = devices[group[0]]
        for other in group[1:]:
            for field in ("kind", "w", "l", "fingers"):
                if devices[other][field] != first[field]:
                    raise SizingError(f"devices.{other}.{field}: must equal devices.{group[0]}.{field}, drawn in one pattern")
    _check_capacitors(record.get("capacitors"))
    if "support" in record:
        check_support(record["support"])
    bias = record.get("bias")
    if not isinstance(bias, dict) or "tail_ua" not in bias:
        raise SizingError("bias.tail_ua: missing")
    for name in BIAS:
        if name not in bias:
            raise SizingError(f"bias.{name}: missing")
        _number(f"bias.{name}", bias[name])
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


# canonical text

def _size(value):
    return json.dumps(float(round(value, 3)))


def _unknown(where, entry, known):
    for key in entry:
        if key not in known:
            raise SizingError(f"{where}{key}: the writer has no place for it ({', '.join(known)})")


def _table(entries, names, fields, where):
    """One entry per line, each column padded to its widest value."""
    rows = []
    for name in names:
        entry = entries[name]
        _unknown(f"{where}.{name}.", entry, fields)
        cells = [f"{json.dumps(name)}:"]
        for field in fields:
            text = _size(entry[field]) if field in ("w", "l") else json.dumps(entry[field])
            cells.append(f"{json.dumps(field)}: {text},")
        cells[-1] = cells[-1].rstrip(",")
        rows.append(cells)
    # pad every column but the last
    widths = [max(len(row[column]) for row in rows) for column in range(len(fields))]
    lines = []
    for row in rows:
        name, *cells = [cell.ljust(width) for cell, width in zip(row, widths)] + [row[-1]]
        lines.append(f"    {name} {{{' '.join(cells)}}}")
    return ",\n".join(lines)


def dump(record):
    """The record as canonical JSON text: fixed key order, one device per line, sizes rounded to 1 nm."""
    check(record)
    _unknown("", record, KEYS)
    _unknown("bias.", record["bias"], BIAS)
    parts = []
    if "origin" in record:
        parts.append(f'  "origin": {json.dumps(record["origin"])}')
    bias = ",\n".join(f"    {json.dumps(name)}: {json.dumps(record['bias'][name])}" for name in BIAS)
    parts.append(f'  "bias": {{\n{bias}\n  }}')
    devices = _table(record["devices"], DEVICES, DEVICE_FIELDS, "devices")
    parts.append(f'  "devices": {{\n{devices}\n  }}')
    counted = {name: {"count": 1, **entry} for name, entry in record["capacitors"].items()}
    capacitors = _table(counted, CAPACITORS, CAPACITOR_FIELDS, "capacitors")
    parts.append(f'  "capacitors": {{\n{capacitors}\n  }}')
    if "support" in record:
        lines = []
        for name, entry in record["support"].items():
            fields = SUPPORT_FIELDS[SUPPORT_KINDS[entry["kind"]]]
            values = ", ".join(f"{json.dumps(field)}: {_size(entry[field]) if field in ('w', 'l') else json.dumps(entry[field])}"
                               for field in fields)
            lines.append(f"    {json.dumps(name)}: {{{values}}}")
        parts.append('  "support": {\n' + ",\n".join(lines) + "\n  }")
    if "plan" in record:
        try:
            plan = json.dumps(record["plan"], indent=2, allow_nan=False)
        except (TypeError, ValueError) as error:
            raise SizingError(f"plan: cannot be written as JSON ({error})") from error
        plan = plan.replace("\n", "\n  ")
        parts.append(f'  "plan": {plan}')
    return "{\n" + ",\n".join(parts) + "\n}\n"
