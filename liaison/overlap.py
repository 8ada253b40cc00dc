"""Command of the bench "trim_no_overlap": the trim search on the extracted macro without the MIM overlap."""

from __future__ import annotations

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from liaison.model_bench import ROOT, BenchError, echoed, ngspice, write_fixture

MIM = "sky130_fd_pr__cap_mim_m3_1"
LONE_SCRIPT = ROOT / "layout" / "lone_mim.tcl"
LONE_SIZES = "25 14"
LONE_TIMEOUT = 300
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
            "meg": 1e6, "g": 1e9, "t": 1e12}
FIGURES = ["code_best", "f_best_mhz", "code_margin", "f_code0_mhz", "f_code15_mhz"]


class OverlapError(Exception):
    """A netlist or a lone-unit extraction that the overlap cannot be taken from."""


@dataclass(frozen=True)
class Coefficients:
    area: float    # F per um2 of the MIM
    edge: float    # F per um of its perimeter

    def unit(self, width: float, length: float) -> float:
        return self.area * width * length + self.edge * 2 * (width + length)


@dataclass
class Pair:
    units: int = 0
    overlap: float = 0.0
    parasitic: float = 0.0


def spice_number(token: str) -> float:
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*",
                         token.lower())
    if not match:
        raise OverlapError(f"{token!r} is not a number")
    value = float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)
    if not math.isfinite(value):
        raise OverlapError(f"{token!r} is not finite")
    return value


def logical_lines(text: str) -> list[str]:
    """Netlist lines with continuations joined."""
    lines: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def mim_size(tokens: list[str], line: str) -> tuple[float, float, int]:
    values = {}
    for token in tokens[4:]:
        name, equals, value = token.partition("=")
        if not equals:
            raise OverlapError(f"unexpected token {token!r} in: {line}")
        values[name.lower()] = spice_number(value)
    try:
        width, length = values.pop("w"), values.pop("l")
    except KeyError as missing:
        raise OverlapError(f"MIM without {missing.args[0]}: {line}") from None
    count = values.pop("m", 1.0)
    if values or count != int(count) or count < 1:
        raise OverlapError(f"MIM parameters not understood: {line}")
    return width, length, int(count)


def strip_overlap(text: str, coefficients: Coefficients,
                  cell: str = "core") -> tuple[str, dict[tuple[str, str], Pair], int]:
    """The netlist with each MIM's overlap taken off its plate pair, the pairs, and shorted units."""
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines)
              if [token.lower() for token in line.split()[:2]] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise OverlapError(f"the netlist defines {cell} {len(starts)} times, expected once")
    start = starts[0]
    end = next((index for index in range(start + 1, len(lines))
                if lines[index].split()[:1] and lines[index].split()[0].lower() == ".ends"),
               None)
    if end is None:
        raise OverlapError(f"{cell} has no .ends")

    # MIM units and parasitic capacitors of the cell
    pairs: dict[tuple[str, str], Pair] = {}
    capacitors: list[tuple[int, tuple[str, str], float]] = []
    shorted = 0
    for index in range(start + 1, end):
        line = lines[index]
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        kind = tokens[0][0].lower()
        if kind == "x" and len(tokens) >= 4 and tokens[3].lower() == MIM:
            width, length, count = mim_size(tokens, line)

            # The bank's dummy has both plates on S, so no capacitor lies across it.
            if tokens[1] == tokens[2]:
                shorted += count
                continue
            pair = pairs.setdefault(tuple(sorted(tokens[1:3])), Pair())
            pair.units += count
            pair.overlap += count * coefficients.unit(width, length)
        elif kind == "x":
            if any(token.lower() == MIM for token in tokens):
                raise OverlapError(f"MIM with other than two terminals: {line}")
        elif kind == "c":
            if len(tokens) < 4:
                raise OverlapError(f"capacitor line not understood: {line}")
            value = spice_number(tokens[3])
            if value < 0:
                raise OverlapError(f"negative capacitor: {line}")
            capacitors.append((index, tuple(sorted(tokens[1:3])), value))
        else:
            raise OverlapError(f"line not understood in {cell}: {line}")
    if not pairs:
        raise OverlapError(f"{cell} holds no MIM between two nets")

    for key, value in ((key, value) for _, key, value in capacitors):
        if key in pairs:
            pairs[key].parasitic += value

    # Every pair must carry at least its units' overlap, else this is no extraction of them.
    for (first, second), pair in pairs.items():
        if pair.parasitic < pair.overlap:
            raise OverlapError(
                f"{pair.units} MIM units between {first} and {second} carry "
                f"{pair.overlap * 1e15:.2f} fF of overlap, but only "
                f"{pair.parasitic * 1e15:.2f} fF of parasitic capacitance lies there")

    for index, key, value in capacitors:
        if key not in pairs:
            continue
        kept = value * (1 - pairs[key].overlap / pairs[key].parasitic)
        tokens = lines[index].split()
        tokens[3] = f"{kept:.6e}"
        lines[index] = " ".join(tokens)
    return "\n".join(lines) + "\n", pairs, shorted


