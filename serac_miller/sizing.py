"""The sizing record, designs/<block>/sizing.json: reading, checking and writing it."""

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


class SizingError(ValueError):
    pass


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


# devices of the bias cell and the CM loops, by name: kind decides the element
SUPPORT_KINDS = {
    "nfet_01v8_lvt": "mos", "pfet_01v8_lvt": "mos", "cap_mim_m3_1": "capacitor",
    "res_high_po": "resistor",
}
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


# sizing from the specification

import itertools
import re
import tomllib
from dataclasses import dataclass, field

from . import nmc, stages
from .stages import Device

KIT_MIM = "sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice"
PATTERN = {
    "M0": 2, "M1": 4, "M2": 4, "M3a": 4, "M4a": 4, "M5a": 4, "M6a": 4, "M3b": 4, "M4b": 4, "M5b": 4, "M6b": 4,
    "M7": 4, "M8": 4, "M9": 4, "M10": 4, "M17": 2, "M11": 4, "M12": 4, "M13": 4, "M14": 4, "M15": 4, "M16": 4,
}
TWINS = {"M2": "M1", "M4a": "M3a", "M5a": "M3a", "M6a": "M3a", "M4b": "M3b", "M5b": "M3b", "M6b": "M3b",
         "M8": "M7", "M10": "M9", "M12": "M11", "M14": "M13", "M16": "M15"}
ORDER = ["M0", "M1", "M2", "M3a", "M4a", "M5a", "M6a", "M3b", "M4b", "M5b", "M6b", "M7", "M8",
         "M9", "M10", "M17", "M11", "M12", "M13", "M14", "M15", "M16"]
CHOSEN = ("M0", "M1", "M7", "M9", "M17", "M11", "M13", "M15")
MIRROR = ("M3a", "M3b")
PM_ITERATIONS = 20
CURRENT_ITERATIONS = 12
TAIL_ITERATIONS = 20
PM_OVERSHOOT = 0.2
PM_STEP_MAX = 10.0
TAIL_TOLERANCE = 1e-5
NOMINAL_VDS = 0.3
NOMINAL_VSB = 0.2
SWING = 0.5
# the project row stage1_bandwidth: the stage-1 bandwidth at least this many times the planned unity-gain frequency
STAGE1_BANDWIDTH_RATIO = 3


class SpecError(SizingError):
    pass


def _toml(path, what):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpecError(f"{path}: cannot be read ({error.strerror})") from error
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not valid TOML ({error})") from error


def _get(table, key, where):
    if key not in table:
        raise SpecError(f"{where}.{key}: missing")
    return table[key]


def _positive(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SpecError(f"{where}: expected a positive number, found {value!r}")
    return float(value)


def _share(value, where):
    value = _positive(value, where)
    if value >= 1:
        raise SpecError(f"{where}: a share of the headroom must be under 1, found {value:g}")
    return value


def _options(value, where):
    values = value if isinstance(value, list) else [value]
    if not values:
        raise SpecError(f"{where}: empty list")
    return [_positive(item, where) for item in values]


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float


@dataclass(frozen=True)
class Limits:
    corners: tuple
    rows: dict


def read_limits(limits_path, project_path):
    """Corners and row limits of the specification, and the stage-1 rows of the project, as written there."""
    limits = _toml(limits_path, "limits")
    corners = []
    for entry in limits.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["temp"]), float(entry["vdd"])))
        except (KeyError, TypeError, ValueError) as error:
            raise SpecError(f"{limits_path}: corner {entry.get('name', '?')}: unreadable ({error})") from error
    if not any(corner.name == "tt" for corner in corners):
        raise SpecError(f"{limits_path}: no corner named tt")
    rows = {}
    for path, table in ((limits_path, limits), (project_path, _toml(project_path, "project"))):
        for entry in table.get("spec", []):
            if "name" in entry:
                rows[entry["name"]] = {key: entry[key] for key in ("min", "max", "unit", "figure") if key in entry}
    for name, bound in (("dc_gain", "min"), ("phase_margin", "min"), ("supply_current", "max"), ("slew_rate", "min"),
                        ("stage1_ratio", "min"), ("stage1_ratio", "max"), ("stage1_boost", "min")):
        if bound not in rows.get(name, {}):
            raise SpecError(f"{name}: no {bound} limit in {limits_path} or {project_path}")
        value = rows[name][bound]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SpecError(f"{name}: {bound} limit {value!r} in {limits_path} or {project_path} is not a number")
    return Limits(tuple(corners), rows)


