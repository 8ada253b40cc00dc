"""PRBS-10 records and keyed spectra on the envelope model, too long for CI; writes doc/long.rst."""

from __future__ import annotations

import argparse
import json
import math
import re
import shlex
import shutil
import subprocess
import sys
import textwrap
import time as clock
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from liaison import measure
from liaison.measure import MeasureError
from liaison.prbs import PERIOD, prbs10
from liaison.waveform import WaveformError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "long"
PARAMS = BUILD / "params"
DECK = ROOT / "benches" / "long" / "prbs.sp"
OSDI = ROOT / "build" / "model" / "liaison.osdi"
LIMITS = ROOT / "signoff" / "liaison.limits.toml"
DOCUMENT = ROOT / "doc" / "long.rst"
WIDTH = 96

CORNERS = ("tt", "slow_cold", "fast_hot")
RATES = (5e6, 10e6)
SEED = PERIOD

# pattern timing
RAMP = 20e-9
LEAD = 1e-6
PREFIX = 32
SUFFIX = 8
EDGE = 0.2e-9
STEP = 0.5e-9

# spectrum
RBW_SHARE = 0.05
LEVEL_DBC = -20.0
SPAN_SAVED = 50e6
PERIODIC_TOLERANCE = 1e-2

# inputs of the model bench; its parameters are reused only when newer than all of them
PARAMS_INPUTS = ("model/liaison.va", "build/model/liaison.osdi", "benches/model/*",
                 "liaison/model_bench.py", "liaison/envelope.py", "liaison/describing.py",
                 "liaison/measure.py", "liaison/waveform.py", "cells/*.spice",
                 "benches/fixture.spice", "build/layout/liaison.gds", "signoff/liaison.toml",
                 "signoff/liaison.limits.toml")
REUSE_RULE = ("``make long`` reuses such a run when the model bench finished at every corner "
              "(its command.log gives pout_error_db) and every parameters.spice is newer than "
              "model/liaison.va and its compiled model, the decks in benches/model, the model "
              "bench's Python code, the cells, benches/fixture.spice, the drawn macro and the "
              "sign-off configuration. The option --fresh runs it anyway.")
BENCH_DONE = re.compile(r"^pout_error_db = \S+$", re.MULTILINE)


class LongError(Exception):
    """A run that failed or left no usable result."""


# Spectrum

@dataclass(frozen=True)
class Spectrum:
    """Lines of a periodic envelope: offsets from the carrier in Hz and line amplitudes in V."""

    offsets: np.ndarray
    amplitudes: np.ndarray

    @property
    def spacing(self) -> float:
        return float(self.offsets[1] - self.offsets[0])

    @property
    def carrier(self) -> float:
        return float(self.amplitudes[np.argmin(np.abs(self.offsets))])


@dataclass(frozen=True)
class Occupied:
    """Occupied bandwidth in Hz, its edges as offsets from the carrier, and the trace."""

    bandwidth: float
    low: float
    high: float
    rbw: float
    trace_dbc: np.ndarray


