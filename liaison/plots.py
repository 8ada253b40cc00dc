"""Datasheet figures and tables from the sign-off run, the model bench and the sweeps."""

from __future__ import annotations

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from liaison import measure
from liaison.measure import MeasureError
from liaison.waveform import WaveformError, read_wrdata

CORNERS = ["tt", "slow_cold", "fast_hot"]
CORNER_TEXT = {"tt": "tt process, 1.8 V, 27 C", "slow_cold": "ss, 1.6 V, -40 C",
               "fast_hot": "ff, 1.95 V, 105 C"}
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
BAND_MHZ = (395.0, 415.0)
POWER_LIMIT_DBM = -20.0
CODES = 16
UNTRIMMED = 8

# ook bench pattern, as its post command reads it
OOK_RATE = 5e6
OOK_START = 400e-9
OOK_BITS = 16

# keying benches and their rates, for the energy per bit
RATES = [("ook", 5), ("ook10", 10), ("ook20", 20)]

# load pull, as liaison.sweeps writes it
LOAD_COLUMNS = ["corner", "rant", "xant", "code", "f_mhz", "pout_dbm", "loop_gain", "idd_ma"]
LOAD_BASES = ["tt", "fast_hot"]

LIMIT_FILES = ["signoff/liaison.limits.toml", "signoff/liaison.toml"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class PlotError(Exception):
    """A table is missing or garbled, or a waveform holds nothing to plot."""


# Readers

@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str


def _number(text: str, place: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{place}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{place}: value {text!r} is not finite")
    return value


def _open_text(path: Path) -> str:
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise PlotError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: cannot read ({error})") from None


def read_values(path: Path) -> list[Value]:
    """Rows of a signoff values.csv (row,where,value,unit,netlist)."""
    lines = _open_text(path).splitlines()
    if not lines or not lines[0].strip():
        raise PlotError(f"{path}: file is empty")
    reader = csv.reader(lines)
    header = next(reader)
    if header != VALUES_HEADER:
        raise PlotError(f"{path}: header is {','.join(header)!r}, "
                        f"expected {','.join(VALUES_HEADER)!r}")
    values = []
    for number, fields in enumerate(reader, 2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise PlotError(f"{path}:{number}: {len(fields)} fields, expected 5")
        row, where, text, unit, _ = fields
        if not row or not where:
            raise PlotError(f"{path}:{number}: row or corner is empty")
        values.append(Value(row, where, _number(text, f"{path}:{number}"), unit))
    if not values:
        raise PlotError(f"{path}: no rows")
    return values


def read_figures(path: Path) -> dict[str, float]:
    """`name = number` lines that a bench printed; other lines are skipped."""
    figures = {}
    for number, line in enumerate(_open_text(path).splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1).lower()] = _number(match.group(2), f"{path}:{number}")
    if not figures:
        raise PlotError(f"{path}: no figure printed")
    return figures


def read_sweep(path: Path, columns: list[str]) -> list[dict]:
    """A table of liaison.sweeps: one comment line, a header, then numbers but the corner."""
    lines = [line for line in _open_text(path).splitlines() if line.strip()]
    if not lines or not lines[0].startswith("#"):
        raise PlotError(f"{path}: first line is not the generator's comment")
    if len(lines) < 3:
        raise PlotError(f"{path}: no data rows")
    header = lines[1].split(",")
    if header != columns:
        raise PlotError(f"{path}: header is {lines[1]!r}, expected {','.join(columns)!r}")
    rows = []
    for number, line in enumerate(lines[2:], 3):
        fields = line.split(",")
        if len(fields) != len(columns):
            raise PlotError(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}")
        row = {"corner": fields[0]}
        for name, text in zip(columns[1:], fields[1:]):
            row[name] = _number(text, f"{path}:{number}")
        rows.append(row)
    return rows


def read_trim(path: Path) -> dict[str, np.ndarray]:
    """Carrier in MHz at codes 0 to 15 for each signed corner."""
    table = {corner: [None] * CODES for corner in CORNERS}
    for row in read_sweep(path, ["corner", "code", "f_mhz", "idd_ma"]):
        code = row["code"]
        if row["corner"] not in table or code != int(code) or not 0 <= code < CODES:
            raise PlotError(f"{path}: unexpected corner {row['corner']!r} or code {code:g}")
        if table[row["corner"]][int(code)] is not None:
            raise PlotError(f"{path}: code {int(code)} at {row['corner']} appears twice")
        table[row["corner"]][int(code)] = row["f_mhz"]
    for corner, carriers in table.items():
        missing = [code for code, value in enumerate(carriers) if value is None]
        if missing:
            raise PlotError(f"{path}: no carrier at {corner} for codes "
                            f"{', '.join(map(str, missing))}")
    return {corner: np.array(carriers) for corner, carriers in table.items()}


def read_power(path: Path) -> list[dict]:
    """Output power grid; every supply meets every temperature exactly once."""
    rows = read_sweep(path, ["corner", "vdd", "temp", "pout_dbm", "f_mhz", "idd_ma"])
    points = [(row["vdd"], row["temp"]) for row in rows]
    supplies = sorted({vdd for vdd, _ in points})
    temperatures = sorted({temp for _, temp in points})
    if len(set(points)) != len(points) or len(points) != len(supplies) * len(temperatures):
        raise PlotError(f"{path}: supply and temperature do not form a full grid")
    if len(supplies) < 2 or len(temperatures) < 2:
        raise PlotError(f"{path}: a grid needs two supplies and two temperatures at least")
    return rows


def read_load_pull(path: Path) -> dict[str, list[dict]]:
    """Load-pull rows by signed corner, each holding the 50 ohm reference and the same loads."""
    rows = read_sweep(path, LOAD_COLUMNS)
    table = {base: [] for base in LOAD_BASES}
    for row in rows:
        base = next((base for base in LOAD_BASES if row["corner"] == base
                     or row["corner"].startswith(f"{base}_ant_")), None)
        if base is None:
            raise PlotError(f"{path}: corner {row['corner']!r} belongs to no signed corner")
        if row["rant"] <= 0 or row["code"] != int(row["code"]) or not 0 <= row["code"] < CODES:
            raise PlotError(f"{path}: corner {row['corner']} has {row['rant']:g} ohm "
                            f"or code {row['code']:g}")
        table[base].append(row)
    loads = {}
    for base, entries in table.items():
        found = [(row["rant"], row["xant"]) for row in entries]
        if len(set(found)) != len(found):
            raise PlotError(f"{path}: a load appears twice at {base}")
        if (50.0, 0.0) not in found:
            raise PlotError(f"{path}: no 50 ohm reference at {base}")
        loads[base] = sorted(found)
    if loads[LOAD_BASES[0]] != loads[LOAD_BASES[1]]:
        raise PlotError(f"{path}: the loads differ between {' and '.join(LOAD_BASES)}")
    return table


def read_energy(spec: Path) -> dict[tuple[str, str], float]:
    """Energy per bit in pJ that each keying bench printed at each signed corner."""
    energy = {}
    for bench, _ in RATES:
        for corner in CORNERS:
            path = spec / bench / corner / "post.log"
            figures = read_figures(path)
            if "energy_pj" not in figures:
                raise PlotError(f"{path}: no energy_pj")
            if not figures["energy_pj"] > 0:
                raise PlotError(f"{path}: energy_pj is {figures['energy_pj']:g}")
            energy[bench, corner] = figures["energy_pj"]
    return energy


def best_code(carriers_mhz: np.ndarray, target: float = 405.0) -> int:
    return int(np.argmin(np.abs(np.asarray(carriers_mhz) - target)))


def read_limits(root: Path) -> dict[str, dict]:
    specs = {}
    for name in LIMIT_FILES:
        try:
            data = tomllib.loads(_open_text(root / name))
        except tomllib.TOMLDecodeError as error:
            raise PlotError(f"{name}: {error}") from None
        for spec in data.get("spec", []):
            specs[spec["name"]] = spec
    return specs


# Summary of a row over the corners

@dataclass(frozen=True)
class Summary:
    low: float
    typical: float | None
    high: float
    count: int


def summarize(values: list[Value], row: str, places: list[str] | None = None) -> Summary:
    """Least, tt and greatest value of a row; mismatch samples count only when asked for."""
    chosen = [value for value in values if value.row == row
              and (places is None or value.where in places)]
    if not chosen:
        where = f" at {', '.join(places)}" if places else ""
        raise PlotError(f"values.csv holds no row {row!r}{where}")
    typical = [value.value for value in chosen if value.where == "tt"]
    numbers = [value.value for value in chosen]
    return Summary(min(numbers), typical[0] if typical else None, max(numbers), len(numbers))


def at_corner(values: list[Value], row: str, corner: str) -> float:
    found = [value.value for value in values if value.row == row and value.where == corner]
    if not found:
        raise PlotError(f"values.csv holds no row {row!r} at {corner}")
    return found[0] if len(found) == 1 else max(found)


def samples(values: list[Value], row: str) -> list[Value]:
    return [value for value in values if value.row == row and " sample " in value.where]


# Figures

def _figure(title: str, caption: str, rows: int = 1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(rows, 1, figsize=(8, 5), dpi=100, sharex=rows > 1)
    figure.suptitle(title, fontsize=11)
    figure.text(0.5, 0.01, caption.replace("`", ""), ha="center", va="bottom", fontsize=7, color="0.3",
                wrap=True)
    return figure, axes


def _save(figure, path: Path) -> None:
    import matplotlib.pyplot as plt

    figure.tight_layout(rect=(0, 0.05, 1, 0.97))
    figure.savefig(path, dpi=100)
    plt.close(figure)


def keyed_envelope(path: Path, start: float = OOK_START, rate: float = OOK_RATE,
                   bits: int = OOK_BITS):
    """Antenna, envelope and per-edge timing of the ook bench's pattern."""
    table = read_wrdata(path)
    time, ant, data = table.time, table["ant"], table["data"]
    timing = measure.ook_timing(time, ant, data, start, 1 / rate, bits)
    frequency = measure.carrier_frequency(time, ant)
    env_time, env = measure.envelope(time, ant, frequency)
    rising, falling = measure.logic_edges(time, data)
    period = 1 / rate
    lower, upper = start - 0.5 * period, start + (bits - 0.5) * period
    rising = rising[(rising >= lower) & (rising < upper)]
    falling = falling[(falling >= lower) & (falling < upper)]
    if rising.size != timing.rise_edges.size or falling.size != timing.fall_edges.size:
        raise PlotError(f"{path}: data edges do not match the measured ones")
    return table, timing, (env_time, env), rising, falling


def plot_envelope(path: Path, out: Path, caption: str, start: float = OOK_START,
                  rate: float = OOK_RATE, bits: int = OOK_BITS) -> dict:
    table, timing, (env_time, env), rising, falling = keyed_envelope(path, start, rate, bits)
    figure, axes = _figure("Keyed envelope at the antenna, 5 Mb/s, tt", caption)
    level = timing.one_level * 1e3
    axes.plot(table.time * 1e9, table["ant"] * 1e3, color="0.8", linewidth=0.3,
              label="v(ant)")
    axes.plot(env_time * 1e9, env * 1e3, color="tab:blue", linewidth=1.2, label="envelope")
    data = table["data"]
    axes.plot(table.time * 1e9, (data - data.min()) / np.ptp(data) * level * 1.25,
              color="tab:orange", linewidth=0.8, label="DATA (scaled)")
    axes.axhline(0.9 * level, color="tab:green", linestyle=":", linewidth=0.8)
    axes.axhline(0.1 * level, color="tab:red", linestyle=":", linewidth=0.8)

    # each rise and fall as a bar from its data edge
    for edge, delay in zip(rising, timing.rise_edges):
        axes.plot([edge * 1e9, (edge + delay) * 1e9], [0.9 * level] * 2, color="tab:green",
                  linewidth=3)
    for edge, delay in zip(falling, timing.fall_edges):
        axes.plot([edge * 1e9, (edge + delay) * 1e9], [0.1 * level] * 2, color="tab:red",
                  linewidth=3)
    axes.plot([], [], color="tab:green", linewidth=3,
              label=f"rise to 90 %, worst {timing.rise * 1e9:.1f} ns")
    axes.plot([], [], color="tab:red", linewidth=3,
              label=f"fall below 10 %, worst {timing.fall * 1e9:.1f} ns")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("antenna (mV)")
    axes.set_xlim(max(start * 1e9 - 100, 0), table.time[-1] * 1e9)
    axes.legend(loc="upper right", fontsize=7, ncol=3)
    _save(figure, out)
    return {"rise_ns": timing.rise * 1e9, "fall_ns": timing.fall * 1e9,
            "rising": rising, "falling": falling, "one_level_mv": level,
            "bit_errors": timing.bit_errors}


def plot_trim(trim: dict[str, np.ndarray], out: Path, caption: str) -> None:
    figure, axes = _figure("Carrier against trim code, data at one", caption)
    codes = np.arange(CODES)
    axes.axhspan(*BAND_MHZ, color="0.9", label="395 to 415 MHz")
    for corner in CORNERS:
        carriers = trim[corner]
        best = best_code(carriers)
        axes.plot(codes, carriers, marker="o", markersize=3, color=COLOURS[corner],
                  label=f"{corner} ({CORNER_TEXT[corner]}), best {best:04b}b")
        axes.plot(best, carriers[best], marker="o", markersize=8, markerfacecolor="none",
                  color=COLOURS[corner])
    axes.axvline(UNTRIMMED, color="0.5", linestyle=":", linewidth=0.8)
    axes.set_xticks(codes, [f"{code:04b}" for code in codes], rotation=90, fontsize=7)
    axes.set_xlabel("trim code TRIM3..TRIM0 (1000b untrimmed)")
    axes.set_ylabel("carrier (MHz)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    _save(figure, out)


def plot_power(rows: list[dict], out: Path, caption: str) -> None:
    figure, axes = _figure("Output power into 50 ohm, code 1000b, tt process", caption)
    for temperature in sorted({row["temp"] for row in rows}):
        points = sorted((row["vdd"], row["pout_dbm"]) for row in rows
                        if row["temp"] == temperature)
        supplies, power = zip(*points)
        axes.plot(supplies, power, marker="o", label=f"{temperature:g} C")
    axes.axhline(POWER_LIMIT_DBM, color="tab:red", linestyle="--",
                 label="specification's limit, -20 dBm")
    lowest = min(row["pout_dbm"] for row in rows)
    axes.set_ylim(min(POWER_LIMIT_DBM, lowest) - 1.5, max(row["pout_dbm"] for row in rows) + 1)
    axes.set_xlabel("supply (V)")
    axes.set_ylabel("output power (dBm)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    _save(figure, out)


def plot_wake(path: Path, out: Path, caption: str) -> dict:
    table = read_wrdata(path)
    time, ant, pd = table.time, table["ant"], table["pd"]
    nodes = {"xdut.vg": table["xdut.vg"], "xdut.nb": table["xdut.nb"]}
    result = measure.wake_timing(time, ant, pd, nodes, None)
    release = float(measure.logic_edges(time, pd)[1][0])
    frequency = measure.carrier_frequency(time, ant, release + result.wake, time[-1])
    env_time, env = measure.envelope(time, ant, frequency)

    figure, (top, bottom) = _figure("Wake-up from the PD release, data at one, tt", caption, 2)
    shown = time >= release - 100e-9
    since = (time - release) * 1e9
    top.plot(since[shown], nodes["xdut.vg"][shown], label="VG")
    top.plot(since[shown], nodes["xdut.nb"][shown], label="NB")
    top.plot(since[shown], pd[shown], color="0.5", linewidth=0.8, label="PD")
    top.plot(since[shown], table["data"][shown], color="tab:orange", linestyle=":",
             linewidth=0.8, label="DATA")
    top.set_ylabel("volts")
    top.legend(fontsize=7, ncol=4, loc="center right")
    top.grid(alpha=0.3)

    kept = env_time >= release - 100e-9
    bottom.plot(since[shown], ant[shown] * 1e3, color="0.75", linewidth=0.3, label="v(ant)")
    bottom.plot((env_time[kept] - release) * 1e9, env[kept] * 1e3, color="tab:blue",
                label="envelope")
    bottom.axvline(result.wake * 1e9, color="tab:green", linestyle="--",
                   label=f"90 % and in band, {result.wake * 1e9:.1f} ns")
    bottom.axvline(result.bias_settle * 1e9, color="tab:purple", linestyle=":",
                   label=f"VG and NB settled, {result.bias_settle * 1e9:.1f} ns")
    bottom.set_xlabel("time from the PD release (ns)")
    bottom.set_ylabel("antenna (mV)")
    bottom.legend(fontsize=7, loc="lower right")
    bottom.grid(alpha=0.3)
    _save(figure, out)
    return {"wake_ns": result.wake * 1e9, "bias_settle_ns": result.bias_settle * 1e9}


def plot_model(folder: Path, out: Path, caption: str) -> None:
    model = read_wrdata(folder / "envelope.txt")
    keyed = read_wrdata(folder / "keyed.txt")
    time, ant = keyed.time, keyed["ant"]
    frequency = measure.carrier_frequency(time, ant)
    env_time, env = measure.envelope(time, ant, frequency)

    figure, axes = _figure("Envelope model against the transistors, same pattern, tt",
                           caption)
    axes.plot(time * 1e9, ant * 1e3, color="0.85", linewidth=0.3, label="v(ant), transistors")
    axes.plot(env_time * 1e9, env * 1e3, color="tab:blue",
              label=f"envelope of v(ant) at {frequency / 1e6:.1f} MHz")
    axes.plot(model.time * 1e9, model["amp"] * 1e3, color="tab:red", linestyle="--",
              label="v(amp), envelope model")
    data = keyed["data"]
    peak = float(np.max(env)) * 1e3
    axes.plot(time * 1e9, (data - data.min()) / np.ptp(data) * peak * 1.2,
              color="tab:orange", linewidth=0.8, label="DATA (scaled)")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("amplitude at the antenna (mV)")
    axes.legend(fontsize=7, loc="upper right")
    axes.grid(alpha=0.3)
    _save(figure, out)


# Tables

def fixed(value: float | None, places: int) -> str:
    return "" if value is None else f"{value:.{places}f}"


def limit_text(spec: dict) -> str:
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    return "0" if high == 0 else f"at most {high:g}"


def met(spec: dict, numbers: list[float]) -> bool:
    low, high = spec.get("min"), spec.get("max")
    return all((low is None or value >= low) and (high is None or value <= high)
               for value in numbers)


def replace_block(text: str, name: str, block: str, source: str) -> str:
    begin, end = f"<!-- {name}: begin -->", f"<!-- {name}: end -->"
    if text.count(begin) != 1 or text.count(end) != 1:
        raise PlotError(f"{source}: needs exactly one {begin} and one {end}")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n{block.rstrip()}\n{end}{tail}"


@dataclass(frozen=True)
class Runs:
    signoff: str
    model: str
    sweeps: str


def read_verdict(path: Path) -> str:
    try:
        report = json.loads(_open_text(path))
    except json.JSONDecodeError as error:
        raise PlotError(f"{path}: not JSON ({error})") from None
    verdict = report.get("verdict") if isinstance(report, dict) else None
    if verdict not in {"PASS", "OPEN", "FAIL", "PARTIAL", "ERROR"}:
        raise PlotError(f"{path}: no verdict")
    return verdict


def characteristics(values, specs, model, power, runs: Runs, verdict: str) -> str:
    """Electrical characteristics: least, tt and greatest over the signed corners."""
    lines = [f"Generated by `make plots` from {runs.signoff} (values.csv of "
             f"`signoff/liaison.toml`, verdict SIGNOFF {verdict}), the model bench in "
             f"{runs.model}, and {runs.sweeps}. Minimum and maximum are taken over tt, "
             "slow_cold and fast_hot unless the conditions say otherwise, and typical is tt.",
             "",
             "| Parameter | Conditions | Min | Typ | Max | Unit | Limit | From |",
             "|---|---|---|---|---|---|---|---|"]

    def row(label, conditions, summary, unit, limit, source, places, spec=None):
        low, typical, high = summary.low, summary.typical, summary.high
        if summary.count == 1:
            # a single value goes under its limit, or under Typ when it is the tt value
            upper = spec is not None and spec.get("max") is not None
            low, high = (None, high) if upper else (low, None)
            if typical is not None:
                low = high = None
        lines.append(f"| {label} | {conditions} | {fixed(low, places)} | "
                     f"{fixed(typical, places)} | {fixed(high, places)} | "
                     f"{unit} | {limit} | {source} |")

    signed = CORNERS
    extracted = "extracted macro, sign-off run"
    table = [
        ("Carrier at the best code", "data at one, code searched per corner",
         "carrier_frequency", signed, "MHz", 1),
        ("Carrier at the best code, mismatch", "tt, 10 samples",
         "carrier_frequency_mismatch", None, "MHz", 1),
        ("Output power into 50 ohm", "data at one, code 1000b", "output_power", signed,
         "dBm", 2),
        ("Output power, mismatch", "tt, 10 samples, code 1000b", "output_power_mismatch",
         None, "dBm", 2),
        ("Active supply current", "tt, data at one, code 1000b", "active_current", ["tt"],
         "mA", 3),
        ("Power-down current", "fast_hot, codes 0000b and 1111b, DATA toggling",
         "powerdown_current", ["fast_hot"], "uA", 3),
        ("Start-up loop gain", "data-on operating point, worst of 16 codes",
         "startup_condition", signed, "", 3),
        ("Start-up loop gain, hot", "ss, 1.6 V, 105 C, high passives", "startup_hot",
         ["slow_cold temp=105"], "", 3),
        ("Envelope rise", "5 Mb/s, 16 bits, to 90 %, worst edge", "envelope_rise", signed,
         "ns", 1),
        ("Envelope fall", "5 Mb/s, 16 bits, below 10 %, worst edge", "envelope_fall",
         signed, "ns", 1),
        ("Bit errors", "5 Mb/s, 16 bits", "function", signed, "", 0),
        ("Bit errors at 10 Mb/s", "16 bits", "rate_10mbps_corners", signed, "", 0),
        ("Bit errors at 20 Mb/s", "16 bits", "rate_20mbps", signed, "", 0),
        ("Wake-up", "PD released 280 ns after a 20 ns supply ramp, data at one", "wake_up",
         signed, "ns", 1),
        ("Wake-up, settled power-down", "first one 100 ns after the release",
         "wake_up_settled", signed, "ns", 1),
        ("Rise of the first one", "data low at the release, one 100 ns later",
         "wake_first_rise", signed, "ns", 1),
        ("Rise of the first one, settled", "from a settled power-down",
         "wake_first_rise_settled", signed, "ns", 1),
        ("Codes to spare beyond the best code", "toward the nearer end of the bank",
         "trim_window", signed, "", 0),
    ]
    for label, conditions, name, places, unit, digits in table:
        selected = samples(values, name) if places is None else None
        if places is None:
            if not selected:
                raise PlotError(f"values.csv holds no mismatch sample of {name!r}")
            numbers = [value.value for value in selected]
            summary = Summary(min(numbers), None, max(numbers), len(numbers))
        else:
            summary = summarize(values, name, places)
        row(label, conditions, summary, unit, limit_text(specs[name]), extracted, digits,
            specs[name])

    # model bench
    power_model = [model[corner]["pout_dbm"] for corner in CORNERS]
    error_model = [model[corner]["pout_error_db"] for corner in CORNERS]
    row("Output power, envelope model", "parameters from the block runs, code 1000b",
        Summary(min(power_model), model["tt"]["pout_dbm"], max(power_model), 3), "dBm",
        limit_text(specs["model_power"]), "envelope model, model bench", 2)
    row("Model against transistors, output power", "same keyed pattern, abs difference",
        Summary(min(error_model), model["tt"]["pout_error_db"], max(error_model), 3), "dB",
        limit_text(specs["model_agreement"]), "model and extracted macro, model bench", 2)

    # sweep
    pout = [entry["pout_dbm"] for entry in power]
    current = [entry["idd_ma"] for entry in power]
    centre = [entry for entry in power if entry["corner"] == "tt"]
    typical = centre[0] if centre else None
    row("Output power over supply and temperature",
        "tt process, 1.6 to 1.95 V, -40 to 105 C, code 1000b",
        Summary(min(pout), typical and typical["pout_dbm"], max(pout), len(pout)), "dBm",
        "at least -20", "extracted macro, sweep", 2)
    row("Supply current over supply and temperature",
        "tt process, 1.6 to 1.95 V, -40 to 105 C, data at one",
        Summary(min(current), typical and typical["idd_ma"], max(current), len(current)),
        "mA", "", "extracted macro, sweep", 3)
    return "\n".join(lines)


def trim_table(trim: dict[str, np.ndarray], runs: Runs) -> str:
    lines = [f"Generated by `make plots` from {runs.sweeps}, bench trim_sweep, extracted macro, "
             "data at one. Carrier in MHz, the code nearest 405 MHz in bold.",
             "",
             "| Code | " + " | ".join(f"{corner} ({CORNER_TEXT[corner]})"
                                     for corner in CORNERS) + " |",
             "|---|" + "---|" * len(CORNERS)]
    best = {corner: best_code(trim[corner]) for corner in CORNERS}
    for code in range(CODES):
        cells = []
        for corner in CORNERS:
            text = f"{trim[corner][code]:.1f}"
            cells.append(f"**{text}**" if code == best[corner] else text)
        lines.append(f"| {code:04b}b | " + " | ".join(cells) + " |")
    steps = {corner: np.abs(np.diff(trim[corner])) for corner in CORNERS}
    lines += ["", "| | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS),
              "| Range, 0000b to 1111b (MHz) | " + " | ".join(
                  f"{trim[corner][0]:.1f} to {trim[corner][-1]:.1f}" for corner in CORNERS)
              + " |",
              "| Largest step between codes (MHz) | " + " | ".join(
                  f"{steps[corner].max():.1f}" for corner in CORNERS) + " |",
              "| Codes in 395 to 415 MHz | " + " | ".join(
                  str(int(np.sum((trim[corner] >= BAND_MHZ[0]) & (trim[corner] <= BAND_MHZ[1]))))
                  for corner in CORNERS) + " |"]
    return "\n".join(lines)


def power_table(rows: list[dict], runs: Runs) -> str:
    supplies = sorted({row["vdd"] for row in rows})
    temperatures = sorted({row["temp"] for row in rows})
    grid = {(row["vdd"], row["temp"]): row for row in rows}
    lines = [f"Generated by `make plots` from {runs.sweeps}, bench carrier, tt process, "
             "extracted macro, data at one, code 1000b. Output power in dBm, supply current "
             "in mA and carrier in MHz.",
             "",
             "| Supply | " + " | ".join(f"{temp:g} C" for temp in temperatures) + " |",
             "|---|" + "---|" * len(temperatures)]
    for supply in supplies:
        cells = [f"{grid[supply, temp]['pout_dbm']:.2f} dBm, {grid[supply, temp]['idd_ma']:.3f} mA, "
                 f"{grid[supply, temp]['f_mhz']:.1f} MHz" for temp in temperatures]
        lines.append(f"| {supply:g} V | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def load_name(rant: float, xant: float) -> str:
    if xant == 0:
        return f"{rant:g} ohm"
    return f"{rant:g} {'+' if xant > 0 else '-'} j{abs(xant):g} ohm"


def load_pull_table(table: dict[str, list[dict]], runs: Runs) -> str:
    lines = [f"Generated by `make plots` from {runs.sweeps}, bench load_pull, extracted macro, "
             "data at one. Each load is trimmed to its own best code, the power is that "
             "delivered into the antenna's resistance, and the loop gain is taken at the "
             "best code.",
             "",
             "| Antenna | " + " | ".join(f"{base} {what}" for base in LOAD_BASES for what in
                                        ("code", "carrier (MHz)", "power (dBm)", "loop gain"))
             + " |",
             "|---|" + "---|" * (4 * len(LOAD_BASES))]

    def order(row):
        return (row["xant"] != 0, row["rant"] != 50, -row["rant"], -row["xant"])

    lookup = {base: {(row["rant"], row["xant"]): row for row in rows}
              for base, rows in table.items()}
    for reference in sorted(table[LOAD_BASES[0]], key=order):
        load = (reference["rant"], reference["xant"])
        cells = []
        for base in LOAD_BASES:
            row = lookup[base][load]
            cells += [f"{int(row['code']):04b}b", f"{row['f_mhz']:.1f}",
                      f"{row['pout_dbm']:.2f}", f"{row['loop_gain']:.3f}"]
        lines.append(f"| {load_name(*load)} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def energy_table(energy: dict[tuple[str, str], float], runs: Runs) -> str:
    lines = [f"Generated by `make plots` from {runs.signoff}, benches ook, ook10 and ook20, "
             "extracted macro, code 1000b. Energy per bit in pJ: VDD times the mean supply "
             "current over the 16-bit pattern, times the bit time.",
             "",
             "| Rate | " + " | ".join(f"{corner} ({CORNER_TEXT[corner]})" for corner in CORNERS)
             + " |",
             "|---|" + "---|" * len(CORNERS)]
    for bench, rate in RATES:
        lines.append(f"| {rate} Mb/s | "
                     + " | ".join(f"{energy[bench, corner]:.1f}" for corner in CORNERS) + " |")
    return "\n".join(lines)


def model_table(model: dict[str, dict], runs: Runs) -> str:
    lines = [f"Generated by `make plots` from the model bench in {runs.model}.",
             "",
             "| Corner | Model power (dBm) | Transistors (dBm) | Model less transistors (dB) | "
             "Model rise (ns) | Transistor rise (ns) | Model fall (ns) | "
             "Transistor fall (ns) |",
             "|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        figures = model[corner]
        lines.append(f"| {corner} | {figures['pout_dbm']:.2f} | "
                     f"{figures['pout_transistor_dbm']:.2f} | {figures['pout_offset_db']:+.2f} | "
                     f"{figures['rise_ns']:.1f} | {figures['rise_transistor_ns']:.1f} | "
                     f"{figures['fall_ns']:.1f} | {figures['fall_transistor_ns']:.1f} |")
    return "\n".join(lines)


def stretch_table(values, specs, runs: Runs) -> str:
    lines = [f"Generated by `make plots` from {runs.signoff}, extracted macro.",
             "",
             "| Row | Conditions | tt | slow_cold | fast_hot | Limit | Status |",
             "|---|---|---|---|---|---|---|"]
    for name, label, conditions, places in [
            ("rate_10mbps", "Bit errors at 10 Mb/s", "16-bit pattern", 0),
            ("phase_noise", "Phase noise at 1 MHz, estimate (dBc/Hz)",
             "white noise only, see below", 1)]:
        cells = []
        numbers = []
        for corner in CORNERS:
            found = [value.value for value in values if value.row == name
                     and value.where == corner]
            numbers += found
            cells.append(fixed(found[0], places) if found else "")
        if not numbers:
            raise PlotError(f"values.csv holds no row {name!r}")
        status = "met" if met(specs[name], numbers) else "not met"
        lines.append(f"| {label} | {conditions} | " + " | ".join(cells)
                     + f" | {limit_text(specs[name])} | {status} |")
    return "\n".join(lines)


MARGIN_ROWS = [
    ("Active current, IREF 11 uA", "tt, data at one, code 1000b", "iref_high_active_current",
     "mA", 3),
    ("Output power, IREF 9 uA", "data at one, code 1000b", "iref_low_output_power", "dBm", 2),
    ("Output power, IREF 9 uA, hot", "ss, 1.6 V, 105 C, high passives",
     "iref_low_output_power_ss_hot", "dBm", 2),
    ("Start-up loop gain, IREF 9 uA", "worst of 16 codes", "iref_low_startup", "", 3),
    ("Start-up loop gain, IREF 9 uA, hot", "ss, 1.6 V, 105 C, high passives",
     "iref_low_startup_ss_hot", "", 3),
    ("Envelope rise, IREF 9 uA", "5 Mb/s, 16 bits, worst edge", "iref_low_envelope_rise",
     "ns", 1),
    ("Carrier drift after a supply ramp", "400 ns against 3 us, code 1000b", "settle_drift",
     "MHz", 3),
    ("Carrier drift after a supply ramp, ss hot", "ss, 1.6 V, 105 C, high passives",
     "settle_drift_ss_hot", "MHz", 3),
    ("Lowest open plate after a supply ramp", "code 1000b, trim change included",
     "settle_plate_min", "V", 3),
    ("Lowest open plate, ss hot", "ss, 1.6 V, 105 C, high passives",
     "settle_plate_min_ss_hot", "V", 3),
    ("Trim change with the carrier on", "1000b to 0111b, to within 0.1 MHz", "settle_trim",
     "ns", 0),
    ("Trim change with the carrier on, ss hot", "ss, 1.6 V, 105 C, high passives",
     "settle_trim_ss_hot", "ns", 0),
    ("Carrier drift after a release", "from a settled power-down, 400 ns against 3 us, code 1000b",
     "settle_release_drift", "MHz", 3),
    ("Carrier drift after a release, ss hot", "ss, 1.6 V, 105 C, high passives",
     "settle_release_drift_ss_hot", "MHz", 3),
    ("Lowest open plate after a release", "code 1000b, trim change included",
     "settle_release_plate_min", "V", 3),
    ("Lowest open plate after a release, ss hot", "ss, 1.6 V, 105 C, high passives",
     "settle_release_plate_min_ss_hot", "V", 3),
    ("Trim change after a release", "1000b to 0111b, to within 0.1 MHz",
     "settle_release_trim", "ns", 0),
    ("Trim change after a release, ss hot", "ss, 1.6 V, 105 C, high passives",
     "settle_release_trim_ss_hot", "ns", 0),
    ("Supply pushing", "best code, 1.6 to 1.95 V in 1 us", "supply_pushing", "MHz/V", 2),
    ("Carrier at the best code, no MIM overlap", "extraction less the overlap",
     "carrier_no_overlap", "MHz", 1),
    ("Carrier at the best code, no MIM overlap, ff cold", "ff, 1.95 V, -40 C, low passives",
     "carrier_no_overlap_ff_cold", "MHz", 1),
    ("Carrier at the best code, no MIM overlap, ss hot", "ss, 1.6 V, 105 C, high passives",
     "carrier_no_overlap_ss_hot", "MHz", 1),
    ("Codes to spare, no MIM overlap", "toward the nearer end of the bank",
     "trim_window_no_overlap", "", 0),
    ("Codes to spare, no MIM overlap, ff cold", "ff, 1.95 V, -40 C, low passives",
     "trim_window_no_overlap_ff_cold", "", 0),
    ("Codes to spare, no MIM overlap, ss hot", "ss, 1.6 V, 105 C, high passives",
     "trim_window_no_overlap_ss_hot", "", 0),
]


def margins_table(values, specs, runs: Runs) -> str:
    """Rows of the reference tolerance, the settling after a ramp and the overlap check."""
    lines = [f"Generated by `make plots` from {runs.signoff} (values.csv of "
             "`signoff/liaison.toml`), extracted macro. Each value is given at the corner where "
             "its row runs, with the deck parameters that the row sets.",
             "",
             "| Parameter | Conditions | Values | Unit | Limit | Status |",
             "|---|---|---|---|---|---|"]
    for label, conditions, name, unit, places in MARGIN_ROWS:
        chosen = [value for value in values if value.row == name and " sample " not in value.where]
        if not chosen:
            raise PlotError(f"values.csv holds no row {name!r}")
        cells = ", ".join(f"{fixed(value.value, places)} ({value.where})" for value in chosen)
        status = "met" if met(specs[name], [value.value for value in chosen]) else "not met"
        lines.append(f"| {label} | {conditions} | {cells} | {unit} | "
                     f"{limit_text(specs[name])} | {status} |")
    return "\n".join(lines)


def results_block(values, core_values, specs, model, runs: Runs) -> str:
    """README results table, one row per row of the specification with its status."""
    lines = [f"Generated by `make plots` from {runs.signoff}: values.csv of "
             "`signoff/liaison.toml` and `signoff/core.toml`, and the model bench in "
             f"{runs.model}. Every transistor row is simulated with the whole macro extracted, "
             "and the coil outside it as a schematic.",
             "",
             "| Row | Limit | tt | slow_cold | fast_hot | Status |",
             "|---|---|---|---|---|---|"]

    def corner_cells(name, source, places, best_codes=None):
        cells, numbers = [], []
        for corner in CORNERS:
            found = [value.value for value in source if value.row == name
                     and (value.where == corner or value.where.startswith(f"{corner} temp="))]
            numbers += found
            if not found:
                cells.append("")
                continue
            text = fixed(max(found), places)
            if best_codes:
                text += f" ({best_codes[corner]})"
            cells.append(text)
        if not numbers:
            raise PlotError(f"values.csv holds no row {name!r}")
        return cells, numbers

    def add(label, name, places, source=values, spec_name=None, **keywords):
        spec = specs[spec_name or name]
        cells, numbers = corner_cells(name, source, places, **keywords)
        status = "met" if met(spec, numbers) else "not met"
        if spec.get("stretch"):
            status += " (stretch)"
        lines.append(f"| {label} | {limit_text(spec)} | " + " | ".join(cells)
                     + f" | {status} |")

    def add_samples(label, name, places):
        spec = specs[name]
        chosen = samples(values, name)
        if not chosen:
            raise PlotError(f"values.csv holds no mismatch sample of {name!r}")
        numbers = [value.value for value in chosen]
        status = "met" if met(spec, numbers) else "not met"
        lines.append(f"| {label} | {limit_text(spec)} | {fixed(min(numbers), places)} to "
                     f"{fixed(max(numbers), places)} | | | {status} |")

    add("Start-up loop gain, worst of 16 codes", "startup_condition", 3)
    add("Start-up loop gain of the drawn core (`signoff/core.toml`)", "core_startup", 3,
        source=core_values, spec_name="startup_condition")
    add("Carrier at the best code (MHz)", "carrier_frequency", 1)
    add_samples(f"Carrier at the best code over {len(samples(values, 'carrier_frequency_mismatch'))}"
                " mismatch samples at tt (MHz)", "carrier_frequency_mismatch", 1)
    add("Output power, untrimmed code (dBm)", "output_power", 2)
    add_samples(f"Output power over {len(samples(values, 'output_power_mismatch'))} mismatch "
                "samples at tt (dBm)", "output_power_mismatch", 2)
    add("Envelope rise, 5 Mb/s (ns)", "envelope_rise", 1)
    add("Envelope fall, 5 Mb/s (ns)", "envelope_fall", 1)
    add("Bit errors, 16-bit pattern at 5 Mb/s, typical alone", "function_typical", 0)
    add("Bit errors, 16-bit pattern at 5 Mb/s", "function", 0)
    add("Wake-up to 90% envelope in band, PD released 280 ns after a 20 ns supply ramp, "
        "data at one (ns)", "wake_up", 1)
    add("Power-down current, codes 0000b and 1111b, worse one (uA)", "powerdown_current", 2)
    add("Active current, data at one (mA)", "active_current", 3)
    add("First one 100 ns after a wake-up with data low, rise (ns)", "wake_first_rise", 1)
    add("Wake-up from a settled power-down, first one 100 ns after release (ns)",
        "wake_up_settled", 1)
    add("Rise of that first one (ns)", "wake_first_rise_settled", 1)
    add("Codes to spare beyond the best code", "trim_window", 0)
    hot = at_corner(values, "trim_window_ss_hot", "slow_cold temp=105")
    cold = at_corner(values, "trim_window_ff_cold", "fast_hot temp=-40")
    status = "met" if (met(specs["trim_window_ss_hot"], [hot])
                       and met(specs["trim_window_ff_cold"], [cold])) else "not met"
    lines.append(f"| Codes to spare at ff, -40 C, 1.95 V and at ss, 105 C, 1.6 V | "
                 f"{limit_text(specs['trim_window_ss_hot'])} | | {hot:.0f} (ss, 105 C) | "
                 f"{cold:.0f} (ff, -40 C) | {status} |")
    add("Loop gain at ss, 105 C, 1.6 V, high passives", "startup_hot", 3)

    for label, key, spec_name in [
            ("Model against transistors, output power (dB)", "pout_error_db", "model_agreement"),
            ("Output power of the envelope model (dBm)", "pout_dbm", "model_power")]:
        spec = specs[spec_name]
        numbers = [model[corner][key] for corner in CORNERS]
        status = "met" if met(spec, numbers) else "not met"
        lines.append(f"| {label} | {limit_text(spec)} | "
                     + " | ".join(f"{number:.2f}" for number in numbers) + f" | {status} |")

    add("Bit errors, 16-bit pattern at 10 Mb/s", "rate_10mbps_corners", 0)
    add("Bit errors, 16-bit pattern at 20 Mb/s", "rate_20mbps", 0)
    add("10 Mb/s bit errors (stretch)", "rate_10mbps", 0)
    add("Phase noise at 1 MHz, estimate (stretch, dBc/Hz)", "phase_noise", 1)
    return "\n".join(lines)


# Model bench runs

MODEL_FIGURES = ["pout_dbm", "pout_error_db", "pout_offset_db", "pout_transistor_dbm",
                 "rise_ns", "rise_transistor_ns", "fall_ns", "fall_transistor_ns"]
MODEL_ROWS = {"model_agreement": "pout_error_db", "model_power": "pout_dbm"}


def model_folder(roots: list[Path], corner: str) -> Path:
    for root in roots:
        folder = root / "spec" / "model" / corner
        if folder.is_dir():
            return folder
    raise PlotError(f"no model bench run at {corner} in "
                    + ", ".join(str(root) for root in roots))


def read_model(roots: list[Path]) -> dict[str, dict]:
    """Figures the model bench printed at each signed corner, checked against values.csv."""
    model = {}
    for corner in CORNERS:
        folder = model_folder(roots, corner)
        figures = read_figures(folder / "command.log")
        missing = [name for name in MODEL_FIGURES if name not in figures]
        if missing:
            raise PlotError(f"{folder / 'command.log'}: no {', '.join(missing)}")

        # the run's own values.csv, where it holds the model rows, must agree
        table = folder.parents[2] / "values.csv"
        if table.is_file():
            for value in read_values(table):
                if value.where == corner and value.row in MODEL_ROWS:
                    printed = figures[MODEL_ROWS[value.row]]
                    if abs(value.value - printed) > 1e-3 * max(1.0, abs(printed)):
                        raise PlotError(f"{table}: {value.row} at {corner} is {value.value:g}, "
                                        f"the bench printed {printed:g}")
        model[corner] = figures
    return model


# Command

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m liaison.plots")
    parser.add_argument("--signoff-dir", type=Path, default=Path("build/signoff/liaison"))
    parser.add_argument("--core-dir", type=Path, default=None,
                        help="signoff run of signoff/core.toml (default: beside --signoff-dir)")
    parser.add_argument("--model-dir", type=Path, action="append",
                        help="run folder holding spec/model/CORNER, repeatable "
                             "(default: --signoff-dir)")
    parser.add_argument("--sweeps-dir", type=Path, default=Path("build/sweeps"))
    parser.add_argument("--long-dir", type=Path, default=Path("build/long"))
    parser.add_argument("--run", default="the last `signoff run` of the working tree",
                        help="names the sign-off run in every caption and table note")
    parser.add_argument("--model-run", default=None,
                        help="names the model bench's run (default: --run)")
    parser.add_argument("--sweeps-run", default="`make sweeps` (signoff sim sweeps/sweeps.toml "
                        "--samples 0)")
    parser.add_argument("--doc-dir", type=Path, default=Path("doc"))
    parser.add_argument("--readme", type=Path, default=Path("README.md"))
    parser.add_argument("--root", type=Path, default=Path("."))
    args = parser.parse_args(argv)

    runs = Runs(args.run, args.model_run or args.run, args.sweeps_run)
    signoff = args.signoff_dir
    core = args.core_dir or signoff.parent / "core"
    spec = signoff / "spec"
    try:
        # every input first, so that nothing is written from a partial set
        specs = read_limits(args.root)
        values = read_values(spec / "values.csv")
        verdict = read_verdict(signoff / "report.json")
        core_values = read_values(core / "spec" / "values.csv")
        model = read_model(args.model_dir or [signoff])
        trim = read_trim(args.sweeps_dir / "trim.csv")
        power = read_power(args.sweeps_dir / "power.csv")
        load_pull = read_load_pull(args.sweeps_dir / "load_pull.csv")
        energy = read_energy(spec)
        datasheet_path = args.doc_dir / "datasheet.md"
        datasheet = _open_text(datasheet_path)
        readme = _open_text(args.readme)

        blocks = {
            "characteristics": characteristics(values, specs, model, power, runs, verdict),
            "trim": trim_table(trim, runs),
            "power": power_table(power, runs),
            "model": model_table(model, runs),
            "load_pull": load_pull_table(load_pull, runs),
            "energy": energy_table(energy, runs),
            "stretch": stretch_table(values, specs, runs),
            "margins": margins_table(values, specs, runs),
        }
        for name, block in blocks.items():
            datasheet = replace_block(datasheet, name, block, str(datasheet_path))
        readme = replace_block(readme, "results",
                               results_block(values, core_values, specs, model, runs),
                               str(args.readme))
        readme = replace_block(readme, "margins", blocks["margins"], str(args.readme))
        readme = replace_block(readme, "energy", blocks["energy"], str(args.readme))

        # figures
        source = "generated by make plots from"
        ook = plot_envelope(spec / "ook" / "tt" / "keying.txt", args.doc_dir / "envelope.png",
                            f"{source} {runs.signoff}, ook bench at tt, extracted macro")
        plot_trim(trim, args.doc_dir / "trim.png",
                  f"{source} {runs.sweeps}, bench trim_sweep, extracted macro")
        plot_power(power, args.doc_dir / "power.png",
                   f"{source} {runs.sweeps}, carrier bench at tt process, extracted macro")
        wake = plot_wake(spec / "wake" / "tt" / "wake.txt", args.doc_dir / "wake.png",
                         f"{source} {runs.signoff}, wake bench at tt, extracted macro")
        plot_model(model_folder(args.model_dir or [signoff], "tt"),
                   args.doc_dir / "model.png",
                   f"{source} {runs.model}, model bench at tt, "
                   "model against the extracted macro")
    except (PlotError, WaveformError, MeasureError, KeyError) as error:
        print(f"liaison.plots: {error}", file=sys.stderr)
        return 1

    # the figures must agree with what the run judged
    checks = [("envelope_rise", ook["rise_ns"]), ("envelope_fall", ook["fall_ns"]),
              ("wake_up", wake["wake_ns"])]
    for name, shown in checks:
        judged = at_corner(values, name, "tt")
        if abs(judged - shown) > 0.05 * max(1.0, abs(judged)):
            print(f"liaison.plots: {name} at tt is {judged:g} in values.csv but "
                  f"{shown:g} in the figure", file=sys.stderr)
            return 1

    datasheet_path.write_text(datasheet)
    args.readme.write_text(readme)
    if not args.long_dir.is_dir():
        print(f"note: {args.long_dir} does not exist; the long records are not linked to a run")
    print(f"wrote {datasheet_path}, {args.readme} and 5 figures in {args.doc_dir}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
