"""Command of the bench "fcal": fcal's RTL around the envelope model and its trim law."""

from __future__ import annotations

import math
import os
import re
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from liaison import model_bench
from liaison.measure import MeasureError
from liaison.model_bench import BenchError
from liaison.waveform import WaveformError

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "fcal"
RTL = ROOT / "rtl" / "fcal.sv"
DECK_TIMEOUT = 900
# The high-reference case comes first, because it decides the neighbour choice in the shortest run.
CASES = ("high_reference", "low_reference", "illegal_window", "out_of_range", "refclk_stop")
ABORT_LIMIT = 5e-9
DIVISION = 8
FIRST_TRIAL = 8
# DIV against the law with REFCLK stopped; the warp at the 5 ns step is under 0.1 %
DIV_TOLERANCE = 2e-3

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}


def spice_number(text: str) -> float:
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:e[-+]?\d+)?)(t|g|meg|k|m|u|n|p|f)?",
                         text.strip().lower())
    if not match:
        raise BenchError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def deck_parameters(text: str) -> dict[str, float]:
    """Plain numeric .param assignments of a deck."""
    values = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                if not value.startswith("{"):
                    values[name.lower()] = spice_number(value)
    return values


def read_measures(text: str, names: list[str]) -> dict[str, float]:
    """Each named result of the log once and finite; a missing one is left out."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s+=\s+(\S+)", text, re.MULTILINE)
        if len(found) == 1:
            try:
                value = float(found[0])
            except ValueError:
                continue
            if math.isfinite(value):
                values[name] = value
    return values


@dataclass(frozen=True)
class Search:
    """One calibration's target as fcal sees it."""

    reference: float   # Hz
    window: int
    target: int

    @property
    def count(self) -> float:
        """Carrier in Hz of one count."""
        return DIVISION * self.reference / 2 ** self.window

    @property
    def frequency(self) -> float:
        return self.target * self.count


def expected_codes(carriers, search: Search) -> set[int]:
    """The nearest code to the target, and its other neighbour where the target lies within
    one count of their midpoint."""
    carriers = np.asarray(carriers, dtype=float)
    if carriers.shape != (model_bench.CODES,) or not np.isfinite(carriers).all():
        raise BenchError("the law must give 16 finite carriers")
    best = int(np.argmin(np.abs(carriers - search.frequency)))
    codes = {best}
    for neighbour in (best - 1, best + 1):
        if 0 <= neighbour < model_bench.CODES:
            midpoint = 0.5 * (carriers[best] + carriers[neighbour])
            if abs(search.frequency - midpoint) <= search.count:
                codes.add(neighbour)
    return codes


def centred_target(carriers, reference: float, window: int, near: float) -> int:
    """TARGET at the carrier of the code nearest a frequency, so that only that code is right
    and a wrong neighbour choice shows."""
    carriers = np.asarray(carriers, dtype=float)
    if carriers.shape != (model_bench.CODES,) or not np.isfinite(carriers).all():
        raise BenchError("the law must give 16 finite carriers")
    code = int(np.argmin(np.abs(carriers - near)))
    return round(carriers[code] * 2 ** window / (DIVISION * reference))


def span_periods(deck: str, name: str = "div_span") -> int:
    """DIV periods between the trigger and target edges of a span measure of the deck."""
    found = re.findall(rf"^meas tran {name} trig v\(div\) val=\S+ rise=(\d+)(?: td=\S+)? "
                       rf"targ v\(div\) val=\S+ rise=(\d+)", deck, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"the deck has {len(found)} measures {name} on DIV's rising edges, "
                         "expected one")
    periods = int(found[0][1]) - int(found[0][0])
    if periods < 1:
        raise BenchError(f"{name} spans no DIV period")
    return periods


class Checks:
    """Named checks; a figure that a check needs and the run did not give fails it."""

    def __init__(self) -> None:
        self.failed: list[str] = []
        self.count = 0

    def need(self, name: str, condition) -> None:
        self.count += 1
        if not condition:
            self.failed.append(name)

    def level(self, name: str, values: dict[str, float], key: str, high: bool,
              supply: float) -> None:
        value = values.get(key)
        self.need(name, value is not None and (value > 0.9 * supply if high
                                               else value < 0.1 * supply))

    def code(self, name: str, values: dict[str, float], key: str, codes: set[int]) -> None:
        value = values.get(key)
        self.need(name, value is not None and round(value) in codes)


