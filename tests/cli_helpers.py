"""Running the post command in-process and reading its figures."""

import re

from liaison.__main__ import main

FIGURE = re.compile(r"^([a-z0-9_]+) = (-?\d+(\.\d+)?(e[-+]\d+)?)$")


def figures(text):
    lines = text.splitlines()
    parsed = [FIGURE.match(line) for line in lines]
    assert all(parsed), lines
    return {match.group(1): float(match.group(2)) for match in parsed}


def run(argv, capsys):
    code = main(argv)
    captured = capsys.readouterr()
    return code, captured.out, captured.err