@dataclass(frozen=True)
class Spec:
    path: str
    cl: float
    pm_start: float
    pm_margin: float
    zeta: float
    gain_db: float
    latch_gain: float
    bandwidth_ratio: float
    ratio_margin: float
    boost_margin: float
    current_margin: float
    bias_current: float
    reference: Device
    reference_gm_id: float
    tail: float
    stage3: float
    m17_share: float
    choices: dict = field(default_factory=dict)
    support: dict = field(default_factory=dict)


def read_spec(path):
    table = _toml(path, "spec")
    where = str(path)
    targets = _get(table, "targets", where)
    budget = _get(table, "budget", where)
    bias = _get(table, "bias", where)
    if _get(bias, "scheme", f"{where}: bias") != "constant_gm":
        raise SpecError(f"{where}: bias.scheme: only constant_gm is modelled, found {bias['scheme']!r}")
    reference = _get(bias, "reference", f"{where}: bias")
    choices = {}
    for stage in ("stage1", "stage2", "stage3"):
        section = _get(table, stage, where)
        for name, entry in section.items():
            if name in ("tail_ua", "current_ua", "m17_share"):
                continue
            if name not in CHOSEN + MIRROR:
                raise SpecError(f"{where}: {stage}.{name}: not a device that the tool sizes")
            choice = {"l": _options(_get(entry, "l", f"{stage}.{name}"), f"{stage}.{name}.l"),
                      "w": _options(_get(entry, "w", f"{stage}.{name}"), f"{stage}.{name}.w")}
            if name in MIRROR:
                choice["fingers"] = [int(_positive(item, f"{stage}.{name}.fingers"))
                                     for item in _options(_get(entry, "fingers", f"{stage}.{name}"), f"{stage}.{name}.fingers")]
            else:
                choice["gm_id"] = _positive(_get(entry, "gm_id", f"{stage}.{name}"), f"{stage}.{name}.gm_id")
            choices[name] = choice
    missing = [name for name in CHOSEN + MIRROR if name not in choices]
    if missing:
        raise SpecError(f"{where}: no choice for {', '.join(missing)}")
    return Spec(
        path=where,
        cl=_positive(_get(_get(table, "load", where), "cl_pf", f"{where}: load"), "load.cl_pf") * 1e-12,
        pm_start=_positive(_get(targets, "phase_margin_deg", "targets"), "targets.phase_margin_deg"),
        pm_margin=_positive(_get(targets, "margin_deg", "targets"), "targets.margin_deg"),
        zeta=_positive(_get(targets, "zeta", "targets"), "targets.zeta"),
        gain_db=_positive(_get(targets, "gain_db", "targets"), "targets.gain_db"),
        latch_gain=_positive(_get(targets, "latch_gain", "targets"), "targets.latch_gain"),
        bandwidth_ratio=_positive(_get(targets, "bandwidth_ratio", "targets"), "targets.bandwidth_ratio"),
        ratio_margin=_positive(_get(targets, "ratio_margin", "targets"), "targets.ratio_margin"),
        boost_margin=_positive(_get(targets, "boost_margin", "targets"), "targets.boost_margin"),
        current_margin=_positive(_get(budget, "margin_ma", "budget"), "budget.margin_ma") * 1e-3,
        bias_current=_positive(_get(budget, "bias_ma", "budget"), "budget.bias_ma") * 1e-3,
        reference=Device(_get(reference, "kind", "bias.reference"), _positive(_get(reference, "l", "bias.reference"), "bias.reference.l"),
                         _positive(_get(reference, "w", "bias.reference"), "bias.reference.w"), 1),
        reference_gm_id=_positive(_get(reference, "gm_id", "bias.reference"), "bias.reference.gm_id"),
        tail=_positive(_get(table["stage1"], "tail_ua", "stage1"), "stage1.tail_ua") * 1e-6,
        stage3=_positive(_get(table["stage3"], "current_ua", "stage3"), "stage3.current_ua") * 1e-6,
        m17_share=_share(_get(table["stage2"], "m17_share", "stage2"), "stage2.m17_share"),
        choices=choices,
        support=_support(table, where),
    )


def _support(table, where):
    """The bias cell and CM loop devices as the spec gives them; a spec without them gives none."""
    if "support" not in table:
        return {}
    try:
        return check_support(table["support"], f"{where}: support")
    except SizingError as error:
        raise SpecError(str(error)) from error


