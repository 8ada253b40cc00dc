"""Phase noise estimate from charge kicks into the tank and its noise current density.

A kicked transient is compared with a reference one crossing by crossing. The
phase each kick leaves behind, per coulomb, samples the impulse sensitivity over
the carrier cycle; its rms with the white noise current density at the carrier
gives the 1/f^2 phase noise.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from liaison import measure
from liaison.measure import MeasureError
from liaison.waveform import WaveformError, _is_number, table_lines, vector_key

# A kick rises for 10 ps, holds for 30 ps and falls for 10 ps: its charge is centred 25 ps in.
KICK_CENTRE = 25e-12

# Read the phase late in each spacing: it keeps moving until the amplitude
# disturbance of the kick has died out, some 10 ns in the transmitter.
LATE_WINDOW = (0.5, 0.93)

SAME_RUN = 1e-12
MIN_CROSSINGS = 3
SETTLED = 0.1
MAX_GAP = 2 * math.pi / 3
DENSITY_VECTOR = "inoise_spectrum"


def _ns(seconds: float) -> str:
    return f"{seconds * 1e9:.3f} ns"


# Noise density table

def read_density(path: str | Path, name: str = DENSITY_VECTOR) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and noise density columns of a wrdata table written in a noise plot."""
    path = Path(path)
    names, rows = table_lines(path)
    if names[0].lower() != "frequency":
        raise WaveformError(f"{path}: first column is {names[0]!r}, expected 'frequency'")
    keys = [vector_key(column) for column in names]
    if vector_key(name) not in keys[1:]:
        raise WaveformError(f"{path}: no vector {name!r} (the file has {', '.join(names[1:])})")
    column = keys.index(vector_key(name), 1)
    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} data row(s), need at least 2")

    # rows
    table = []
    for number, tokens in rows:
        if len(tokens) != len(names):
            raise WaveformError(f"{path}:{number}: {len(tokens)} values, "
                                f"the header names {len(names)} columns")
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            bad = next(token for token in tokens if not _is_number(token))
            raise WaveformError(f"{path}:{number}: non-numeric value {bad!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: value is not finite")
        if values[column] <= 0:
            raise WaveformError(f"{path}:{number}: density {values[column]:.4g} is not positive")
        table.append(values)
    table = np.array(table)

    frequency = table[:, 0]
    backward = np.flatnonzero(np.diff(frequency) <= 0)
    if backward.size:
        number = rows[int(backward[0]) + 1][0]
        raise WaveformError(f"{path}:{number}: frequency does not increase")
    return frequency, table[:, column]


def density_at(frequency, density, carrier: float) -> float:
    """Noise density interpolated at the carrier, which must lie within the table."""
    if not frequency[0] <= carrier <= frequency[-1]:
        raise MeasureError(f"carrier {carrier / 1e6:.3f} MHz is outside the noise density table "
                           f"({frequency[0] / 1e6:.3f} to {frequency[-1] / 1e6:.3f} MHz)")
    return float(np.interp(carrier, frequency, density))


# Kick schedule

def kick_starts(tkick: float, tspace: float, count: int) -> np.ndarray:
    """Start of each kick pulse."""
    return tkick + tspace * np.arange(count)


def read_kicks(path) -> np.ndarray:
    """Kick start times written by the bench: a title line, then one time in seconds a line."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: needs a title line and at least two kick times")
    times = []
    for number, line in enumerate(lines[1:], start=2):
        if not _is_number(line):
            raise WaveformError(f"{path}: line {number} is not a time: {line!r}")
        times.append(float(line))
    times = np.array(times)
    if not np.all(np.diff(times) > 0):
        raise WaveformError(f"{path}: kick times do not increase")
    return times


def settled_windows(starts, settle: float, span: float) -> np.ndarray:
    """Span from settle after each kick, lasting span, which must end before the next kick."""
    starts = np.asarray(starts, dtype=float)
    windows = np.column_stack((starts + settle, starts + settle + span))
    late = np.flatnonzero(windows[:-1, 1] > starts[1:])
    if late.size:
        number = int(late[0])
        raise MeasureError(f"kick {number}: its window ends at {_ns(windows[number, 1])}, after "
                           f"kick {number + 1} at {_ns(starts[number + 1])}")
    return windows


def late_windows(starts, tspace: float) -> np.ndarray:
    """Span after each kick, from half the spacing to 93 % of it, over which its phase is read."""
    starts = np.asarray(starts, dtype=float)
    return np.column_stack((starts + LATE_WINDOW[0] * tspace, starts + LATE_WINDOW[1] * tspace))


# Phase of the kicked run

def carrier_level(time, values, since: float, frequency: float) -> float:
    """Time-weighted mean over the whole carrier periods from since onward."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    periods = math.floor((time[-1] - since) * frequency)
    if periods < 1:
        raise MeasureError(f"no carrier: less than one period after {_ns(since)}")
    stop = since + periods / frequency
    inside = (time > since) & (time < stop)
    span = np.concatenate(([since], time[inside], [stop]))
    samples = np.interp(span, time, values)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(span)) / (stop - since))


