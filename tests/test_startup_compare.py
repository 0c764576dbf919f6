"""The run length's refresh fraction per period against a run of ota3 with its loops held, at tt."""

import os
import tomllib
from pathlib import Path

import numpy as np
import pytest

from serac_miller import ngspice, stage_sizing, startup, targets

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "ota3.limits.toml"
PROJECT = ROOT / "signoff" / "ota3.toml"
CELLS = tuple(ROOT / "cells" / f"{name}.spice" for name in tomllib.loads(PROJECT.read_text())["library"]["cells"])
DECK = (ROOT / "study" / "startup" / "refresh.sp").read_text()
# samples at the end of phi1 of periods 5 to 59: the first periods move the gate capacitance with the node
FIRST, COUNT = 5, 55
# a derivation off by a factor of 2 either way falls outside
LOWEST, HIGHEST = 1 / 1.6, 1.6


def derived_at(name):
    limits = targets.read_limits(LIMITS, PROJECT)
    area, growth = stage_sizing.mim_constants(os.environ["PDK_ROOT"])
    cells = {}
    for loop, (cell, port, *_) in startup.LOOPS.items():
        cells[loop] = startup.control_capacitors((ROOT / "cells" / f"{cell}.spice").read_text(), cell, port, area, growth)
    bias = (ROOT / "cells" / "ota3_bias.spice").read_text()
    references = startup.reference_capacitance(bias, "ota3_bias", ["vref1", "vc1", "vc2"], area, growth)
    table = startup.read_inputs(ROOT / "study" / "startup" / "length_inputs.csv")
    corner = next(entry for entry in startup.derive(table, cells, startup.cm_limits(limits.rows), references) if entry.name == name)
    return corner, next(entry for entry in limits.corners if entry.name == name)


def test_held_refresh_at_tt_agrees_with_the_derivation(tmp_path):
    derived, corner = derived_at("tt")
    job = ngspice.bench_job(DECK, corner, CELLS, ["written"], "refresh.sp")
    ngspice.run_all([job], tmp_path, workers=1)
    (raw,) = tmp_path.glob("*/refresh.raw")
    waves = ngspice.read_raw(raw)
    times = (np.arange(FIRST, FIRST + COUNT) + 0.47) * startup.PERIOD
    for loop, (_, port, *_) in startup.LOOPS.items():
        measured = startup.measured_fraction(np.interp(times, waves["time"], waves[f"v({port})"]))
        ratio = measured / derived.fractions[loop]
        assert LOWEST < ratio < HIGHEST, f"{loop}: {measured:.4f} per period held, {derived.fractions[loop]:.4f} derived"
