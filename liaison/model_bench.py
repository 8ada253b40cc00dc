"""Command of the bench "model": model parameters from block runs, then model against transistors."""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from liaison import describing, envelope, measure
from liaison.describing import DescribingError
from liaison.measure import MeasureError
from liaison.waveform import WaveformError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
DECK_TIMEOUT = 1800
DRIVES = np.linspace(0.01, 0.3, 30)

CODES = 16
COMPARED_CODE = 8

# inner nets that the device deck holds: the bias lines, the key and the tail's node S
INNER_NETS = ("vg", "nb", "vpu", "key", "xcore_s")


class BenchError(Exception):
    """A block run that failed or left no usable result."""


def write_fixture(folder: Path, cells: str = "cells.spice") -> None:
    """The macro's top level on the given cells, and the bench fixture around it."""
    for name in (cells, "header.spice"):
        if not (folder / name).is_file():
            raise BenchError(f"{folder / name} is missing; the bench runs under signoff")

    # the macro and the coil from the signoff netlist; the macro's top level from its
    # schematic only where the netlist holds its blocks alone
    netlist = (folder / cells).read_text()
    if re.search(r"^\.subckt\s+liaison\s", netlist, re.IGNORECASE | re.MULTILINE):
        (folder / "liaison.spice").write_text(f".include {cells}\n")
    else:
        top = [line for line in (ROOT / "cells" / "liaison.spice").read_text().splitlines()
               if not line.lower().startswith(".include")]
        (folder / "liaison.spice").write_text(f".include {cells}\n" + "\n".join(top) + "\n")
    fixture = (ROOT / "benches" / "fixture.spice").read_text()
    for include in (".include ../cells/liaison.spice\n", ".include ../cells/coil.spice\n"):
        if include not in fixture:
            raise BenchError(f"the fixture no longer has the line {include.strip()}")
    fixture = fixture.replace(".include ../cells/coil.spice\n", "")
    (folder / "fixture.spice").write_text(
        fixture.replace(".include ../cells/liaison.spice", ".include liaison.spice"))


def open_macro(netlist: str, nets: tuple[str, ...] = INNER_NETS) -> str:
    """The extracted macro again as liaison_opened, with some of its inner nets as ports."""
    lines = netlist.splitlines()
    starts = [index for index, line in enumerate(lines)
              if re.match(r"\.subckt\s+liaison\s", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise BenchError(f"the netlist defines the macro {len(starts)} times, expected once")
    end = next((index for index in range(starts[0] + 1, len(lines))
                if lines[index].split()[:1] and lines[index].split()[0].lower() == ".ends"),
               None)
    if end is None:
        raise BenchError("the macro's subcircuit has no .ends")
    header = [lines[starts[0]].split()[2:]]
    body = starts[0] + 1
    while body < end and lines[body].startswith("+"):
        header.append(lines[body][1:].split())
        body += 1
    ports = [port.lower() for part in header for port in part]
    used = {token.lower() for line in lines[body:end] for token in line.split()[1:]}
    for net in nets:
        if net in ports:
            raise BenchError(f"{net} is already a port of the macro")
        if net not in used:
            raise BenchError(f"the extracted macro has no net {net}")
    return "\n".join([f".subckt liaison_opened {' '.join(ports + list(nets))}",
                      *lines[body:end], ".ends liaison_opened"]) + "\n"


def prepare(folder: Path) -> None:
    """Macro netlist on the signoff cells, the fixture, and the model decks."""
    write_fixture(folder)
    (folder / "opened.spice").write_text(open_macro((folder / "cells.spice").read_text()))
    for deck in DECKS.iterdir():
        shutil.copy(deck, folder / deck.name)


def ngspice(folder: Path, deck: str) -> str:
    """Run one deck in batch mode and return its log."""
    log = folder / (Path(deck).stem + ".log")
    try:
        with log.open("w") as out:
            done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=out,
                                  stderr=subprocess.STDOUT, timeout=DECK_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck} ran past {DECK_TIMEOUT} s") from None
    text = log.read_text(errors="replace")
    if done.returncode:
        raise BenchError(f"{deck} exited with {done.returncode}; see {log}")
    if re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"{deck} reported an error; see {log}")
    return text


def echoed(text: str, names: list[str]) -> dict[str, float]:
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"the log gives {name} {len(found)} times, expected once")
        values[name] = float(found[0])
        if not math.isfinite(values[name]):
            raise BenchError(f"{name} is not finite")
    return values


