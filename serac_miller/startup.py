"""Length of the start-up bench's run: the bias cell's own start-up, then the refresh of both CMFB loops."""

import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

RAMP = 1e-6
PERIOD = 100e-9
PHASE = 43e-9
MIM = "sky130_fd_pr__cap_mim_m3_1"

# the loops: cell, control port, reference nodes of the sampling capacitors in phi1, and the op-bench row
LOOPS = {
    "cm1": ("ota3_cmfb1", "cmfb1", ("vref1", "vc1"), "cm1_error"),
    "cm2": ("ota3_cmfb2", "cmfb2", ("vocm", "vc2"), "cm2_error"),
}

# the columns of a corner's inputs: bias start-up (us), vdd and vref1 (V), gate capacitance on each control
# node (pF), and the on-resistance of each transmission gate at its node (kohm)
COLUMNS = ("corner", "vdd", "bias_us", "vref1", "gate_cmfb1_pf", "gate_cmfb2_pf",
           "switch_vref1_kohm", "switch_vc1_kohm", "switch_vocm_kohm", "switch_vc2_kohm")


class StartupError(ValueError):
    pass


@dataclass(frozen=True)
class Refresh:
    """One CMFB loop at one corner, in F, s and V; reference is the capacitance between the two reference nodes,
    infinite when both are stiff."""

    sample: float
    node: float
    tau: float
    error: float
    limit: float
    reference: float = math.inf


def _positive(name, value, infinite=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value) or value <= 0 \
            or (math.isinf(value) and not infinite):
        raise StartupError(f"{name}: expected a positive number, found {value!r}")
    return float(value)


def fraction(loop, phase=PHASE):
    """Part of the error that one period removes: the sampling capacitors' share of the control node's charge,
    the part of the reference that they take in phi1, and the settling of the two switches in series with them
    in each of the two phases.

    The reference nodes are taken not to recover within phi1, so the sampling capacitors come only
    reference / (reference + sample) of the way to the reference voltage.
    """
    sample = _positive("sampling capacitance", loop.sample)
    node = _positive("control node capacitance", loop.node)
    reference = _positive("reference capacitance", loop.reference, infinite=True)
    settle = 1 - math.exp(-_positive("phase", phase) / _positive("switch time constant", loop.tau))
    taken = 1.0 if math.isinf(reference) else reference / (reference + sample)
    return sample / (sample + node) * taken * settle ** 2


def periods(error, limit, part):
    """Whole periods after which error (1 - part)^n is within limit."""
    error, limit = _positive("initial error", error), _positive("limit", limit)
    if isinstance(part, bool) or not isinstance(part, (int, float)) or not 0 < part < 1:
        raise StartupError(f"fraction per period: expected a number between 0 and 1, found {part!r}")
    count = max(0, math.ceil(math.log(limit / error) / math.log(1 - part)))
    # the logarithms can round across a whole period
    while error * (1 - part) ** count > limit:
        count += 1
    while count > 0 and error * (1 - part) ** (count - 1) <= limit:
        count -= 1
    return count


@dataclass(frozen=True)
class Corner:
    name: str
    time: float
    binding: str
    periods: dict
    fractions: dict


def corner_time(name, bias, loops, period=PERIOD, phase=PHASE):
    """The time from the start of the ramp until every loop's CM error is within its limit.

    The bias cell's start-up time counts from the start of the ramp, and no loop is taken to refresh before it ends.
    """
    bias = _positive(f"{name}: bias start-up time", bias)
    if not loops:
        raise StartupError(f"{name}: no loop given")
    parts = {loop: fraction(value, phase) for loop, value in loops.items()}
    counts = {loop: periods(value.error, value.limit, parts[loop]) for loop, value in loops.items()}
    binding = max(sorted(counts), key=lambda loop: counts[loop])
    return Corner(name, bias + counts[binding] * _positive("period", period), binding, counts, parts)


def run_length(corners, period=PERIOD):
    """Whole periods to the slowest corner's time, and one more, so that the measured last period starts after it."""
    if not corners:
        raise StartupError("no corner given")
    slowest_time = max(corner.time for corner in corners)
    return (math.ceil(slowest_time / period - 1e-9) + 1) * period


def slowest(corners, count):
    """The names of the count slowest corners, slowest first; equal times keep the corners' order."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise StartupError(f"count: expected a whole number of at least 1, found {count!r}")
    order = sorted(range(len(corners)), key=lambda index: (-corners[index].time, index))
    return [corners[index].name for index in order[:count]]


def measured_fraction(values):
    """Fraction per period of a geometric approach to an end value that is not known, from one sample a period."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 5 or not np.all(np.isfinite(values)):
        raise StartupError(f"a measured fraction needs at least 5 finite samples, found {values.size}")
    index = np.arange(len(values))

    def model(k, end, start, part):
        return end + start * (1 - part) ** k

    try:
        found, _ = curve_fit(model, index, values, p0=(values[-1], values[0] - values[-1], 0.05), maxfev=20000)
    except RuntimeError as error:
        raise StartupError(f"no geometric approach fits the samples ({error})") from None
    end, start, part = found
    # a fit that puts the end value far outside the samples has found no approach to it
    span = np.ptp(values)
    if not 0 < part < 1 or not values.min() - span <= end <= values.max() + span:
        raise StartupError(f"the samples fit no decay (fraction {part:.3g} per period, end value {end:.3g})")
    return float(part)