def run_case(folder: Path, case: str) -> tuple[str, float]:
    """One deck in batch mode; its log and the CPU seconds it took."""
    log = folder / f"{case}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        with log.open("w") as out:
            done = subprocess.run(["ngspice", "-b", f"{case}.sp"], cwd=folder, stdout=out,
                                  stderr=subprocess.STDOUT, timeout=DECK_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{case}.sp ran past {DECK_TIMEOUT} s") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    text = log.read_text(errors="replace")
    if done.returncode:
        raise BenchError(f"{case}.sp exited with {done.returncode}; see {log}")
    return text, seconds


def judge(case: str, text: str, carriers, decks: dict[str, dict[str, float]], supply: float,
          checks: Checks) -> dict[str, float]:
    """The checks of one case from its log, and the figures it prints."""
    names = re.findall(r"^meas tran (\w+)", (DECKS / f"{case}.sp").read_text(), re.MULTILINE)
    values = read_measures(text, names)
    checks.need(f"{case}: every measure", len(values) == len(names)
                and not re.search(r"failed!|^Error", text, re.MULTILINE))
    deck = decks[case]
    first = Search(deck["fref"], int(deck["window"]), int(deck["target"]))
    figures = {f"{case}_{name}": value for name, value in values.items()}

    if case in ("low_reference", "high_reference"):
        codes = expected_codes(carriers, first)
        figures[f"{case}_expected"] = min(codes)
        checks.need(f"{case}: done", "done_first" in values)
        checks.code(f"{case}: code", values, "code_first", codes)
        checks.level(f"{case}: no error", values, "error_first", False, supply)
    if case == "low_reference":
        checks.level(f"{case}: CAL_EN low after", values, "cal_en_first", False, supply)
    if case == "high_reference":
        second = Search(deck["fref"], int(deck["window"]), int(deck["target_next"]))
        codes = expected_codes(carriers, second)
        figures[f"{case}_expected_second"] = min(codes)
        checks.code(f"{case}: TRIM follows TRIM_IN", values, "code_before",
                    {int(deck["trim_in"])})
        checks.code(f"{case}: TRIM follows a new TRIM_IN", values, "code_follow",
                    {int(deck["trim_in_next"])})
        checks.level(f"{case}: DATA follows DATA_IN high", values, "data_high", True, supply)
        checks.level(f"{case}: DATA follows DATA_IN low", values, "data_low", False, supply)
        checks.level(f"{case}: BUSY low after", values, "busy_first", False, supply)
        checks.level(f"{case}: DATA high after", values, "data_after", True, supply)
        checks.level(f"{case}: DATA low after", values, "data_after_low", False, supply)
        checks.level(f"{case}: counting before PD_IN", values, "cal_en_counting", True, supply)
        delay = values.get("abort_delay")
        checks.need(f"{case}: CAL_EN falls with PD_IN", delay is not None
                    and 0 < delay < ABORT_LIMIT)
        checks.code(f"{case}: abort keeps the code", values, "code_abort",
                    {round(values.get("code_first", -1))})
        checks.level(f"{case}: BUSY low after the abort", values, "busy_abort", False, supply)
        checks.need(f"{case}: second target away from a midpoint", len(codes) == 1)
        checks.need(f"{case}: second done", "done_second" in values)
        checks.code(f"{case}: second code", values, "code_second", codes)
        checks.level(f"{case}: no second error", values, "error_second", False, supply)
        checks.code(f"{case}: TRIM follows TRIM_IN after RESET_N", values, "code_reset",
                    {int(deck["trim_in_next"])})
    if case == "illegal_window":
        checks.need(f"{case}: done", "done_first" in values)
        checks.code(f"{case}: code in range", values, "code_first", set(range(16)))
        checks.level(f"{case}: CAL_EN low after", values, "cal_en_first", False, supply)
        checks.level(f"{case}: BUSY low after", values, "busy_first", False, supply)
    if case == "out_of_range":
        end = 15 if first.frequency < np.min(carriers) else 0
        checks.need(f"{case}: target outside the law", first.frequency < np.min(carriers)
                    or first.frequency > np.max(carriers))
        figures[f"{case}_expected"] = end
        checks.need(f"{case}: done", "done_first" in values)
        checks.code(f"{case}: end code", values, "code_first", {end})
        checks.level(f"{case}: error", values, "error_first", True, supply)
        checks.level(f"{case}: CAL_EN low after", values, "cal_en_first", False, supply)
    if case == "refclk_stop":
        checks.level(f"{case}: counting when REFCLK stops", values, "cal_en_counting", True,
                     supply)
        checks.need(f"{case}: error rises", "error_at" in values)
        checks.level(f"{case}: error", values, "error_end", True, supply)
        checks.level(f"{case}: CAL_EN cleared", values, "cal_en_end", False, supply)
        checks.level(f"{case}: DATA force cleared", values, "data_end", False, supply)

        # DIV's count at the coarse step against the law at the first trial code
        checks.code(f"{case}: first trial code while stopped", values, "code_stopped",
                    {FIRST_TRIAL})
        periods = span_periods((DECKS / f"{case}.sp").read_text())
        span = values.get("div_span")
        carrier = DIVISION * periods / span if span and span > 0 else None
        law = float(np.asarray(carriers)[FIRST_TRIAL])
        figures[f"{case}_law_mhz"] = law / 1e6
        if carrier is not None:
            figures[f"{case}_div_carrier_mhz"] = carrier / 1e6
        checks.need(f"{case}: DIV follows the law", carrier is not None
                    and abs(carrier / law - 1) < DIV_TOLERANCE)
    return figures


def prepare(folder: Path, corner_vdd: float) -> None:
    model_bench.prepare(folder)
    for path in DECKS.iterdir():
        shutil.copy(path, folder / path.name)
    built = subprocess.run(["iverilog", "-g2012", "-o", "fcal_pins", "fcal_pins.sv", str(RTL)],
                           cwd=folder, capture_output=True, text=True)
    if built.returncode or not (folder / "fcal_pins").is_file():
        raise BenchError(f"iverilog failed: {built.stdout}{built.stderr}")


def main() -> int:
    directory = os.environ.get("SIGNOFF_DIR")
    corner_vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    checks = Checks()
    figures: dict[str, float] = {}
    try:
        if not directory or not Path(directory).is_dir():
            raise BenchError("SIGNOFF_DIR is not set to a folder; the bench runs under signoff")
        if not math.isfinite(corner_vdd):
            raise BenchError("SIGNOFF_VDD is not set")
        folder = Path(directory)
        prepare(folder, corner_vdd)

        # law at the corner, from the model bench's own block runs
        start = resource.getrusage(resource.RUSAGE_CHILDREN)
        law = model_bench.trim_law(folder)
        end = resource.getrusage(resource.RUSAGE_CHILDREN)
        figures.update(model_bench.law_figures(law))
        figures["law_cpu_s"] = end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime
        # Only the law comes from the corner. The envelope keeps the model's defaults, because
        # here it only gates DIV.
        model_bench.write_parameters(folder, corner_vdd, law.parameters())

        # The second calibration aims at a code's own carrier near 400 MHz, so that the
        # neighbour choice decides the result. A target near a midpoint accepts either code.
        deck = folder / "high_reference.sp"
        second = deck_parameters(deck.read_text())
        target = centred_target(law.carriers, second["fref"], int(second["window"]), 400e6)
        text, count = re.subn(r"\btarget_next=\S+", f"target_next={target}", deck.read_text())
        if count != 1:
            raise BenchError("high_reference.sp does not set target_next once")
        deck.write_text(text)

        decks = {case: deck_parameters((folder / f"{case}.sp").read_text()) for case in CASES}
        for case in CASES:
            try:
                text, seconds = run_case(folder, case)
            except BenchError as error:
                print(f"fcal: {error}", file=sys.stderr)
                checks.need(f"{case}: ran", False)
                continue
            figures[f"{case}_cpu_s"] = seconds
            figures.update(judge(case, text, law.carriers, decks, corner_vdd, checks))

            # A failed check already fails the bench, so the longer cases are left out.
            if checks.failed:
                skipped = CASES[CASES.index(case) + 1:]
                if skipped:
                    print(f"fcal: not run after a failed check: {', '.join(skipped)}",
                          file=sys.stderr)
                break
    except (BenchError, MeasureError, WaveformError, OSError, ValueError, KeyError) as error:
        print(f"fcal: {error}", file=sys.stderr)
        return 1
    for name in checks.failed:
        print(f"fcal: failed check: {name}", file=sys.stderr)
    figures["checks"] = checks.count
    figures["failures"] = len(checks.failed)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
