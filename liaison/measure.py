"""Measures on transient waveforms: edges, carrier, envelope, OOK timing and wake-up.

Time is in seconds and strictly increasing, and a measure that finds nothing
raises MeasureError rather than returning a placeholder. The envelope is the
amplitude of the carrier fundamental from a single-bin DFT with a window
centred on each instant, so it rejects DC and harmonics in steady state and
neither leads nor lags a changing amplitude.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from liaison.waveform import resample

LOGIC_SWING = 0.1
CARRIER_FLOOR = 1e-3
DECISION = 0.8
BAND = (395e6, 415e6)
BAND_PERIODS = 20
SETTLE_RELATIVE = 0.02
SETTLE_ABSOLUTE = 5e-3
FINAL_SHARE = 0.1
GROWTH_LIMIT = 1.05


class MeasureError(Exception):
    """A measure found nothing to measure."""


def _ns(seconds: float) -> str:
    return f"{seconds * 1e9:.3f} ns"


def _window(time, values, start=None, stop=None):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    mask = (time >= start) & (time <= stop)
    return time[mask], values[mask]


def _cross_time(time, values, index, level):
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


# Edges

def crossings(time, values, level: float, direction: str = "rising",
              hysteresis: float = 0.0) -> np.ndarray:
    """Times at which values cross level, linearly interpolated.

    With hysteresis h a rising crossing counts once the signal, having been
    below level - h, reaches level + h; its time is that of the last crossing
    of level itself before then. Falling crossings mirror this.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if direction == "falling":
        return crossings(time, -values, -level, "rising", hysteresis)
    if direction != "rising":
        raise ValueError(f"direction must be 'rising' or 'falling', not {direction!r}")

    below = values < level
    segments = np.flatnonzero(below[:-1] & ~below[1:])

    # Schmitt filter
    if hysteresis > 0 and segments.size:
        state = np.zeros(values.size, dtype=int)
        state[values < level - hysteresis] = -1
        state[values >= level + hysteresis] = 1
        marked = np.flatnonzero(state)
        held = state[marked]
        arrivals = marked[1:][(held[:-1] == -1) & (held[1:] == 1)]
        segments = segments[np.searchsorted(segments, arrivals) - 1]

    t0, t1 = time[segments], time[segments + 1]
    v0, v1 = values[segments], values[segments + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def logic_edges(time, values, min_swing: float = LOGIC_SWING) -> tuple[np.ndarray, np.ndarray]:
    """Rising and falling crossings of the midpoint of a logic signal's swing."""
    values = np.asarray(values, dtype=float)
    low, high = float(values.min()), float(values.max())
    swing = high - low
    if swing < min_swing:
        raise MeasureError(f"no edge: the signal swings only {swing:.3g} V")
    level = (low + high) / 2
    return (crossings(time, values, level, "rising", 0.1 * swing),
            crossings(time, values, level, "falling", 0.1 * swing))


# Carrier

def carrier_edges(time, values, start: float | None = None, stop: float | None = None,
                  hysteresis: float | None = None) -> np.ndarray:
    """Rising crossings of a carrier through its median, with 10 % hysteresis by default."""
    time, values = _window(time, values, start, stop)
    if values.size < 3:
        raise MeasureError("no carrier: window holds fewer than 3 samples")
    centre = float(np.median(values))
    peak = float(np.max(np.abs(values - centre)))
    if peak == 0:
        raise MeasureError("no carrier: the signal is constant")
    hysteresis = 0.1 * peak if hysteresis is None else hysteresis
    return crossings(time, values, centre, "rising", hysteresis)


def carrier_frequency(time, values, start: float | None = None,
                      stop: float | None = None) -> float:
    """Carrier frequency, the mean over the whole periods found in the window.

    Periods more than 25 % away from the median period are dropped, so gaps
    where the carrier is keyed off do not count.
    """
    periods = np.diff(carrier_edges(time, values, start, stop))
    if periods.size < 2:
        raise MeasureError("no carrier: fewer than two whole periods in the window")
    median = float(np.median(periods))
    kept = periods[np.abs(periods - median) <= 0.25 * median]
    return float(kept.size / kept.sum())


def fundamental_amplitude(time, values, frequency: float, start: float | None = None,
                          stop: float | None = None, points_per_period: int = 64) -> float:
    """Amplitude at frequency, by a DFT over the whole periods that end at stop."""
    time = np.asarray(time, dtype=float)
    start = float(time[0]) if start is None else float(start)
    stop = float(time[-1]) if stop is None else float(stop)
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {_ns(start)} to {_ns(stop)} is outside the record "
                           f"({_ns(time[0])} to {_ns(time[-1])})")
    periods = math.floor((stop - start) * frequency + 1e-9)
    if periods < 1:
        raise MeasureError("window is shorter than one carrier period")

    count = periods * points_per_period
    step = 1.0 / (frequency * points_per_period)
    grid = stop - periods / frequency + step * np.arange(count)
    samples = np.interp(grid, time, values)
    phase = np.exp(-2j * np.pi * np.arange(count) / points_per_period)
    return float(2 * abs(np.dot(samples, phase)) / count)


