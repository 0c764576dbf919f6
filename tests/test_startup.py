import math
import os
import re
from pathlib import Path

import pytest

from serac_miller import si, stage_sizing, startup, targets

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
BENCH = (ROOT / "benches" / "startup.sp").read_text()
TABLE = ROOT / "study" / "startup" / "length_inputs.csv"
AREA, GROWTH = 2e-15, 0.15


def capacitor(side):
    return AREA * (side + GROWTH) ** 2


def loop(sample=1e-12, node=3e-12, tau=1e-12, error=1.0, limit=0.1, reference=math.inf):
    return startup.Refresh(sample, node, tau, error, limit, reference)


# one period

def test_fraction_is_the_sampling_share_of_the_node():
    assert startup.fraction(loop()) == pytest.approx(0.25, rel=1e-9)


def test_a_reference_as_large_as_the_sampling_capacitors_halves_the_fraction():
    assert startup.fraction(loop(reference=1e-12)) == pytest.approx(0.125, rel=1e-9)
    assert startup.fraction(loop(reference=math.inf)) == pytest.approx(0.25, rel=1e-9)


def test_slow_switches_take_their_settling_twice():
    settle = 1 - math.exp(-1)
    assert startup.fraction(loop(tau=startup.PHASE)) == pytest.approx(0.25 * settle ** 2, rel=1e-9)


@pytest.mark.parametrize("field, value", [("sample", 0.0), ("node", -1e-12), ("tau", "1n"), ("tau", math.nan),
                                          ("node", math.inf), ("reference", 0.0)],
                         ids=["no sampling capacitor", "negative node", "text time constant", "nan time constant",
                              "infinite node", "no reference"])
def test_a_bad_loop_is_refused(field, value):
    with pytest.raises(startup.StartupError):
        startup.fraction(loop(**{field: value}))


# periods

@pytest.mark.parametrize("limit, expected", [(0.25, 2), (0.25 * (1 - 1e-12), 3), (0.5 * (1 + 1e-12), 1)],
                         ids=["on the limit", "just past the limit", "just inside after one"])
def test_periods_against_the_limit(limit, expected):
    assert startup.periods(1.0, limit, 0.5) == expected


def test_an_error_within_its_limit_needs_no_period():
    assert startup.periods(0.02, 0.025, 0.1) == 0


def test_periods_match_the_closed_form():
    # 0.66 V to 20 mV at 3.7 % per period
    count = startup.periods(0.66, 0.02, 0.037)
    assert 0.66 * 0.963 ** count <= 0.02 < 0.66 * 0.963 ** (count - 1)
    assert count == math.ceil(math.log(0.02 / 0.66) / math.log(0.963))


@pytest.mark.parametrize("part", [0.0, 1.0, 1.5, -0.1, "0.5"])
def test_a_fraction_outside_zero_to_one_is_refused(part):
    with pytest.raises(startup.StartupError):
        startup.periods(1.0, 0.1, part)


# measured fraction

@pytest.mark.parametrize("part, end", [(0.03, 0.5), (0.2, -0.1)])
def test_a_geometric_approach_gives_its_fraction(part, end):
    values = [end + 0.1 * (1 - part) ** k for k in range(40)]
    assert startup.measured_fraction(values) == pytest.approx(part, rel=1e-6)


def test_two_close_fractions_are_told_apart():
    slow = [0.1 * 0.97 ** k for k in range(40)]
    fast = [0.1 * 0.94 ** k for k in range(40)]
    assert startup.measured_fraction(slow) == pytest.approx(0.03, rel=1e-6)
    assert startup.measured_fraction(fast) == pytest.approx(0.06, rel=1e-6)


@pytest.mark.parametrize("values", [[0.1, 0.09, 0.08], [0.1, math.nan, 0.08, 0.07, 0.06], [0.1 * 1.05 ** k for k in range(20)]],
                         ids=["too few", "nan", "growing"])
def test_samples_without_a_decay_are_refused(values):
    with pytest.raises(startup.StartupError):
        startup.measured_fraction(values)


# corners

def test_the_slower_loop_binds_in_either_order():
    slow, fast = loop(node=9e-12), loop(node=1e-12)
    for loops in ({"cm1": slow, "cm2": fast}, {"cm1": fast, "cm2": slow}):
        corner = startup.corner_time("tt", 2e-6, loops)
        slow_name = next(name for name, value in loops.items() if value is slow)
        assert corner.binding == slow_name
        assert corner.time == pytest.approx(2e-6 + corner.periods[slow_name] * startup.PERIOD)
        assert corner.periods[slow_name] > corner.periods[next(name for name in loops if name != slow_name)]


