"""Read ngspice wrdata tables and put their vectors on uniform time grids.

The expected file is what `wrdata` writes with `wr_singlescale` and
`wr_vecnames` set: one line of vector names starting with `time`, then one
row of numbers per transient step.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class WaveformError(Exception):
    """Input table missing, empty or malformed."""


def vector_key(name: str) -> str:
    """Lookup key of a vector name: lower case, with any v(...) removed."""
    key = name.strip().lower()
    if key.startswith("v(") and key.endswith(")"):
        key = key[2:-1].strip()
    return key


@dataclass(frozen=True)
class Waveform:
    """Time axis and named vectors of one wrdata table."""

    path: Path
    time: np.ndarray
    names: tuple[str, ...]
    vectors: dict[str, np.ndarray]

    def __contains__(self, name: str) -> bool:
        return vector_key(name) in self.vectors

    def __getitem__(self, name: str) -> np.ndarray:
        key = vector_key(name)
        if key not in self.vectors:
            listed = ", ".join(self.names)
            raise WaveformError(f"{self.path}: no vector {name!r} (the file has {listed})")
        return self.vectors[key]


def _is_number(token: str) -> bool:
    try:
        float(token)
    except ValueError:
        return False
    return True


def _check_header(path: Path, names: list[str], scale: str) -> None:
    if _is_number(names[0]):
        raise WaveformError(f"{path}: first line holds numbers, not vector names "
                            "(write the table with 'set wr_vecnames')")
    if names[0].lower() != scale:
        raise WaveformError(f"{path}: first column is {names[0]!r}, expected {scale!r}")
    if len(names) < 2:
        raise WaveformError(f"{path}: header names no vector besides {scale}")

    seen = {}
    for name in names[1:]:
        key = vector_key(name)
        if key == scale:
            raise WaveformError(f"{path}: {scale!r} appears more than once "
                                "(write the table with 'set wr_singlescale')")
        if key in seen:
            raise WaveformError(f"{path}: vector {name!r} appears twice (also as {seen[key]!r})")
        seen[key] = name


def table_lines(path: Path) -> tuple[list[str], list[tuple[int, list[str]]]]:
    """Header names and numbered, split data rows of a text table."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveformError(f"{path}: file not found") from None
    except UnicodeDecodeError:
        raise WaveformError(f"{path}: not a text file") from None
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)
             if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: file is empty")
    return lines[0][1], lines[1:]


def read_wrdata(path: str | Path, scale: str = "time") -> Waveform:
    """Read a single-scale wrdata table with a header of vector names.

    The scale is the first column, time for a transient and v-sweep for a DC sweep.
    """
    path = Path(path)
    names, rows = table_lines(path)
    _check_header(path, names, scale)
    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} data row(s), need at least 2")

    # rows
    width = len(names)
    values: list[float] = []
    for number, tokens in rows:
        if len(tokens) != width:
            raise WaveformError(f"{path}:{number}: {len(tokens)} values, "
                                f"the header names {width} columns")
        try:
            values.extend(float(token) for token in tokens)
        except ValueError:
            bad = next(token for token in tokens if not _is_number(token))
            raise WaveformError(f"{path}:{number}: non-numeric value {bad!r}") from None
    table = np.array(values).reshape(len(rows), width)

    # values and time axis
    finite = np.isfinite(table).all(axis=1)
    if not finite.all():
        number = rows[int(np.argmin(finite))][0]
        raise WaveformError(f"{path}:{number}: value is not finite")
    time = table[:, 0]
    backward = np.flatnonzero(np.diff(time) <= 0)
    if backward.size:
        index = int(backward[0]) + 1
        hint = ""
        if time[index] == time[index - 1]:
            hint = "; steps shorter than the printed digits need 'set numdgt=12' before wrdata"
        raise WaveformError(f"{path}:{rows[index][0]}: time {time[index]:.9g} s does not "
                            f"increase (previous {time[index - 1]:.9g} s){hint}")

    vectors = {vector_key(name): table[:, column].copy()
               for column, name in enumerate(names[1:], 1)}
    return Waveform(path, time.copy(), tuple(names[1:]), vectors)


def resample(time: np.ndarray, values: np.ndarray, step: float,
             start: float | None = None, stop: float | None = None) -> tuple[np.ndarray, np.ndarray]:
    """Values linearly interpolated onto start, start + step, ... up to stop."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    start = float(time[0]) if start is None else float(start)
    stop = float(time[-1]) if stop is None else float(stop)
    if not step > 0 or not math.isfinite(step):
        raise WaveformError(f"resample step {step!r} is not a positive number")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise WaveformError(f"resample span {start:.6g} to {stop:.6g} s is not inside the "
                            f"record ({time[0]:.6g} to {time[-1]:.6g} s)")

    # Allow for rounding so that a span of whole steps keeps its last point.
    count = int(math.floor((stop - start) / step * (1 + 1e-12))) + 1
    grid = start + step * np.arange(count)
    return grid, np.interp(grid, time, values)