def transfer_curve(path: Path) -> tuple[describing.TransferCurve, np.ndarray, np.ndarray]:
    """M1's drain current against its source, and the tail current against its mirror gate."""
    table = read_wrdata(path, scale="v-sweep")
    source, current, gate = table["s"], table["drain"], table["nb"]

    # keep the part where the current rises strictly with the mirror gate
    kept = [0]
    for index in range(1, current.size):
        if current[index] > current[kept[-1]] and source[index] < source[kept[-1]]:
            kept.append(index)
    kept = np.array(kept)
    kept = kept[current[kept] > 1e-9]
    curve = describing.TransferCurve.from_table(source[kept], current[kept])
    return curve, gate[kept], current[kept]


def pattern() -> dict[str, float]:
    text = (DECKS / "pattern.spice").read_text()
    values = dict(re.findall(r"(\w+)=([0-9.]+)n", text))
    try:
        return {name: float(values[name]) * 1e-9 for name in ("key_on", "key_off", "key_stop")}
    except KeyError as missing:
        raise BenchError(f"pattern.spice does not set {missing}") from None


def edge_times(table) -> tuple[float, float]:
    level = 0.5 * float(np.max(table["data"]))
    rises = measure.crossings(table.time, table["data"], level, "rising")
    falls = measure.crossings(table.time, table["data"], level, "falling")
    if rises.size != 1 or falls.size != 1:
        raise BenchError(f"{table.path}: the data has {rises.size} rising and {falls.size} "
                         "falling edges, expected one each")
    return float(rises[0]), float(falls[0])


def timing(env_time, env, steady: float, rise: float, fall: float,
           stop: float) -> tuple[float, float]:
    """Data edge to 90 % of the steady envelope, and data edge to below 10 % of it."""
    reached = measure.first_reach(env_time, env, 0.9 * steady, rise, fall)
    left = measure.last_leave(env_time, env, 0.1 * steady, fall, stop)
    return reached - rise, left - fall


def parameters(folder: Path, corner_vdd: float) -> tuple[dict[str, float], dict[str, float]]:
    """Block runs at this corner, and the model's parameters from them."""
    operating = echoed(ngspice(folder, "admittance.sp"),
                       ["vg_operating", "vpu_operating", "nb_operating", "source_operating",
                        "supply_current", "nb_high"])
    (folder / "operating.spice").write_text(
        ".param " + " ".join(f"{name}={operating[name]:.6g}" for name in
                             ("vg_operating", "vpu_operating", "nb_operating")) + "\n")
    ngspice(folder, "device.sp")
    ngspice(folder, "edges.sp")

    # tail: current, edges and wake-up, with LX held
    held = read_wrdata(folder / "edges.txt")
    current, pd, data = held["i(vhold)"], held["pd"], held["data"]
    tail = envelope.edges_from_current(held.time, current, pd, data, envelope.CENTRE)

    # M1: transfer curve, Gm and describing function at the data-one current
    curve, gate, tail_current = transfer_curve(folder / "device.txt")
    gm_on = curve.transconductance(tail.i_on)
    gm_keep = curve.transconductance(tail.i_keep)
    gm_exponent = math.log(gm_on / curve.transconductance(tail.i_on / 4)) / math.log(4)
    drives, fundamentals = [], []
    for drive in DRIVES:
        try:
            fundamentals.append(describing.fundamental(curve, drive, tail.i_on).current)
        except DescribingError:
            break
        drives.append(drive)
    shape, shape_error = describing.fit_shape(drives, fundamentals, gm_on, tail.i_on)

    # tail against supply, through its mirror gate
    base, high = np.interp([operating["nb_operating"], operating["nb_high"]], gate, tail_current)
    supply_slope = (high / base - 1) / 0.05

    # core and tank at small signal, then where the loss is just met
    frequency, on = envelope.read_ac(folder / "admittance.txt")
    off_frequency, off = envelope.read_ac(folder / "admittance_off.txt")
    if not np.array_equal(frequency, off_frequency):
        raise BenchError("the data-one and data-zero sweeps differ in frequency")
    small = envelope.tank_from_admittance(frequency, on["v(lx)"], on["v(xdut.xcore_s)"],
                                          on["v(ant)"], gm_on)
    large = envelope.LargeSignal(frequency, 1 / on["v(lx)"], 1 / off["v(lx)"], small.c1,
                                 small.c2, gm_on, gm_keep)
    running = large.running(on["v(ant)"], on["v(lx)"])
    tail = envelope.edges_from_current(held.time, current, pd, data, running.frequency)
    omega = 2 * math.pi * running.frequency

    # steady amplitude that the model should settle to
    ratio = (gm_on / running.gm) ** shape - 1
    source = 2 * tail.i_on * ratio ** (1 / shape) / gm_on
    lx = source * abs(running.gm + 1j * omega * (small.c1 + small.c2)) / (omega * small.c1)

    model = {
        "vdd_nominal": corner_vdd,
        "i_on": tail.i_on,
        "i_keep": tail.i_keep,
        "supply_slope": supply_slope,
        "tau_bias": tail.tau_bias,
        "tau_on": tail.tau_on,
        "tau_off": tail.tau_off,
        "gm_on": gm_on,
        "gm_exponent": min(max(gm_exponent, 0.0), 1.0),
        "shape": shape,
        "gm_steady": running.gm,
        "frequency": running.steady.frequency,
        "frequency_start": running.start.frequency,
        "c1": small.c1,
        "c2": small.c2,
        "c_tank": running.c_tank,
        "g_passive": running.steady.g_passive,
        "g_passive_start": running.start.g_passive,
        "g_device": running.steady.g_device,
        "g_device_start": running.start.g_device,
        "match_gain": running.match_gain,
        "a_kick": tail.kick / (omega * running.c_tank),
    }
    shown = {
        "loop_gain": small.loop_gain,
        "gm_ms": gm_on * 1e3,
        "gm_large_ms": running.gm * 1e3,
        "shape": shape,
        "shape_error_pct": shape_error * 100,
        "tail_ma": tail.i_on * 1e3,
        "keep_alive_ua": tail.i_keep * 1e6,
        "bias_wake_ns": tail.tau_bias * 1e9,
        "tail_on_ns": tail.tau_on * 1e9,
        "tail_off_ns": tail.tau_off * 1e9,
        "frequency_mhz": running.frequency / 1e6,
        "lx_predicted_v": lx,
        "frequency_start_mhz": running.start.frequency / 1e6,
        "g_passive_ms": running.steady.g_passive * 1e3,
        "g_device_ms": running.steady.g_device * 1e3,
        "match_gain": running.match_gain,
    }
    return model, shown


