"""gm/ID tables of nfet_01v8_lvt and pfet_01v8_lvt from ngspice sweeps, and lookups in them."""

import hashlib
import io
import json
import math
import os
import re
import shutil
import tomllib
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from . import ngspice
from .files import write_atomic

TABLES = "build/tables"
LIMITS = "signoff/ota3.limits.toml"
INDEX = "index.json"
FORMAT = 1


@dataclass(frozen=True)
class Device:
    model: str
    polarity: int
    lengths: tuple


DEVICES = {
    "nfet_01v8_lvt": Device("sky130_fd_pr__nfet_01v8_lvt", 1, (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0)),
    "pfet_01v8_lvt": Device("sky130_fd_pr__pfet_01v8_lvt", -1, (0.35, 0.5, 0.75, 1.0, 1.5, 2.0)),
}
WIDTHS = (2.0, 4.5)
VGS = np.round(np.arange(67) * 0.02, 6)
VDS_LOW = np.round(np.arange(1, 11) * 0.01, 6)
VDS_HIGH = np.round(0.15 + np.arange(25) * 0.05, 6)
VDS = np.concatenate([VDS_LOW, VDS_HIGH])
VSB = np.array([0.0, 0.2, 0.4])

UNITS = {
    "gm_id": "1/V",
    "id_w": "A/m",
    "gds_id": "1/V",
    "cgg_w": "F/m",
    "ft": "Hz",
    "cgd_w": "F/m",
    "cdd_w": "F/m",
    "vth": "V",
    "vdsat": "V",
    "gmb_id": "1/V",
}
QUANTITIES = tuple(UNITS)
CAPACITANCES = ("cgg_w", "cgd_w", "cdd_w")

# flag limits
CURRENT_FLOOR = 1e-3  # 1 nA/um in A/m
GM_ID_RISE = 0.01
EDGE_JUMP = 0.05
PROBE = 0.99
RUN_LIMIT = 64

# the raw vectors read per instance
SAVED = ("gm", "gds", "gmbs", "vgs", "vds", "vth", "vdsat", "cgg", "cgd", "cdd", "capbd", "cgso", "cgdo", "cgbo")
TOLERANCE = 1e-9


class TableError(ValueError):
    pass


# conditions and kit data

@dataclass(frozen=True)
class Condition:
    process: str
    temp: float

    @property
    def name(self):
        text = f"{abs(self.temp):g}"
        return f"{self.process}_{'m' if self.temp < 0 else ''}{text}"


def conditions(limits=LIMITS):
    """Every (process, temperature) pair of the corner table, in order, and the condition of each corner."""
    path = Path(limits)
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise TableError(f"{path}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: not valid TOML ({error})") from None
    corners = table.get("corner")
    if not isinstance(corners, list) or not corners:
        raise TableError(f"{path}: no [[corner]] entries")
    found = []
    mapping = {}
    for entry in corners:
        name = entry.get("name") if isinstance(entry, dict) else None
        process = entry.get("process") if isinstance(entry, dict) else None
        temp = entry.get("temp") if isinstance(entry, dict) else None
        if not isinstance(name, str) or not isinstance(process, str) or not re.fullmatch(r"\w+", process):
            raise TableError(f"{path}: corner {entry!r} needs a name and a process")
        if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not math.isfinite(temp):
            raise TableError(f"{path}: corner {name}: temp must be a number, found {temp!r}")
        condition = Condition(process, float(temp))
        if condition not in found:
            found.append(condition)
        mapping[name] = condition.name
    return found, mapping


def model_bins(kind, path):
    """L and W bin edges in um of one device, read from the .model cards of its subcircuit."""
    model = DEVICES[kind].model
    text = Path(path).read_text()
    body = re.search(rf"^\.subckt\s+{model}\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if body is None:
        raise TableError(f"{path}: no subcircuit {model}")
    lengths, widths = set(), set()
    for card in re.split(r"^\.model\s", body.group(1), flags=re.M | re.I)[1:]:
        values = {}
        for name in ("lmin", "lmax", "wmin", "wmax"):
            match = re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+)", card, re.I)
            if match is None:
                raise TableError(f"{path}: a model card of {model} has no {name}")
            values[name] = round(float(match.group(1)) * 1e6, 6)
        lengths.update((values["lmin"], values["lmax"]))
        widths.update((values["wmin"], values["wmax"]))
    if not lengths:
        raise TableError(f"{path}: no binned model cards in {model}")
    return sorted(lengths), sorted(widths)