def envelope_growth(time, values, frequency: float, start: float, stop: float) -> float:
    """Fundamental amplitude over the second half of the window against the first half."""
    middle = (start + stop) / 2
    early = fundamental_amplitude(time, values, frequency, start, middle)
    late = fundamental_amplitude(time, values, frequency, middle, stop)
    if not early > 0:
        raise MeasureError("no carrier in the first half of the window")
    return late / early


def settled_carrier(time, values, start: float, stop: float,
                    limit: float = GROWTH_LIMIT) -> tuple[float, float, float]:
    """Frequency, amplitude and growth of a carrier that no longer grows across the window."""
    frequency = carrier_frequency(time, values, start, stop)
    growth = envelope_growth(time, values, frequency, start, stop)
    if growth > limit:
        raise MeasureError(f"the carrier still grows by {(growth - 1) * 100:.1f} % from the first "
                           f"half of {_ns(start)} to {_ns(stop)} to the second")
    return frequency, fundamental_amplitude(time, values, frequency, start, stop), growth


def power_dbm(amplitude: float, resistance: float = 50.0) -> float:
    """Power of a sine of this peak amplitude into resistance, in dBm."""
    if not amplitude > 0:
        raise MeasureError("no carrier: amplitude is zero")
    return 10 * math.log10(amplitude ** 2 / (2 * resistance) / 1e-3)


def envelope(time, values, frequency: float,
             points_per_period: int = 32) -> tuple[np.ndarray, np.ndarray]:
    """Carrier fundamental amplitude around each instant of a uniform grid.

    Two one-period sums in cascade make a triangular DFT window two periods
    wide, centred on the instant; it nulls DC and every harmonic, and a carrier
    slightly off frequency leaves little ripple. The grid starts and ends one
    period inside the record.
    """
    step = 1.0 / (frequency * points_per_period)
    grid, samples = resample(time, values, step)
    if grid.size <= 2 * points_per_period:
        raise MeasureError("record is shorter than two carrier periods")

    rotated = samples * np.exp(-2j * np.pi * np.arange(grid.size) / points_per_period)
    window = rotated
    for _ in range(2):
        sums = np.concatenate(([0], np.cumsum(window)))
        window = sums[points_per_period:] - sums[:-points_per_period]
    centres = grid[:window.size] + (points_per_period - 1) * step
    return centres, 2 * np.abs(window) / points_per_period ** 2


def first_reach(env_time, env, threshold: float, since: float, until: float) -> float:
    """First time in [since, until] at which env reaches threshold from below."""
    first = int(np.searchsorted(env_time, since))
    last = int(np.searchsorted(env_time, until, side="right"))
    if first >= env_time.size:
        raise MeasureError(f"envelope ends before {_ns(since)}")
    above = np.flatnonzero(env[first:last] >= threshold)
    if not above.size:
        raise MeasureError(f"envelope never reaches {threshold:.4g} V between "
                           f"{_ns(since)} and {_ns(until)}")
    index = first + int(above[0])
    if index == 0 or env[index - 1] >= threshold:
        raise MeasureError(f"envelope is already at {threshold:.4g} V at {_ns(since)}")
    reached = _cross_time(env_time, env, index - 1, threshold)
    if reached < since:
        raise MeasureError(f"envelope is already at {threshold:.4g} V at {_ns(since)}")
    return reached