@dataclass(frozen=True)
class Law:
    """Carrier against trim code: small-signal resonance, shifted to one transistor run."""

    small_signal: np.ndarray   # Hz, where the susceptance at LX crosses zero, codes 0 to 15
    scale_code: int            # code of the transistor run
    scale_carrier: float       # Hz, the transistor carrier at that code
    shift: float               # 1/Hz^2, added to 1/f^2 at every code

    @property
    def carriers(self) -> np.ndarray:
        return 1 / np.sqrt(1 / self.small_signal ** 2 + self.shift)

    def parameters(self) -> dict[str, float]:
        return {f"carrier{code}": float(value) for code, value in enumerate(self.carriers)}


def resonance(path: Path) -> float:
    """Rising zero of the susceptance at LX nearest the band centre, 1 A injected."""
    frequency, vectors = envelope.read_ac(path)
    if "v(lx)" not in vectors:
        raise BenchError(f"{path} has no v(lx)")
    if np.any(vectors["v(lx)"] == 0):
        raise BenchError(f"{path}: v(lx) is zero, so the admittance is undefined")
    zeros = measure.crossings(frequency, (1 / vectors["v(lx)"]).imag, 0.0, "rising")
    if not zeros.size:
        raise BenchError(f"{path}: the susceptance at LX does not cross zero")
    return float(zeros[np.argmin(np.abs(zeros - envelope.CENTRE))])


def scale_code() -> int:
    found = re.findall(r"^\.param code=(\d+)\s*$", (DECKS / "law_carrier.sp").read_text(),
                       re.MULTILINE)
    if len(found) != 1 or not 0 <= int(found[0]) < CODES:
        raise BenchError("law_carrier.sp does not set one code from 0 to 15")
    if int(found[0]) == COMPARED_CODE:
        raise BenchError("the law must be scaled at another code than the compared one")
    return int(found[0])


