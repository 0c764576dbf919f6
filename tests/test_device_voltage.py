import re
import shutil
from pathlib import Path

import pytest

from serac_miller import device_voltage, elements, netlist, ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
CELLS_FILE = CASES / "device_voltage_cells.spice"
CELLS_TEXT = CELLS_FILE.read_text()
DECK = (CASES / "device_voltage.sp").read_text()
SOURCE = "the cell dv_top and its subcells"

# the terminal pairs of dv_top by hand, with the bench's names for its nodes
HAND_PAIRS = {
    ("a", "xdut.xleg.mid"), ("a", "vss"), ("vss", "xdut.xleg.mid"), ("b", "xdut.xleg.mid"), ("b", "vss"),
    ("b", "c"), ("a", "c"), ("c", "xdut.inner"), ("c", "vss"), ("a", "xdut.inner"), ("vss", "xdut.inner"),
}


def node_voltages(a, b, c):
    """Node voltages of the deck with vss at 0: the leg halves a - b, and the nfet stand-in puts inner at c - a."""
    return {"a": a, "b": b, "c": c, "vss": 0.0, "xdut.xleg.mid": (a + b) / 2, "xdut.inner": c - a}


def hand_largest(a, b, c):
    volts = node_voltages(a, b, c)
    return max(abs(volts[first] - volts[second]) for first, second in HAND_PAIRS)


def deck(a, b, c, peak=None, analysis="op", cells=CELLS_TEXT):
    text = DECK.replace(".param va=0 vb=0 vc=0 vpeak=0", f".param va={a!r} vb={b!r} vc={c!r} vpeak={b if peak is None else peak!r}")
    text = text.replace("* analysis\n", f"{analysis}\n")
    return device_voltage.block_text("device_voltage.sp", text, device_voltage.read_cells({CELLS_FILE: cells}), "dv_top", SOURCE)


def run(folder, text, included=CELLS_TEXT):
    job = ngspice.Job(text, "case", files=(("device_voltage_cells.spice", included),), name="device_voltage.sp")
    return ngspice.run_all([job], folder, workers=1)[0].figures


def printed(folder):
    (log,) = Path(folder).glob("*/run.out")
    return log.read_text()


def pairs_of(cells_text, top="dv_top", nets=("a", "b", "c", "vss")):
    cells = device_voltage.read_cells({"cells": cells_text})
    return device_voltage.terminal_pairs(cells, top, list(nets), "xdut")


# pairs

def test_pairs_of_the_hierarchy_match_the_hand_list():
    assert set(pairs_of(CELLS_TEXT)) == {tuple(sorted(pair)) for pair in HAND_PAIRS}


def test_a_device_whose_terminals_share_a_node_adds_only_its_distinct_pairs():
    pairs = pairs_of(CELLS_TEXT)
    assert pairs[("vss", "xdut.inner")] in ("xdut.xm1", "xdut.xm2")
    assert not any(first == second for first, second in pairs)


def test_ground_nets_are_one_node():
    pairs = pairs_of(CELLS_TEXT, nets=("a", "b", "c", "0"))
    assert ("0", "a") in pairs and not any("vss" in pair for pair in pairs)
    lines = device_voltage.block_lines("bench", "title\nxdut a b c 0 dv_top\n", device_voltage.read_cells({"c": CELLS_TEXT}),
                                       "dv_top", SOURCE)
    assert "v(0)" not in lines and "abs(0 - v(a))" in lines


# the bench's own devices

OWN_BENCH = """title
xdut a b c vss dv_top
xsw a d bench_switch
xm9 d c vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
r1 a c 1k
.subckt bench_switch p q
xc p q sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends
.control
let unused = 1
.endc
"""


def test_the_bench_own_subcircuits_and_kit_devices_are_counted():
    lines = device_voltage.block_lines("bench", OWN_BENCH, device_voltage.read_cells({"c": CELLS_TEXT}), "dv_top", SOURCE)
    found = set(re.findall(r"abs\((\S+) - (\S+)\)\)$", lines, re.M))
    hand = {tuple(sorted(pair)) for pair in HAND_PAIRS}
    hand |= {("a", "d"), ("c", "d"), ("d", "vss"), ("c", "vss")}
    assert found == {(f"v({first})", f"v({second})") for first, second in sorted(hand)}
    assert "of the devices of xdut and of the bench's own devices" in lines