def test_a_corner_without_bias_time_or_loops_is_refused():
    with pytest.raises(startup.StartupError):
        startup.corner_time("tt", 0.0, {"cm1": loop()})
    with pytest.raises(startup.StartupError):
        startup.corner_time("tt", 1e-6, {})


def test_the_slowest_corners_in_either_order():
    early = startup.Corner("early", 10e-6, "cm2", {}, {})
    late = startup.Corner("late", 10.1e-6, "cm2", {}, {})
    middle = startup.Corner("middle", 10.05e-6, "cm1", {}, {})
    for corners in ([early, middle, late], [late, middle, early]):
        assert startup.slowest(corners, 2) == ["late", "middle"]
        assert startup.slowest(corners, 5) == ["late", "middle", "early"]
    with pytest.raises(startup.StartupError):
        startup.slowest([early], 0)


@pytest.mark.parametrize("time, expected", [(20.8e-6, 20.9e-6), (20.801e-6, 21.0e-6), (0.05e-6, 0.2e-6)],
                         ids=["on a period", "just past a period", "within the first period"])
def test_the_run_adds_one_period_after_the_slowest_corner(time, expected):
    corners = [startup.Corner("a", time / 2, "cm1", {}, {}), startup.Corner("b", time, "cm2", {}, {})]
    assert startup.run_length(corners) == pytest.approx(expected, rel=1e-12)
    assert startup.run_length(corners[::-1]) == pytest.approx(expected, rel=1e-12)


def test_the_loops_of_a_corner_from_its_inputs():
    entry = {"vdd": 1.08, "vref1": 0.3, "gate_cmfb1_pf": 1.5, "gate_cmfb2_pf": 0.1, "switch_vref1_kohm": 2.0,
             "switch_vc1_kohm": 3.0, "switch_vocm_kohm": 100.0, "switch_vc2_kohm": 10.0}
    references = {"vref1": 2e-12, "vc1": 2e-12, "vc2": 1e-12}
    loops = startup.loops_at(entry, {"cm1": (0.9e-12, 3.6e-12), "cm2": (0.3e-12, 8.0e-12)}, {"cm1": 0.025, "cm2": 0.02}, references)
    # vref1 and vc1 in series; vocm is a bench source
    assert loops["cm1"].reference == pytest.approx(1e-12) and loops["cm2"].reference == pytest.approx(1e-12)
    assert startup.loops_at(entry, {"cm1": (1e-12, 1e-12), "cm2": (1e-12, 1e-12)}, {"cm1": 1, "cm2": 1}, {})["cm1"].reference == math.inf
    assert loops["cm1"].node == pytest.approx(5.1e-12)
    assert loops["cm1"].tau == pytest.approx(5e3 * 0.45e-12)
    assert loops["cm1"].error == pytest.approx(0.78)
    assert loops["cm2"].tau == pytest.approx(110e3 * 0.15e-12)
    assert loops["cm2"].error == pytest.approx(0.54)
    assert loops["cm2"].limit == 0.02


def test_limits_come_from_the_rows_in_mv():
    rows = {"cm1_error": {"max": 25, "unit": "mV"}, "cm2_error": {"max": 20, "unit": "mV"}}
    assert startup.cm_limits(rows) == pytest.approx({"cm1": 0.025, "cm2": 0.02})
    for broken in ({**rows, "cm2_error": {"max": 20, "unit": "V"}}, {"cm1_error": rows["cm1_error"]}):
        with pytest.raises(startup.StartupError):
            startup.cm_limits(broken)


# capacitors of the cells

def test_capacitors_of_the_cmfb_cells():
    one = (ROOT / "cells" / "ota3_cmfb1.spice").read_text()
    two = (ROOT / "cells" / "ota3_cmfb2.spice").read_text()
    sample, node = startup.control_capacitors(one, "cmfb1", "cmfb1", AREA, GROWTH)
    assert sample == pytest.approx(2 * capacitor(15)) and node == pytest.approx(2 * capacitor(30))
    sample, node = startup.control_capacitors(two, "cmfb2", "cmfb2", AREA, GROWTH)
    assert sample == pytest.approx(2 * capacitor(9))
    assert node == pytest.approx(2 * capacitor(9) + 2 * capacitor(30) + 4 * capacitor(24))


@pytest.mark.parametrize("old, new", [("w=15 l=15", "w=15"), ("w=30 l=30", "w=thirty l=30"),
                                      ("XCc1a cmfb1 o1p", "XCc1a cmfb1 o1p vss")],
                         ids=["no length", "text width", "three nodes"])
def test_a_garbled_capacitor_is_refused(old, new):
    text = (ROOT / "cells" / "ota3_cmfb1.spice").read_text()
    assert old in text
    with pytest.raises(startup.StartupError, match="cannot read the capacitor"):
        startup.control_capacitors(text.replace(old, new, 1), "cmfb1", "cmfb1", AREA, GROWTH)