def lone_unit_coefficients(folder: Path) -> Coefficients:
    """Area and edge coefficients from lone units drawn and extracted by Magic."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise OverlapError("PDK_ROOT is not set")
    rcfile = Path(pdk) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    environment = dict(os.environ, LONE_MIM_DIR=str(folder), LONE_MIM_SIZES=LONE_SIZES)
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "lone_mim.log"
    try:
        with log.open("w") as out:
            subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile),
                            str(LONE_SCRIPT)], cwd=ROOT, env=environment,
                           stdin=subprocess.DEVNULL, stdout=out, stderr=subprocess.STDOUT,
                           timeout=LONE_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise OverlapError(f"the lone-unit extraction ran past {LONE_TIMEOUT} s") from None
    text = log.read_text(errors="replace")
    found = re.findall(r"^lone_mim area_ff_per_um2=(\S+) edge_ff_per_um=(\S+)\s*$", text,
                       re.MULTILINE)
    if len(found) != 1:
        raise OverlapError(f"the lone-unit extraction gave no coefficients; see {log}")
    area, edge = (float(value) * 1e-15 for value in found[0])
    if not (math.isfinite(area) and math.isfinite(edge) and area > 0 and edge >= 0):
        raise OverlapError(f"lone-unit coefficients {found[0]} are not usable")
    return Coefficients(area, edge)


def trim_deck(title_note: str) -> str:
    """The trim deck on the signoff header, with its own models and supply taken out."""
    lines = (ROOT / "benches" / "trim.sp").read_text().splitlines()
    body, dropped_models, dropped_supply = [], 0, 0
    for line in lines[1:]:
        tokens = line.split()
        if tokens[:1] and tokens[0].lower() == ".lib":
            dropped_models += 1
            continue
        if tokens[:1] and tokens[0].lower() == ".param":
            kept = [token for token in tokens[1:] if not token.lower().startswith("vdd=")]
            dropped_supply += len(tokens) - 1 - len(kept)
            line = ".param " + " ".join(kept) if kept else ""
        body.append(line)
    if dropped_models != 1 or dropped_supply != 1:
        raise BenchError("benches/trim.sp no longer has one .lib line and one vdd parameter")
    return "\n".join([f"{lines[0]} ({title_note})", ".include header.spice", *body]) + "\n"


def set_parameters(text: str, environment: dict[str, str]) -> str:
    """A row's deck parameters (SIGNOFF_<NAME>) written into the .param lines they belong to."""
    lines = []
    for line in text.splitlines():
        if line.split()[:1] and line.split()[0].lower() == ".param":
            line = re.sub(r"(\w+)=(\S+)",
                          lambda match: f"{match.group(1)}="
                          f"{environment.get('SIGNOFF_' + match.group(1).upper(), match.group(2))}",
                          line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def probes(text: str) -> dict[str, float]:
    values = {}
    for kind, code, value in re.findall(r"^f_(probe|neighbour)_code(\d+) = (\S+)\s*$", text,
                                        re.MULTILINE):
        values[f"f_code{code}_probe_mhz"] = float(value) / 1e6
    return values


def run(folder: Path, netlist: Path) -> dict[str, float]:
    coefficients = lone_unit_coefficients(folder / "lone_mim")
    stripped, pairs, shorted = strip_overlap(netlist.read_text(), coefficients, "liaison")
    (folder / "cells_no_overlap.spice").write_text(stripped)
    write_fixture(folder, "cells_no_overlap.spice")
    fixture = folder / "fixture.spice"
    fixture.write_text(set_parameters(fixture.read_text(), dict(os.environ)))
    for name in ("search.spice", "probe.spice", "awake.spice", "timing.spice"):
        (folder / name).write_text((ROOT / "benches" / name).read_text())
    (folder / "trim_no_overlap.sp").write_text(
        set_parameters(trim_deck("MIM overlap taken off"), dict(os.environ)))

    log = ngspice(folder, "trim_no_overlap.sp")
    figures = echoed(log, FIGURES)
    figures.update(probes(log))
    figures["overlap_ff"] = sum(pair.overlap for pair in pairs.values()) * 1e15
    for (first, second), pair in sorted(pairs.items()):
        figures[f"overlap_{first}_{second}_ff".lower()] = pair.overlap * 1e15
    figures["shorted_mim_units"] = shorted
    figures["area_af_per_um2"] = coefficients.area * 1e18
    figures["edge_af_per_um"] = coefficients.edge * 1e18
    return figures


def main() -> int:
    directory = os.environ.get("SIGNOFF_DIR")
    try:
        if not directory or not Path(directory).is_dir():
            raise BenchError("SIGNOFF_DIR is not set to a folder; the bench runs under signoff")
        folder = Path(directory)
        netlist = Path(os.environ.get("SIGNOFF_NETLIST") or folder / "cells.spice")
        if not netlist.is_file():
            raise BenchError(f"{netlist} is missing; the bench runs under signoff")
        figures = run(folder, netlist)
    except (BenchError, OverlapError, OSError, ValueError) as error:
        print(f"trim_no_overlap: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