def test_the_bench_ideal_elements_carry_no_pair():
    lines = device_voltage.block_lines("bench", OWN_BENCH.replace("r1 a c 1k", "r1 a e 1k"),
                                       device_voltage.read_cells({"c": CELLS_TEXT}), "dv_top", SOURCE)
    assert "v(e)" not in lines


def test_a_bench_subcircuit_named_as_a_cell_is_refused():
    with pytest.raises(elements.SizingError, match="own .subckt dv_leg has the name of a cell"):
        device_voltage.block_lines("bench", OWN_BENCH.replace("bench_switch", "dv_leg"),
                                   device_voltage.read_cells({"c": CELLS_TEXT}), "dv_top", SOURCE)


def test_a_bench_subcircuit_with_an_ideal_element_is_refused():
    text = OWN_BENCH.replace("xc p q sky130_fd_pr__cap_mim_m3_1 w=1 l=1", "c1 p q 1p")
    with pytest.raises(elements.SizingError, match="cannot read 'c1 p q 1p'"):
        device_voltage.block_lines("bench", text, device_voltage.read_cells({"c": CELLS_TEXT}), "dv_top", SOURCE)


def test_a_bench_instance_of_an_unknown_cell_is_refused():
    with pytest.raises(elements.SizingError, match="xsw: nowhere is neither a cell of the hierarchy nor a kit device"):
        device_voltage.block_lines("bench", OWN_BENCH.replace("xsw a d bench_switch", "xsw a d nowhere"),
                                   device_voltage.read_cells({"c": CELLS_TEXT}), "dv_top", SOURCE)


# ngspice runs

def test_known_largest_voltage_at_the_operating_point(tmp_path):
    # inner sits at c - a = 1.4 V, beyond every port, and a - inner is the largest pair
    a, b, c = -0.6, 0.3, 0.8
    assert hand_largest(a, b, c) == pytest.approx(2.0)
    assert abs(a - (c - a)) > max(abs(a), abs(b), abs(c), abs(c - a), abs(b - c))
    figures = run(tmp_path, deck(a, b, c))
    assert figures["device_voltage_v"] == [pytest.approx(2.0, abs=1e-6)]


@pytest.mark.parametrize("a, b, c", [(0.1, -0.6, 0.8), (0.1, 0.6, -0.8)], ids=["b below c", "b above c"])
def test_largest_pair_in_either_order(tmp_path, a, b, c):
    assert hand_largest(a, b, c) == pytest.approx(abs(b - c))
    figures = run(tmp_path, deck(a, b, c))
    assert figures["device_voltage_v"] == [pytest.approx(1.4, abs=1e-6)]


@pytest.mark.parametrize("b, expected", [(1.01, 1.51), (0.99, 1.50)], ids=["b to c greatest", "a to inner greatest"])
def test_the_greater_of_two_close_pairs_is_taken(tmp_path, b, expected):
    # a - inner is 1.50 V and b - c is 1.50 V +- 10 mV; the two come first and last in the block's order
    a, c = 0.5, -0.5
    volts = node_voltages(a, b, c)
    others = [abs(volts[x] - volts[y]) for x, y in HAND_PAIRS if (x, y) not in (("b", "c"), ("a", "xdut.inner"))]
    assert max(others) < 1.1
    assert hand_largest(a, b, c) == pytest.approx(expected)
    figures = run(tmp_path, deck(a, b, c))
    assert figures["device_voltage_v"] == [pytest.approx(expected, abs=1e-6)]


@pytest.mark.parametrize("b, peak", [(0.0, -1.5), (-1.5, 0.0)], ids=["peak in the run", "peak at the operating point"])
def test_largest_over_the_transient_and_its_operating_point(tmp_path, b, peak):
    a, c = 0.2, 0.3
    expected = max(hand_largest(a, b, c), hand_largest(a, peak, c))
    assert expected == pytest.approx(1.8)
    assert min(hand_largest(a, b, c), hand_largest(a, peak, c)) < 1.0
    figures = run(tmp_path, deck(a, b, c, peak, analysis="tran 0.5n 50n"))
    assert figures["device_voltage_v"] == [pytest.approx(expected, abs=1e-6)]