def mim_constants(pdk_root):
    """Area capacitance (F/um2) and edge growth (um) of cap_mim_m3_1 from the kit's nominal parameters."""
    path = Path(pdk_root) / KIT_MIM
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"{path}: cannot be read ({error.strerror})") from error
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"^\.param\s+{name}\s*=\s*\{{([0-9.eE+-]+)\+corner_factor", text, re.M)
        if not match:
            raise SizingError(f"{path}: no {name}")
        values[name] = float(match.group(1))
    return values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6


def mim_side(capacitance, area, growth, count=1):
    """Side of each of count square MIM devices (um, 0.01 um grid) whose sum is nearest to a capacitance."""
    exact = math.sqrt(capacitance / count / area) - growth
    return round(exact, 2)


def mim_split(capacitance, area, growth):
    """The fewest square devices in parallel whose side stays within MAX_MIM_SIDE, and that side."""
    for count in range(1, MAX_MIM_COUNT + 1):
        side = mim_side(capacitance, area, growth, count)
        if side <= MAX_MIM_SIDE:
            return count, side
    raise SpecError(f"a Miller capacitor of {capacitance * 1e12:.3g} pF needs more than {MAX_MIM_COUNT} MIM devices")


def mim_value(side, area, growth, count=1):
    return count * area * (side + growth) ** 2


# bias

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
    from . import netlist, ngspice

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "ota3_bias.spice"
    cell.write_text(netlist.support_text("ota3_bias", {"support": support}, "the sizing tool's bias run"))
    cells = [cell]
    lines = ["bias cell alone for the sizing tool",
             "xb vbp vbp2 vbp3 vicm vref1 vc1 vc2 vbn vdd 0 ota3_bias",
             "vsup vdd 0 {vdd}"]
    inverter = all(name in support for name in ("MI1", "MI2"))
    if inverter:
        # the inverting stage of CMFB 2 on vc2, where the CM loop holds its gate, for its small-signal gain
        cells.append(folder / "ota3_cminv.spice")
        cells[-1].write_text(netlist.support_text("ota3_cminv", {"support": support}, "the sizing tool's bias run"))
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
    from . import ngspice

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


def _mirrored(tables, corner, device, scale, branch, vds, vds_tt):
    """A stage's current scale at a corner: its bias branch's, corrected for the output's own VDS against tt."""
    if f"{branch}_vsg" not in scale:
        return scale[branch]
    here = mirror_factor(tables, corner, device, scale[f"{branch}_vsg"], vds)
    there = mirror_factor(tables, "tt", device, scale[f"{branch}_vsg_tt"], vds_tt)
    return scale[branch] * here / there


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


# one corner

@dataclass
class Operating:
    corner: str
    figures: dict
    margins: dict
    point: object


def fingers_for(width, w_finger, multiple):
    count = max(multiple, multiple * round(width / w_finger / multiple))
    return int(count)


def sized(tables, name, choice, l, current, vds, vsb):
    """A device of the chosen L and finger width at its gm/ID target at tt."""
    w_finger = choice["w"][0]
    kind = KIND_OF[name]
    vgs = tables.vgs_for(kind, "tt", l, w_finger, vds, vsb, "gm_id", choice["gm_id"])
    id_w = tables.lookup(kind, "tt", l, w_finger, vgs, vds, vsb)["id_w"]
    width = current / id_w * 1e6
    return Device(kind, l, w_finger, fingers_for(width, w_finger, PATTERN[name]))


KIND_OF = {name: kind for name, (kind, _) in STAGE1.items()}
KIND_OF.update({"M9": "pfet_01v8_lvt", "M10": "pfet_01v8_lvt", "M17": "pfet_01v8_lvt", "M11": "nfet_01v8_lvt",
                "M12": "nfet_01v8_lvt", "M13": "nfet_01v8_lvt", "M14": "nfet_01v8_lvt", "M15": "pfet_01v8_lvt",
                "M16": "pfet_01v8_lvt"})