def last_leave(env_time, env, threshold: float, since: float, until: float) -> float:
    """Time in [since, until] after which env stays below threshold up to until."""
    first = int(np.searchsorted(env_time, since))
    last = int(np.searchsorted(env_time, until, side="right"))
    above = np.flatnonzero(env[first:last] >= threshold)
    if not above.size:
        raise MeasureError(f"envelope is already below {threshold:.4g} V at {_ns(since)}")
    index = first + int(above[-1])
    if index >= last - 1:
        raise MeasureError(f"envelope does not stay below {threshold:.4g} V "
                           f"before {_ns(until)}")
    return _cross_time(env_time, env, index, threshold)


# OOK

def sent_bits(time, data, start: float, period: float, count: int,
              min_swing: float = LOGIC_SWING) -> np.ndarray:
    """Data sampled at the bit centres against the midpoint of its swing."""
    time = np.asarray(time, dtype=float)
    data = np.asarray(data, dtype=float)
    if count < 1:
        raise MeasureError("no bits to decide")
    centres = start + (np.arange(count) + 0.5) * period
    if centres[0] < time[0] or centres[-1] > time[-1]:
        raise MeasureError(f"bit centres {_ns(centres[0])} to {_ns(centres[-1])} are not all "
                           f"inside the record ({_ns(time[0])} to {_ns(time[-1])})")
    low, high = float(data.min()), float(data.max())
    if high - low < min_swing:
        raise MeasureError(f"no edge: data swings only {high - low:.3g} V")
    return (np.interp(centres, time, data) > (low + high) / 2).astype(int)


def received_bits(env_time, env, level: float, start: float, period: float, count: int,
                  decision: float = DECISION) -> np.ndarray:
    """Envelope at decision * period into each bit against half the one level."""
    instants = start + (np.arange(count) + decision) * period
    if instants[0] < env_time[0] or instants[-1] > env_time[-1]:
        raise MeasureError(f"decision instants {_ns(instants[0])} to {_ns(instants[-1])} "
                           "are not all inside the envelope")
    return (np.interp(instants, env_time, env) > level / 2).astype(int)


def one_level(env_time, env, bits, start: float, period: float) -> float:
    """Median envelope over the second half of every one that follows a one."""
    bits = np.asarray(bits)
    following = np.flatnonzero((bits[1:] == 1) & (bits[:-1] == 1)) + 1
    if not following.size:
        raise MeasureError("the pattern has no two consecutive ones, so the one level is undefined")
    samples = []
    for bit in following:
        mask = (env_time >= start + (bit + 0.5) * period) & (env_time <= start + (bit + 1) * period)
        samples.append(env[mask])
    samples = np.concatenate(samples)
    if not samples.size:
        raise MeasureError("envelope does not cover the ones that set the one level")
    return float(np.median(samples))


def bit_errors(sent, received, env_time, env, start: float, period: float,
               floor: float = CARRIER_FLOOR) -> int:
    """Bits decided wrong, counting also each sent one with no carrier above floor."""
    sent = np.asarray(sent)
    wrong = sent != np.asarray(received)
    for bit in np.flatnonzero(sent == 1):
        mask = (env_time >= start + bit * period) & (env_time <= start + (bit + 1) * period)
        if not np.any(env[mask] > floor):
            wrong[bit] = True
    return int(wrong.sum())


@dataclass(frozen=True)
class OokTiming:
    """Worst edge delays in seconds, with the per-edge values and the bit decisions."""

    rise: float
    fall: float
    one_level: float
    bit_errors: int
    rise_edges: np.ndarray
    fall_edges: np.ndarray
    sent: np.ndarray
    received: np.ndarray