def test_a_node_missing_from_the_run_fails(tmp_path):
    # the block comes from the cells as written, the deck runs a copy whose leg names its middle node otherwise
    renamed = CELLS_TEXT.replace(" mid ", " centre ")
    assert renamed != CELLS_TEXT
    with pytest.raises(ngspice.NgspiceError):
        run(tmp_path, deck(0.1, 0.2, 0.3), included=renamed)
    log = printed(tmp_path)
    assert "a terminal pair of xdut was not found" in log
    assert not re.search(r"^device_voltage_v\s*=", log, re.M)


KEPT = '* end device voltage\nif $?device_voltage_v\n  echo "kept_v = $device_voltage_v"\nelse\n  echo "unset_v = 1"\nend\n'


def test_the_figure_stays_in_its_variable_after_the_block(tmp_path):
    figures = run(tmp_path, deck(-0.6, 0.3, 0.8).replace("* end device voltage\n", KEPT))
    assert figures["kept_v"] == [pytest.approx(2.0, abs=1e-6)]


def test_the_variable_is_unset_when_a_node_is_missing(tmp_path):
    # a value set before the block must not outlive the error line
    renamed = CELLS_TEXT.replace(" mid ", " centre ")
    text = deck(0.1, 0.2, 0.3).replace("* begin device voltage\n", "set device_voltage_v = 5\n* begin device voltage\n").replace("* end device voltage\n", KEPT)
    with pytest.raises(ngspice.NgspiceError):
        run(tmp_path, text, included=renamed)
    log = printed(tmp_path)
    assert re.search(r"^unset_v = 1", log, re.M) and "kept_v" not in log


def test_a_run_without_an_analysis_fails(tmp_path):
    with pytest.raises(ngspice.NgspiceError):
        run(tmp_path, deck(0.1, 0.2, 0.3, analysis="* no analysis"))
    assert not re.search(r"^device_voltage_v\s*=", printed(tmp_path), re.M)


# refused inputs

def test_truncated_cells_are_refused():
    text = (CASES / "device_voltage_cells_truncated.spice").read_text()
    with pytest.raises(elements.SizingError, match="dv_top has no .ends"):
        device_voltage.read_cells({"truncated": text})


@pytest.mark.parametrize("old, new, message", [
    ("xleg a b vss dv_leg", "xleg a b vss dv_arm", "dv_arm is neither a cell of the hierarchy nor a kit device"),
    ("XC1 b c sky130", "XC1 b c vss sky130", "has 2 terminals, and the instance gives 3"),
    ("XM2 inner inner vss vss", "XM2 inner vss vss", "has 4 terminals, and the instance gives 3"),
    ("xleg a b vss dv_leg", "xleg a b dv_leg", "dv_leg has 3 ports, and its instance gives 2"),
    ("XR2 mid bottom body", "r2 mid bottom 1k\nXR2 mid bottom body", "cannot read 'r2 mid bottom 1k'"),
    ("XR1 top mid body", "xself top mid body dv_leg\nXR1 top mid body", "dv_leg holds itself"),
    (".ends\n.subckt dv_top", ".subckt dv_top", ".subckt inside dv_leg"),
    ("sky130_fd_pr__res_high_po", "sky130_fd_pr__res_nokit_po", "res_nokit_po is neither"),
], ids=["unknown cell", "capacitor with three nets", "mos with three nets", "short instance", "stray element",
        "cell within itself", "missing ends", "unknown kit device"])
def test_garbled_cells_are_refused(old, new, message):
    assert old in CELLS_TEXT
    with pytest.raises(elements.SizingError, match=re.escape(message)):
        pairs_of(CELLS_TEXT.replace(old, new, 1))


