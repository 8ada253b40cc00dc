"""Post command of the sign-off benches: python3 -m liaison BENCH [options].

Reads the bench's wrdata tables from the run folder named by SIGNOFF_DIR and
prints one `name = number` line per figure, or exits non-zero with the reason
on stderr.
"""

from __future__ import annotations

import argparse
import math
import os
import sys
from pathlib import Path

from liaison import measure, phase_noise
from liaison.measure import MeasureError
from liaison.waveform import Waveform, WaveformError, read_wrdata


def input_path(bench: str, file: str | None, option: str = "--file") -> Path:
    """Table to read: the option's file, else BENCH.txt, relative names inside $SIGNOFF_DIR."""
    name = Path(file) if file else Path(f"{bench}.txt")
    if name.is_absolute():
        return name
    directory = os.environ.get("SIGNOFF_DIR")
    if directory:
        if not Path(directory).is_dir():
            raise WaveformError(f"SIGNOFF_DIR {directory!r} is not a folder")
        return Path(directory) / name
    if file:
        return name
    raise WaveformError(f"SIGNOFF_DIR is not set and no {option} was given")


def labelled(name: str, call, *args, **kwargs):
    """Run a measure, naming the vector in any error it raises."""
    try:
        return call(*args, **kwargs)
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}") from None


def carrier(args, table: Waveform) -> dict:
    time, ant = table.time, table[args.ant]
    stop = float(time[-1])
    start = stop - args.window
    if start < time[0]:
        raise MeasureError(f"record lasts {(stop - time[0]) * 1e9:.3f} ns, shorter than the "
                           f"{args.window * 1e9:.3f} ns window")
    frequency, amplitude, growth = labelled(args.ant, measure.settled_carrier, time, ant,
                                            start, stop)
    return {"pout_dbm": labelled(args.ant, measure.power_dbm, amplitude, args.resistance),
            "f_mhz": frequency / 1e6, "growth": growth}


def ook(args, table: Waveform) -> dict:
    result = labelled(f"{args.ant} keyed by {args.data}", measure.ook_timing, table.time,
                      table[args.ant], table[args.data], args.start, 1.0 / args.rate,
                      args.bits, args.floor)
    energy = labelled(f"{args.supply} and {args.current}", measure.energy_per_bit, table.time,
                      table[args.supply], table[args.current], args.start, 1.0 / args.rate,
                      result.sent.size)
    return {"rise_ns": result.rise * 1e9, "fall_ns": result.fall * 1e9,
            "bit_errors": result.bit_errors, "energy_pj": energy * 1e12}


def wake(args, table: Waveform) -> dict:
    names = [name.strip() for name in args.nodes.split(",") if name.strip()]
    if not names:
        raise MeasureError("--nodes names no node")
    nodes = {name: table[name] for name in names}
    data = table[args.data] if args.data_edge else None
    result = labelled(f"{args.ant} after {args.pd}", measure.wake_timing, table.time,
                      table[args.ant], table[args.pd], nodes, data, args.floor)
    figures = {"wake_ns": result.wake * 1e9, "bias_settle_ns": result.bias_settle * 1e9,
               "start_ns": result.start * 1e9}
    if result.rise is not None:
        figures["rise_ns"] = result.rise * 1e9
    return {args.prefix + name: value for name, value in figures.items()}


def pnoise(args) -> dict:
    reference_path = input_path("pnoise_reference", args.reference, "--reference")
    kicked_path = input_path("pnoise_kicked", args.kicked, "--kicked")
    density_path = input_path("pnoise_density", args.density, "--density")
    reference = read_wrdata(reference_path)
    kicked = read_wrdata(kicked_path)
    density_frequency, density = phase_noise.read_density(density_path)
    if args.kick_file:
        starts = phase_noise.read_kicks(input_path("pnoise_kicks", args.kick_file, "--kick-file"))
        windows = labelled(args.kick_file, phase_noise.settled_windows, starts, args.settle,
                           args.span)
    else:
        starts = phase_noise.kick_starts(args.tkick, args.tspace, args.kicks)
        windows = phase_noise.late_windows(starts, args.tspace)
    result = labelled(f"{reference_path.name} against {kicked_path.name}",
                      phase_noise.phase_noise, reference.time, reference[args.ant],
                      kicked.time, kicked[args.ant], density_frequency, density,
                      starts, windows, args.charge, args.offset)
    return {phase_noise.offset_name(args.offset): result.dbc,
            "sensitivity_rms": result.sensitivity_rms,
            "noise_current_pa": result.noise_current * 1e12,
            "kick_count": int(result.steps.size),
            "f_mhz": result.frequency / 1e6}


def figure_line(name: str, value) -> str:
    if isinstance(value, int):
        return f"{name} = {value}"
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite ({value})")
    return f"{name} = {value:.7g}"


