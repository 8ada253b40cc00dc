"""PRBS-10 records, keyed spectra and calibrations on the envelope model, too long for CI; writes
doc/long.rst."""

from __future__ import annotations

import argparse
import json
import math
import os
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

from liaison import fcal_bench, measure, model_bench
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


# Calibration

CALIBRATION_DECK = ROOT / "benches" / "long" / "calibration.sp"
FCAL_DECKS = ROOT / "benches" / "fcal"
RTL = ROOT / "rtl" / "fcal.sv"
TRIM_BANK = ROOT / "cells" / "trim_bank.spice"
HOT_PARAMS = BUILD / "params_hot"
REFERENCE = 32768.0
WINDOW = 0
TARGET = 405e6
START_CODE = 8
SAMPLES = 10
MISMATCH_SEED = 14
HOT = 105
BITS = 4


def kit_file(name: str) -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LongError("PDK_ROOT is not set, so the kit's MIM mismatch cannot be read")
    return Path(root) / "sky130A" / "libs.tech" / "combined" / "continuous" / name


def kit_mim_mismatch() -> tuple[float, float]:
    """The kit's MIM mismatch coefficient (relative, times um) and its width bias in um."""
    found = re.findall(r"sw_mm_cmim\s*=\s*(\S+)", kit_file("models_global.spice").read_text())
    bias = re.findall(r"sw_cap_mim_dw\s*=\s*\{(\S+?)\+corner_factor",
                      kit_file("parameters_cap_nom.spice").read_text())
    if len(found) != 1 or len(bias) != 1:
        raise LongError("the kit does not give sw_mm_cmim and sw_cap_mim_dw once each")
    return float(found[0]), float(bias[0]) * 1e6


def bit_sigmas(bank: str, coefficient: float, bias: float) -> np.ndarray:
    """Relative sigma of each trim bit's capacitance, bits 0 to 3, from its MIM units.

    The kit draws each unit with sigma coefficient / sqrt(area), so a bit of several units has
    coefficient / sqrt(total area).
    """
    units = re.findall(r"^XCAP(\d)[A-Z]\s+PLATE(\d)\s+S\s+sky130_fd_pr__cap_mim_m3_1\s+"
                       r"w=(\S+)\s+l=(\S+)\s*$", bank, re.MULTILINE)
    areas = np.zeros(BITS)
    for bit, plate, width, length in units:
        if bit != plate or int(bit) >= BITS:
            raise LongError(f"the unit XCAP{bit} sits on PLATE{plate}")
        areas[int(bit)] += (float(width) + bias) * (float(length) + bias)
    if not np.all(areas > 0):
        raise LongError("the trim bank lacks the MIM units of a bit")
    return coefficient / np.sqrt(areas)


def mismatched_law(carriers, deviations) -> np.ndarray:
    """The law with each bit's capacitance off by a relative deviation.

    A bit's share of 1/f^2 is the mean step that it makes between codes, so a deviation of
    that bit adds its share times the deviation at every code that sets it, as the law's own
    shift is added.
    """
    carriers = np.asarray(carriers, dtype=float)
    deviations = np.asarray(deviations, dtype=float)
    codes = 2 ** BITS
    if carriers.shape != (codes,) or deviations.shape != (BITS,):
        raise LongError("the law needs 16 carriers and 4 bit deviations")
    if not (np.all(np.isfinite(carriers)) and np.all(carriers > 0)
            and np.all(np.isfinite(deviations))):
        raise LongError("the law or a deviation is not a finite number")
    inverse = 1 / carriers ** 2
    shifted = inverse.copy()
    for bit in range(BITS):
        setting = np.array([code for code in range(codes) if code >> bit & 1])
        share = float(np.mean(inverse[setting] - inverse[setting ^ (1 << bit)]))
        shifted[setting] += deviations[bit] * share
    return 1 / np.sqrt(shifted)


def law_of(parameters: dict[str, float]) -> np.ndarray:
    try:
        return np.array([parameters[f"carrier{code}"] for code in range(2 ** BITS)])
    except KeyError as missing:
        raise LongError(f"the model parameters give no {missing}") from None


