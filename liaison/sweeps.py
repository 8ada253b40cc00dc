"""Transistor sweeps for the datasheet, gathered into trim.csv, power.csv and load_pull.csv."""

from __future__ import annotations

import argparse
import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from liaison import measure
from liaison.measure import MeasureError
from liaison.waveform import WaveformError, read_wrdata

CONFIG = "sweeps/sweeps.toml"
TRIM_CORNERS = ["tt", "slow_cold", "fast_hot"]
CODES = range(16)

# supply and temperature of each corner of the power grid, tt in the middle
SUPPLIES = [1.6, 1.8, 1.95]
TEMPERATURES = [-40, 27, 105]

# antenna loads: the signed corners hold the 50 ohm reference, the configuration adds the rest
LOAD_BASES = ["tt", "fast_hot"]
LOAD_DEFAULTS = {"rant": 50.0, "xant": 0.0}
LOAD_WINDOW = 100e-9
LOAD_COLUMNS = ["corner", "rant", "xant", "code", "f_mhz", "pout_dbm", "loop_gain", "idd_ma"]
SWEEPS = ["trim", "power", "load_pull"]

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SweepError(Exception):
    pass


def grid_corner(supply: float, temperature: int) -> str:
    if supply == 1.8 and temperature == 27:
        return "tt"
    volts = f"{supply:.2f}".replace(".", "v")
    degrees = f"m{-temperature}" if temperature < 0 else str(temperature)
    return f"tt_{volts}_{degrees}c"