def keyed_spectrum(time, amplitude, start: float, stop: float, step: float = STEP) -> Spectrum:
    """Line spectrum around the carrier of a(t) cos(2 pi f t), from a(t) over one period.

    The window is rectangular and must span exactly one period of the pattern, so that
    every DFT bin is a line of the periodic signal and nothing leaks between them.
    """
    time = np.asarray(time, dtype=float)
    amplitude = np.asarray(amplitude, dtype=float)
    if time.size < 2 or time.shape != amplitude.shape:
        raise MeasureError("spectrum: time and envelope must be equal vectors of 2 or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(amplitude))):
        raise MeasureError("spectrum: the record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("spectrum: time does not increase")
    if start < time[0] or stop > time[-1] + 1e-3 * step or stop <= start:
        raise MeasureError(f"spectrum: window {start:.6g} to {stop:.6g} s is not inside the "
                           f"record ({time[0]:.6g} to {time[-1]:.6g} s)")
    count = (stop - start) / step
    if abs(count - round(count)) > 1e-6 * count or round(count) < 8:
        raise MeasureError(f"spectrum: the window holds {count:.6g} steps, not a whole number")
    count = int(round(count))

    # one period on the grid, checked for periodicity
    grid = start + step * np.arange(count + 1)
    samples = np.interp(grid, time, amplitude)
    peak = float(np.max(np.abs(samples)))
    if peak <= 0:
        raise MeasureError("spectrum: the envelope is zero over the window")
    if abs(samples[-1] - samples[0]) > PERIODIC_TOLERANCE * peak:
        raise MeasureError(f"spectrum: the envelope is {samples[0]:.4g} V at the window's start "
                           f"and {samples[-1]:.4g} V at its end, so the window is not one period")

    # a(t) = sum X_k exp(j 2 pi k t / T), and the RF line at f + k / T has amplitude |X_k|
    lines = np.fft.fftshift(np.fft.fft(samples[:-1]) / count)
    offsets = np.fft.fftshift(np.fft.fftfreq(count, step))
    return Spectrum(offsets, np.abs(lines))


def occupied_bandwidth(spectrum: Spectrum, rbw: float, level_dbc: float = LEVEL_DBC) -> Occupied:
    """Span between the outermost offsets where the trace is within level_dbc of the carrier.

    The trace is the power in a rectangular resolution filter of width rbw centred on each
    line. The reference (0 dBc) is the discrete carrier line alone, the zero-offset line.
    """
    offsets, power = spectrum.offsets, spectrum.amplitudes ** 2
    if offsets.size < 3:
        raise MeasureError("spectrum: fewer than 3 lines")
    spacing = spectrum.spacing
    half = int(round(0.5 * (rbw / spacing - 1)))
    if half < 1:
        raise MeasureError(f"spectrum: the {rbw:.4g} Hz resolution bandwidth is narrower than "
                           f"3 lines of {spacing:.4g} Hz")
    carrier = spectrum.carrier ** 2
    if not carrier > 0:
        raise MeasureError("spectrum: there is no carrier line")

    trace = np.convolve(power, np.ones(2 * half + 1), mode="same")
    trace_dbc = 10 * np.log10(np.maximum(trace, 1e-300) / carrier)
    inside = np.flatnonzero(trace_dbc >= level_dbc)
    if inside[0] <= half or inside[-1] >= offsets.size - 1 - half:
        raise MeasureError(f"spectrum: the trace is within {-level_dbc:g} dB of the carrier out "
                           "to the edge of the analysed span")
    low, high = float(offsets[inside[0]]), float(offsets[inside[-1]])
    return Occupied(high - low, low, high, (2 * half + 1) * spacing, trace_dbc)


# Keying

@dataclass(frozen=True)
class Keying:
    bit_errors: int
    one_level: float
    sent: np.ndarray


def keying(time, amplitude, data, bits, start: float, period: float,
           floor: float = measure.CARRIER_FLOOR) -> Keying:
    """Bit errors and the one level of the model envelope against the pattern."""
    bits = np.asarray(bits, dtype=int)
    count = bits.size
    sent = measure.sent_bits(time, data, start, period, count)
    wrong = np.flatnonzero(sent != bits)
    if wrong.size:
        raise MeasureError(f"the data in the record differs from the pattern at bit {wrong[0]} "
                           f"and {wrong.size - 1} more")

    level = measure.one_level(time, amplitude, sent, start, period)
    if level < floor:
        raise MeasureError(f"no carrier: one level {level:.3g} V is below the {floor:.3g} V floor")
    received = measure.received_bits(time, amplitude, level, start, period, count)
    errors = measure.bit_errors(sent, received, time, amplitude, start, period, floor)
    return Keying(errors, level, sent)


def edge_timing(time, amplitude, data, level: float, start: float, period: float,
                count: int) -> tuple[float, float, int]:
    """Worst rise and fall over the data edges that begin a bit, and the number of edges."""
    rising, falling = measure.logic_edges(time, data)
    lower, upper = start - 0.5 * period, start + (count - 0.5) * period
    rises = rising[(rising >= lower) & (rising < upper)]
    falls = falling[(falling >= lower) & (falling < upper)]
    if not rises.size or not falls.size:
        raise MeasureError("no edge: the data has no rising or no falling edge in the pattern")

    def limit(edge):
        later = rising[rising > edge]
        return later[0] if later.size else time[-1]

    rise = max(measure.first_reach(time, amplitude, 0.9 * level, edge, limit(edge)) - edge
               for edge in rises)
    fall = max(measure.last_leave(time, amplitude, 0.1 * level, edge, limit(edge)) - edge
               for edge in falls)
    return float(rise), float(fall), int(rises.size + falls.size)


# Model parameters

def params_folder(corner: str) -> Path:
    return PARAMS / "spec" / "model" / corner


def params_command(corners, jobs: int) -> list[str]:
    return ["signoff", "sim", "signoff/liaison.toml", "model", "--corner", ",".join(corners),
            "--samples", "0", "-j", str(jobs), "--out", "build/long/params"]


def params_inputs() -> list[Path]:
    found = []
    for pattern in PARAMS_INPUTS:
        matches = sorted(ROOT.glob(pattern))
        if not matches:
            raise LongError(f"{pattern} is missing, so the parameters cannot be judged current")
        found += matches
    return found


def bench_done(corner: str) -> bool:
    log = params_folder(corner) / "command.log"
    return ((params_folder(corner) / "parameters.spice").is_file() and log.is_file()
            and BENCH_DONE.search(log.read_text(errors="replace")) is not None)


def params_current(corners) -> tuple[bool, str]:
    """Whether every corner has finished model parameters newer than the bench's inputs."""
    newest = max(path.stat().st_mtime for path in params_inputs())
    for corner in corners:
        if not bench_done(corner):
            return False, f"no finished model bench at {corner}"
        if (params_folder(corner) / "parameters.spice").stat().st_mtime <= newest:
            return False, f"the parameters at {corner} are older than the model bench's inputs"
    return True, "every corner's parameters are newer than the model bench's inputs"


def read_parameters(path: Path) -> dict[str, float]:
    """Supply and model parameters of a parameters.spice."""
    if not path.is_file():
        raise LongError(f"{path} is missing")
    text = path.read_text()
    values = {}
    supply = re.findall(r"^\.param vdd=(\S+)\s*$", text, re.MULTILINE)
    if len(supply) != 1:
        raise LongError(f"{path}: the supply is set {len(supply)} times, expected once")
    values["vdd"] = supply[0]
    for name, value in re.findall(r"^\+ (\w+)=(\S+)\s*$", text, re.MULTILINE):
        values[name] = value
    try:
        parsed = {name: float(value) for name, value in values.items()}
    except ValueError as error:
        raise LongError(f"{path}: {error}") from None
    for name in ("vdd", "frequency"):
        if name not in parsed or not math.isfinite(parsed[name]) or parsed[name] <= 0:
            raise LongError(f"{path}: no usable {name}")
    return parsed


def bench_figure(corner: str, name: str) -> float:
    text = (params_folder(corner) / "command.log").read_text(errors="replace")
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise LongError(f"the model bench at {corner} prints {name} {len(found)} times")
    return float(found[0])


# Decks

def rate_name(rate: float) -> str:
    return f"{rate / 1e6:g}mbps"


def timing(rate: float) -> dict[str, float]:
    period = 1.0 / rate
    start = LEAD + PREFIX * period
    return {"period": period, "start": start, "stop": start + PERIOD * period,
            "key_stop": start + (PERIOD + SUFFIX) * period}


def pattern_source(bits, rate: float) -> str:
    """DATA as a PWL source: the period's last bits, the whole period, then its first bits."""
    bits = np.asarray(bits, dtype=int)
    keyed = np.concatenate((bits[-PREFIX:], bits, bits[:SUFFIX]))
    period = 1.0 / rate
    points = [(0.0, 0)]
    level = 0
    for number, bit in enumerate(keyed):
        if bit != level:
            edge = LEAD + number * period
            points += [(edge - EDGE / 2, level), (edge + EDGE / 2, bit)]
            level = bit
    body = [f"+ {time * 1e9:.4f}n {'{vdd}' if value else '0'}" for time, value in points]
    return "VDATA DATA 0 pwl(\n" + "\n".join(body) + "\n+ )\n"


def write_run(folder: Path, corner: str, rate: float, bits) -> None:
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("prbs.txt", "prbs.log"):
        (folder / stale).unlink(missing_ok=True)
    shutil.copy(DECK, folder / DECK.name)
    shutil.copy(params_folder(corner) / "parameters.spice", folder / "parameters.spice")
    times = timing(rate)
    (folder / "pattern.spice").write_text(
        f"* PRBS-10 at {rate / 1e6:g} Mb/s, generated by python3 -m liaison.long\n"
        f".param tramp={RAMP * 1e9:g}n key_stop={times['key_stop'] * 1e9:.4f}n\n"
        + pattern_source(bits, rate))

    # The compiled model is loaded by its absolute path, found at run time.
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset norefvalue\nosdi '{OSDI}'\n")


def ngspice(folder: Path) -> None:
    log = folder / "prbs.log"
    with log.open("w") as out:
        done = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode:
        raise LongError(f"ngspice exited with {done.returncode}; see {log.relative_to(ROOT)}")
    if re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise LongError(f"ngspice reported an error; see {log.relative_to(ROOT)}")


# Analysis

def analyse(folder: Path, bits, rate: float, frequency: float) -> dict:
    """Figures of one run folder, and its spectrum trace near the carrier in spectrum.txt.

    A figure that cannot be measured is left out and its reason listed under "problems".
    """
    table = read_wrdata(folder / "prbs.txt")
    times = timing(rate)
    amplitude, data = table["amp"], table["data"]
    keyed = keying(table.time, amplitude, data, bits, times["start"], times["period"])
    figures = {"bit_errors": keyed.bit_errors, "bits": int(np.size(bits)),
               "one_level_dbm": measure.power_dbm(keyed.one_level)}
    problems = []

    try:
        rise, fall, edges = edge_timing(table.time, amplitude, data, keyed.one_level,
                                        times["start"], times["period"], np.size(bits))
        figures.update(rise_ns=rise * 1e9, fall_ns=fall * 1e9, edges=edges)
    except MeasureError as error:
        problems.append(f"rise and fall: {error}")

    try:
        spectrum = keyed_spectrum(table.time, amplitude, times["start"], times["stop"])
        occupied = occupied_bandwidth(spectrum, RBW_SHARE * rate)
        near = np.abs(spectrum.offsets) <= SPAN_SAVED
        np.savetxt(folder / "spectrum.txt",
                   np.column_stack(((frequency + spectrum.offsets[near]) / 1e6,
                                    occupied.trace_dbc[near])),
                   fmt="%.6f %.3f", header="frequency_mhz trace_dbc")
        figures.update(carrier_line_dbm=measure.power_dbm(spectrum.carrier),
                       obw_mhz=occupied.bandwidth / 1e6, obw_low_mhz=occupied.low / 1e6,
                       obw_high_mhz=occupied.high / 1e6, rbw_khz=occupied.rbw / 1e3)
    except MeasureError as error:
        problems.append(f"spectrum: {error}")
    figures["problems"] = problems
    return figures


def run_one(corner: str, rate: float, bits, frequency: float) -> dict:
    folder = BUILD / corner / rate_name(rate)
    write_run(folder, corner, rate, bits)
    ngspice(folder)
    return analyse(folder, bits, rate, frequency)


# Record

def limits() -> dict[str, tuple[str, float]]:
    """The specification's limits on the figures shown, by row name."""
    rows = {spec["name"]: spec for spec in tomllib.loads(LIMITS.read_text()).get("spec", [])}
    wanted = {"envelope_rise": "max", "envelope_fall": "max", "function": "max",
              "output_power": "min", "rate_10mbps": "max"}
    found = {}
    for name, side in wanted.items():
        if name not in rows or side not in rows[name]:
            raise LongError(f"{LIMITS.relative_to(ROOT)} has no {side} in the row {name}")
        found[name] = (side, float(rows[name][side]))
    return found


def shown(value, digits: int = 1) -> str:
    return str(value) if isinstance(value, int) else f"{value:.{digits}f}"


def list_table(header: list[str], rows: list[list[str]]) -> list[str]:
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append("   * - " + row[0])
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def unmet(results: dict, bounds: dict) -> list[str]:
    """Figures outside the specification's limits: the 5 Mb/s rows, and 10 Mb/s at tt."""
    checks = {"5 Mb/s": [("bit_errors", "function", "bit errors"),
                         ("rise_ns", "envelope_rise", "rise"),
                         ("fall_ns", "envelope_fall", "fall"),
                         ("one_level_dbm", "output_power", "one level")],
              "10 Mb/s": [("bit_errors", "rate_10mbps", "bit errors")]}
    found = []
    for corner, rates in results.items():
        for rate, figures in rates.items():
            for key, row, label in checks.get(rate, []):
                if key not in figures or (row == "rate_10mbps" and corner != "tt"):
                    continue
                side, bound = bounds[row]
                value = figures[key]
                if (side == "max" and value > bound) or (side == "min" and value < bound):
                    found.append(f"{corner}, {rate}: {label} {shown(figures[key], 2)}, the row "
                                 f"{row} asks for {'at most' if side == 'max' else 'at least'} "
                                 f"{bound:g}")
    return found


def paragraph(text: str) -> list[str]:
    return textwrap.wrap(text, WIDTH, break_on_hyphens=False) + [""]


def bullets(items: list[str]) -> list[str]:
    lines = []
    for item in items:
        lines += textwrap.wrap(item, WIDTH, initial_indent="- ", subsequent_indent="  ",
                               break_on_hyphens=False)
    return lines + [""]


def document(results: dict, carriers: dict, failures: list[str], runs: dict) -> str:
    bounds = limits()
    rbw_lines = 2 * int(round(0.5 * (RBW_SHARE * PERIOD - 1))) + 1
    out = [".. Generated by make long (python3 -m liaison.long); do not edit.", "",
           "Long records on the envelope model", "=" * 34, ""]
    out += paragraph(
        "A 1023-bit pattern takes 205 us at 5 Mb/s, far longer than a transistor-level run "
        "can take in CI, so these records are made on the envelope model instead. At each "
        "signed corner the model takes its parameters from the model bench, which fits them "
        "to block runs on the extracted macro, and a PRBS-10 pattern keys it at 5 Mb/s and at "
        "10 Mb/s. V(AMP) of the model is the carrier amplitude at the antenna, so every "
        "figure below is read from it directly.")

    out += ["Run", "---", ""]
    written = (f"``make long``, which runs ``{runs['command']}``," if runs["make"]
               else f"``{runs['command']}``")
    out += paragraph(f"This record was written by {written} at the corners "
                     f"{', '.join(runs['corners'])}. The model parameters come from")
    out += [f"``{runs['params']}``", ""]
    out += paragraph(runs["params_note"])
    out += paragraph(
        "Each pattern then runs as ``ngspice -b prbs.sp`` (deck ``benches/long/prbs.sp``) in "
        "``build/long/CORNER/RATE/``, with the pattern typed out into ``pattern.spice`` "
        "there. The figures are also kept in ``build/long/results.json`` and the spectrum "
        "traces in ``spectrum.txt`` of each run folder.")

    out += ["Pattern", "-------", ""]
    out += paragraph(
        "The pattern is PRBS-10 with the polynomial x^10 + x^7 + 1, so each bit is "
        "b[n] = b[n-3] xor b[n-10]. The seed sets b[0] to b[9] to one (seed word "
        f"{SEED:010b}b), and the period is 1023 bits with 512 ones, beginning with the run "
        f"of ten ones. The supply ramps in {RAMP * 1e9:g} ns with PD and DATA low, and the "
        f"bias settles for {LEAD * 1e6:g} us. DATA then sends the last {PREFIX} bits of the "
        f"period, the whole period and its first {SUFFIX} bits, with {EDGE * 1e9:g} ns "
        "edges. Only the whole period is measured, so the envelope has the same history at "
        f"both ends of it. The transient writes on a fixed {STEP * 1e9:g} ns grid with "
        "internal steps of at most 50 ps, as in the model bench, and nothing in the run is "
        "random.")

    out += ["Definitions", "-----------", ""]
    out += bullets([
        "Bits sent: DATA at each bit centre against the midpoint of its swing. They must "
        "equal the pattern, or the run fails.",
        "One level: median envelope over the second half of every one that follows a one, "
        "given in dBm as a sine of that amplitude into 50 ohm.",
        "Bits received: the envelope at 80% of each bit against half the one level, as in "
        "the sign-off benches. A sent one whose envelope never exceeds 1 mV also counts as "
        "an error.",
        "Rise: from each rising DATA edge to the envelope first reaching 90% of the one "
        "level. Fall: from each falling DATA edge to the envelope staying below 10% of it. "
        "Both are searched up to the next rising edge, and the tables give the worst edge "
        "of the period.",
        "Spectrum: the keyed carrier is v(t) = a(t) cos(2 pi f t), with a(t) the model's "
        "V(AMP) and f its ``frequency`` parameter, so its spectrum around f is that of "
        "a(t). a(t) is transformed over exactly one period of the pattern with a "
        "rectangular window. Because the record is periodic there, every bin is a true "
        "line of the signal, spaced by the bit rate over 1023 (4.9 kHz at 5 Mb/s), with no "
        "leakage. The line at f + k/T has the amplitude |X_k| of the Fourier series of "
        "a(t), T being the period of the pattern.",
        f"Resolution bandwidth: a rectangular filter of {rbw_lines} lines, "
        f"{100 * rbw_lines / PERIOD:.2f}% of the bit rate "
        f"({rbw_lines * 5e6 / PERIOD / 1e3:.0f} kHz at 5 Mb/s and "
        f"{rbw_lines * 10e6 / PERIOD / 1e3:.0f} kHz at 10 Mb/s), centred on each line. The "
        "trace is the power of the lines inside it.",
        "Carrier line: the line at f, |X_0|, the mean of a(t). It alone is the 0 dBc "
        "reference. It is not removed from the trace, so the trace is within 20 dB of the "
        "carrier at least over the resolution bandwidth around f.",
        "Occupied bandwidth at -20 dBc: the span between the outermost lines whose trace "
        "is at -20 dBc or above.",
    ])
    out += paragraph(
        "The occupied bandwidth depends on the resolution bandwidth, because the carrier "
        "line is discrete and the sidebands are a density. An ideal keyed square wave with "
        "the same settings gives 1.28 times the bit rate, and a narrower filter gives less. "
        "The model gives out the amplitude alone, so the spectrum is taken at the fixed "
        "``frequency``. The pull of the carrier while the oscillator starts, its phase noise "
        "and its harmonics are therefore missing from it.")

    out += ["Results", "-------", ""]
    out += paragraph(
        "The last column gives the specification's limit and its row. These rows hold the "
        "5 Mb/s pattern. At 10 Mb/s the specification asks only for no bit errors at tt "
        f"(row rate_10mbps, at most {bounds['rate_10mbps'][1]:g}, a stretch goal), and it "
        "sets no limit on the occupied bandwidth. A figure that could not be measured reads "
        "failed, with its reason under Failures.")
    out += paragraph(
        "The model bench also keys a single one on the transistors and on the model, and "
        "its figures from the same run are quoted for each corner, because the model's "
        "rise and carrier frequency differ from those of the transistors.")

    rate_names = [f"{rate / 1e6:g} Mb/s" for rate in RATES]
    for corner in runs["corners"]:
        out += [corner, "~" * len(corner), ""]
        carrier = carriers.get(corner)
        if carrier:
            out += paragraph(
                f"The model's carrier is {carrier['model_mhz']:.1f} MHz (its ``frequency`` "
                "parameter, at the untrimmed code 1000b), and the transistors keyed "
                f"{carrier['transistor_mhz']:.1f} MHz in the model bench. There a single one "
                f"rose in {carrier['rise_ns']:.1f} ns on the model and in "
                f"{carrier['rise_transistor_ns']:.1f} ns on the transistors."
                + (f" The model's running frequency starts from {carrier['start_mhz']:.1f} MHz "
                   "(``frequency_start``) while the oscillation grows."
                   if "start_mhz" in carrier else ""))
        else:
            out += paragraph("The model bench's figures were not read (see Failures).")
        figures = results.get(corner, {})

        def cell(rate, key, digits=1):
            values = figures.get(rate)
            return shown(values[key], digits) if values and key in values else "failed"

        errors = [cell(rate, "bit_errors") for rate in rate_names]
        rows = [
            ["Bit errors"] + [value if value == "failed" else f"{value} of {PERIOD}"
                              for value in errors]
            + [f"at most {bounds['function'][1]:g} (function)"],
            ["Worst rise (ns)"] + [cell(rate, "rise_ns") for rate in rate_names]
            + [f"at most {bounds['envelope_rise'][1]:g} (envelope_rise)"],
            ["Worst fall (ns)"] + [cell(rate, "fall_ns") for rate in rate_names]
            + [f"at most {bounds['envelope_fall'][1]:g} (envelope_fall)"],
            ["One level (dBm)"] + [cell(rate, "one_level_dbm", 2) for rate in rate_names]
            + [f"at least {bounds['output_power'][1]:g} (output_power)"],
            ["Carrier line (dBm)"] + [cell(rate, "carrier_line_dbm", 2) for rate in rate_names]
            + ["none"],
            ["Occupied bandwidth at -20 dBc (MHz)"]
            + [cell(rate, "obw_mhz", 2) for rate in rate_names] + ["none"],
            ["Model carrier, code 1000b (MHz)"]
            + [f"{carrier['model_mhz']:.1f}" if carrier else "failed" for rate in rate_names]
            + ["none at this code"],
        ]
        out += list_table(["Figure"] + rate_names + ["Limit at 5 Mb/s"], rows)

    out += ["Failures", "--------", ""]
    over = unmet(results, bounds)
    if not failures and not over:
        out += paragraph("Every run finished and every figure was measured. No figure is "
                         "outside the specification's limits.")
    if failures:
        out += bullets(failures)
    if over:
        out += paragraph("Figures outside the specification's limits:")
        out += bullets(over)
    return "\n".join(out).rstrip() + "\n"


# Runner

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m liaison.long",
                                     description="PRBS-10 records on the envelope model")
    parser.add_argument("--corner", default=",".join(CORNERS))
    parser.add_argument("-j", "--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--fresh", action="store_true",
                        help="run the model bench even when its parameters are current")
    args = parser.parse_args(argv)
    corners = [name for name in args.corner.split(",") if name]
    unknown = [name for name in corners if name not in CORNERS]
    if unknown or not corners:
        parser.error(f"corners are {', '.join(CORNERS)}, not {args.corner!r}")
    BUILD.mkdir(parents=True, exist_ok=True)

    failures: list[str] = []
    command = params_command(corners, args.jobs)
    options = sys.argv[1:] if argv is None else argv
    runs = {"command": shlex.join(["python3", "-m", "liaison.long"] + options),
            "make": not options,
            "corners": corners, "params": shlex.join(command)}

    # model parameters
    try:
        current, reason = params_current(corners)
    except LongError as error:
        current, reason = False, str(error)
    if current and not args.fresh:
        runs["params_note"] = "The run in build/long/params was reused. " + REUSE_RULE
        print(f"long: reusing build/long/params ({reason})")
    else:
        print(f"long: {shlex.join(command)} ({'forced' if args.fresh else reason})", flush=True)
        began = clock.time()
        try:
            with (BUILD / "params.log").open("w") as log:
                done = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
            if done.returncode:
                failures.append(f"the model bench exited with {done.returncode} "
                                "(build/long/params.log)")
        except OSError as error:
            failures.append(f"the model bench did not start: {error}")
        runs["params_note"] = "That run was made for this record. " + REUSE_RULE

        # Parameters left from an earlier run must not pass for this one's.
        for corner in corners:
            path = params_folder(corner) / "parameters.spice"
            if path.is_file() and path.stat().st_mtime < began:
                path.unlink()

    carriers, model_params = {}, {}
    for corner in corners:
        try:
            if not bench_done(corner):
                raise LongError("the model bench did not finish, see its command.log")
            model_params[corner] = read_parameters(params_folder(corner) / "parameters.spice")
            carriers[corner] = {"model_mhz": model_params[corner]["frequency"] / 1e6,
                                "transistor_mhz": bench_figure(corner, "carrier_transistor_mhz"),
                                "rise_ns": bench_figure(corner, "rise_ns"),
                                "rise_transistor_ns": bench_figure(corner, "rise_transistor_ns")}
            if "frequency_start" in model_params[corner]:
                carriers[corner]["start_mhz"] = model_params[corner]["frequency_start"] / 1e6
        except (LongError, OSError, ValueError) as error:
            failures.append(f"{corner}: model parameters: {error}")

    # patterns, two ngspice runs at a time
    bits = prbs10(PERIOD, SEED)
    jobs = [(corner, rate) for corner in corners if corner in model_params for rate in RATES]
    results: dict[str, dict[str, dict]] = {corner: {} for corner in corners}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {job: pool.submit(run_one, job[0], job[1], bits,
                                    model_params[job[0]]["frequency"]) for job in jobs}
        for (corner, rate), future in futures.items():
            label = f"{corner}, {rate / 1e6:g} Mb/s"
            try:
                results[corner][f"{rate / 1e6:g} Mb/s"] = future.result()
            except (LongError, MeasureError, WaveformError, OSError, ValueError) as error:
                failures.append(f"{label}: {error}")
                print(f"long: {label}: {error}", file=sys.stderr)
                continue
            figures = results[corner][f"{rate / 1e6:g} Mb/s"]
            for problem in figures["problems"]:
                failures.append(f"{label}: {problem}")
                print(f"long: {label}: {problem}", file=sys.stderr)
            print(f"long: {label}: " + ", ".join(f"{name} = {value:.6g}"
                                                 for name, value in figures.items()
                                                 if name != "problems"))

    # record
    (BUILD / "results.json").write_text(json.dumps(
        {"runs": runs, "carriers": carriers, "results": results, "failures": failures},
        indent=1) + "\n")
    try:
        DOCUMENT.write_text(document(results, carriers, failures, runs))
    except (LongError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"long: {DOCUMENT.relative_to(ROOT)} not written: {error}", file=sys.stderr)
        return 1
    print(f"long: wrote {DOCUMENT.relative_to(ROOT)}" + (f", {len(failures)} failure(s)"
                                                         if failures else ""))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
