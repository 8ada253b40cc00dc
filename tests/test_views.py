"""The macro's SPICE, Verilog and LEF views agree on its ports."""

import re
import subprocess
from pathlib import Path

import pytest

from lef_text import write_lef

ROOT = Path(__file__).parent.parent
SPICE = ROOT / "cells" / "liaison.spice"
VERILOG = ROOT / "views" / "liaison.v"
LEF = ROOT / "build" / "layout" / "liaison.lef"
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}

# a hand-written abstract of the macro, which its test variants change in one pin each
MACRO_PINS = [
    (name, "INPUT", "SIGNAL", [("met2", (x, 0, x + 1, 2))])
    for name, x in (("DATA", 140), ("PD", 150), ("TRIM3", 170), ("TRIM2", 185), ("TRIM1", 200),
                    ("TRIM0", 215), ("CAL_EN", 26))
] + [
    ("IREF", "INOUT", "ANALOG", [("met2", (40, 0, 41, 2))]),
    ("ANT", "INOUT", "ANALOG", [("met4", (107, 224, 113, 230))]),
    ("LX", "INOUT", "ANALOG", [("met4", (130, 224, 136, 230))]),
    ("DIV", "OUTPUT", "SIGNAL", [("met2", (30, 0, 31, 2))]),
    ("VDD", "INOUT", "POWER", [("met4", (0, 0, 6, 230))]),
    ("VSS", "INOUT", "GROUND", [("met4", (244, 0, 250, 230))]),
]


def macro_lef(tmp_path, pins=MACRO_PINS):
    return write_lef(tmp_path / "macro.lef", "liaison", (250, 230), pins)


class Mismatch(Exception):
    pass


def spice_ports(path):
    text = re.sub(r"\n\+", " ", path.read_text())
    found = re.findall(r"(?im)^\.subckt\s+liaison\s+(.*)$", text)
    if len(found) != 1:
        raise Mismatch(f"{path}: expected one .subckt liaison line, found {len(found)}")
    return found[0].split()


def verilog_ports(path, tmp_path, power):
    defines = ["-DUSE_POWER_PINS"] if power else []

    # elaborate, then keep the preprocessor's text for the header
    for options in (["-o", str(tmp_path / "liaison.vvp")], ["-E", "-o", str(tmp_path / "liaison.pp.v")]):
        done = subprocess.run(["iverilog", "-g2012", *defines, *options, str(path)],
                              capture_output=True, text=True, timeout=60)
        if done.returncode != 0:
            raise Mismatch(f"iverilog {' '.join(defines)} refuses {path}:\n{done.stderr}")

    text = (tmp_path / "liaison.pp.v").read_text()
    text = re.sub(r"//[^\n]*|/\*.*?\*/|\(\*.*?\*\)", " ", text, flags=re.S)
    header = re.search(r"\bmodule\s+liaison\s*\((.*?)\)\s*;", text, flags=re.S)
    if header is None:
        raise Mismatch(f"{path}: no module liaison header")
    return [port.strip() for port in header.group(1).split(",")]


def lef_pins(path):
    if not path.is_file():
        raise Mismatch(f"{path}: no LEF (make layout writes it)")
    pins, name = {}, None
    for line in path.read_text().splitlines():
        words = line.replace(";", " ").split()
        if words[:1] == ["PIN"] and len(words) == 2:
            name = words[1]
            pins[name] = None
        elif words[:1] == ["USE"] and name is not None:
            pins[name] = words[1]
        elif words[:1] == ["END"] and words[1:] == [name]:
            name = None
    if not pins:
        raise Mismatch(f"{path}: no PIN")
    return pins


def check_views(spice, verilog, lef, tmp_path):
    ports = spice_ports(spice)
    with_power = verilog_ports(verilog, tmp_path, power=True)
    without_power = verilog_ports(verilog, tmp_path, power=False)
    pins = lef_pins(lef)

    signals = [port for port in ports if port not in SUPPLIES]
    if with_power != ports:
        raise Mismatch(f"Verilog ports with power pins {with_power} != SPICE ports {ports}")
    if without_power != signals:
        raise Mismatch(f"Verilog ports without power pins {without_power} != {signals}")
    if set(pins) != set(ports):
        raise Mismatch(f"LEF pins differ from the SPICE ports: missing "
                       f"{sorted(set(ports) - set(pins))}, extra {sorted(set(pins) - set(ports))}")
    for name, use in pins.items():
        wanted = SUPPLIES.get(name)
        if wanted and use != wanted:
            raise Mismatch(f"LEF pin {name} has USE {use}, not {wanted}")
        if not wanted and use in ("POWER", "GROUND"):
            raise Mismatch(f"LEF pin {name} has USE {use}")
    return ports


def test_macro_views_agree(tmp_path):
    ports = check_views(SPICE, VERILOG, LEF, tmp_path)
    assert ports[-2:] == ["VDD", "VSS"]


def test_synthesis_sees_a_black_box():
    assert re.search(r"\(\*\s*blackbox\s*\*\)\s*module\s+liaison\b", VERILOG.read_text())


def test_hand_written_lef_agrees(tmp_path):
    check_views(SPICE, VERILOG, macro_lef(tmp_path), tmp_path)


@pytest.mark.parametrize("pins, message", [
    ([pin for pin in MACRO_PINS if pin[0] != "PD"], r"missing \['PD'\]"),
    ([], "no PIN"),
    ([pin if pin[0] != "VSS" else ("VSS", "INOUT", "SIGNAL", pin[3]) for pin in MACRO_PINS],
     "VSS has USE SIGNAL"),
    (None, "no LEF"),
])
def test_one_port_difference_fails(tmp_path, pins, message):
    lef = tmp_path / "absent.lef" if pins is None else macro_lef(tmp_path, pins)
    with pytest.raises(Mismatch, match=message):
        check_views(SPICE, VERILOG, lef, tmp_path)


def test_renamed_subckt_port_fails(tmp_path):
    spice = tmp_path / "liaison.spice"
    spice.write_text(SPICE.read_text().replace(" TRIM3 TRIM2 ", " TRIM2 TRIM3 "))
    with pytest.raises(Mismatch, match="SPICE ports"):
        check_views(spice, VERILOG, macro_lef(tmp_path), tmp_path)


def changed_view(tmp_path, old, new):
    """A copy of the black box with one deliberate difference."""
    text = VERILOG.read_text()
    assert old in text
    path = tmp_path / "changed.v"
    path.write_text(re.sub(rf"\b{re.escape(old)}", new, text))
    return path


def test_renamed_verilog_port_fails(tmp_path):
    verilog = changed_view(tmp_path, "TRIM0", "TRIM_0")
    with pytest.raises(Mismatch, match="TRIM_0"):
        check_views(SPICE, verilog, macro_lef(tmp_path), tmp_path)


def test_verilog_that_icarus_refuses_fails(tmp_path):
    verilog = changed_view(tmp_path, "input  wire PD;", "input  wire PD")
    with pytest.raises(Mismatch, match="refuses"):
        check_views(SPICE, verilog, macro_lef(tmp_path), tmp_path)