def trim_law(folder: Path) -> Law:
    """Block runs of the law: the admittance at every code and one transistor carrier."""
    ngspice(folder, "law.sp")
    small = np.array([resonance(folder / f"law_{code}.txt") for code in range(CODES)])

    # The transistor carrier sits below the small-signal one by a nearly fixed amount of
    # 1/f^2, that is of tank capacitance, so the shift is added there rather than as a ratio.
    code = scale_code()
    ngspice(folder, "law_carrier.sp")
    run = read_wrdata(folder / "law_carrier.txt")
    rise = measure.crossings(run.time, run["data"], 0.5 * float(np.max(run["data"])), "rising")
    if rise.size != 1:
        raise BenchError(f"law_carrier.txt has {rise.size} rising data edges, expected one")
    carrier = measure.carrier_frequency(run.time, run["ant"], float(rise[0]) + 100e-9,
                                        pattern()["key_off"])
    return Law(small, code, carrier, 1 / carrier ** 2 - 1 / small[code] ** 2)


def write_parameters(folder: Path, corner_vdd: float, model: dict[str, float]) -> None:
    lines = [f".param vdd={corner_vdd:.6g}", ".model liaison liaison_envelope"]
    lines += [f"+ {name}={value:.6g}" for name, value in model.items()]
    (folder / "parameters.spice").write_text("\n".join(lines) + "\n")


def law_figures(law: Law) -> dict[str, float]:
    figures = {f"law_{code}_mhz": value / 1e6 for code, value in enumerate(law.carriers)}
    figures["law_scale_code"] = law.scale_code
    figures["law_scale_carrier_mhz"] = law.scale_carrier / 1e6
    figures["law_small_signal_scale_code_mhz"] = law.small_signal[law.scale_code] / 1e6
    return figures


def compare(folder: Path) -> dict[str, float]:
    """Model and transistors on the same keyed pattern."""
    times = pattern()
    ngspice(folder, "envelope.sp")
    ngspice(folder, "keyed.sp")
    model = read_wrdata(folder / "envelope.txt")
    transistor = read_wrdata(folder / "keyed.txt")
    window = (times["key_off"] - 100e-9, times["key_off"])

    # transistors: carrier, steady amplitude and envelope
    rise, fall = edge_times(transistor)
    carrier = measure.carrier_frequency(transistor.time, transistor["ant"], rise + 100e-9, fall)
    amplitude = measure.fundamental_amplitude(transistor.time, transistor["ant"], carrier,
                                              *window)
    env_time, env = measure.envelope(transistor.time, transistor["ant"], carrier)
    transistor_rise, transistor_fall = timing(env_time, env, amplitude, rise, fall,
                                              times["key_stop"])

    # model: its output is the envelope
    model_rise_edge, model_fall_edge = edge_times(model)
    mask = (model.time >= window[0]) & (model.time <= window[1])
    model_amplitude = float(np.mean(model["amp"][mask]))
    model_rise, model_fall = timing(model.time, model["amp"], model_amplitude,
                                    model_rise_edge, model_fall_edge, times["key_stop"])

    # model carrier at code 1000b, from its DIV output
    found = re.findall(r"^model_carrier = (\S+)\s*$", ngspice(folder, "divided.sp"), re.MULTILINE)
    if len(found) != 1 or not math.isfinite(float(found[0])):
        raise BenchError("divided.sp gives no finite model_carrier")
    model_carrier = float(found[0])

    pout = measure.power_dbm(model_amplitude)
    pout_transistor = measure.power_dbm(amplitude)
    return {
        "pout_error_db": abs(pout - pout_transistor),
        "pout_offset_db": pout - pout_transistor,
        "pout_dbm": pout,
        "pout_transistor_dbm": pout_transistor,
        "carrier_transistor_mhz": carrier / 1e6,
        "carrier_mhz": model_carrier / 1e6,
        "carrier_error_mhz": abs(model_carrier - carrier) / 1e6,
        "rise_ns": model_rise * 1e9,
        "rise_transistor_ns": transistor_rise * 1e9,
        "fall_ns": model_fall * 1e9,
        "fall_transistor_ns": transistor_fall * 1e9,
    }


def main() -> int:
    directory = os.environ.get("SIGNOFF_DIR")
    corner_vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    try:
        if not directory or not Path(directory).is_dir():
            raise BenchError("SIGNOFF_DIR is not set to a folder; the bench runs under signoff")
        if not math.isfinite(corner_vdd):
            raise BenchError("SIGNOFF_VDD is not set")
        folder = Path(directory)
        prepare(folder)
        model, shown = parameters(folder, corner_vdd)
        law = trim_law(folder)
        write_parameters(folder, corner_vdd, {**model, **law.parameters()})
        figures = {**shown, **law_figures(law), **compare(folder)}
    except (BenchError, MeasureError, DescribingError, WaveformError, OSError,
            ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
