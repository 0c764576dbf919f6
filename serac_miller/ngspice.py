"""Batch ngspice: one run folder per run, one thread, results read from 'name = value' lines."""

import os
import re
import shutil
import subprocess
from pathlib import Path

RESULT = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
FLOAT = re.compile(r"^[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?$")
ERROR = re.compile(r"^\s*error\b", re.I)


class NgspiceError(RuntimeError):
    pass


def parse(text, deck, corner=""):
    """Every 'name = number' line, as lists of floats by name; an unreadable value or an error line raises."""
    where = f"{deck}" + (f" at {corner}" if corner else "")
    figures = {}
    for line in text.splitlines():
        if ERROR.match(line):
            raise NgspiceError(f"{where}: ngspice reported '{line.strip()}'")
        match = RESULT.match(line)
        if not match:
            continue
        name, value = match.groups()
        if not FLOAT.match(value):
            raise NgspiceError(f"{where}: cannot read '{line.strip()}'")
        figures.setdefault(name, []).append(float(value))
    return figures


def run(deck, folder, expect=(), corner=""):
    """Runs a deck in its own folder and returns its figures; every name in expect must be printed."""
    deck = Path(deck)
    folder = Path(folder)
    executable = shutil.which("ngspice")
    if executable is None:
        raise NgspiceError(f"{deck}: ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(deck, folder / deck.name)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(
        [executable, "-b", deck.name], cwd=folder, env=environment, capture_output=True, text=True
    )
    (folder / "run.out").write_text(result.stdout + result.stderr)
    where = f"{deck}" + (f" at {corner}" if corner else "")
    if result.returncode != 0:
        raise NgspiceError(f"{where}: ngspice exited with {result.returncode}")
    figures = parse(result.stdout + "\n" + result.stderr, deck, corner)
    if not figures:
        raise NgspiceError(f"{where}: ngspice printed no result")
    missing = [name for name in expect if name not in figures]
    if missing:
        raise NgspiceError(f"{where}: no {', '.join(missing)} in the output")
    return figures