def shared_edges(reference_time, reference, kicked_time, kicked, since: float,
                 frequency: float) -> tuple[np.ndarray, np.ndarray]:
    """Rising crossings of both runs at the same level, trimmed to the same count.

    The level is the reference run's mean over whole periods from since onward,
    with hysteresis of 10 % of its peak deviation there. The median is not used
    because a simulator's uneven steps bias it by several percent of the swing.
    """
    reference_time = np.asarray(reference_time, dtype=float)
    reference = np.asarray(reference, dtype=float)
    level = carrier_level(reference_time, reference, since, frequency)
    peak = float(np.max(np.abs(reference[reference_time >= since] - level)))
    if peak == 0:
        raise MeasureError("no carrier: the reference run is constant")
    reference_edges = measure.crossings(reference_time, reference, level, "rising", 0.1 * peak)
    kicked_edges = measure.crossings(kicked_time, kicked, level, "rising", 0.1 * peak)
    count = min(reference_edges.size, kicked_edges.size)
    return reference_edges[:count], kicked_edges[:count]


def check_same_runs(reference_edges, kicked_edges, until: float, tolerance: float = SAME_RUN):
    """Refuse runs whose paired crossings before until differ by more than tolerance.

    A crossing missing from either run shows as a shift of a whole period.
    """
    before = int(np.searchsorted(reference_edges, until))
    if before < 2:
        raise MeasureError(f"fewer than 2 carrier crossings before the first kick at "
                           f"{_ns(until)}, so the runs cannot be compared")
    worst = float(np.max(np.abs(kicked_edges[:before] - reference_edges[:before])))
    if worst > tolerance:
        raise MeasureError(f"the runs do not compare: their crossings differ by up to "
                           f"{worst * 1e12:.3g} ps before the first kick at {_ns(until)} "
                           f"(limit {tolerance * 1e12:.3g} ps)")


def phase_shift(reference_edges, kicked_edges, period: float) -> np.ndarray:
    """Phase of the kicked run against the reference at each pair of crossings, in rad.

    A delay is a negative phase.
    """
    shift = np.asarray(kicked_edges) - np.asarray(reference_edges)
    jumps = np.flatnonzero(np.abs(np.diff(shift)) > 0.5 * period)
    if jumps.size:
        raise MeasureError(f"the kicked run gains or loses a carrier cycle near "
                           f"{_ns(reference_edges[jumps[0] + 1])}, so its crossings do not pair "
                           "with the reference")
    return -2 * math.pi * shift / period


def phase_steps(reference_edges, phase, windows, minimum: int = MIN_CROSSINGS,
                settled: float = SETTLED) -> np.ndarray:
    """Mean phase over each window, less that over the previous one (zero before the first).

    The phase must hold within each window to settled times the rms step; a
    window that still sees it move is misplaced against the kicks, or the
    kicks are too close together to settle.
    """
    levels, spreads = [], []
    for number, (start, stop) in enumerate(windows):
        inside = (reference_edges >= start) & (reference_edges <= stop)
        found = int(inside.sum())
        if found < minimum:
            raise MeasureError(f"kick {number}: {found} carrier crossing(s) in its window "
                               f"{_ns(start)} to {_ns(stop)}, need {minimum}")
        levels.append(float(np.mean(phase[inside])))
        spreads.append(float(np.ptp(phase[inside])))
    steps = np.diff(np.concatenate(([0.0], levels)))

    # settling
    limit = settled * math.sqrt(float(np.mean(steps ** 2)))
    worst = int(np.argmax(spreads))
    if not spreads[worst] <= limit:
        start, stop = windows[worst]
        raise MeasureError(f"kick {worst}: the phase moves by {spreads[worst] * 1e3:.3g} mrad "
                           f"within its window {_ns(start)} to {_ns(stop)}, more than "
                           f"{settled:.0%} of the rms step ({limit * 1e3:.3g} mrad); check the "
                           "kick start and spacing")
    return steps