def stage1_at(tables, corner, devices, tail, vo1=None):
    """Stage 1 at rest: mirror stack, pair, and the output stack held at vo1 (the bench's vicm when None).

    ratio is the stage-1 bench's figure, which counts the leakage of the loads M7 and M8 (gates at vdd) in both the
    output and the tail current. boost estimates the bench's boost from below: under a large input the diode side's
    V_L can rise to about the tail node at rest, so the output stack is taken with both gates there, its drain at vicm.
    """
    vdd = corner.vdd
    # M0 mirrors a diode replica at the bias current, and carries less where its own VSD is smaller
    gate = stages.diode(tables, corner.name, devices["M0"], tail, vdd).vgs
    current = tail
    for _ in range(TAIL_ITERATIONS):
        half = current / 2
        stack, vl = stages.diode_stack(tables, corner.name, devices["M3a"], devices["M3b"], half, vdd)
        node = (2 * vdd + vl) / 3
        source = stages.operate(tables, corner.name, devices["M0"], gate, vdd - node)
        settled = abs(source.id - current) <= TAIL_TOLERANCE * current
        current = source.id
        if settled:
            break
    else:
        raise stages.StageError(f"tail current at {corner.name}: not settled in {TAIL_ITERATIONS} steps")
    half = current / 2
    stack, vl = stages.diode_stack(tables, corner.name, devices["M3a"], devices["M3b"], half, vdd)
    node = (2 * vdd + vl) / 3
    pair = stages.at_current(tables, corner.name, devices["M1"], half, node - vl, vdd - node)
    vicm = node - pair.vgs
    bench = stages.output_stack(tables, corner.name, devices["M3a"], devices["M3b"], vl, vicm)
    output = bench if vo1 is None else stages.output_stack(tables, corner.name, devices["M3a"], devices["M3b"], vl, vo1)
    leak = stages.operate(tables, corner.name, devices["M7"], 0.0, vdd - vicm).id if "M7" in devices else 0.0
    self_term, cross = stages.diode_conductances(stack)
    conductance = self_term - cross + pair.gds
    top, bottom = stack.top, stack.bottom
    capacitance = (top.cgg + top.cdd - 2 * top.cgd) + output.top.cgg + bottom.cgg + output.bottom.cgg + pair.cdd
    quiescent = bench.top.id - leak
    raised = stages.output_stack(tables, corner.name, devices["M3a"], devices["M3b"], node, vicm)
    figures = {
        "stack": stack, "output": output, "pair": pair, "source": source, "vl": vl, "vicm": vicm, "leak": leak,
        "tail": current,
        "ratio": quiescent / (half + leak), "boost": raised.top.id / bench.top.id, "ratio_ota": output.top.id / half, "latch": stages.latch_gain(stack, pair, source),
        "mirror_pole": conductance / (2 * math.pi * capacitance),
        "gm1": pair.gm * stages.output_transconductance(output) / conductance,
    }
    return figures


