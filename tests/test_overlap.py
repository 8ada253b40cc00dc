from pathlib import Path

import pytest

from liaison import overlap
from liaison.overlap import Coefficients, OverlapError

CASE = Path(__file__).parent / "cases" / "overlap_core.spice"
# 0.08 fF/um2 and 0.03 fF/um: 53 fF for 25 x 25, 17.36 fF for 14 x 14, 9.2 fF for 10 x 10
ROUND = Coefficients(area=0.08e-15, edge=0.03e-15)


def capacitors(text):
    values = {}
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].startswith("Cw"):
            values[tokens[0]] = overlap.spice_number(tokens[3]) * 1e15
    return values


def test_overlap_comes_off_each_plate_pair():
    text, pairs, shorted = overlap.strip_overlap(CASE.read_text(), ROUND)
    kept = capacitors(text)

    # 150 fF between LX and S, less two 53 fF units, shared in proportion
    assert kept["Cw0"] == pytest.approx(100 * 44 / 150)
    assert kept["Cw1"] == pytest.approx(50 * 44 / 150)
    assert kept["Cw2"] == pytest.approx(30 - 17.36)
    assert kept["Cw3"] == pytest.approx(5)
    assert kept["Cw4"] == pytest.approx(0.4)
    assert pairs[("LX", "S")].units == 2
    assert sum(pair.overlap for pair in pairs.values()) * 1e15 == pytest.approx(132.56)
    assert shorted == 1

    # the schematic cells stay as they were
    assert text.split("* bias")[1] == CASE.read_text().split("* bias")[1]


def test_a_mim_without_parasitic_is_an_error():
    text = CASE.read_text().replace("Cw2 S VSS 3.0e-14\n", "")
    with pytest.raises(OverlapError, match="S and VSS"):
        overlap.strip_overlap(text, ROUND)


def test_too_little_parasitic_is_an_error():
    text = CASE.read_text().replace("Cw4 ANT LX 9.6f", "Cw4 ANT LX 9.1f")
    with pytest.raises(OverlapError, match="ANT and LX"):
        overlap.strip_overlap(text, ROUND)


@pytest.mark.parametrize("old, new", [
    ("Cw2 S VSS 3.0e-14", "Cw2 S VSS 3.0x-14"),
    ("Cw3 LX VSS 5f", "Cw3 LX VSS"),
    ("X3 S VSS sky130_fd_pr__cap_mim_m3_1 l=14 w=14", "X3 S VSS sky130_fd_pr__cap_mim_m3_1 l=14"),
    ("X3 S VSS sky130_fd_pr__cap_mim_m3_1 l=14 w=14", "X3 S VSS sky130_fd_pr__cap_mim_m3_1 l=14 w"),
    ("Cw3 LX VSS 5f", "Rw3 LX VSS 5"),
    (".ends core", ""),
])
def test_a_garbled_line_fails(old, new):
    text = CASE.read_text()
    assert old in text
    with pytest.raises(OverlapError):
        overlap.strip_overlap(text.replace(old, new), ROUND)


def test_a_netlist_without_the_cell_fails():
    with pytest.raises(OverlapError, match="core"):
        overlap.strip_overlap(CASE.read_text().replace("core", "kernel"), ROUND)


@pytest.mark.parametrize("token, value", [("55.3f", 55.3e-15), ("3.0868e-13", 3.0868e-13),
                                          ("1.2MEG", 1.2e6), ("4pF", 4e-12), ("-2", -2.0)])
def test_spice_numbers(token, value):
    assert overlap.spice_number(token) == pytest.approx(value)


def test_the_deck_takes_the_signoff_header():
    deck = overlap.trim_deck("test").splitlines()
    assert deck[1] == ".include header.spice"
    assert not any(line.lower().startswith(".lib") for line in deck)
    assert not any("vdd=" in line for line in deck if line.startswith(".param"))
    assert ".include search.spice" in deck


def test_a_row_sets_the_deck_parameters():
    text = ".param tramp=20n powered=0 iref=10u\nIREFIN BENCH SINK {iref}\n"
    written = overlap.set_parameters(text, {"SIGNOFF_IREF": "9e-6", "SIGNOFF_CORNER": "tt"})
    assert written.splitlines()[0] == ".param tramp=20n powered=0 iref=9e-6"
    assert written.splitlines()[1] == "IREFIN BENCH SINK {iref}"


def test_lone_units_give_the_known_overlap(tmp_path):
    coefficients = overlap.lone_unit_coefficients(tmp_path)
    assert coefficients.unit(25, 25) == pytest.approx(55.3e-15, abs=0.1e-15)
    assert coefficients.unit(22.2, 22.2) == pytest.approx(43.89e-15, abs=0.1e-15)


def test_the_bench_refuses_to_run_outside_signoff(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert overlap.main() == 1
    assert "cells.spice" in capsys.readouterr().err