def test_a_cell_without_the_port_or_its_capacitors_is_refused():
    text = (ROOT / "cells" / "ota3_cmfb1.spice").read_text()
    with pytest.raises(startup.StartupError, match="port cmfb2"):
        startup.control_capacitors(text, "cmfb1", "cmfb2", AREA, GROWTH)
    without = "\n".join(line for line in text.splitlines() if not line.startswith("XCs"))
    with pytest.raises(startup.StartupError, match="no sampling capacitor"):
        startup.control_capacitors(without, "cmfb1", "cmfb1", AREA, GROWTH)


def test_reference_capacitors_of_the_bias_cell():
    text = (ROOT / "cells" / "ota3_bias.spice").read_text()
    found = startup.reference_capacitance(text, "ota3_bias", ["vref1", "vc1", "vc2"], AREA, GROWTH)
    assert found == pytest.approx({"vref1": capacitor(30), "vc1": capacitor(30), "vc2": capacitor(30)})
    with pytest.raises(startup.StartupError, match="no capacitor from vocm to vss"):
        startup.reference_capacitance(text, "ota3_bias", ["vref1", "vocm"], AREA, GROWTH)


# the inputs table

def test_the_committed_table_reads():
    table = startup.read_inputs(TABLE)
    assert "tt" in table and len(table) == 21


@pytest.mark.parametrize("case, message", [
    ("startup_inputs_no_column.csv", "the header must be"),
    ("startup_inputs_text.csv", "'fast' is not a number"),
    ("startup_inputs_negative.csv", "expected a positive number"),
    ("startup_inputs_twice.csv", "tt is given twice"),
    ("startup_inputs_short_row.csv", "9 fields, 10 expected"),
    ("startup_inputs_empty.csv", "the header must be"),
    ("startup_inputs_missing.csv", "cannot be read"),
])
def test_a_broken_table_is_refused(case, message):
    with pytest.raises(startup.StartupError, match=re.escape(message)):
        startup.read_inputs(CASES / case)


# the bench

def derived():
    area, growth = stage_sizing.mim_constants(os.environ["PDK_ROOT"])
    limits = targets.read_limits(ROOT / "signoff" / "ota3.limits.toml", ROOT / "signoff" / "ota3.toml")
    cells = {}
    for name, (cell, port, *_) in startup.LOOPS.items():
        cells[name] = startup.control_capacitors((ROOT / "cells" / f"{cell}.spice").read_text(), cell, port, area, growth)
    bias = (ROOT / "cells" / "ota3_bias.spice").read_text()
    references = startup.reference_capacitance(bias, "ota3_bias", ["vref1", "vc1", "vc2"], area, growth)
    return startup.derive(startup.read_inputs(TABLE), cells, startup.cm_limits(limits.rows), references)


def seconds(text):
    return si.parse("time", text)


def test_the_bench_runs_for_the_derived_length():
    length = startup.run_length(derived())
    runs = re.findall(r"^tran (\S+) (\S+)(?: 0 (\S+))?$", BENCH, re.M)
    assert len(runs) == 2
    assert seconds(runs[1][1]) == pytest.approx(length, rel=1e-9)
    window = re.search(r"^let last = time ge \((\S+) - (\S+)\)$", BENCH.split("alterparam")[1], re.M)
    assert seconds(window[1]) == pytest.approx(length - startup.PERIOD, rel=1e-9)
    # the last ten periods at the op bench's step, on the op bench's grid
    fine = re.search(r"^vfine fine 0 pulse\(0 1 (\S+) (\S+) (\S+) 0 (\S+)\)$", BENCH, re.M)
    assert seconds(fine[1]) == pytest.approx(length - 10 * startup.PERIOD, rel=1e-9)
    assert seconds(fine[2]) == seconds(fine[3]) == seconds(runs[0][0]) == seconds(runs[1][0])


def test_the_bench_ramp_and_clocks_match_the_derivation():
    assert seconds(re.search(r"^\.param tramp = (\S+)$", BENCH, re.M)[1]) == pytest.approx(startup.RAMP)
    for delay in ("0", "50n"):
        clock = re.search(rf"^vclock\d clock\d 0 pulse\(0 1 {delay} 1n 1n (\S+) (\S+)\)$", BENCH, re.M)
        assert clock, f"no clock starting at {delay}"
        assert seconds(clock[1]) == pytest.approx(startup.PHASE) and seconds(clock[2]) == pytest.approx(startup.PERIOD)


def test_the_row_runs_tt_and_the_slowest_corners():
    import tomllib

    rows = tomllib.loads((ROOT / "signoff" / "ota3.toml").read_text())["spec"]
    row = next(entry for entry in rows if entry["name"] == "startup")
    assert row["corners"] == ["tt", *startup.slowest(derived(), 3)]
