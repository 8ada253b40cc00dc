"""Describing function of M1, driven at its source with the tail holding its mean current."""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

PHASES = 4096
BISECTIONS = 80


class DescribingError(Exception):
    """A transfer curve or a drive that the describing function cannot use."""


@dataclass(frozen=True)
class TransferCurve:
    """Drain current against source voltage, current falling as the source rises."""

    source: np.ndarray
    current: np.ndarray

    @classmethod
    def from_table(cls, source, current) -> "TransferCurve":
        source = np.asarray(source, dtype=float)
        current = np.asarray(current, dtype=float)
        if source.ndim != 1 or source.shape != current.shape:
            raise DescribingError("source and current must be equal-length vectors")
        if source.size < 3:
            raise DescribingError(f"transfer curve has {source.size} point(s), need at least 3")
        if not (np.isfinite(source).all() and np.isfinite(current).all()):
            raise DescribingError("transfer curve holds a value that is not finite")

        # ascending source
        order = np.argsort(source)
        source, current = source[order], current[order]
        if np.any(np.diff(source) <= 0):
            raise DescribingError("transfer curve repeats a source voltage")
        if np.any(current < 0):
            raise DescribingError("transfer curve holds a negative drain current")
        if np.any(np.diff(current) >= 0):
            raise DescribingError("drain current does not fall as the source rises")
        return cls(source, current)

    def at(self, source) -> np.ndarray:
        """Current at source voltages inside the curve's span.

        Above the span the current is taken as the curve's last (smallest) value, since the
        device is off there; below it the curve does not say, so the caller must stay inside.
        """
        return np.interp(source, self.source, self.current)

    def source_at(self, current: float) -> float:
        """Source voltage at which the device carries this current."""
        if not self.current[-1] <= current <= self.current[0]:
            raise DescribingError(f"{current:.4g} A is outside the curve's "
                                  f"{self.current[-1]:.4g} to {self.current[0]:.4g} A")
        return float(np.interp(current, self.current[::-1], self.source[::-1]))

    def transconductance(self, current: float) -> float:
        """Magnitude of the slope of current against source at this current."""
        source = self.source_at(current)
        slope = np.gradient(self.current, self.source)
        return float(-np.interp(source, self.source, slope))


@dataclass(frozen=True)
class Fundamental:
    drive: float    # source amplitude, V
    current: float  # fundamental of the drain current, A, in phase with the drive
    offset: float   # mean source voltage, V


def fundamental(curve: TransferCurve, drive: float, mean_current: float,
                phases: int = PHASES) -> Fundamental:
    """Fundamental of the drain current for a source drive at a held mean current."""
    if not (math.isfinite(drive) and drive >= 0):
        raise DescribingError(f"drive {drive!r} is not a non-negative number")
    if not (math.isfinite(mean_current) and mean_current > 0):
        raise DescribingError(f"mean current {mean_current!r} is not a positive number")
    if phases < 16:
        raise DescribingError(f"{phases} phases are too few for a Fourier sum")

    theta = 2 * np.pi * np.arange(phases) / phases
    swing = drive * np.cos(theta)

    def mean_at(offset: float) -> float:
        return float(np.mean(curve.at(offset - swing)))

    # offset by bisection; the mean falls as the offset rises
    low = curve.source[0] + drive
    high = curve.source[-1] + drive
    if low >= high or mean_at(low) < mean_current:
        raise DescribingError(f"a drive of {drive:.4g} V at {mean_current:.4g} A reaches below "
                              f"the curve's lowest source voltage {curve.source[0]:.4g} V")
    if mean_at(high) > mean_current:
        raise DescribingError(f"{mean_current:.4g} A is below the curve's smallest current")
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        if mean_at(middle) > mean_current:
            low = middle
        else:
            high = middle
    offset = 0.5 * (low + high)

    # in-phase fundamental, positive when the current peaks at the source's trough
    current = curve.at(offset - swing)
    return Fundamental(drive, float(2 * np.mean(current * np.cos(theta))), offset)


def describing_curve(curve: TransferCurve, drives, mean_current: float) -> np.ndarray:
    """Fundamental current at each drive."""
    return np.array([fundamental(curve, float(drive), mean_current).current for drive in drives])


def closed_form(drive, gm: float, mean_current: float, shape: float):
    """Fundamental of the model: gm a for a small drive, 2 Ibias for a large one.

    I1 = gm a / (1 + u^p)^(1/p), with u = gm a / (2 Ibias) and the shape p fitted to the
    device's own describing function.
    """
    drive = np.asarray(drive, dtype=float)
    u = gm * drive / (2 * mean_current)
    return gm * drive / (1 + u ** shape) ** (1 / shape)


def fit_shape(drives, currents, gm: float, mean_current: float,
              bounds: tuple[float, float] = (0.5, 8.0)) -> tuple[float, float]:
    """Shape p of closed_form that fits the describing function, and the worst relative error.

    Least squares on the relative error, by golden-section search on p.
    """
    drives = np.asarray(drives, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if drives.size < 3 or drives.shape != currents.shape:
        raise DescribingError("a shape fit needs at least three drives with a current each")
    if np.any(drives <= 0) or np.any(currents <= 0):
        raise DescribingError("a shape fit needs positive drives and currents")

    def cost(shape: float) -> float:
        error = closed_form(drives, gm, mean_current, shape) / currents - 1
        return float(np.sum(error ** 2))

    golden = (math.sqrt(5) - 1) / 2
    low, high = bounds
    for _ in range(100):
        left = high - golden * (high - low)
        right = low + golden * (high - low)
        if cost(left) < cost(right):
            high = right
        else:
            low = left
    shape = 0.5 * (low + high)
    worst = float(np.max(np.abs(closed_form(drives, gm, mean_current, shape) / currents - 1)))
    return shape, worst
