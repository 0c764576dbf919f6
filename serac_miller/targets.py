"""The design's targets and device choices, and the specification's corners and limits, as the sizing reads them."""

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .elements import SizingError
from .sizing_record import check_support
from .stages import Device

# devices that the design file chooses: sized at a gm/ID, and the mirror over its candidate sizes
CHOSEN = ("M0", "M1", "M7", "M9", "M17", "M11", "M13", "M15")
MIRROR = ("M3a", "M3b")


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


@dataclass(frozen=True)
class Check:
    name: str
    corner: str
    margin: float
    unit: str
    limit: str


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