def fet_models(process):
    for path in ngspice.model_files(process):
        if path.name == "models_fet.spice":
            return path
    raise TableError("models_fet.spice is not in the model header")


def bin_index(edges, length):
    """The bin that ngspice picks: the lower edge belongs to the bin, so a length on an edge takes the upper bin."""
    for index in range(len(edges) - 1):
        if edges[index] - TOLERANCE <= length < edges[index + 1] - TOLERANCE:
            return index
    return None


def probes(kind, edges):
    """Each L bin edge inside the grid with the probe length 1 % below it."""
    grid = DEVICES[kind].lengths
    return [[edge, round(edge * PROBE, 6)] for edge in edges if grid[0] + TOLERANCE < edge <= grid[-1] + TOLERANCE]


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def grid_record(found, edges):
    return {
        "devices": {
            kind: {
                "model": device.model,
                "lengths": list(device.lengths),
                "probes": probes(kind, edges[kind][0]),
                "l_edges": edges[kind][0],
                "w_edges": edges[kind][1],
            }
            for kind, device in DEVICES.items()
        },
        "widths": list(WIDTHS),
        "vgs": VGS.tolist(),
        "vds": VDS.tolist(),
        "vsb": VSB.tolist(),
        "conditions": [[condition.process, condition.temp] for condition in found],
    }