def ook_timing(time, ant, data, start: float, period: float, count: int | None = None,
               floor: float = CARRIER_FLOOR) -> OokTiming:
    """Rise, fall and bit errors of an OOK carrier keyed by data.

    Rise runs from a rising data edge to the envelope first reaching 90 % of
    the one level, fall from a falling data edge to the envelope staying below
    10 %; both are searched up to the next rising data edge.
    """
    time = np.asarray(time, dtype=float)
    if count is None:
        count = math.floor((time[-1] - start) / period + 1e-9)
    if count < 2:
        raise MeasureError(f"record holds {count} whole bit(s) after {_ns(start)}, need 2")
    sent = sent_bits(time, data, start, period, count)

    # envelope and one level
    frequency = carrier_frequency(time, ant)
    env_time, env = envelope(time, ant, frequency)
    level = one_level(env_time, env, sent, start, period)
    if level < floor:
        raise MeasureError(f"no carrier: one level {level:.3g} V is below the "
                           f"{floor:.3g} V carrier floor")

    # data edges that begin a bit
    rising, falling = logic_edges(time, data)
    lower, upper = start - 0.5 * period, start + (count - 0.5) * period
    rises = rising[(rising >= lower) & (rising < upper)]
    falls = falling[(falling >= lower) & (falling < upper)]
    if not rises.size:
        raise MeasureError("no edge: data has no rising edge within the bits")
    if not falls.size:
        raise MeasureError("no edge: data has no falling edge within the bits")

    # The envelope window reaches one carrier period ahead, so a search stops
    # that much before the next rising edge.
    guard = 1.0 / frequency

    def limit(edge):
        later = rising[rising > edge]
        return later[0] - guard if later.size else env_time[-1]

    rise_edges = np.array([first_reach(env_time, env, 0.9 * level, edge, limit(edge)) - edge
                           for edge in rises])
    fall_edges = np.array([last_leave(env_time, env, 0.1 * level, edge, limit(edge)) - edge
                           for edge in falls])

    received = received_bits(env_time, env, level, start, period, count)
    errors = bit_errors(sent, received, env_time, env, start, period, floor)
    return OokTiming(float(rise_edges.max()), float(fall_edges.max()), level, errors,
                     rise_edges, fall_edges, sent, received)


def time_mean(time, values, start: float, stop: float) -> float:
    """Trapezoid mean of values from start to stop, with both ends interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not stop > start:
        raise MeasureError(f"empty span from {_ns(start)} to {_ns(stop)}")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"span {_ns(start)} to {_ns(stop)} is not inside the record "
                           f"({_ns(time[0])} to {_ns(time[-1])})")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points)) / (stop - start))


def energy_per_bit(time, supply, current, start: float, period: float, count: int) -> float:
    """Supply energy per bit in joule over the bits from start: VDD times mean current times period.

    current is the branch current of the supply source as ngspice gives it,
    negative while the source delivers power.
    """
    stop = start + count * period
    volts = time_mean(time, supply, start, stop)
    amperes = -time_mean(time, current, start, stop)
    if not volts > 0:
        raise MeasureError(f"supply averages {volts:.4g} V over the bits, not a positive voltage")
    if not amperes > 0:
        raise MeasureError(f"supply current averages {amperes * 1e3:.4g} mA out of the source; "
                           "a source that delivers power has a negative branch current")
    return volts * amperes * period


# Wake-up

def settle_time(time, values, since: float, tail_start: float,
                relative: float = SETTLE_RELATIVE, absolute: float = SETTLE_ABSOLUTE) -> float:
    """Time from since until values stay within tolerance of their final value.

    The final value is the time-weighted mean from tail_start to the end; the
    tolerance is relative times its magnitude or absolute, whichever is larger.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    tail_time, tail = _window(time, values, tail_start)
    if tail.size < 2:
        raise MeasureError(f"fewer than 2 samples after {_ns(tail_start)} for the final value")
    final = float(np.sum(0.5 * (tail[1:] + tail[:-1]) * np.diff(tail_time))
                  / (tail_time[-1] - tail_time[0]))
    tolerance = max(relative * abs(final), absolute)

    deviation = values - final
    outside = np.flatnonzero((np.abs(deviation) > tolerance) & (time >= since))
    if not outside.size:
        raise MeasureError(f"stays within {tolerance * 1e3:.3g} mV of its final "
                           f"{final:.4g} V from {_ns(since)} on, so nothing settles")
    index = int(outside[-1])
    if index == time.size - 1:
        raise MeasureError(f"not within {tolerance * 1e3:.3g} mV of its final "
                           f"{final:.4g} V at the end of the record")
    edge = final + tolerance if deviation[index] > 0 else final - tolerance
    return _cross_time(time, values, index, edge) - since


def band_mask(edges, instants, frequency: float, band=BAND,
              periods: int = BAND_PERIODS) -> np.ndarray:
    """Whether the carrier frequency around each instant lies within band.

    The frequency is the mean over the whole periods found within periods / 2
    nominal periods either side of the instant; fewer than 5 whole periods
    count as no carrier.
    """
    if edges.size < 6:
        return np.zeros(np.shape(instants), dtype=bool)
    half = 0.5 * periods / frequency
    low = np.searchsorted(edges, instants - half)
    high = np.searchsorted(edges, instants + half, side="right")
    found = high - low
    ok = found >= 6
    span = np.where(ok, edges[np.maximum(high - 1, 0)] - edges[np.minimum(low, edges.size - 1)], 1.0)
    local = np.where(ok, (found - 1) / span, 0.0)
    return ok & (local >= band[0]) & (local <= band[1])


