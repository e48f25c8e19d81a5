from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"


def pending_keys():
    keys = set()
    for line in PENDING.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


@pytest.fixture
def within_or_listed():
    """Assert value <= bound, or that the case stands on the pending list as miss:KEY."""

    def check(key, value, bound):
        if value <= bound:
            return
        assert f"miss:{key}" in pending_keys(), f"{key}: {value:.4g} is past {bound:.4g} and not listed as miss:{key}"

    return check
