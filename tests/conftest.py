"""Synthetic bench waveforms with known timing, written the way ngspice wrdata writes them."""

from __future__ import annotations

import math
from types import SimpleNamespace

import numpy as np
import pytest

CARRIER = 405e6
AMPLITUDE = 0.05
HARMONIC_DBC = -14.0
VDD = 1.8
EDGE = 0.2e-9


def ragged_time(stop, step, seed=1, breakpoints=()):
    """Transient-like time axis: steps of 0.3 to 1.7 times step, plus the given breakpoints."""
    rng = np.random.default_rng(seed)
    count = int(stop / step * 1.2) + 10
    time = np.concatenate(([0.0], np.cumsum(step * rng.uniform(0.3, 1.7, count))))
    marks = np.array([mark for mark in breakpoints if 0 < mark < stop] + [stop])

    # Keep steps near a breakpoint above a tenth of step, as a simulator does.
    nearest = np.min(np.abs(time[:, None] - marks[None, :]), axis=1)
    time = time[(time < stop) & (nearest > 0.1 * step)]
    return np.unique(np.concatenate((time, marks)))


def pwl(time, points):
    """Piecewise-linear source; points hold (time, value) pairs."""
    corners, values = zip(*points)
    return np.interp(time, corners, values)


def logic_points(edges, initial, vdd=VDD):
    """PWL corners of a logic signal toggling at each edge midpoint."""
    level = vdd if initial else 0.0
    points = [(0.0, level)]
    for edge in edges:
        points.append((edge - EDGE / 2, level))
        level = vdd - level
        points.append((edge + EDGE / 2, level))
    return points


def amplitude_model(time, events, initial=0.0):
    """First-order amplitude: each event (time, target, tau) starts a settle towards target."""
    amplitude = np.full(time.size, float(initial))
    level = float(initial)
    for number, (start, target, tau) in enumerate(events):
        stop = events[number + 1][0] if number + 1 < len(events) else math.inf
        mask = (time >= start) & (time < stop)
        amplitude[mask] = target + (level - target) * np.exp(-(time[mask] - start) / tau)
        if math.isfinite(stop):
            level = target + (level - target) * math.exp(-(stop - start) / tau)
    return amplitude


def carrier_wave(time, amplitude, frequency=CARRIER, harmonic_dbc=HARMONIC_DBC, phase=None):
    """Carrier of the given amplitude with a second harmonic at harmonic_dbc."""
    phase = 2 * np.pi * frequency * time if phase is None else phase
    second = 10 ** (harmonic_dbc / 20)
    return amplitude * (np.sin(phase + 0.3) + second * np.sin(2 * phase + 1.1))


def ook_record(bits, rate, rise_taus, fall_taus, delays=None, start=100e-9, tail=200e-9,
               seed=3):
    """OOK bench record: time, v(ant), v(data) and the data edge times.

    The RF follows each rising data edge after its delay with its own time
    constant (in edge order), and each falling edge likewise.
    """
    period = 1.0 / rate
    edges, rising, falling = [], [], []
    level = 0
    for number, bit in enumerate(bits):
        if bit != level:
            edge = start + number * period
            edges.append(edge)
            (rising if bit else falling).append(edge)
            level = bit
    stop = start + len(bits) * period + tail
    corners = logic_points(edges, 0)
    time = ragged_time(stop, 1 / CARRIER / 40, seed, [t for t, _ in corners])
    data = pwl(time, corners + [(stop, corners[-1][1])])

    delays = delays or {}
    events = []
    for number, edge in enumerate(rising):
        events.append((edge + delays.get(("rise", number), 3e-9), AMPLITUDE, rise_taus[number]))
    for number, edge in enumerate(falling):
        events.append((edge + delays.get(("fall", number), 3e-9), 0.0, fall_taus[number]))
    events.sort()
    ant = carrier_wave(time, amplitude_model(time, events))
    return SimpleNamespace(time=time, ant=ant, data=data, rising=rising, falling=falling,
                           start=start, period=period, stop=stop)


def write_table(path, time, vectors):
    """Write a table as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    width = 8 + 7
    lines = [" " + " ".join(f"{name:<{width}}" for name in ["time", *vectors])]
    columns = [np.asarray(time)] + [np.asarray(values) for values in vectors.values()]
    for row in zip(*columns):
        lines.append("".join(f"{value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def synth():
    return SimpleNamespace(ragged_time=ragged_time, pwl=pwl, logic_points=logic_points,
                           amplitude_model=amplitude_model, carrier_wave=carrier_wave,
                           ook_record=ook_record, write_table=write_table,
                           CARRIER=CARRIER, AMPLITUDE=AMPLITUDE, VDD=VDD)


@pytest.fixture
def run_dir(tmp_path, monkeypatch):
    """Run folder of the post command, as signoff names it in SIGNOFF_DIR."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path
