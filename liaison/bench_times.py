"""Minutes of one core per bench of a signoff run folder: python3 -m liaison.bench_times [FOLDER]."""

from __future__ import annotations

import argparse
import sys
from collections import defaultdict
from pathlib import Path

DEFAULT = Path("build/signoff/liaison")
STARTS = ("run.log.cmd", "command.log.cmd")


class TimesError(Exception):
    """The folder holds no run that can be timed."""


def run_seconds(folder: Path) -> float:
    """From the start of one run to its last write.

    signoff writes run.log.cmd (a deck) or command.log.cmd (a command bench) as the run starts.
    Every run is one ngspice thread, so this is its CPU time whenever the machine had a core free
    for it.
    """
    files = [path for path in folder.iterdir() if path.is_file()]
    starts = [folder / name for name in STARTS if (folder / name).is_file()]
    if not starts:
        raise TimesError(f"{folder} has no {' or '.join(STARTS)}")
    return max(path.stat().st_mtime for path in files) - starts[0].stat().st_mtime


def bench_times(root: Path) -> dict[str, list[float]]:
    """Seconds of each run, under its bench's path relative to root (spec/trim, ...)."""
    if not root.is_dir():
        raise TimesError(f"{root} is not a folder")
    runs = defaultdict(list)
    folders = {marker.parent for name in STARTS for marker in root.rglob(name)}

    # A fault's own signoff run wraps the runs below it, so only the innermost folders count.
    inner = [folder for folder in folders
             if not any(other != folder and folder in other.parents for other in folders)]
    for folder in sorted(inner):
        runs[str(folder.parent.relative_to(root))].append(run_seconds(folder))
    if not runs:
        raise TimesError(f"{root} holds no run folder ({' or '.join(STARTS)})")
    return dict(runs)


def table(runs: dict[str, list[float]]) -> str:
    lines = ["| Bench | Runs | Minutes |", "|---|---:|---:|"]
    for bench, seconds in sorted(runs.items(), key=lambda item: -sum(item[1])):
        lines.append(f"| {bench} | {len(seconds)} | {sum(seconds) / 60:.1f} |")
    total = sum(sum(seconds) for seconds in runs.values())
    count = sum(len(seconds) for seconds in runs.values())
    lines.append(f"| total | {count} | {total / 60:.1f} |")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m liaison.bench_times",
                                     description="Print the minutes of one core per bench.")
    parser.add_argument("folder", nargs="?", type=Path, default=DEFAULT,
                        help=f"signoff output folder (default {DEFAULT})")
    args = parser.parse_args(argv)
    try:
        print(table(bench_times(args.folder)))
    except (TimesError, OSError) as error:
        print(f"bench_times: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