def test_a_cell_defined_twice_is_refused():
    with pytest.raises(elements.SizingError, match="dv_leg is defined twice"):
        device_voltage.read_cells({"first": CELLS_TEXT, "second": CELLS_TEXT})


@pytest.mark.parametrize("change", [
    lambda text: text.replace("xdut a b c vss dv_top\n", ""),
    lambda text: text.replace("xdut a b c vss dv_top\n", "xdut a b c vss dv_top\nxtwo a b c vss dv_top\n"),
], ids=["no instance", "two instances"])
def test_a_bench_without_exactly_one_instance_of_the_top_is_refused(change):
    with pytest.raises(elements.SizingError, match="expected one instance of dv_top"):
        device_voltage.block_text("bench", change(DECK), device_voltage.read_cells({"c": CELLS_TEXT}), "dv_top", SOURCE)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("* begin device voltage\n", ""),
    lambda text: text.replace("* end device voltage\n", ""),
    lambda text: text.replace("* begin device voltage\n* end device voltage\n", "* end device voltage\n* begin device voltage\n"),
    lambda text: text.replace("* end device voltage\n", "* end device voltage\n* begin device voltage\n* end device voltage\n"),
], ids=["no begin", "no end", "end first", "two blocks"])
def test_a_bench_without_exactly_one_block_is_refused(change):
    with pytest.raises(elements.SizingError, match="expected one '\\* begin device voltage' line"):
        device_voltage.block_text("bench", change(DECK), device_voltage.read_cells({"c": CELLS_TEXT}), "dv_top", SOURCE)


# the op bench

def ota3_cells():
    return device_voltage.read_cells({path: path.read_text() for path in sorted((ROOT / "cells").glob("*.spice"))})


@pytest.mark.parametrize("bench", ["op.sp", "sh.sp", "startup.sp"])
def test_the_bench_block_is_up_to_date(bench):
    text = (ROOT / "benches" / bench).read_text()
    assert device_voltage.block_text(bench, text, ota3_cells(), "ota3", "the cell ota3 and its subcells") == text


def test_the_sh_bench_block_reaches_its_switches():
    text = (ROOT / "benches" / "sh.sp").read_text()
    lines = device_voltage.block_lines("sh.sp", text, ota3_cells(), "ota3", "x")
    # a bootstrapped switch's gate to its well, the reset gate's nfet, and M13 of the ota
    for first, second in [("xinp.xsw.gate", "xinp.xsw.well"), ("inn", "phi1e"), ("outn", "xdut.o2p")]:
        assert f"abs(v({first}) - v({second}))" in lines


def test_the_op_bench_block_reaches_every_subcell():
    text = (ROOT / "benches" / "op.sp").read_text()
    lines = device_voltage.block_lines("op.sp", text, ota3_cells(), "ota3", "x")
    # M13 (outn o2p vss vss), M0 of the pair, a CMFB 2 switch, the bias resistor RS and a Miller capacitor
    for first, second in [("outn", "xdut.o2p"), ("vdd", "xdut.xs1.x1.tail"), ("phi1", "xdut.xf2.sap"),
                          ("vss", "xdut.xb.ns"), ("outn", "xdut.o1p")]:
        assert f"abs(v({first}) - v({second}))" in lines
    count = int(re.search(r"vector\((\d+)\)", lines)[1])
    assert count == len(re.findall(r"^let device_pair_v\[\d+\]", lines, re.M))


def test_the_netlist_writer_refuses_an_op_bench_without_the_block(tmp_path):
    benches = tmp_path / "benches"
    shutil.copytree(ROOT / "benches", benches)
    text = (benches / "op.sp").read_text()
    start, end = text.index("* begin device voltage\n"), text.index("* end device voltage\n")
    (benches / "op.sp").write_text(text[:start] + text[end:])
    before = {path.name: path.read_bytes() for path in benches.iterdir()}
    with pytest.raises(elements.SizingError, match="op.sp: expected one '\\* begin device voltage' line"):
        netlist.write_all(ROOT / "designs" / "ota3" / "sizing.json", tmp_path / "cells", benches)
    assert not (tmp_path / "cells").exists()
    assert {path.name: path.read_bytes() for path in benches.iterdir()} == before
