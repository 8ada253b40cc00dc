"""Envelope model parameters from the core's AC response and the tail's current."""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from liaison.measure import MeasureError, crossings
from liaison.waveform import WaveformError, resample, table_lines

CENTRE = 405e6


@dataclass(frozen=True)
class Tank:
    frequency: float   # Hz, where the susceptance at LX crosses zero
    g_net: float       # S, net conductance at LX there, negative while the core can start
    c_tank: float      # F, half the slope of the susceptance against angular frequency
    c1: float          # F, drain to source
    c2: float          # F, source to ground, bank included
    g_negative: float  # S, -Re Y of the core at the small-signal Gm
    g_loss: float      # S, everything else at LX: coil, antenna through the match, devices
    match_gain: float  # |v(ant) / v(lx)|

    @property
    def loop_gain(self) -> float:
        return self.g_negative / self.g_loss


def negative_conductance(omega: float, c1: float, c2: float, gm) -> np.ndarray:
    """-Re Y of the common-gate core, Y = s^2 C1 C2 / (s (C1 + C2) + Gm)."""
    gm = np.asarray(gm, dtype=float)
    series = c1 + c2
    return omega ** 2 * c1 * c2 * gm / (gm ** 2 + (omega * series) ** 2)


def read_ac(path: str | Path) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Frequency and complex vectors of an AC wrdata table (real and imaginary columns)."""
    path = Path(path)
    names, rows = table_lines(path)
    if len(names) < 3 or (len(names) - 1) % 2:
        raise WaveformError(f"{path}: header {names!r} is not frequency and pairs of columns")
    pairs = names[1::2]
    if [name.lower() for name in names[2::2]] != [name.lower() for name in pairs]:
        raise WaveformError(f"{path}: header {names!r} does not pair each vector's columns")
    try:
        table = np.array([[float(token) for token in tokens] for _, tokens in rows])
    except ValueError:
        raise WaveformError(f"{path}: a value is not a number") from None
    if table.ndim != 2 or table.shape[0] < 3 or table.shape[1] != len(names):
        raise WaveformError(f"{path}: rows do not match the {len(names)} columns of the header")
    if not np.isfinite(table).all():
        raise WaveformError(f"{path}: a value is not finite")
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise WaveformError(f"{path}: frequency does not increase")
    vectors = {name.lower(): table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index]
               for index, name in enumerate(pairs)}
    return frequency, vectors


def tank_from_admittance(frequency, v_lx, v_source, v_ant, gm: float,
                         injected: float = 1.0) -> Tank:
    """Tank and core at the resonance of the small-signal response at LX."""
    frequency = np.asarray(frequency, dtype=float)
    if not (math.isfinite(gm) and gm > 0):
        raise MeasureError(f"Gm {gm!r} is not a positive number")
    if np.any(np.asarray(v_lx) == 0):
        raise MeasureError("v(lx) is zero, so the admittance is undefined")
    admittance = injected / np.asarray(v_lx)
    susceptance = admittance.imag

    # resonance: the rising zero of the susceptance nearest the band centre
    zeros = crossings(frequency, susceptance, 0.0, "rising")
    if not zeros.size:
        raise MeasureError("the susceptance at LX does not cross zero in the sweep")
    resonance = float(zeros[np.argmin(np.abs(zeros - CENTRE))])
    omega = 2 * np.pi * resonance

    def at(values) -> complex:
        values = np.asarray(values)
        return complex(np.interp(resonance, frequency, values.real),
                       np.interp(resonance, frequency, values.imag))

    g_net = at(admittance).real
    slope = np.gradient(susceptance, 2 * np.pi * frequency)
    c_tank = 0.5 * float(np.interp(resonance, frequency, slope))

    # C1 and C1 + C2 from the divider H = s C1 / (s (C1 + C2) + Gm)
    divider = at(np.asarray(v_source) / np.asarray(v_lx))
    if not divider.imag > 0:
        raise MeasureError(f"v(s)/v(lx) = {divider:.4g} has no positive phase, so the core's "
                           "divider cannot be read")
    series = gm * divider.real / (omega * divider.imag)
    c1 = divider.real * series + divider.imag * gm / omega
    c2 = series - c1
    if not (c1 > 0 and c2 > 0 and c_tank > 0):
        raise MeasureError(f"C1 {c1:.4g} F, C2 {c2:.4g} F and tank {c_tank:.4g} F must all be "
                           "positive")

    g_negative = float(negative_conductance(omega, c1, c2, gm))
    g_loss = g_net + g_negative
    if not g_loss > 0:
        raise MeasureError(f"tank loss {g_loss:.4g} S is not positive")
    match_gain = abs(at(np.asarray(v_ant) / np.asarray(v_lx)))
    return Tank(resonance, g_net, c_tank, c1, c2, g_negative, g_loss, match_gain)


@dataclass(frozen=True)
class Edges:
    i_on: float       # A, core current with the data at one
    i_keep: float     # A, keep-alive current with the data at zero
    tau_bias: float   # s, PD release to 63 % of the current with the data at one
    tau_on: float     # s, rising data edge to 63 % of the step
    tau_off: float    # s, falling data edge to 63 % of the step
    kick: float       # A, component at the carrier of the current's rising edge


def _settle_63(time, current, edge: float, start: float, final: float, until: float) -> float:
    """Time from edge until the current has gone 63 % of the way from start to final.

    The last crossing counts, because the PD edge couples a short spike into the core that
    can pass the level long before the mirrors have settled.
    """
    level = start + (1 - math.exp(-1)) * (final - start)
    mask = (time >= edge) & (time <= until)
    direction = "rising" if final > start else "falling"
    found = crossings(time[mask], current[mask], level, direction)
    if not found.size:
        raise MeasureError(f"the core current never passes {level:.4g} A after the edge at "
                           f"{edge * 1e9:.3f} ns")
    return float(found[-1] - edge)


def edge_kick(time, current, edge: float, span: float, frequency: float) -> float:
    """|sum of dI exp(-j w t)| over the edge: the current step's content at the carrier.

    A current step dI into a tank of capacitance C leaves a ringing of dI / (w C); a step
    spread in time leaves the same sum taken over its increments.
    """
    step = 1 / (64 * frequency)
    grid, samples = resample(time, current, step, edge - 2e-9, edge + span)
    increments = np.diff(samples)
    phase = np.exp(-2j * np.pi * frequency * grid[1:])
    return float(abs(np.sum(increments * phase)))


def edges_from_current(time, current, pd, data, frequency: float,
                       window: float = 100e-9) -> Edges:
    """Tail time constants and kick from the core current with LX held.

    The record must hold one PD release with the data at one, then a falling and a
    rising data edge, each followed by at least one window of settled current.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    swing = max(float(np.ptp(pd)), float(np.ptp(data)))
    if not swing > 0.1:
        raise MeasureError("PD and data do not switch")
    releases = crossings(time, pd, 0.5 * float(np.max(pd)), "falling")
    falls = crossings(time, data, 0.5 * float(np.max(data)), "falling")
    rises = crossings(time, data, 0.5 * float(np.max(data)), "rising")
    if releases.size != 1 or falls.size != 1 or rises.size != 1:
        raise MeasureError(f"need one PD release and one data fall and rise, found "
                           f"{releases.size}, {falls.size} and {rises.size}")
    release, fall, rise = float(releases[0]), float(falls[0]), float(rises[0])
    if not (release + window < fall and fall + window < rise and rise + window <= time[-1]):
        raise MeasureError("PD release, data fall and data rise must follow each other by at "
                           f"least {window * 1e9:.0f} ns and end the record that much later")

    def mean(since: float, until: float) -> float:
        mask = (time >= since) & (time <= until)
        return float(np.mean(current[mask]))

    asleep = mean(time[0], release)
    i_on = mean(fall - window, fall)
    i_keep = mean(rise - window, rise)
    if not i_on > 4 * i_keep > 0:
        raise MeasureError(f"data-on current {i_on:.4g} A is not well above the keep-alive "
                           f"{i_keep:.4g} A")
    return Edges(
        i_on=i_on,
        i_keep=i_keep,
        tau_bias=_settle_63(time, current, release, asleep, i_on, fall),
        tau_on=_settle_63(time, current, rise, i_keep, mean(time[-1] - window, time[-1]),
                          time[-1]),
        tau_off=_settle_63(time, current, fall, i_on, i_keep, rise),
        kick=edge_kick(time, current, rise, window, frequency),
    )


