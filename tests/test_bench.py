import re
from pathlib import Path

import pytest

from serac_miller import sizing_record

REPO = Path(__file__).resolve().parents[1]
BENCH = (REPO / "benches" / "stage1.sp").read_text()
BIAS_BENCH = (REPO / "benches" / "stage1_bias.sp").read_text()
RECORD = sizing_record.load(REPO / "designs" / "ota3" / "sizing.json")


def instance(name, bench=BENCH):
    match = re.search(rf"^{name} .* w=(\S+) l=(\S+) nf=(\d+)$", bench, re.M)
    assert match, f"{name} not found in the bench"
    return float(match.group(1)), float(match.group(2)), int(match.group(3))


def size(device):
    entry = RECORD["devices"][device]
    return entry["w"], entry["l"], entry["fingers"]


def test_triode_replicas_follow_the_sizing():
    for replica, device in (("xr3b", "M3b"), ("xr4b", "M4b"), ("xr5b", "M5b"), ("xr6b", "M6b")):
        assert instance(replica) == size(device)
        assert instance(replica, BIAS_BENCH) == size(device)


def test_input_replica_follows_the_sizing():
    assert instance("xr1") == size("M1")
    assert instance("xr1", BIAS_BENCH) == size("M1")


def test_tail_replica_and_bias_follow_the_sizing():
    assert instance("xbias") == size("M0")
    current = re.search(r"^ibias vbp 0 (\S+)u$", BENCH, re.M)
    assert current and float(current.group(1)) == RECORD["bias"]["tail_ua"]


def ports(cell):
    match = re.search(rf"^\.subckt {cell} (.*)$", (REPO / "cells" / f"{cell}.spice").read_text(), re.M)
    assert match, f"{cell} has no .subckt line"
    return match.group(1).split()


def nets(instance, cell, bench):
    match = re.search(rf"^{instance} (.*) {cell}$", bench, re.M)
    assert match, f"{instance} ({cell}) not found in the bench"
    return dict(zip(ports(cell), match.group(1).split(), strict=True))


def check_bias(bench):
    """The tail gate, the input CM and the output CM come from ota3_bias, and no ideal current or tail replica is left."""
    bias, stage = nets("xb", "ota3_bias", bench), nets("xdut", "ota3_stage1", bench)
    assert stage["vbp"] == bias["vbp"], "the tail gate is not the bias cell's vbp"
    assert re.search(rf"^ecm cm 0 {bias['vicm']} 0 1$", bench, re.M), "the input CM does not follow vicm"
    assert re.search(rf"^eocm ocm 0 {bias['vref1']} 0 1$", bench, re.M), "the outputs do not follow vref1"
    netlist = bench[: bench.index(".control")]
    assert not re.search(r"^[iI]", netlist, re.M), "an ideal current source is left"
    assert not re.search(r"^xbias ", netlist, re.M), "the tail replica is left"


def test_tail_gate_and_common_modes_come_from_the_bias_cell():
    check_bias(BIAS_BENCH)


@pytest.mark.parametrize("old, new", [
    ("eocm ocm 0 vref1 0 1", "eocm ocm 0 vicm 0 1"),
    ("ecm cm 0 vicm 0 1", "ecm cm 0 vref1 0 1"),
    ("xdut inp inn o1p o1n vl vr vbp ", "xdut inp inn o1p o1n vl vr vbp2 "),
    ("vbias bsup 0 {vdd}\n", "vbias bsup 0 {vdd}\nibias vbp 0 80u\n"),
    ("vbias bsup 0 {vdd}\n", "vbias bsup 0 {vdd}\nxbias vbp vbp bsup bsup sky130_fd_pr__pfet_01v8_lvt w=225 l=0.5 nf=50\n"),
    ("xb vbp vbp2 vbp3 vicm vref1 vc1 vc2 vbn bsup vss ota3_bias\n", ""),
    ("xb vbp vbp2 vbp3 vicm vref1 vc1 vc2 vbn bsup vss ota3_bias", "xb vbp vbp2 vbp3 vicm vref1 vc1 vc2 vbn ota3_bias"),
])
def test_a_bench_that_bypasses_the_bias_cell_is_refused(old, new):
    assert BIAS_BENCH.count(old) == 1
    with pytest.raises((AssertionError, ValueError)):
        check_bias(BIAS_BENCH.replace(old, new))


def test_both_stage1_benches_measure_alike():
    marker = "* quiescent point\n"
    assert BENCH.count(marker) == 1 and BIAS_BENCH.count(marker) == 1
    assert BENCH[BENCH.index(marker):] == BIAS_BENCH[BIAS_BENCH.index(marker):]
