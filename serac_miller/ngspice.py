"""Batch ngspice: one run folder per run, one thread, results read from 'name = value' lines."""

import math
import os
import re
import shutil
import subprocess
import threading
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

RESULT = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
FLOAT = re.compile(r"^[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?$")
ERROR = re.compile(r"^\s*error\b", re.I)

MAX_RUNS = 500
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")

# the include list of the sign-off tool's run decks, process name as {p}
KIT = "sky130A/libs.tech/combined"
MODEL_FILES = (
    "continuous/parameters_fet_{p}.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/{p}.spice",
    "corners/{p}/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
)
SWITCHES = ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1")


class NgspiceError(RuntimeError):
    pass


def parse(text, deck, corner="", may_fail=()):
    """Every 'name = number' line, as lists of floats by name; an unreadable value or an error line raises.

    A measure that found nothing prints 'name = failed', as the sign-off tool reads it; a name in may_fail then
    gives nan, and any other name raises, so that no caller computes on with a value that is not there.
    """
    where = f"{deck}" + (f" at {corner}" if corner else "")
    figures = {}
    for line in text.splitlines():
        if ERROR.match(line):
            raise NgspiceError(f"{where}: ngspice reported '{line.strip()}'")
        match = RESULT.match(line)
        if not match:
            continue
        name, value = match.groups()
        if value == "failed" and name in may_fail:
            figures.setdefault(name, []).append(math.nan)
            continue
        if not FLOAT.match(value):
            raise NgspiceError(f"{where}: cannot read '{line.strip()}'")
        figures.setdefault(name, []).append(float(value))
    return figures


def executable():
    path = shutil.which("ngspice")
    if path is None:
        raise NgspiceError("ngspice is not on PATH")
    return path