def evaluate(tables, corner, devices, currents, cm1, cm2, spec, scale, loads=(0.0, 0.0), caps=None):
    """Figures and check margins of the OTA at one corner, each stage's current scaled by its bias branch."""
    name, vdd = corner.name, corner.vdd
    vocm = vdd / 2
    tail = currents["tail"] * scale["tail"]
    stage3 = currents["stage3"] * _mirrored(tables, name, devices["M15"], scale, "stage3", vdd - vocm, 0.6)

    # stages 3 and 2 set the stage-1 output CM that CMFB 1 must hold
    m13 = stages.at_current(tables, name, devices["M13"], stage3, vocm)
    m15 = stages.at_current(tables, name, devices["M15"], stage3, vdd - vocm)
    vo2 = m13.vgs
    node2 = vdd - spec.m17_share * (vdd - vo2) - scale.get("step", 0.0)
    stage2 = currents["stage2"] * _mirrored(tables, name, devices["M17"], scale, "stage2", vdd - node2,
                                            scale.get("stage2_vds_tt", 0.0))
    m9 = stages.at_current(tables, name, devices["M9"], stage2 / 2, node2 - vo2, vdd - node2)
    m17 = stages.at_current(tables, name, devices["M17"], stage2, vdd - node2)
    m11 = stages.at_current(tables, name, devices["M11"], stage2 / 2, vo2)
    vo1 = node2 - m9.vgs

    first = stage1_at(tables, corner, devices, tail, vo1)
    output = first["output"]
    m7 = stages.at_current(tables, name, devices["M7"], output.top.id, vdd - vo1)

    point = nmc.Point(
        gm1=first["gm1"], gm2=m9.gm, gm3=m13.gm, cm1=cm1, cm2=cm2,
        cl=spec.cl + m13.cdd + m15.cdd + loads[1],
        r1=1 / (stages.output_conductance(output) + m7.gds),
        r2=1 / (m9.gds + m11.gds),
        r3=1 / (m13.gds + m15.gds),
        c1=output.top.cdd + m7.cdd + m9.cgg + loads[0],
        c2=m9.cdd + m11.cdd + m13.cgg,
        mirror=first["mirror_pole"],
    )
    full = nmc.full_response(point)
    # the inverting stage of CMFB 2 carries M11's current over the M11 to MI2 ratio
    inverter = spec.support.get("MI2")
    inverter = stage2 / 2 * inverter["w"] / inverter["l"] / (devices["M11"].w / devices["M11"].l) if inverter else 0.0
    supply = tail + 2 * output.top.id + stage2 + 2 * stage3 + inverter
    sr2 = stage2 / cm2
    figures = {
        "gain_db": full.gain_db, "ugf": full.ugf, "pm": full.pm, "zeta": nmc.damping_full(point),
        "idd": supply, "sr2": sr2, "mirror_pole": first["mirror_pole"], "latch": first["latch"],
        "ratio": first["ratio"], "boost": first["boost"], "ratio_ota": first["ratio_ota"], "vicm": first["vicm"], "vo1": vo1, "vo2": vo2,
        "vl": first["vl"], "gm1": first["gm1"], "gm2": m9.gm, "gm3": m13.gm,
        "stage2_ua": stage2 * 1e6, "stage3_ua": stage3 * 1e6, "tail_ua": tail * 1e6, "output1_ua": output.top.id * 1e6,
    }

    if caps and all(name in caps for name in ("Cc2", "Cs2", "Cf2", "Cd2")) and "cm_gain" in scale:
        cm_loop(figures, caps, scale["cm_gain"], cm1, cm2, point.c1, m9, m17, m11)

    # saturation at rest and at the ends of the output swing
    margins = {
        "M0": first["source"].margin, "M1": first["pair"].margin, "M5a": output.top.margin, "M7": m7.margin,
        "M9": m9.margin, "M17": m17.margin, "M11": m11.margin, "M13": m13.margin, "M15": m15.margin,
    }
    low = vocm - SWING
    if low > stages.LOWEST_VDS:
        margins["M13 swing"] = stages.at_current(tables, name, devices["M13"], stage3, low).margin
        margins["M15 swing"] = stages.at_current(tables, name, devices["M15"], stage3, low).margin
    else:
        margins["M13 swing"] = low
        margins["M15 swing"] = low
    return Operating(name, figures, margins, point)


# closing gain, phase margin and current together

@dataclass
class Result:
    devices: dict
    currents: dict
    cm1: float
    cm2: float
    ratio: float
    pm_target: float
    operating: list
    checks: list
    binding: dict
    mirror_candidates: int
    support: dict = field(default_factory=dict)


def _worst(operating, figure, least=True):
    """The corner with the least (or greatest) figure; the first corner on a tie."""
    best = operating[0]
    for item in operating[1:]:
        value, held = item.figures[figure], best.figures[figure]
        if (value < held) if least else (value > held):
            best = item
    return best


def choose_mirror(tables, spec, limits, corners, scale, devices):
    """The mirror and triode sizes that hold the latch gain, the ratio row and the boost row with the fastest mirror pole."""
    rows = limits.rows["stage1_ratio"]
    low, high = rows["min"] + spec.ratio_margin, rows["max"] - spec.ratio_margin
    boost = limits.rows["stage1_boost"]["min"] * (1 + spec.boost_margin)
    best, best_pole, closest, tried = None, 0.0, None, 0
    a, b = spec.choices["M3a"], spec.choices["M3b"]
    order = list(corners)
    for la, wa, fa, lb, wb, fb in itertools.product(a["l"], a["w"], a["fingers"], b["l"], b["w"], b["fingers"]):
        tried += 1
        trial = dict(devices)
        trial["M3a"] = Device("nfet_01v8_lvt", la, wa, fa)
        trial["M3b"] = Device("nfet_01v8_lvt", lb, wb, fb)
        miss, pole = None, math.inf
        # the corner that refused the last size is tried first; a size stops at its first miss
        for corner in order:
            try:
                first = stage1_at(tables, corner, trial, spec.tail * scale[corner.name]["tail"])
            except (stages.StageError, ValueError) as error:
                miss = (math.inf, str(error), corner.name)
                break
            pole = min(pole, first["mirror_pole"])
            if first["latch"] > spec.latch_gain:
                miss = (first["latch"] - spec.latch_gain, "the latch gain", corner.name)
            elif not low <= first["ratio"] <= high:
                miss = (max(low - first["ratio"], first["ratio"] - high), "stage1_ratio", corner.name)
            elif first["boost"] < boost:
                miss = ((boost - first["boost"]) / boost, "stage1_boost", corner.name)
            if miss:
                order.remove(corner)
                order.insert(0, corner)
                break
        if miss:
            if closest is None or miss[0] < closest[0]:
                closest = miss
            continue
        if pole > best_pole:
            best, best_pole = trial, pole
    if best is None:
        size, row, corner = closest
        raise SpecError(f"no mirror size holds {row} at {corner} (least miss {size:.3g} over {tried} sizes)")
    return best, tried


