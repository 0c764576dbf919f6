import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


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