def describe(found):
    """The grid with the kit's bin edges, the hash of every model file in the headers, and their key."""
    try:
        hashes = {}
        for process in sorted({condition.process for condition in found}):
            for path in ngspice.model_files(process):
                hashes.setdefault(str(path.relative_to(os.environ["PDK_ROOT"])), sha256(path))
        models = fet_models(found[0].process)
    except ngspice.NgspiceError as error:
        raise TableError(str(error)) from None
    edges = {kind: model_bins(kind, models) for kind in DEVICES}
    grid = grid_record(found, edges)
    text = json.dumps({"format": FORMAT, "grid": grid, "models": hashes}, sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest(), grid, hashes


def table_name(kind, condition_name):
    return f"{kind}_{condition_name}.npz"


# sweep decks

def sweep_lengths(kind, grid):
    """Grid lengths first, then bin edges that are off the grid, then the probes."""
    entry = grid["devices"][kind]
    lengths = list(entry["lengths"])
    lengths += [edge for edge, _ in entry["probes"] if edge not in lengths]
    return lengths + [probe for _, probe in entry["probes"]]


def deck(kind, condition, lengths):
    device = DEVICES[kind]
    model = device.model
    lines = [f"gm/ID sweep of {kind} at {condition.name}", ngspice.header(condition.process, condition.temp)]

    # gate, drain and body sources set magnitudes, turned round for the pfet
    if device.polarity > 0:
        lines += ["vg g 0 0", "vd d 0 0.1", "vb 0 b 0"]
    else:
        lines += ["vg 0 g 0", "vd 0 d 0.1", "vb b 0 0"]

    saves = ["v(g)", "v(d)", "v(b)"]
    for width_index, width in enumerate(WIDTHS):
        for length_index, length in enumerate(lengths):
            tag = f"{width_index}_{length_index}"
            lines.append(f"va{tag} d a{tag} 0")
            lines.append(f"x{tag} a{tag} g 0 b {model} l={length:g} w={width:g} nf=1")
            saves.append(f"i(va{tag})")
            saves += [f"@m.x{tag}.m{model}[{name}]" for name in SAVED]

    lines += [".control", "save " + " ".join(saves), "set filetype=binary"]
    for index, vsb in enumerate(VSB):
        lines.append(f"alter vb dc = {vsb:g}")
        for part, values in (("low", VDS_LOW), ("high", VDS_HIGH)):
            step = round(values[1] - values[0], 6)
            lines.append(f"dc vd {values[0]:g} {values[-1]:g} {step:g} vg {VGS[0]:g} {VGS[-1]:g} {VGS[1] - VGS[0]:g}")
            lines.append(f"write {part}{index}.raw")
            lines.append("let rows = length(v(g))")
            lines.append('echo "rows = $&rows"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def vector(vectors, name, where):
    for candidate in (name, f"v({name})"):
        if candidate in vectors:
            return vectors[candidate]
    raise TableError(f"{where}: no vector {name}")


def read_sweep(kind, result, lengths):
    """Terminal quantities of every swept instance, shaped (width, length, vsb, vgs, vds)."""
    device = DEVICES[kind]
    sign = device.polarity
    where = f"{result.deck} at {result.corner}"
    shape = (len(WIDTHS), len(lengths), len(VSB), len(VGS), len(VDS))
    names = ("id",) + SAVED
    data = {name: np.empty(shape) for name in names}
    for index, vsb in enumerate(VSB):
        start = 0
        for part, values in (("low", VDS_LOW), ("high", VDS_HIGH)):
            path = result.folder / f"{part}{index}.raw"
            try:
                vectors = ngspice.read_raw(path)
            except ngspice.NgspiceError as error:
                raise TableError(f"{where}: {error}") from None
            rows = len(VGS) * len(values)
            gate = sign * vector(vectors, "v(g)", where)
            drain = sign * vector(vectors, "v(d)", where)
            body = -sign * vector(vectors, "v(b)", where)
            if len(gate) != rows:
                raise TableError(f"{where}: {path.name} holds {len(gate)} points, {rows} expected")
            expected_gate = np.repeat(VGS, len(values))
            expected_drain = np.tile(values, len(VGS))
            if (
                np.abs(gate - expected_gate).max() > 1e-6
                or np.abs(drain - expected_drain).max() > 1e-6
                or np.abs(body - vsb).max() > 1e-6
            ):
                raise TableError(f"{where}: {path.name} does not follow the VGS, VDS and VSB grid")
            stop = start + len(values)
            for width_index in range(len(WIDTHS)):
                for length_index in range(len(lengths)):
                    tag = f"{width_index}_{length_index}"
                    block = (width_index, length_index, index, slice(None), slice(start, stop))
                    current = sign * vector(vectors, f"i(va{tag})", where)
                    data["id"][block] = current.reshape(len(VGS), len(values))
                    for name in SAVED:
                        column = vector(vectors, f"@m.x{tag}.m{device.model}[{name}]", where)
                        data[name][block] = column.reshape(len(VGS), len(values))
            start = stop
    return data


def terminal(data, where):
    """Quantities at the terminals.

    ngspice reports gm, gds and gmbs at the internal source and drain, behind the kit's sheet
    resistance (rsh times nrs and nrd), so they are divided by 1 + (gm + gmbs) Rs + gds (Rs + Rd).
    Rs and Rs + Rd come from the drops between terminal and internal VGS and VDS at the highest
    currents of each instance.
    """
    current = data["id"]
    if not np.all(np.isfinite(current)) or np.any(current <= 0):
        raise TableError(f"{where}: a swept drain current is zero, negative or not finite")
    gate_drop = VGS[None, None, None, :, None] - np.abs(data["vgs"])
    drain_drop = VDS[None, None, None, None, :] - np.abs(data["vds"])
    source_resistance = np.empty(current.shape[:2])
    both_resistances = np.empty(current.shape[:2])
    for width_index in range(current.shape[0]):
        for length_index in range(current.shape[1]):
            level = current[width_index, length_index]
            strong = level >= 0.5 * level.max()
            source_resistance[width_index, length_index] = np.median(gate_drop[width_index, length_index][strong] / level[strong])
            both_resistances[width_index, length_index] = np.median(drain_drop[width_index, length_index][strong] / level[strong])
    if np.any(source_resistance < 0) or np.any(both_resistances < 0):
        raise TableError(f"{where}: the internal bias lies outside the terminal bias, so the series resistances cannot be found")
    rs = source_resistance[:, :, None, None, None]
    rsd = both_resistances[:, :, None, None, None]
    divisor = 1 + (data["gm"] + data["gmbs"]) * rs + data["gds"] * rsd

    width = np.array(WIDTHS)[:, None, None, None, None] * 1e-6
    gate = data["cgg"] + data["cgso"] + data["cgdo"] + data["cgbo"]
    quantities = {
        "gm_id": data["gm"] / divisor / current,
        "id_w": current / width,
        "gds_id": data["gds"] / divisor / current,
        "cgg_w": gate / width,
        "ft": data["gm"] / divisor / (2 * math.pi * gate),
        "cgd_w": (data["cgdo"] - data["cgd"]) / width,
        "cdd_w": (data["cdd"] + data["cgdo"] + data["capbd"]) / width,
        "vth": np.abs(data["vth"]),
        "vdsat": np.abs(data["vdsat"]),
        "gmb_id": data["gmbs"] / divisor / current,
    }
    for name, values in quantities.items():
        if not np.all(np.isfinite(values)):
            raise TableError(f"{where}: {name} is not finite everywhere")
    return quantities


# flags

def monotony(quantities):
    """Masks over VGS steps (width, length, vsb, vgs step, vds) where id_w does not rise or gm_id rises past its peak."""
    current = quantities["id_w"]
    falling = (np.diff(current, axis=3) <= 0) & (current[:, :, :, :-1, :] > CURRENT_FLOOR)
    current_size = np.where(falling, 1 - current[:, :, :, 1:, :] / current[:, :, :, :-1, :], 0.0)

    ratio = quantities["gm_id"]
    peak = np.argmax(ratio, axis=3)[:, :, :, None, :]
    steps = np.arange(ratio.shape[3] - 1)[None, None, None, :, None]
    rise = ratio[:, :, :, 1:, :] / ratio[:, :, :, :-1, :] - 1
    rising = (steps >= peak) & (rise > GM_ID_RISE)
    ratio_size = np.where(rising, rise, 0.0)
    return (falling, current_size), (rising, ratio_size)


def monotony_flags(kind, condition_name, lengths, checks):
    flags = []
    labels = (("id_w", "id_w does not rise with VGS"), ("gm_id", "gm_id rises with VGS above its peak"))
    for (mask, size), (quantity, what) in zip(checks, labels):
        for width_index, width in enumerate(WIDTHS):
            for length_index, length in enumerate(lengths):
                block = mask[width_index, length_index]
                if not block.any():
                    continue
                sizes = size[width_index, length_index]
                worst = np.unravel_index(np.argmax(sizes), sizes.shape)
                vsb, step, vds = worst
                where = (
                    f"W {width:g} um, L {length:g} um, {int(block.sum())} VGS steps, worst at VSB {VSB[vsb]:g} V, "
                    f"VDS {VDS[vds]:g} V, VGS {VGS[step]:g} to {VGS[step + 1]:g} V"
                )
                flags.append({"device": kind, "condition": condition_name, "where": where, "what": what,
                              "size": float(sizes[worst]), "quantity": quantity})
    return flags


def edge_flags(kind, condition_name, quantities, lengths, edges_with_probes):
    """A jump of gm_id or id_w*L between each bin edge and the probe 1 % below it, at matched bias."""
    flags = []
    for edge, probe in edges_with_probes:
        edge_index = lengths.index(edge)
        probe_index = lengths.index(probe)
        for width_index, width in enumerate(WIDTHS):
            at_edge = {name: quantities[name][width_index, edge_index] for name in ("gm_id", "id_w")}
            below = {name: quantities[name][width_index, probe_index] for name in ("gm_id", "id_w")}
            conducting = (at_edge["id_w"] > CURRENT_FLOOR) & (below["id_w"] > CURRENT_FLOOR)
            if not conducting.any():
                continue
            pairs = (
                ("gm_id", at_edge["gm_id"], below["gm_id"]),
                ("id_w*L", at_edge["id_w"] * edge, below["id_w"] * probe),
            )
            for name, upper, lower in pairs:
                jump = np.where(conducting, np.abs(upper - lower) / np.abs(lower), 0.0)
                worst = np.unravel_index(np.argmax(jump), jump.shape)
                if jump[worst] <= EDGE_JUMP:
                    continue
                vsb, vgs, vds = worst
                where = (
                    f"W {width:g} um, L bin edge {edge:g} um against {probe:g} um, worst at VSB {VSB[vsb]:g} V, "
                    f"VGS {VGS[vgs]:g} V, VDS {VDS[vds]:g} V"
                )
                flags.append({"device": kind, "condition": condition_name, "where": where, "what": f"{name} jumps at the bin edge",
                              "size": float(jump[worst]), "edge": edge, "width": width, "quantity": name})
    return flags


# build

@dataclass
class Build:
    key: str
    runs: int
    reused: bool
    flags: list


def read_index(folder):
    path = Path(folder) / INDEX
    if not Path(folder).is_dir():
        raise TableError(f"{folder}: no table folder; build it with 'make tables'")
    try:
        index = json.loads(path.read_text())
    except OSError as error:
        raise TableError(f"{path}: cannot be read ({error.strerror}); build it with 'make tables'") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: not valid JSON ({error})") from None
    required = {"key": str, "grid": dict, "models": dict, "corners": dict, "files": dict, "flags": list}
    if not isinstance(index, dict):
        raise TableError(f"{path}: not a table index")
    for name, kind in required.items():
        if not isinstance(index.get(name), kind):
            raise TableError(f"{path}: '{name}' is missing or malformed")
    return index


def is_current(folder, key):
    try:
        index = read_index(folder)
    except TableError:
        return False
    if index["key"] != key:
        return False
    names = [name for files in index["files"].values() if isinstance(files, dict) for name in files.values()]
    return bool(names) and all(isinstance(name, str) and (Path(folder) / name).is_file() for name in names)


def build(folder=TABLES, limits=LIMITS, force=False, workers=None):
    """Builds every table into folder, or keeps the tables there when their key still matches."""
    folder = Path(folder)
    found, corners = conditions(limits)
    key, grid, hashes = describe(found)
    if not force and is_current(folder, key):
        return Build(key, 0, True, read_index(folder)["flags"])

    jobs, plan = [], []
    for kind in DEVICES:
        lengths = sweep_lengths(kind, grid)
        for condition in found:
            try:
                text = deck(kind, condition, lengths)
            except ngspice.NgspiceError as error:
                raise TableError(str(error)) from None
            jobs.append(ngspice.Job(text, condition.name, 1, (), ("rows",), f"gmid_{kind}.sp"))
            plan.append((kind, condition))
    # a folder half rebuilt must never look current
    (folder / INDEX).unlink(missing_ok=True)
    runs = folder / "runs"
    if runs.exists():
        shutil.rmtree(runs)
    results = ngspice.run_all(jobs, runs, workers=workers, max_runs=RUN_LIMIT)

    flags, files = [], {}
    for (kind, condition), result in zip(plan, results):
        expected = [len(VGS) * len(VDS_LOW), len(VGS) * len(VDS_HIGH)] * len(VSB)
        if result.figures.get("rows") != [float(count) for count in expected]:
            raise TableError(f"{result.deck} at {result.corner}: rows {result.figures.get('rows')}, expected {expected}")
        lengths = sweep_lengths(kind, grid)
        quantities = terminal(read_sweep(kind, result, lengths), f"{result.deck} at {result.corner}")
        checks = monotony(quantities)
        pairs = grid["devices"][kind]["probes"]
        grid_count = len(DEVICES[kind].lengths)
        flags += monotony_flags(kind, condition.name, lengths[:grid_count], [(mask[:, :grid_count], size[:, :grid_count]) for mask, size in checks])
        flags += edge_flags(kind, condition.name, quantities, lengths, pairs)

        mask = checks[0][0][:, :grid_count] | checks[1][0][:, :grid_count]
        arrays = {name: values[:, :grid_count].astype(np.float32) for name, values in quantities.items()}
        stream = io.BytesIO()
        np.savez_compressed(
            stream,
            key=np.array(key),
            lengths=np.array(DEVICES[kind].lengths),
            widths=np.array(WIDTHS),
            vsb=VSB,
            vgs=VGS,
            vds=VDS,
            flagged=mask,
            **arrays,
        )
        name = table_name(kind, condition.name)
        write_atomic(folder / name, stream.getvalue())
        files.setdefault(kind, {})[condition.name] = name
        for raw in result.folder.glob("*.raw"):
            raw.unlink()

    index = {
        "written_by": "serac-miller tables (make tables); rebuilt by the same command",
        "key": key,
        "format": FORMAT,
        "grid": grid,
        "models": hashes,
        "corners": corners,
        "files": files,
        "units": UNITS,
        "flags": flags,
    }
    write_atomic(folder / INDEX, json.dumps(index, indent=1) + "\n")
    return Build(key, len(jobs), False, flags)


def flag_rows(flags):
    return [(flag["device"], flag["condition"], flag["where"], flag["what"], flag["size"]) for flag in flags]


# lookup

class Tables:
    def __init__(self, folder=TABLES):
        self.folder = Path(folder)
        self.index = read_index(self.folder)
        grid = self.index["grid"]
        conditions_listed = grid.get("conditions")
        if not isinstance(conditions_listed, list) or not conditions_listed:
            raise TableError(f"{self.folder / INDEX}: no conditions")
        try:
            found = [Condition(str(process), float(temp)) for process, temp in conditions_listed]
        except (TypeError, ValueError):
            raise TableError(f"{self.folder / INDEX}: conditions are malformed") from None
        key, current_grid, _ = describe(found)
        if key != self.index["key"]:
            raise TableError(
                f"{self.folder}: the tables are stale (built for key {self.index['key'][:12]}, the kit files and grid "
                f"now give {key[:12]}); rebuild them with 'make tables'"
            )
        self.grid = current_grid
        self.conditions = {condition.name: condition for condition in found}
        self.loaded = {}

    @property
    def flags(self):
        return flag_rows(self.index["flags"])

    def condition(self, corner):
        if isinstance(corner, (tuple, list)) and len(corner) == 2:
            try:
                name = Condition(str(corner[0]), float(corner[1])).name
            except (TypeError, ValueError):
                raise TableError(f"{corner!r}: expected a process and a temperature") from None
        elif isinstance(corner, str):
            name = self.index["corners"].get(corner, corner)
        else:
            raise TableError(f"{corner!r}: expected a corner name or a (process, temperature) pair")
        if name not in self.conditions:
            raise TableError(
                f"{corner}: not a corner or condition of the tables ({', '.join(self.index['corners'])})"
            )
        return name

    def device(self, kind):
        if kind not in DEVICES:
            raise TableError(f"{kind}: unknown device ({', '.join(DEVICES)})")
        return DEVICES[kind]

    def table(self, kind, condition_name):
        if (kind, condition_name) in self.loaded:
            return self.loaded[kind, condition_name]
        name = self.index["files"].get(kind, {}).get(condition_name) if isinstance(self.index["files"].get(kind), dict) else None
        if not isinstance(name, str):
            raise TableError(f"{self.folder / INDEX}: no table of {kind} at {condition_name}")
        path = self.folder / name
        try:
            with np.load(path, allow_pickle=False) as stored:
                arrays = {entry: stored[entry] for entry in stored.files}
        except FileNotFoundError:
            raise TableError(f"{path}: table file missing; rebuild with 'make tables'") from None
        except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
            raise TableError(f"{path}: not a readable table ({error})") from None
        if str(arrays.get("key")) != self.index["key"]:
            raise TableError(f"{path}: built for another key than its index; rebuild with 'make tables'")
        shape = (len(WIDTHS), len(DEVICES[kind].lengths), len(VSB), len(VGS), len(VDS))
        for quantity in QUANTITIES:
            if quantity not in arrays or arrays[quantity].shape != shape:
                raise TableError(f"{path}: {quantity} is missing or has the wrong shape")
        if arrays.get("flagged") is None or arrays["flagged"].shape != (shape[0], shape[1], shape[2], shape[3] - 1, shape[4]):
            raise TableError(f"{path}: the flag mask is missing or has the wrong shape")
        self.loaded[kind, condition_name] = arrays
        return arrays

    def width_index(self, kind, w):
        for index, width in enumerate(WIDTHS):
            if abs(w - width) <= TOLERANCE:
                return index
        raise TableError(f"{kind}: W {w:g} um is not a table width ({', '.join(f'{width:g}' for width in WIDTHS)} um)")

    def length_weights(self, kind, l):
        lengths = DEVICES[kind].lengths
        if not lengths[0] - TOLERANCE <= l <= lengths[-1] + TOLERANCE:
            raise TableError(f"{kind}: L {l:g} um lies outside the table ({lengths[0]:g} to {lengths[-1]:g} um)")
        for index, length in enumerate(lengths):
            if abs(l - length) <= TOLERANCE:
                return [(index, 1.0, 1.0)]
        upper = next(index for index, length in enumerate(lengths) if length > l)
        lower = upper - 1
        edges = self.grid["devices"][kind]["l_edges"]
        bins = {bin_index(edges, length) for length in (lengths[lower], l, lengths[upper])}
        if len(bins) != 1:
            edge = next(edge for edge in edges if lengths[lower] < edge <= lengths[upper] + TOLERANCE)
            raise TableError(
                f"{kind}: L {l:g} um lies between {lengths[lower]:g} and {lengths[upper]:g} um across the bin edge "
                f"at {edge:g} um; interpolation stays within one bin"
            )
        fraction = (l - lengths[lower]) / (lengths[upper] - lengths[lower])
        inverse = (1 / l - 1 / lengths[lower]) / (1 / lengths[upper] - 1 / lengths[lower])
        return [(lower, 1 - fraction, 1 - inverse), (upper, fraction, inverse)]

    @staticmethod
    def span(name, value, axis, unit="V"):
        if not axis[0] - TOLERANCE <= value <= axis[-1] + TOLERANCE:
            raise TableError(f"{name} {value:g} {unit} lies outside the table ({axis[0]:g} to {axis[-1]:g} {unit})")

    def curves(self, kind, corner, l, w, vds, vsb):
        """Every quantity over the VGS grid at one L, W, VDS and VSB."""
        self.device(kind)
        condition_name = self.condition(corner)
        width = self.width_index(kind, w)
        self.span("VDS", vds, VDS)
        self.span("VSB", vsb, VSB)
        weights = self.length_weights(kind, l)
        arrays = self.table(kind, condition_name)

        upper = min(int(np.searchsorted(VSB, vsb - TOLERANCE)), len(VSB) - 1)
        lower = max(upper - 1, 0)
        fraction = 0.0 if upper == lower else (vsb - VSB[lower]) / (VSB[upper] - VSB[lower])
        fraction = min(max(fraction, 0.0), 1.0)

        # capacitances are linear in L, the rest in 1/L as the kit's binned parameters are
        combined = {}
        for quantity in QUANTITIES:
            if quantity == "ft":
                continue
            total = np.zeros(len(VGS))
            for length_index, in_length, in_inverse in weights:
                slab = arrays[quantity][width, length_index].astype(float)
                if quantity == "id_w":
                    slab = np.log(slab)
                along = PchipInterpolator(VDS, slab, axis=-1)(vds)
                value = (1 - fraction) * along[lower] + fraction * along[upper]
                if quantity == "id_w":
                    value = np.exp(value)
                total = total + (in_length if quantity in CAPACITANCES else in_inverse) * value
            combined[quantity] = total

        mask = arrays["flagged"][width]
        vds_upper = min(int(np.searchsorted(VDS, vds - TOLERANCE)), len(VDS) - 1)
        vds_columns = sorted({max(vds_upper - 1, 0), vds_upper})
        steps = np.zeros(len(VGS) - 1, dtype=bool)
        for length_index, _, _ in weights:
            for row in sorted({lower, upper}):
                steps |= mask[length_index, row][:, vds_columns].any(axis=1)
        return combined, steps, condition_name, weights

    def lookup(self, kind, corner, l, w, vgs, vds, vsb=0.0):
        self.span("VGS", vgs, VGS)
        combined, steps, condition_name, weights = self.curves(kind, corner, l, w, vds, vsb)
        values = {}
        for quantity, curve in combined.items():
            if quantity == "id_w":
                values[quantity] = float(np.exp(PchipInterpolator(VGS, np.log(curve))(vgs)))
            else:
                values[quantity] = float(PchipInterpolator(VGS, curve)(vgs))
        values["ft"] = values["gm_id"] * values["id_w"] / (2 * math.pi * values["cgg_w"])
        values = {quantity: values[quantity] for quantity in QUANTITIES}

        position = int(np.searchsorted(VGS, vgs - TOLERANCE))
        touched = {min(max(position - 1, 0), len(steps) - 1), min(position, len(steps) - 1)}
        if abs(VGS[min(position, len(VGS) - 1)] - vgs) > TOLERANCE:
            touched = {min(max(position - 1, 0), len(steps) - 1)}
        flagged = any(steps[step] for step in touched) or self.near_flagged_edge(kind, condition_name, l, w)
        values["flagged"] = bool(flagged)
        return values

    def near_flagged_edge(self, kind, condition_name, l, w):
        for flag in self.index["flags"]:
            if flag.get("device") != kind or flag.get("condition") != condition_name or "edge" not in flag:
                continue
            if abs(flag.get("width", -1) - w) > TOLERANCE:
                continue
            if abs(l - flag["edge"]) <= (1 - PROBE) * flag["edge"] + TOLERANCE:
                return True
        return False

    def vgs_for(self, kind, corner, l, w, vds, vsb, quantity, value):
        """The VGS at which id_w or gm_id takes a value, along VGS at one L, W, VDS and VSB."""
        if quantity not in ("id_w", "gm_id"):
            raise TableError(f"{quantity}: VGS can be found for id_w or gm_id only")
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise TableError(f"{quantity}: expected a positive value, found {value!r}")
        combined, _, _, _ = self.curves(kind, corner, l, w, vds, vsb)
        curve = combined[quantity]
        start = int(np.argmax(curve)) if quantity == "gm_id" else 0
        branch = np.arange(start, len(VGS) - 1)
        crossings = [step for step in branch if (curve[step] - value) * (curve[step + 1] - value) <= 0]
        if not crossings:
            low, high = curve[start:].min(), curve[start:].max()
            raise TableError(
                f"{kind}: {quantity} {value:g} is not reached for VGS {VGS[start]:g} to {VGS[-1]:g} V "
                f"(the table spans {low:.4g} to {high:.4g} there)"
            )
        if len(crossings) > 1 or curve[crossings[0]] == curve[crossings[0] + 1]:
            raise TableError(
                f"{kind}: {quantity} is not monotone in VGS around {value:g} (reached at "
                f"{', '.join(f'{VGS[step]:g}' for step in crossings)} V)"
            )
        step = crossings[0]
        if quantity == "id_w":
            interpolant = PchipInterpolator(VGS, np.log(curve))
            target = math.log(value)
        else:
            interpolant = PchipInterpolator(VGS, curve)
            target = value
        return float(brentq(lambda vgs: interpolant(vgs) - target, VGS[step], VGS[step + 1], xtol=1e-9))


# second simulation

def compare(table, simulated, names, limit=0.02):
    """Quantities whose table value differs from the simulated one by more than limit, relative to the simulation."""
    misses = []
    for name in names:
        if name not in table or name not in simulated:
            raise TableError(f"{name}: missing from the {'table' if name not in table else 'simulation'} values")
        expected, found = simulated[name], table[name]
        if not all(isinstance(item, (int, float)) and math.isfinite(item) for item in (expected, found)) or expected == 0:
            raise TableError(f"{name}: cannot compare {found!r} with {expected!r}")
        deviation = abs(found - expected) / abs(expected)
        if deviation > limit:
            misses.append((name, found, expected, deviation))
    return misses