def _plan(tables, spec, devices, tail, stage3, vo1, pm_target, ratio=None, loads=(0.0, 0.0)):
    """Cm1, Cm2 and gm3/gm2 at tt from the full-response search, with C1, C2 and the stage gains from the tables."""
    tt = Corner("tt", "tt", 27.0, 1.2)
    first = stage1_at(tables, tt, devices, tail, vo1)
    m13 = stages.at_current(tables, "tt", devices["M13"], stage3, 0.6)
    m15 = stages.at_current(tables, "tt", devices["M15"], stage3, 0.6)
    cl = spec.cl + m13.cdd + m15.cdd + loads[1]
    c1 = first["output"].top.cdd + loads[0]
    c2 = m13.cgg
    gains = [40.0, 30.0, 20 * math.log10(m13.gm / (m13.gds + m15.gds))]
    if "M9" in devices:
        m9 = stages.at_current(tables, "tt", devices["M9"], devices["_stage2"] / 2, 0.4, 0.3)
        m11 = stages.at_current(tables, "tt", devices["M11"], devices["_stage2"] / 2, m13.vgs)
        c1 += m9.cgg
        c2 += m9.cdd + m11.cdd
        gains[1] = 20 * math.log10(m9.gm / (m9.gds + m11.gds))
    return nmc.search(first["gm1"], m13.gm, cl, spec.zeta, pm_target, c1=c1, c2=c2, gains_db=tuple(gains),
                      ratio=ratio, mirror=first["mirror_pole"])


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


def sized_mirror(tables, name, choice, l, current, vsg, vds):
    """A current source of the chosen L and finger width that carries current at tt with the bias cell's gate."""
    w_finger = choice["w"][0]
    id_w = tables.lookup(KIND_OF[name], "tt", l, w_finger, vsg, vds)["id_w"]
    return Device(KIND_OF[name], l, w_finger, fingers_for(current / id_w * 1e6, w_finger, PATTERN[name]))


def _stage2_devices(tables, spec, devices, l9, l11, gm2, bias=None):
    choice9 = spec.choices["M9"]
    stage2 = 2 * gm2 / choice9["gm_id"]
    devices = dict(devices)
    devices["_stage2"] = stage2
    devices["M9"] = sized(tables, "M9", choice9, l9, stage2 / 2, NOMINAL_VDS + 0.1, NOMINAL_VSB)
    l17 = spec.choices["M17"]["l"][0]
    if bias and "stage2_vsg" in bias:
        devices["M17"] = sized_mirror(tables, "M17", spec.choices["M17"], l17, stage2, bias["stage2_vsg"], bias["stage2_vds_tt"])
    else:
        devices["M17"] = sized(tables, "M17", spec.choices["M17"], l17, stage2, NOMINAL_VDS, 0.0)
    devices["M11"] = sized(tables, "M11", spec.choices["M11"], l11, stage2 / 2, 0.6, 0.0)
    return devices, stage2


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
                        result = _close(tables, spec, limits, corners, scale, devices, (l13, l15, l9, l11), area, growth, loads, caps)
                    except (stages.StageError, nmc.NmcError, ValueError) as error:
                        attempts.append((math.inf, f"lengths {l13}/{l15}/{l9}/{l11} um of M13/M15/M9/M11: {error}", ""))
                        continue
                    if not result.binding["misses"]:
                        result.mirror_candidates = tried
                        result.support = replicas(spec.support, result.devices)
                        if spec.support:
                            result.support, switches = size_switches(result.support, corners, scale, area, growth)
                            result.checks = result.checks + switches
                        return result
                    attempts.append(result.binding["misses"][0])
    short, row, corner = min(attempts, key=lambda item: item[0])
    if not math.isfinite(short):
        raise SpecError(f"infeasible: no length choice could be evaluated; the first: {row}")
    raise SpecError(f"infeasible: {row} binds at {corner}, {100 * short:.3g} % short of its target at the best length choice")