def write_calibration(folder: Path, parameters: dict[str, float], carriers,
                      start: int) -> None:
    """A calibration run folder: the model at this law, fcal compiled, the deck."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    model = {name: value for name, value in parameters.items() if name != "vdd"}
    model.update({f"carrier{code}": float(value) for code, value in enumerate(carriers)})
    model_bench.write_parameters(folder, parameters["vdd"], model)
    for name in ("calibration.spice", "controller.spice", "fcal_pins.sv"):
        shutil.copy(FCAL_DECKS / name, folder / name)
    shutil.copy(CALIBRATION_DECK, folder / CALIBRATION_DECK.name)
    search = fcal_bench.Search(REFERENCE, WINDOW, round(TARGET * 2 ** WINDOW
                                                        / (fcal_bench.DIVISION * REFERENCE)))
    (folder / "run.spice").write_text(
        f".param fref={search.reference:g} window={search.window} target={search.target} "
        f"trim_in={start}\n")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset norefvalue\nosdi '{OSDI}'\n")
    built = subprocess.run(["iverilog", "-g2012", "-o", "fcal_pins", "fcal_pins.sv", str(RTL)],
                           cwd=folder, capture_output=True, text=True)
    if built.returncode:
        raise LongError(f"iverilog failed: {built.stdout}{built.stderr}")


def calibrate(folder: Path, carriers) -> dict:
    """Run one calibration folder and judge its code against the law."""
    log = folder / "calibration.log"
    with log.open("w") as out:
        process = subprocess.Popen(["ngspice", "-b", CALIBRATION_DECK.name], cwd=folder,
                                   stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    names = ["code_start", "done_first", "code_first", "error_first", "cal_en_first"]
    values = fcal_bench.read_measures(text, names)
    search = fcal_bench.Search(REFERENCE, WINDOW, round(TARGET * 2 ** WINDOW
                                                        / (fcal_bench.DIVISION * REFERENCE)))
    expected = sorted(fcal_bench.expected_codes(carriers, search))
    result = {"cpu_s": usage.ru_utime + usage.ru_stime, "expected": expected, "problems": []}
    if process.returncode:
        result["problems"].append(f"ngspice exited with {process.returncode}; see "
                                  f"{log.relative_to(ROOT)}")
    missing = [name for name in names if name not in values]
    if missing:
        result["problems"].append(f"no {', '.join(missing)} in {log.relative_to(ROOT)}")
    if "code_first" in values:
        code = int(round(values["code_first"]))
        result.update(code=code, carrier_mhz=float(carriers[code]) / 1e6,
                      error_mhz=(float(carriers[code]) - TARGET) / 1e6)
        if code not in expected:
            result["problems"].append(f"code {code} found, the law gives {expected}")
    if "done_first" in values:
        result["done_us"] = values["done_first"] * 1e6
    if "code_start" in values:
        result["start"] = int(round(values["code_start"]))
    if values.get("error_first", 0.0) > 0.5 * float(parameters_vdd(folder)):
        result["problems"].append("ERROR is high after the calibration")
    return result


def parameters_vdd(folder: Path) -> float:
    return read_parameters(folder / "parameters.spice")["vdd"]


def hot_params_command() -> list[str]:
    return ["signoff", "sim", "signoff/liaison.toml", "model", "--corner", "tt", "--at",
            f"temp={HOT}", "--samples", "0", "-j", "1", "--out", str(HOT_PARAMS.relative_to(ROOT))]


def hot_parameters() -> Path:
    found = sorted(HOT_PARAMS.glob("spec/model/**/parameters.spice"))
    if len(found) != 1:
        raise LongError(f"the model bench at {HOT} C left {len(found)} parameters.spice, "
                        "expected one")
    return found[0]


def calibrations(model_params: dict[str, dict[str, float]], jobs: int,
                 failures: list[str]) -> dict:
    """Calibrations at each corner, over mismatch samples of the law at tt, and at 105 C."""
    out = {"runs": {}, "notes": {}}
    plans = {}
    for corner, parameters in model_params.items():
        plans[corner] = (parameters, law_of(parameters), START_CODE)
    if "tt" in model_params:
        coefficient, bias = kit_mim_mismatch()
        sigmas = bit_sigmas(TRIM_BANK.read_text(), coefficient, bias)
        draws = np.random.default_rng(MISMATCH_SEED).normal(0.0, sigmas, size=(SAMPLES, BITS))
        out["notes"].update(sigmas_pct=(100 * sigmas).tolist(), coefficient=coefficient,
                            bias_um=bias, seed=MISMATCH_SEED)
        law = law_of(model_params["tt"])
        for number, deviations in enumerate(draws, start=1):
            plans[f"tt, sample {number}"] = (model_params["tt"],
                                             mismatched_law(law, deviations), START_CODE)
            out["notes"][f"tt, sample {number}"] = (100 * deviations).tolist()

    def run(name: str, plan) -> dict:
        parameters, carriers, start = plan
        folder = BUILD / "calibration" / re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_")
        write_calibration(folder, parameters, carriers, start)
        result = calibrate(folder, carriers)
        result["law_mhz"] = (np.asarray(carriers) / 1e6).tolist()
        return result

    def collect(name: str, future) -> None:
        try:
            out["runs"][name] = future.result()
        except (LongError, OSError, ValueError) as error:
            failures.append(f"calibration {name}: {error}")
            return
        for problem in out["runs"][name]["problems"]:
            failures.append(f"calibration {name}: {problem}")
        print(f"long: calibration {name}: code {out['runs'][name].get('code')}, expected "
              f"{out['runs'][name]['expected']}", flush=True)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(run, name, plan) for name, plan in plans.items()}
        for name, future in futures.items():
            collect(name, future)

    # 105 C: the law from the model bench at that temperature, starting from the code of 27 C
    found = out["runs"].get("tt", {}).get("code")
    if found is None:
        failures.append("calibration at 105 C: no code from the calibration at tt")
        return out
    print(f"long: {shlex.join(hot_params_command())}", flush=True)
    with (BUILD / "params_hot.log").open("w") as log:
        done = subprocess.run(hot_params_command(), cwd=ROOT, stdout=log,
                              stderr=subprocess.STDOUT)
    try:
        path = hot_parameters()
        if done.returncode and not path.is_file():
            raise LongError(f"the model bench exited with {done.returncode}")
        hot = read_parameters(path)
        name = f"tt at {HOT} C"
        with ThreadPoolExecutor(max_workers=1) as pool:
            collect(name, pool.submit(run, name, (hot, law_of(hot), found)))
        if name in out["runs"]:
            out["runs"][name]["kept_mhz"] = float(law_of(hot)[found]) / 1e6
            out["notes"]["hot_params"] = shlex.join(hot_params_command())
    except (LongError, OSError, ValueError) as error:
        failures.append(f"calibration at {HOT} C: {error} (build/long/params_hot.log)")
    return out


# Calibration of the extracted macro

MACRO_DECK = ROOT / "benches" / "long" / "macro_calibration.sp"
MACRO = ROOT / "build" / "calibrate"
MACRO_PORTS = ("data", "pd", "trim3", "trim2", "trim1", "trim0", "cal_en", "iref", "ant", "lx",
               "div", "vdd", "vss")
MACRO_REFERENCE = 8e6
MACRO_WINDOW = 6
CAL_AT = 2e-6


def fixture_parts(text: str) -> str:
    """The bench fixture less its includes, its macro, its static trim pins and anything on
    CAL_EN or DIV, which the calibration deck drives itself."""
    kept, dropping, instances = [], False, 0
    for line in text.splitlines():
        words = line.split()
        if line.startswith("+"):
            if not dropping:
                kept.append(line)
            continue
        name = words[0].upper() if words else ""
        nodes = {word.upper() for word in words[1:]}
        instances += name == "XDUT"
        dropping = (name in ("XDUT", ".INCLUDE") or re.fullmatch(r"[VR]T[0-3]", name) is not None
                    or (name[:1].isalpha() and bool(nodes & {"CAL_EN", "DIV"})))
        if not dropping:
            kept.append(line)
    if instances != 1:
        raise LongError(f"the fixture instantiates the macro {instances} times, expected once")
    return "\n".join(kept) + "\n"


def macro_ports(netlist: str) -> list[str]:
    lines = netlist.splitlines()
    starts = [index for index, line in enumerate(lines)
              if re.match(r"\.subckt\s+liaison\s", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise LongError(f"the netlist defines the macro {len(starts)} times, expected once")
    ports = lines[starts[0]].split()[2:]
    for line in lines[starts[0] + 1:]:
        if not line.startswith("+"):
            break
        ports += line[1:].split()
    return [port.lower() for port in ports if "=" not in port]


def search_codes(carriers, search: fcal_bench.Search, steps: int) -> int:
    """The code that the law leads to after some bit decisions, the next bit set."""
    code = 0
    for bit in range(3, 3 - steps, -1):
        code |= 1 << bit
        if carriers[code] * 2 ** search.window / (fcal_bench.DIVISION * search.reference) \
                <= search.target:
            code &= ~(1 << bit)
    return code | (1 << (3 - steps)) if steps < 4 else code


def macro_calibration(steps: int) -> int:
    """A calibration on the extracted macro at tt, or its first bit decisions."""
    began = clock.time()
    current, reason = params_current(["tt"])
    if current:
        source = params_folder("tt")
    else:
        command = ["signoff", "sim", "signoff/liaison.toml", "model", "--corner", "tt",
                   "--samples", "0", "-j", "1", "--out", "build/calibrate/params"]
        print(f"calibrate: {shlex.join(command)} ({reason})", flush=True)
        MACRO.mkdir(parents=True, exist_ok=True)
        with (MACRO / "params.log").open("w") as log:
            subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        source = MACRO / "params" / "spec" / "model" / "tt"
    for name in ("cells.spice", "header.spice", "parameters.spice"):
        if not (source / name).is_file():
            raise LongError(f"{(source / name).relative_to(ROOT)} is missing; see the model "
                            "bench's log")
    ports = macro_ports((source / "cells.spice").read_text())
    if ports != list(MACRO_PORTS):
        raise LongError(f"the extracted macro's ports are {' '.join(ports).upper()}, and the "
                        f"deck needs {' '.join(MACRO_PORTS).upper()}")

    folder = MACRO / "run"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in ("cells.spice", "header.spice"):
        shutil.copy(source / name, folder / name)
    init = source.parent.parent.parent / "spice" / ".spiceinit"
    shutil.copy(init, folder / ".spiceinit")
    (folder / "fixture_parts.spice").write_text(
        ".include cells.spice\n" + fixture_parts((ROOT / "benches" / "fixture.spice").read_text()))
    for name in ("controller.spice", "fcal_pins.sv"):
        shutil.copy(FCAL_DECKS / name, folder / name)
    shutil.copy(MACRO_DECK, folder / MACRO_DECK.name)
    target = round(TARGET * 2 ** MACRO_WINDOW / (fcal_bench.DIVISION * MACRO_REFERENCE))
    search = fcal_bench.Search(MACRO_REFERENCE, MACRO_WINDOW, target)
    stop = CAL_AT + steps * 2 * 2 ** MACRO_WINDOW / MACRO_REFERENCE + 1e-6
    vdd = read_parameters(source / "parameters.spice")["vdd"]
    (folder / "run.spice").write_text(
        f".param vdd={vdd:g} fref={MACRO_REFERENCE:g} window={MACRO_WINDOW} target={target} "
        f"trim_in=8 cal_at={CAL_AT:g} stop={stop:g}\n")
    built = subprocess.run(["iverilog", "-g2012", "-o", "fcal_pins", "fcal_pins.sv", str(RTL)],
                           cwd=folder, capture_output=True, text=True)
    if built.returncode:
        raise LongError(f"iverilog failed: {built.stdout}{built.stderr}")

    print(f"calibrate: ngspice -b {MACRO_DECK.name} in {folder.relative_to(ROOT)}, {steps} "
          f"steps to {stop * 1e6:.1f} us", flush=True)
    log = folder / "macro_calibration.log"
    started = clock.time()
    with log.open("w") as out:
        process = subprocess.Popen(["ngspice", "-b", MACRO_DECK.name], cwd=folder, stdout=out,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    names = ["code_end", "busy_end", "done_end", "cal_en_on", "div_span"]
    values = fcal_bench.read_measures(log.read_text(errors="replace"), names)
    law = law_of(read_parameters(source / "parameters.spice"))
    expected = ({search_codes(law, search, steps)} if steps < 5
                else fcal_bench.expected_codes(law, search))
    print(f"calibrate: ngspice exit {os.waitstatus_to_exitcode(status)}, "
          f"{usage.ru_utime + usage.ru_stime:.0f} s CPU, {clock.time() - started:.0f} s wall, "
          f"{clock.time() - began:.0f} s in all")
    for name in names:
        print(f"calibrate: {name} = {values[name]:.6g}" if name in values
              else f"calibrate: {name} failed")
    if "div_span" in values:
        print(f"calibrate: carrier at 1000b {8 * 400 / values['div_span'] / 1e6:.2f} MHz from "
              f"DIV, the model's law gives {law[8] / 1e6:.2f} MHz")
    print(f"calibrate: after {steps} steps the law leads to "
          + " or ".join(f"{code:04b}b" for code in sorted(expected)))
    good = (os.waitstatus_to_exitcode(status) == 0 and len(values) == len(names)
            and round(values["code_end"]) in expected)
    print(f"calibrate: {'code as the law gives' if good else 'FAILED'}")
    return 0 if good else 1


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


def calibration_section(calibration: dict) -> list[str]:
    """Calibration runs as a document section."""
    runs, notes = calibration.get("runs", {}), calibration.get("notes", {})
    search = fcal_bench.Search(REFERENCE, WINDOW, round(TARGET * 2 ** WINDOW
                                                        / (fcal_bench.DIVISION * REFERENCE)))
    out = ["Calibration", "-----------", ""]
    out += paragraph(
        "fcal's RTL runs in Icarus through d_cosim around the envelope model, with the "
        f"reference at {REFERENCE / 1e3:g} kHz, WINDOW {WINDOW} and TARGET {search.target}, "
        f"that is {search.frequency / 1e6:.2f} MHz in counts of {search.count / 1e3:.0f} kHz. "
        "The model takes the parameters of the model bench at each corner, trim law "
        "included, so DIV runs at the law's carrier for whatever code fcal sets. The law "
        "gives the nearest code to the target, and also its neighbour where the target lies "
        "within one count of their midpoint. A run fails when fcal ends elsewhere, when "
        "ERROR is high after it, or when a measure is missing.")
    out += paragraph(
        f"Each run is ``ngspice -b calibration.sp`` (deck ``benches/long/calibration.sp``, "
        "with ``benches/fcal/calibration.spice``) in ``build/long/calibration/NAME/``. "
        "The CPU time is that of the ngspice run, Icarus included.")

    def row(name: str) -> list[str]:
        result = runs.get(name)
        if not result:
            return [name] + ["failed"] * 7
        codes = ", ".join(f"{code:04b}b" for code in result["expected"])
        found = f"{result['code']:04b}b" if "code" in result else "failed"
        return [name, f"{result['start']:04b}b" if "start" in result else "failed", found,
                codes,
                f"{result['carrier_mhz']:.2f}" if "carrier_mhz" in result else "failed",
                f"{result['error_mhz']:+.2f}" if "error_mhz" in result else "failed",
                f"{result['done_us']:.0f}" if "done_us" in result else "failed",
                f"{result['cpu_s']:.0f}"]

    header = ["Run", "Start code", "Code found", "Law gives", "Carrier (MHz)",
              "Off target (MHz)", "DONE (us)", "CPU (s)"]
    corners = [name for name in runs if "," not in name and " at " not in name]
    out += ["Corners", "~~~~~~~", ""]
    out += list_table(header, [row(name) for name in corners])

    samples = [name for name in runs if ", sample " in name]
    if "sigmas_pct" in notes:
        sigmas = ", ".join(f"{value:.4f}" for value in notes["sigmas_pct"])
        out += ["Mismatch of the trim bits", "~~~~~~~~~~~~~~~~~~~~~~~~~", ""]
        out += paragraph(
            "The kit draws each MIM unit with a relative sigma of sw_mm_cmim over the square "
            f"root of its area (sw_mm_cmim {notes['coefficient']:g} um, drawn sides widened "
            f"by {notes['bias_um']:g} um), so a bit of n units of 14 by 14 um has 1/sqrt(n) "
            f"of a unit's sigma. Bits 0 to 3 get {sigmas} % of their capacitance. Each "
            f"sample draws the four bits from a normal distribution with seed "
            f"{notes['seed']} (numpy's default generator) and moves the tt law by each bit's "
            "share of 1/f^2 times its deviation, as the law's own shift is applied. A bit's "
            "share is the mean step in 1/f^2 that it makes between codes.")
        rows = []
        for name in samples:
            deviations = notes.get(name, [])
            rows.append(row(name)[:6] + [" ".join(f"{value:+.4f}" for value in deviations)])
        out += list_table(header[:6] + ["Bits 0 to 3 (%)"], rows)

    hot = f"tt at {HOT} C"
    out += [f"From 27 C to {HOT} C", "~" * len(f"From 27 C to {HOT} C"), ""]
    result, found = runs.get(hot), runs.get("tt", {}).get("code")
    if result and found is not None and "kept_mhz" in result:
        out += paragraph(
            f"The law at {HOT} C comes from the model bench at tt with temp {HOT}, run as "
            f"``{notes.get('hot_params', '')}``. At {HOT} C the code found at 27 C, "
            f"{found:04b}b, gives {result['kept_mhz']:.2f} MHz, "
            f"{result['kept_mhz'] - TARGET / 1e6:+.2f} MHz off the target. The calibration "
            f"at {HOT} C starts from that code.")
        out += list_table(header, [row(hot)])
    else:
        out += paragraph(f"The calibration at {HOT} C did not run or did not finish (see "
                         "Failures).")
    return out


def document(results: dict, carriers: dict, failures: list[str], runs: dict,
             calibration: dict | None = None) -> str:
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
    out += paragraph(f"This record was written by {written} on commit "
                     f"{runs.get('commit', 'unknown')}, at the corners "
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

    if calibration is not None:
        out += calibration_section(calibration)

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

def commit() -> str:
    """Short hash of HEAD, marked when the tree differs from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    return (head or "unknown") + (" with changes" if changed else "")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m liaison.long",
                                     description="PRBS-10 records and calibrations on the envelope model")
    parser.add_argument("--corner", default=",".join(CORNERS))
    parser.add_argument("-j", "--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--fresh", action="store_true",
                        help="run the model bench even when its parameters are current")
    parser.add_argument("--no-calibration", action="store_true",
                        help="leave out the calibrations on the model")
    parser.add_argument("--macro", type=int, metavar="STEPS", choices=range(1, 6),
                        help="a calibration on the extracted macro at tt, its first STEPS "
                        "decisions of five (make calibrate)")
    args = parser.parse_args(argv)
    if args.macro:
        try:
            return macro_calibration(args.macro)
        except (LongError, OSError, ValueError) as error:
            print(f"calibrate: {error}", file=sys.stderr)
            return 1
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
            "corners": corners, "params": shlex.join(command), "commit": commit()}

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

    # calibrations, two ngspice runs at a time
    calibration = None
    if not args.no_calibration:
        try:
            calibration = calibrations(model_params, args.jobs, failures)
        except (LongError, OSError, ValueError) as error:
            failures.append(f"calibration: {error}")
            calibration = {"runs": {}, "notes": {}}

    # record
    (BUILD / "results.json").write_text(json.dumps(
        {"runs": runs, "carriers": carriers, "results": results, "failures": failures,
         "calibration": calibration}, indent=1) + "\n")
    try:
        DOCUMENT.write_text(document(results, carriers, failures, runs, calibration))
    except (LongError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"long: {DOCUMENT.relative_to(ROOT)} not written: {error}", file=sys.stderr)
        return 1
    print(f"long: wrote {DOCUMENT.relative_to(ROOT)}" + (f", {len(failures)} failure(s)"
                                                         if failures else ""))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