def execute(program, deck_name, folder, where):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([program, "-b", deck_name], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "run.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise NgspiceError(f"{where}: ngspice exited with {result.returncode}")
    return result.stdout + "\n" + result.stderr


def run(deck, folder, expect=(), corner=""):
    """Runs a deck in its own folder and returns its figures; every name in expect must be printed."""
    deck = Path(deck)
    folder = Path(folder)
    where = f"{deck}" + (f" at {corner}" if corner else "")
    try:
        program = executable()
    except NgspiceError as error:
        raise NgspiceError(f"{deck}: {error}") from None
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(deck, folder / deck.name)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    figures = parse(execute(program, deck.name, folder, where), deck, corner)
    if not figures:
        raise NgspiceError(f"{where}: ngspice printed no result")
    missing = [name for name in expect if name not in figures]
    if missing:
        raise NgspiceError(f"{where}: no {', '.join(missing)} in the output")
    return figures


# model header

def model_files(process):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NgspiceError("PDK_ROOT is not set, so the kit's model files cannot be found")
    paths = [Path(root) / KIT / name.format(p=process) for name in MODEL_FILES]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise NgspiceError(f"kit model file missing for process '{process}': {', '.join(missing)}")
    return paths


def header(process, temp):
    """Model set-up for one process and temperature, as the sign-off tool writes it."""
    lines = [f".param {switch}" for switch in SWITCHES]
    lines += [f".include {path}" for path in model_files(process)]
    lines.append(f".temp {temp:g}")
    return "\n".join(lines) + "\n"


def bench_job(bench, corner, cells, expect, name):
    """A project bench run as the sign-off tool runs it: its title, the corner's models, the cells and {vdd} set.

    corner has process, temp, vdd and name; cells are the netlist files that the bench instantiates.
    """
    title, _, body = bench.partition("\n")
    lines = [title, ".include corner.spice", *(f".include {Path(cell).name}" for cell in cells), f".param vdd={corner.vdd:g}"]
    files = (("corner.spice", header(corner.process, corner.temp)), *cells)
    return Job("\n".join(lines) + "\n" + body, corner.name, files=files, expect=tuple(expect), name=name)


# batch runs

@dataclass(frozen=True)
class Job:
    deck: object
    corner: str
    seed: int = 1
    files: tuple = ()
    expect: tuple = ()
    name: str = ""
    may_fail: tuple = ()


@dataclass
class Result:
    deck: str
    corner: str
    folder: Path
    figures: dict = field(default_factory=dict)


def as_job(item):
    return item if isinstance(item, Job) else Job(*item)


def is_text(deck):
    return isinstance(deck, str) and "\n" in deck


def cores():
    """Cores this process may run on, which taskset or a container can make fewer than the machine's."""
    if hasattr(os, "sched_getaffinity"):
        return len(os.sched_getaffinity(0))
    return os.cpu_count() or 1


def workers_wanted(workers):
    if workers is None:
        text = os.environ.get("SERAC_WORKERS")
        if text is None:
            return cores()
        try:
            workers = int(text)
        except ValueError:
            raise NgspiceError(f"SERAC_WORKERS: expected a whole number of workers, found {text!r}") from None
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise NgspiceError(f"workers: expected a whole number of at least 1, found {workers!r}")
    return workers


def safe(text):
    return re.sub(r"[^\w.-]+", "_", str(text)) or "run"


def prepare(index, job, folder):
    """The run folder of one job: the deck, its extra files and .spiceinit with the job's seed."""
    if is_text(job.deck):
        name = job.name or f"job{index:03d}.sp"
        text = job.deck
    else:
        source = Path(job.deck)
        name = job.name or source.name
        try:
            text = source.read_text()
        except OSError as error:
            raise NgspiceError(f"{source} at {job.corner}: cannot be read ({error.strerror})") from None
    if isinstance(job.seed, bool) or not isinstance(job.seed, int):
        raise NgspiceError(f"{name} at {job.corner}: the seed must be a whole number, found {job.seed!r}")
    run_folder = Path(folder) / f"{index:03d}_{safe(Path(name).stem)}_{safe(job.corner)}"
    if run_folder.exists():
        shutil.rmtree(run_folder)
    run_folder.mkdir(parents=True)
    (run_folder / name).write_text(text)
    for extra in job.files:
        if isinstance(extra, (tuple, list)):
            extra_name, extra_text = extra
            (run_folder / extra_name).write_text(extra_text)
            continue
        extra = Path(extra)
        if not extra.is_file():
            raise NgspiceError(f"{name} at {job.corner}: extra file {extra} is missing")
        shutil.copy(extra, run_folder / extra.name)
    lines = list(SPICEINIT) + [f"set rndseed={job.seed}"]
    (run_folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return name, run_folder


def run_all(jobs, folder, workers=None, max_runs=MAX_RUNS):
    """Runs every job in its own folder under folder, several at a time, and returns the results in job order.

    The first failure stops the batch: no further run starts, the runs under way finish, and the
    failure of the earliest job is raised.
    """
    jobs = [as_job(item) for item in jobs]
    if len(jobs) > max_runs:
        raise NgspiceError(f"{len(jobs)} runs asked for, more than the limit of {max_runs}; nothing was run")
    count = min(workers_wanted(workers), max(len(jobs), 1))
    program = executable()

    prepared = [prepare(index, job, folder) for index, job in enumerate(jobs)]
    results = [None] * len(jobs)
    failures = {}
    lock = threading.Lock()
    queue = iter(range(len(jobs)))

    def work():
        while True:
            with lock:
                if failures:
                    return
                index = next(queue, None)
            if index is None:
                return
            job = jobs[index]
            name, run_folder = prepared[index]
            where = f"{name} at {job.corner}"
            try:
                figures = parse(execute(program, name, run_folder, where), name, job.corner, job.may_fail)
                if not figures:
                    raise NgspiceError(f"{where}: ngspice printed no result")
                missing = [wanted for wanted in job.expect if wanted not in figures]
                if missing:
                    raise NgspiceError(f"{where}: no {', '.join(missing)} in the output")
                results[index] = Result(name, job.corner, run_folder, figures)
            except Exception as error:
                if not isinstance(error, NgspiceError):
                    error = NgspiceError(f"{where}: {error}")
                with lock:
                    failures[index] = error

    threads = [threading.Thread(target=work) for _ in range(count)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if failures:
        raise failures[min(failures)]
    return results


# raw files

def read_raw(path):
    """Vectors of a binary ngspice raw file with one real plot, by name."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise NgspiceError(f"{path}: cannot be read ({error.strerror})") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise NgspiceError(f"{path}: not a binary raw file")
    lines = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    for number, line in enumerate(lines):
        key, _, value = line.partition(":")
        if key == "Variables":
            names = [entry.split()[1] for entry in lines[number + 1 :] if entry.strip()]
            break
        fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise NgspiceError(f"{path}: the raw header gives no variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise NgspiceError(f"{path}: complex data, a real plot was expected")
    if len(names) != count:
        raise NgspiceError(f"{path}: {len(names)} variables listed, {count} announced")
    body = data[marker + len(b"Binary:\n") :]
    if len(body) != 8 * count * points:
        raise NgspiceError(f"{path}: {len(body)} bytes of data, {8 * count * points} expected")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name: values[:, column].copy() for column, name in enumerate(names)}
