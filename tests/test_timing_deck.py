"""The benches' carrier timing (benches/timing.spice) in ngspice, on carriers of known shape."""

import re
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def printed():
    done = subprocess.run(["ngspice", "-b", "timing.sp"], cwd=CASES, capture_output=True,
                          text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    values = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", done.stdout):
        values[name] = float(value)
    return values


def test_settled_carrier_is_timed(printed):
    assert printed["settled_fault"] == 0
    assert printed["settled_frequency"] == pytest.approx(401.3e6, abs=0.02e6)


def test_missing_crossing_fails_without_a_stale_value(printed):
    assert printed["stopped_fault"] == 1
    assert printed["stopped_frequency"] == 0


def test_growth_above_five_percent_fails(printed):
    assert printed["slow_growth_fault"] == 0
    assert printed["growing_fault"] == 2


def test_decay_passes(printed):
    assert printed["decaying_fault"] == 0
    assert printed["decaying_frequency"] == pytest.approx(401.3e6, abs=0.02e6)