def printed_figures(path: Path) -> dict[str, float]:
    """Every `name = number` line of a run log; a later line of the same name wins."""
    if not path.is_file():
        raise SweepError(f"{path}: missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    return figures


def run_folder(out: Path, bench: str, corner: str) -> Path:
    return out / "spec" / bench / corner


def trim_rows(out: Path) -> list[dict]:
    rows = []
    for corner in TRIM_CORNERS:
        log = run_folder(out, "trim_sweep", corner) / "run.log"
        figures = printed_figures(log)
        for code in CODES:
            frequency = figures.get(f"f_mhz_code{code}")
            current = figures.get(f"idd_ma_code{code}")
            if frequency is None or current is None:
                raise SweepError(f"{log}: no carrier or current printed for code {code}")
            if not (0 < frequency < float("inf") and 0 < current < float("inf")):
                raise SweepError(f"{log}: code {code} gives {frequency} MHz and {current} mA, "
                                 "so its measure failed")
            rows.append({"corner": corner, "code": code, "f_mhz": frequency,
                         "idd_ma": current})
    return rows


def power_rows(out: Path) -> list[dict]:
    rows = []
    for supply in SUPPLIES:
        for temperature in TEMPERATURES:
            corner = grid_corner(supply, temperature)
            folder = run_folder(out, "carrier", corner)
            figures = printed_figures(folder / "run.log")
            figures.update(printed_figures(folder / "post.log"))
            missing = [name for name in ("pout_dbm", "f_mhz", "idd_ma") if name not in figures]
            if missing:
                raise SweepError(f"{folder}: {', '.join(missing)} not printed")
            rows.append({"corner": corner, "vdd": supply, "temp": temperature,
                         "pout_dbm": figures["pout_dbm"], "f_mhz": figures["f_mhz"],
                         "idd_ma": figures["idd_ma"]})
    return rows


def load_corners(config: Path = Path(CONFIG)) -> dict[str, dict[str, float]]:
    """Antenna of each load-pull corner, the signed corners first with the default 50 ohm."""
    try:
        corners = tomllib.loads(config.read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SweepError(f"{config}: {error}") from None
    loads = {}
    for base in LOAD_BASES:
        loads[base] = dict(LOAD_DEFAULTS)
        for corner in corners:
            params = corner.get("params", {})
            if corner["name"].startswith(f"{base}_ant_"):
                unknown = set(params) - set(LOAD_DEFAULTS)
                if unknown or not params:
                    raise SweepError(f"{config}: corner {corner['name']} sets "
                                     f"{', '.join(sorted(unknown)) or 'no antenna parameter'}")
                loads[corner["name"]] = {**LOAD_DEFAULTS,
                                         **{key: float(value) for key, value in params.items()}}
    if len(loads) == len(LOAD_BASES):
        raise SweepError(f"{config}: no corner named BASE_ant_... for the load pull")
    return loads


def load_row(folder: Path, corner: str, antenna: dict[str, float]) -> dict:
    """Best code, carrier, power into the antenna's resistance and loop gain of one load."""
    figures = printed_figures(folder / "run.log")
    names = ["code_best", "f_best_mhz", "idd_ma", "loop_gain", "antenna_ohm", "antenna_x_ohm"]
    missing = [name for name in names if name not in figures]
    if missing:
        raise SweepError(f"{folder}: {', '.join(missing)} not printed")

    # the load must be the one the corner asks for
    if abs(figures["antenna_ohm"] - antenna["rant"]) > 1e-3 * antenna["rant"] \
            or abs(figures["antenna_x_ohm"] - antenna["xant"]) > 0.02 * antenna["rant"]:
        raise SweepError(f"{folder}: the deck simulated {figures['antenna_ohm']:g} ohm and "
                         f"{figures['antenna_x_ohm']:+g} ohm, the corner asks for "
                         f"{antenna['rant']:g} ohm and {antenna['xant']:+g} ohm")

    try:
        table = read_wrdata(folder / "load_pull.txt")
        time = table.time
        stop = float(time[-1])
        start = stop - LOAD_WINDOW
        frequency, _, _ = measure.settled_carrier(time, table["ant"], start, stop)
        amplitude = measure.fundamental_amplitude(time, table["antr"], frequency, start, stop)
        power = measure.power_dbm(amplitude, figures["antenna_ohm"])
    except (WaveformError, MeasureError) as error:
        raise SweepError(f"{folder}: {error}") from None
    return {"corner": corner, "rant": antenna["rant"], "xant": antenna["xant"],
            "code": int(figures["code_best"]), "f_mhz": frequency / 1e6, "pout_dbm": power,
            "loop_gain": figures["loop_gain"], "idd_ma": figures["idd_ma"]}


def load_rows(out: Path, loads: dict[str, dict[str, float]]) -> list[dict]:
    return [load_row(run_folder(out, "load_pull", corner), corner, antenna)
            for corner, antenna in loads.items()]


def write_table(path: Path, rows: list[dict], title: str) -> None:
    with path.open("w", newline="") as handle:
        handle.write(f"# {title}\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def simulate(bench: str, corners: list[str], out: Path, jobs: int,
             rows_may_miss: bool = False) -> None:
    """Run a bench at the sweep's corners.

    The power grid leaves the signed corners, where a row of the specification (the active
    current at 11 uA, say) may rightly be missed and signoff sim then exits 1. With
    rows_may_miss that status is printed and the tables that follow read every figure of
    every run, so a run that failed still stops the sweep there.
    """
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners),
               "--samples", "0", "-j", str(jobs), "--out", str(out)]
    print("$ " + " ".join(command), flush=True)
    status = subprocess.run(command).returncode
    if status == 1 and rows_may_miss:
        print(f"note: signoff sim {bench} ended with status 1, a row missed off the signed "
              "corners; every figure is read from the runs next", flush=True)
    elif status != 0:
        raise SweepError(f"signoff sim {bench} ended with status {status}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m liaison.sweeps")
    parser.add_argument("--out", default="build/sweeps")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--tables-only", action="store_true",
                        help="gather the tables from earlier runs without simulating")
    parser.add_argument("--only", default=",".join(SWEEPS),
                        help=f"comma-separated sweeps to run (default {','.join(SWEEPS)})")
    args = parser.parse_args(argv)
    out = Path(args.out)
    chosen = [name.strip() for name in args.only.split(",") if name.strip()]
    unknown = sorted(set(chosen) - set(SWEEPS))
    if unknown or not chosen:
        parser.error(f"--only takes {', '.join(SWEEPS)}")

    # signoff empties its output folder, so each sweep has its own
    trim_out, power_out, load_out = out / "trim", out / "power", out / "load_pull"
    grid = [grid_corner(supply, temperature)
            for supply in SUPPLIES for temperature in TEMPERATURES]
    command = f"signoff sim {CONFIG} --samples 0"
    written = []
    try:
        loads = load_corners()
        if not args.tables_only:
            out.mkdir(parents=True, exist_ok=True)
            if "trim" in chosen:
                simulate("trim_sweep", TRIM_CORNERS, trim_out, args.jobs)
            if "power" in chosen:
                simulate("carrier", grid, power_out, args.jobs, rows_may_miss=True)
            if "load_pull" in chosen:
                simulate("load_pull", list(loads), load_out, args.jobs)

        if "trim" in chosen:
            write_table(out / "trim.csv", trim_rows(trim_out),
                        f"generated by python3 -m liaison.sweeps from {command} trim_sweep, "
                        "extracted macro, data at one")
            written.append(out / "trim.csv")
        if "power" in chosen:
            write_table(out / "power.csv", power_rows(power_out),
                        f"generated by python3 -m liaison.sweeps from {command} carrier, "
                        "extracted macro, data at one, code 1000b")
            written.append(out / "power.csv")
        if "load_pull" in chosen:
            write_table(out / "load_pull.csv", load_rows(load_out, loads),
                        f"generated by python3 -m liaison.sweeps from {command} load_pull, "
                        "extracted macro, data at one, best code for each load")
            written.append(out / "load_pull.csv")
    except SweepError as error:
        print(f"liaison.sweeps: {error}", file=sys.stderr)
        return 1

    print("wrote " + ", ".join(str(path) for path in written))
    return 0


if __name__ == "__main__":
    sys.exit(main())