# inputs

def mim_capacitors(text, source, area, growth):
    """(first node, second node, F) of each MIM instance of a cell's text."""
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or not words[0].lower().startswith("x") or MIM not in [word.lower() for word in words]:
            continue
        sizes = dict(re.findall(r"\b([wl])=(\S+)", line.lower()))
        nodes = words[1:words.index(next(word for word in words if word.lower() == MIM))]
        if len(nodes) != 2 or set(sizes) != {"w", "l"}:
            raise StartupError(f"{source}, line {number}: cannot read the capacitor '{line.strip()}'")
        try:
            width, length = float(sizes["w"]), float(sizes["l"])
        except ValueError:
            raise StartupError(f"{source}, line {number}: cannot read the capacitor '{line.strip()}'") from None
        found.append((nodes[0].lower(), nodes[1].lower(), area * (width + growth) * (length + growth)))
    return found


def control_capacitors(text, source, port, area, growth):
    """(sampling, node): the capacitors inside the cell, which the switches put on port in phi2, and those with a
    plate on port. A cell with neither is refused."""
    ports = re.search(r"^\.subckt\s+\S+\s+(.*)$", text, re.M | re.I)
    if not ports or port not in ports.group(1).lower().split():
        raise StartupError(f"{source}: no .subckt line with the port {port}")
    outside = set(ports.group(1).lower().split())
    sample = node = 0.0
    for first, second, value in mim_capacitors(text, source, area, growth):
        if port in (first, second):
            node += value
        elif first not in outside and second not in outside:
            sample += value
    if sample <= 0 or node <= 0:
        raise StartupError(f"{source}: no sampling capacitor or none on {port}")
    return sample, node


def reference_capacitance(text, source, ports, area, growth):
    """{port: F} of the capacitors from each port of the bias cell to vss; a port without one is refused."""
    found = {port: 0.0 for port in ports}
    for first, second, value in mim_capacitors(text, source, area, growth):
        for port in ports:
            if {first, second} == {port, "vss"}:
                found[port] += value
    missing = [port for port, value in found.items() if value <= 0]
    if missing:
        raise StartupError(f"{source}: no capacitor from {', '.join(missing)} to vss")
    return found


def read_inputs(path):
    """{corner: {column: value}} from the table that study/startup/run_length.py writes."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise StartupError(f"{path}: cannot be read ({error.strerror})") from error
    rows = list(csv.reader(lines))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise StartupError(f"{path}: the header must be {','.join(COLUMNS)}")
    table = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(COLUMNS):
            raise StartupError(f"{path}, row {number}: {len(row)} fields, {len(COLUMNS)} expected")
        name, *values = row
        if name in table:
            raise StartupError(f"{path}, row {number}: {name} is given twice")
        entry = {}
        for column, text in zip(COLUMNS[1:], values):
            try:
                value = float(text)
            except ValueError:
                raise StartupError(f"{path}, row {number}, {column}: '{text}' is not a number") from None
            entry[column] = _positive(f"{path}, row {number}, {column}", value)
        table[name] = entry
    if not table:
        raise StartupError(f"{path}: no corner")
    return table


def cm_limits(rows):
    """Each loop's CM error limit (V) from the op-bench rows of the specification, which are in mV."""
    limits = {}
    for loop, (*_, row) in LOOPS.items():
        entry = rows.get(row, {})
        if entry.get("unit") != "mV" or "max" not in entry:
            raise StartupError(f"{row}: expected a max in mV")
        limits[loop] = _positive(f"{row}: max", entry["max"]) * 1e-3
    return limits


def loops_at(entry, cells, limits, references):
    """Both loops at one corner: cells gives each loop's (sampling, node) capacitance in F, limits its CM limit in V,
    and references the capacitance of each reference node (F); a node that it does not name is a bench source."""
    vdd, vref1 = entry["vdd"], entry["vref1"]
    errors = {"cm1": max(vref1, vdd - vref1), "cm2": vdd / 2}
    loops = {}
    for loop, (_, port, nodes, _) in LOOPS.items():
        sample, node = cells[loop]
        # each side's sampling capacitor, with one gate at each of its nodes in series; the nodes of phi2 sit
        # where those of phi1 do once the loop has settled
        resistance = sum(entry[f"switch_{name}_kohm"] for name in nodes) * 1e3
        # the two reference nodes' capacitors in series
        inverse = sum(1 / references.get(name, math.inf) for name in nodes)
        between = 1 / inverse if inverse > 0 else math.inf
        loops[loop] = Refresh(sample, node + entry[f"gate_{port}_pf"] * 1e-12, resistance * sample / 2, errors[loop],
                              limits[loop], between)
    return loops


def derive(table, cells, limits, references, period=PERIOD, phase=PHASE):
    """Each corner's time, in the table's order."""
    return [corner_time(name, entry["bias_us"] * 1e-6, loops_at(entry, cells, limits, references), period, phase)
            for name, entry in table.items()]