def period_mean(time, values, frequency: float,
                points_per_period: int = 32) -> tuple[np.ndarray, np.ndarray]:
    """Mean over one carrier period, centred on each instant of a uniform grid.

    A bias node that carries the carrier's ripple is judged on this mean, which
    nulls the fundamental and every harmonic.
    """
    step = 1.0 / (frequency * points_per_period)
    grid, samples = resample(time, values, step)
    if grid.size <= points_per_period:
        raise MeasureError("record is shorter than one carrier period")
    sums = np.concatenate(([0], np.cumsum(samples)))
    means = (sums[points_per_period:] - sums[:-points_per_period]) / points_per_period
    centres = grid[:means.size] + 0.5 * (points_per_period - 1) * step
    return centres, means


@dataclass(frozen=True)
class WakeTiming:
    """Wake-up delays in seconds from the power-down release."""

    release: float
    wake: float
    start: float
    bias_settle: float
    final_level: float
    rise: float | None


def wake_timing(time, ant, pd, nodes: dict[str, np.ndarray], data=None,
                floor: float = CARRIER_FLOOR, band=BAND) -> WakeTiming:
    """Wake-up of the carrier and bias nodes after the power-down input falls.

    Final values are taken over the last 10 % of the time from the release to
    the end of the record, which must end with the carrier steadily on.
    """
    time = np.asarray(time, dtype=float)
    ant = np.asarray(ant, dtype=float)
    if not nodes:
        raise MeasureError("no bias node to settle")
    _, falling = logic_edges(time, pd)
    if not falling.size:
        raise MeasureError("no edge: power-down is never released")
    release = float(falling[0])
    tail_start = release + (1 - FINAL_SHARE) * (time[-1] - release)

    # envelope and final level
    frequency = carrier_frequency(time, ant, release)
    env_time, env = envelope(time, ant, frequency)
    tail = env[env_time >= tail_start]
    if not tail.size:
        raise MeasureError("envelope does not reach the final part of the record")
    final = float(np.median(tail))
    if final < floor:
        raise MeasureError(f"no carrier: final level {final:.3g} V is below the "
                           f"{floor:.3g} V carrier floor")
    after = env_time >= release
    if not after.any() or env[np.argmax(after)] >= 0.1 * final:
        raise MeasureError(f"carrier is already above 10 % of its final level at the "
                           f"release ({_ns(release)})")

    # wake: 90 % with the carrier in band
    edges = carrier_edges(time, ant, release, hysteresis=0.1 * final)
    high = env >= 0.9 * final
    in_band = band_mask(edges, env_time, frequency, band)
    ok = after & high & in_band
    if not ok.any():
        raise MeasureError(f"envelope never reaches 90 % of its final level with the carrier "
                           f"within {band[0] / 1e6:.0f}-{band[1] / 1e6:.0f} MHz")
    index = int(np.argmax(ok))
    wake = float(env_time[index])
    if index > 0 and after[index - 1] and in_band[index - 1]:
        wake = _cross_time(env_time, env, index - 1, 0.9 * final)

    # start: 10 % to 90 %
    reached = first_reach(env_time, env, 0.9 * final, release, env_time[-1])
    below = np.flatnonzero((env < 0.1 * final) & (env_time < reached))
    if not below.size:
        raise MeasureError("envelope never lies below 10 % of its final level before 90 %")
    growth = reached - _cross_time(env_time, env, int(below[-1]), 0.1 * final)

    # bias settling, on the mean over a carrier period
    settles = []
    for name, values in nodes.items():
        try:
            mean_time, mean = period_mean(time, values, frequency)
            settles.append(settle_time(mean_time, mean, release, tail_start))
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None

    # rise after a later data edge
    rise = None
    if data is not None:
        rising, _ = logic_edges(time, data)
        later = rising[rising > release]
        if not later.size:
            raise MeasureError("no edge: data has no rising edge after the release")
        edge = float(later[0])
        rise = first_reach(env_time, env, 0.9 * final, edge, env_time[-1]) - edge

    return WakeTiming(release, wake - release, growth, max(settles), final, rise)