def positive_number(text: str) -> float:
    value = float(text)
    if not value > 0 or not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive number")
    return value


def positive_count(text: str) -> int:
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive count")
    return value


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="python3 -m liaison",
                                  description="Measure a Liaison bench waveform table.")
    benches = top.add_subparsers(dest="bench", required=True, metavar="BENCH")

    def bench(name, run, summary):
        sub = benches.add_parser(name, help=summary, description=summary)
        sub.set_defaults(run=lambda args: run(args, read_wrdata(input_path(name, args.file))))
        sub.add_argument("--file", help=f"wrdata table, relative to $SIGNOFF_DIR when set "
                                        f"(default {name}.txt)")
        sub.add_argument("--ant", default="v(ant)", help="antenna vector (default v(ant))")
        return sub

    sub = bench("carrier", carrier, "Print pout_dbm, f_mhz and growth of the antenna carrier.")
    sub.add_argument("--window", type=positive_number, default=100e-9,
                     help="seconds at the end of the record to measure over (default 100e-9)")
    sub.add_argument("--resistance", type=positive_number, default=50.0,
                     help="antenna load in ohm (default 50)")

    sub = bench("ook", ook, "Print rise_ns, fall_ns, bit_errors and energy_pj of the keyed "
                            "carrier.")
    sub.add_argument("--rate", type=positive_number, required=True, help="bit rate in b/s")
    sub.add_argument("--start", type=float, default=0.0,
                     help="start of the first bit in seconds (default 0)")
    sub.add_argument("--bits", type=positive_count,
                     help="number of bits (default: all whole bits in the record)")
    sub.add_argument("--data", default="v(data)", help="data vector (default v(data))")
    sub.add_argument("--supply", default="v(vdd)", help="supply voltage vector (default v(vdd))")
    sub.add_argument("--current", default="i(vsup)",
                     help="branch current of the supply source (default i(vsup))")
    sub.add_argument("--floor", type=positive_number, default=measure.CARRIER_FLOOR,
                     help="smallest envelope in volts that counts as carrier (default 1e-3)")

    sub = bench("wake", wake, "Print wake_ns, bias_settle_ns and start_ns after power-down "
                              "release.")
    sub.add_argument("--nodes", required=True,
                     help="comma-separated bias vectors to settle, e.g. v(vg),v(nb)")
    sub.add_argument("--pd", default="v(pd)", help="power-down vector (default v(pd))")
    sub.add_argument("--data", default="v(data)", help="data vector (default v(data))")
    sub.add_argument("--data-edge", action="store_true",
                     help="also print rise_ns after the first rising data edge past the release")
    sub.add_argument("--prefix", default="",
                     help="put this before each printed name, for a second run of the bench")
    sub.add_argument("--floor", type=positive_number, default=measure.CARRIER_FLOOR,
                     help="smallest envelope in volts that counts as carrier (default 1e-3)")

    summary = "Print the phase noise estimate from a reference and a kicked run."
    sub = benches.add_parser("pnoise", help=summary, description=summary)
    sub.set_defaults(run=pnoise)
    for option, name in (("--reference", "reference run"), ("--kicked", "kicked run"),
                         ("--density", "noise current density")):
        default = f"pnoise_{option[2:]}.txt"
        sub.add_argument(option, help=f"{name} table, relative to $SIGNOFF_DIR when set "
                                      f"(default {default})")
    sub.add_argument("--ant", default="v(ant)", help="antenna vector (default v(ant))")
    sub.add_argument("--tkick", type=positive_number, default=400e-9,
                     help="start of the first kick in seconds (default 400e-9)")
    sub.add_argument("--tspace", type=positive_number, default=30.15e-9,
                     help="kick spacing in seconds (default 30.15e-9)")
    sub.add_argument("--kicks", type=positive_count, default=16,
                     help="number of kicks (default 16)")
    sub.add_argument("--kick-file",
                     help="kick start times written by the bench, one a line after a title; "
                          "replaces --tkick, --tspace and --kicks")
    sub.add_argument("--settle", type=positive_number, default=30e-9,
                     help="with --kick-file: seconds after each kick before its window opens "
                          "(default 30e-9)")
    sub.add_argument("--span", type=positive_number, default=8e-9,
                     help="with --kick-file: length of each window in seconds (default 8e-9)")
    sub.add_argument("--charge", type=positive_number, default=20e-15,
                     help="charge of one kick in coulomb (default 20e-15)")
    sub.add_argument("--offset", type=positive_number, default=1e6,
                     help="offset from the carrier in Hz (default 1e6)")
    return top


def main(argv: list[str] | None = None) -> int:
    args = parser().parse_args(argv)
    try:
        figures = args.run(args)
        lines = [figure_line(name, value) for name, value in figures.items()]
    except (WaveformError, MeasureError) as error:
        print(f"liaison {args.bench}: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