def core_admittance(omega, c1: float, c2: float, gm) -> np.ndarray:
    """Y = s^2 C1 C2 / (s (C1 + C2) + Gm) of the common-gate core, at s = j omega."""
    s = 1j * np.asarray(omega, dtype=float)
    return s ** 2 * c1 * c2 / (s * (c1 + c2) + np.asarray(gm, dtype=float))


@dataclass(frozen=True)
class Losses:
    frequency: float    # Hz, where the susceptance at LX is zero
    g_passive: float    # S, loss at LX with M1 off, at that frequency
    g_device: float     # S, extra loss at LX that M1 brings with it at its full Gm


@dataclass(frozen=True)
class Running:
    gm: float           # S, large-signal Gm of M1 where the loss is just met
    steady: Losses      # at that Gm
    start: Losses       # at the small-signal Gm, where the carrier starts
    c_tank: float       # F, half the slope of the susceptance at the steady frequency
    match_gain: float   # |v(ant) / v(lx)| there

    @property
    def frequency(self) -> float:
        return self.steady.frequency


class LargeSignal:
    """Admittance at LX with M1 at any Gm, from the responses with the data at one and zero.

    The core's own term follows the exact admittance at Gm. M1's other parts at LX (its
    capacitances and output conductance) grow with it, so the rest of the change from the
    data-zero response to the data-one response is scaled by Gm over its small-signal value.
    """

    def __init__(self, frequency, y_on, y_off, c1: float, c2: float, gm_on: float,
                 gm_keep: float):
        self.frequency = np.asarray(frequency, dtype=float)
        self.y_off = np.asarray(y_off)
        self.c1, self.c2, self.gm_on, self.gm_keep = c1, c2, gm_on, gm_keep
        if not 0 <= gm_keep < gm_on:
            raise MeasureError(f"keep-alive Gm {gm_keep:.4g} S is not below the on Gm "
                               f"{gm_on:.4g} S")
        omega = 2 * np.pi * self.frequency
        self.device = (np.asarray(y_on) - self.y_off
                       - core_admittance(omega, c1, c2, gm_on)
                       + core_admittance(omega, c1, c2, gm_keep))

    def admittance(self, gm: float) -> np.ndarray:
        omega = 2 * np.pi * self.frequency
        return (self.y_off + core_admittance(omega, self.c1, self.c2, gm)
                - core_admittance(omega, self.c1, self.c2, self.gm_keep)
                + gm / self.gm_on * self.device)

    def resonance(self, gm: float) -> tuple[float, float]:
        """Frequency of the rising zero of the susceptance nearest the band centre, and the
        conductance there."""
        admittance = self.admittance(gm)
        zeros = crossings(self.frequency, admittance.imag, 0.0, "rising")
        if not zeros.size:
            raise MeasureError(f"at a Gm of {gm:.4g} S the susceptance at LX does not cross "
                               "zero in the sweep")
        frequency = float(zeros[np.argmin(np.abs(zeros - CENTRE))])
        return frequency, float(np.interp(frequency, self.frequency, admittance.real))

    def running(self, v_ant_on, v_lx_on, bisections: int = 60) -> Running:
        """The Gm and frequency at which the net conductance at LX is zero."""
        low, high = self.gm_keep, self.gm_on
        if self.resonance(high)[1] >= 0:
            raise MeasureError("the core cannot start: the conductance at LX is not negative "
                               "at the small-signal Gm")
        if self.resonance(low)[1] <= 0:
            raise MeasureError("the conductance at LX is negative at the keep-alive Gm")
        for _ in range(bisections):
            middle = 0.5 * (low + high)
            if self.resonance(middle)[1] > 0:
                low = middle
            else:
                high = middle
        gm = 0.5 * (low + high)
        frequency, _ = self.resonance(gm)
        slope = np.gradient(self.admittance(gm).imag, 2 * np.pi * self.frequency)
        match = np.asarray(v_ant_on) / np.asarray(v_lx_on)
        return Running(gm, self.losses(frequency), self.losses(self.resonance(self.gm_on)[0]),
                       0.5 * float(np.interp(frequency, self.frequency, slope)),
                       abs(self._at(frequency, match)))

    def _at(self, frequency: float, values) -> complex:
        values = np.asarray(values)
        return complex(np.interp(frequency, self.frequency, values.real),
                       np.interp(frequency, self.frequency, values.imag))

    def losses(self, frequency: float) -> Losses:
        omega = 2 * np.pi * frequency
        keep = complex(core_admittance(omega, self.c1, self.c2, self.gm_keep))
        return Losses(frequency, (self._at(frequency, self.y_off) - keep).real,
                      self._at(frequency, self.device).real)
