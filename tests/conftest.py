import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def tables():
    """The gm/ID tables, built once if missing, with the sizing loops' fast lookups; a test file may define its own."""
    from serac_miller import gmid, stages

    folder = ROOT / "build" / "tables"
    gmid.build(folder, limits=ROOT / "signoff" / "ota3.limits.toml")
    return stages.Interpolated(gmid.Tables(folder))


def _listed_misses():
    """Test ids listed as known misses under tests: in signoff/pending."""
    misses = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if not line.startswith("tests:"):
            continue
        key, _, reason = line.partition(" ")
        name = key[len("tests:"):]
        if name != "*":
            misses[name] = reason.strip()
    return misses


def pytest_collection_modifyitems(config, items):
    # a listed miss still runs and is reported, but does not fail the suite
    misses = _listed_misses()
    for item in items:
        reason = misses.get(item.nodeid)
        if reason is not None:
            item.add_marker(pytest.mark.xfail(reason=f"listed in signoff/pending: {reason}", strict=False))