def kick_phases(reference_edges, centres, period: float) -> np.ndarray:
    """Carrier phase of each kick centre after the last rising crossing before it, in rad."""
    centres = np.asarray(centres, dtype=float)
    index = np.searchsorted(reference_edges, centres) - 1
    if index.min() < 0:
        first = centres[int(np.argmin(index))]
        raise MeasureError(f"no carrier crossing before the kick at {_ns(first)}")
    return 2 * math.pi * (centres - reference_edges[index]) / period


# Sensitivity and phase noise

def rms_sensitivity(theta, sensitivity, max_gap: float = MAX_GAP) -> float:
    """Rms over one carrier cycle of samples at theta, periodic trapezoid on s^2.

    Kicks leaving a gap over max_gap in the cycle are refused, since the rms
    would then rest on interpolation across too much of the cycle.
    """
    theta = np.mod(np.asarray(theta, dtype=float), 2 * math.pi)
    square = np.asarray(sensitivity, dtype=float) ** 2
    order = np.argsort(theta)
    theta, square = theta[order], square[order]
    gaps = np.diff(np.concatenate((theta, [theta[0] + 2 * math.pi])))
    widest = float(gaps.max())
    if widest > max_gap:
        raise MeasureError(f"the kicks leave {math.degrees(widest):.0f} degrees of the carrier "
                           f"cycle unsampled (at most {math.degrees(max_gap):.0f}); change "
                           "the kick count or spacing")
    area = float(np.sum(0.5 * (square + np.roll(square, -1)) * gaps))
    return math.sqrt(area / (2 * math.pi))


def phase_noise_dbc(sensitivity_rms: float, noise_current: float, offset: float) -> float:
    """Single-sideband phase noise in dBc/Hz from white noise current at the tank."""
    power = sensitivity_rms ** 2 * noise_current ** 2 / (2 * (2 * math.pi * offset) ** 2)
    if not power > 0:
        raise MeasureError("phase noise is zero: no sensitivity or no noise current")
    return 10 * math.log10(power)


def offset_name(offset: float) -> str:
    """Figure name for an offset: pn_1mhz_dbc, pn_100khz_dbc, pn_2p5mhz_dbc."""
    for scale, unit in ((1e9, "ghz"), (1e6, "mhz"), (1e3, "khz")):
        if offset >= scale:
            break
    else:
        scale, unit = 1.0, "hz"
    number = f"{offset / scale:.6g}".replace(".", "p")
    return f"pn_{number}{unit}_dbc"


@dataclass(frozen=True)
class PhaseNoise:
    """Phase noise estimate and the kick data it rests on."""

    frequency: float
    sensitivity_rms: float
    noise_current: float
    dbc: float
    theta: np.ndarray
    steps: np.ndarray


def phase_noise(reference_time, reference, kicked_time, kicked, density_frequency, density,
                starts, windows, charge: float, offset: float) -> PhaseNoise:
    """Phase noise at offset from a reference run, a kicked run and a noise density table.

    starts holds the start of each kick pulse, and windows the span after each
    kick over which its phase is read.
    """
    starts = np.asarray(starts, dtype=float)
    tkick = float(starts[0])
    frequency = measure.carrier_frequency(reference_time, reference, tkick)
    period = 1.0 / frequency

    # pair the crossings
    reference_edges, kicked_edges = shared_edges(reference_time, reference, kicked_time,
                                                 kicked, tkick, frequency)
    check_same_runs(reference_edges, kicked_edges, tkick)
    phase = phase_shift(reference_edges, kicked_edges, period)

    # step and carrier phase of each kick
    steps = phase_steps(reference_edges, phase, windows)
    theta = kick_phases(reference_edges, starts + KICK_CENTRE, period)

    sensitivity_rms = rms_sensitivity(theta, steps / charge)
    noise_current = density_at(density_frequency, density, frequency)
    dbc = phase_noise_dbc(sensitivity_rms, noise_current, offset)
    return PhaseNoise(frequency, sensitivity_rms, noise_current, dbc, theta, steps)