def _close(tables, spec, limits, corners, scale, devices, lengths, area, growth, loads=(0.0, 0.0), caps=None):
    l13, l15, l9, l11 = lengths
    rows = limits.rows
    pm_floor = rows["phase_margin"]["min"] + spec.pm_margin
    current_limit = rows["supply_current"]["max"] * 1e-3 - spec.current_margin
    stage3 = spec.stage3
    pm_target = spec.pm_start
    ratio = None
    tried = []
    for _ in range(CURRENT_ITERATIONS):
        trial = dict(devices)
        trial["M13"] = sized(tables, "M13", spec.choices["M13"], l13, stage3, 0.6, 0.0)
        if "stage3_vsg" in scale["tt"]:
            trial["M15"] = sized_mirror(tables, "M15", spec.choices["M15"], l15, stage3, scale["tt"]["stage3_vsg"], 0.6)
        else:
            trial["M15"] = sized(tables, "M15", spec.choices["M15"], l15, stage3, 0.6, 0.0)
        first_plan = _plan(tables, spec, trial, spec.tail, stage3, None, pm_target, ratio, loads)
        trial, stage2 = _stage2_devices(tables, spec, trial, l9, l11, first_plan.gm2, scale["tt"])
        for _ in range(PM_ITERATIONS):
            plan = _plan(tables, spec, trial, spec.tail, stage3, None, pm_target, ratio, loads)
            ratio = plan.ratio
            trial, stage2 = _stage2_devices(tables, spec, trial, l9, l11, plan.gm2, scale["tt"])
            (count1, side1), (count2, side2) = mim_split(plan.cm1, area, growth), mim_split(plan.cm2, area, growth)
            cm1, cm2 = mim_value(side1, area, growth, count1), mim_value(side2, area, growth, count2)
            currents = {"tail": spec.tail, "stage2": stage2, "stage3": stage3}
            operating = [evaluate(tables, corner, trial, currents, cm1, cm2, spec, scale[corner.name], loads, caps) for corner in corners]
            least = _worst(operating, "pm").figures["pm"]
            if least >= pm_floor:
                break
            # secant on the least margin against the target at tt; the first step goes half the shortfall
            if tried and least != tried[-1][1]:
                slope = (least - tried[-1][1]) / (pm_target - tried[-1][0])
            else:
                slope = 2.0
            tried.append((pm_target, least))
            pm_target += min(max((pm_floor + PM_OVERSHOOT - least) / max(slope, 0.1), PM_OVERSHOOT), PM_STEP_MAX)
        most = _worst(operating, "idd", least=False)
        supply = most.figures["idd"] + bias_supply(spec, scale[most.corner])
        if supply <= current_limit or stage3 < 1e-6:
            break
        stage3 *= 0.97 * current_limit / supply
    devices_out = {name: device for name, device in trial.items() if not name.startswith("_")}
    for name, twin in TWINS.items():
        devices_out[name] = devices_out[twin]
    return _judge(spec, limits, devices_out, currents, (side1, count1, cm1), (side2, count2, cm2), ratio, pm_target, operating, scale)


@dataclass(frozen=True)
class Check:
    name: str
    corner: str
    margin: float
    unit: str
    limit: str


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


# row, figure, least (a min row), unit
JUDGED = (
    ("dc_gain", "gain_db", True, "dB"),
    ("phase_margin", "pm", True, "deg"),
    ("supply_current", "idd", False, "mA"),
    ("slew_rate", "slew", True, "V/us"),
)


def _judge(spec, limits, devices, currents, cm1, cm2, ratio, pm_target, operating, scale):
    """Rows at their worst corners against the limits, and against the design's targets for closing."""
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
        worst = _worst(operating, figure, least)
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
    checks = checks_of(spec, limits, operating)
    return Result(devices, currents, cm1, cm2, ratio, pm_target, operating, checks, binding, 0)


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
        },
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
              "is judged by the S/H bench, and the tool does not close it.", ""]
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
