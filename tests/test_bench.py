import re
from pathlib import Path

from serac_miller import sizing

REPO = Path(__file__).resolve().parents[1]
BENCH = (REPO / "benches" / "stage1.sp").read_text()
RECORD = sizing.load(REPO / "designs" / "ota3" / "sizing.json")


def instance(name):
    match = re.search(rf"^{name} .* w=(\S+) l=(\S+) nf=(\d+)$", BENCH, re.M)
    assert match, f"{name} not found in the bench"
    return float(match.group(1)), float(match.group(2)), int(match.group(3))


def size(device):
    entry = RECORD["devices"][device]
    return entry["w"], entry["l"], entry["fingers"]


def test_triode_replicas_follow_the_sizing():
    for replica, device in (("xr3b", "M3b"), ("xr4b", "M4b"), ("xr5b", "M5b"), ("xr6b", "M6b")):
        assert instance(replica) == size(device)


def test_tail_replica_and_bias_follow_the_sizing():
    assert instance("xbias") == size("M0")
    current = re.search(r"^ibias vbp 0 (\S+)u$", BENCH, re.M)
    assert current and float(current.group(1)) == RECORD["bias"]["tail_ua"]
