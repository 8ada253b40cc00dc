"""The settle and pushing benches' envelope check (benches/settled.spice) on known carriers."""

import re
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def printed():
    done = subprocess.run(["ngspice", "-b", "settled.sp"], cwd=CASES, capture_output=True,
                          text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return {name: float(value)
            for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", done.stdout)}


def test_settled_carrier_passes(printed):
    assert printed["settled_failed"] == 0


def test_growth_above_five_percent_fails(printed):
    assert printed["slow_growth_failed"] == 0
    assert printed["growing_failed"] == 1


def test_decay_passes(printed):
    assert printed["decaying_failed"] == 0
