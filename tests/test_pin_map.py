from pathlib import Path

import pytest

from lef_text import write_lef
from liaison import pin_map
from liaison.pin_map import PinMapError

CASES = Path(__file__).parent / "cases"
PAGE = CASES / "pin_map_page.md"

# three pins of a macro offset by its ORIGIN; ANT has no DIRECTION or USE
THREE_PINS = [
    ("DATA", "INPUT", "SIGNAL", [("met2", (40, 20, 41.2, 22)), ("met2", (40, 22, 41.2, 30))]),
    ("VDD", "INOUT", "POWER", [("met4", (10, 20, 16, 100))]),
    ("ANT", None, None, [("met4", (60, 94, 66, 100)), ("met4", (60, 50, 66, 60))]),
]


@pytest.fixture
def lef(tmp_path):
    return write_lef(tmp_path / "demo.lef", "demo", (100, 80), THREE_PINS, origin=(-10, -20))


def test_outline_and_shapes_from_the_origin(lef):
    macro = pin_map.read_lef(lef)
    assert (macro.name, macro.width, macro.height) == ("demo", 100.0, 80.0)

    rows = [(s.pin.name, s.side, s.layer, s.x, s.y, s.width, s.height, s.pin.direction, s.pin.use)
            for s in pin_map.shapes(macro)]
    assert rows == [
        ("DATA", "bottom", "met2", 30.0, 0.0, pytest.approx(1.2), 10.0, "INPUT", "SIGNAL"),
        ("ANT", "top", "met4", 50.0, 74.0, 6.0, 6.0, "", ""),
        ("VDD", "left", "met4", 0.0, 0.0, 6.0, 80.0, "INOUT", "POWER"),
    ]


def test_datasheet_block_is_replaced(tmp_path, lef):
    page = tmp_path / "datasheet.md"
    page.write_text(PAGE.read_text())
    assert pin_map.main(["--lef", str(lef), "--datasheet", str(page), "--commit", "abc1234"]) == 0

    text = page.read_text()
    assert "An old map." not in text
    assert "that `make layout` writes on commit abc1234." in text
    assert text.startswith(PAGE.read_text().split("<!-- pin_map: begin -->")[0])
    assert text.endswith("<!-- pin_map: end -->\n\nText below the map.\n")
    assert "Outline of `demo`: 100.000 x 80.000 um (8,000 um²)." in text
    assert "| DATA | bottom | met2 | 30.000 | 0.000 | 1.200 | 10.000 | input | signal |" in text
    assert "| VDD | left | met4 | 0.000 | 0.000 | 6.000 | 80.000 | inout | power |" in text
    assert text.count("\n| ") == 4


def test_notes_name_what_the_lef_lacks(lef):
    macro = pin_map.read_lef(lef)
    ports = pin_map.subckt_ports(CASES / "pin_map_three.spice", "demo")
    assert ports == ["DATA", "VDD", "ANT", "IREF"]

    text = pin_map.table(macro, "demo.lef", ports=ports)
    assert "Ports of the SPICE subcircuit with no pin in this LEF: IREF." in text
    assert "Pins with no DIRECTION in this LEF: ANT." in text
    assert "Pins with no USE in this LEF: ANT." in text
    assert "no pin" not in pin_map.table(macro, "demo.lef", ports=ports[:3])


def test_missing_subcircuit_fails():
    with pytest.raises(PinMapError, match="expected one .subckt liaison"):
        pin_map.subckt_ports(CASES / "pin_map_three.spice", "liaison")


@pytest.mark.parametrize("pins", [None, []])
def test_missing_lef_or_pins_fail_and_leave_the_page(tmp_path, pins):
    lef = tmp_path / "demo.lef"
    if pins is not None:
        write_lef(lef, "demo", (100, 80), pins)
    page = tmp_path / "datasheet.md"
    page.write_text(PAGE.read_text())
    assert pin_map.main(["--lef", str(lef), "--datasheet", str(page)]) == 1
    assert page.read_text() == PAGE.read_text()


def test_page_without_markers_fails(tmp_path, lef):
    page = tmp_path / "datasheet.md"
    page.write_text(PAGE.read_text().replace("<!-- pin_map: end -->", ""))
    assert pin_map.main(["--lef", str(lef), "--datasheet", str(page)]) == 1


def test_rect_without_layer_fails(tmp_path, lef):
    bad = tmp_path / "bad.lef"
    bad.write_text(lef.read_text().replace("      LAYER met2 ;\n", ""))
    with pytest.raises(PinMapError, match="RECT before any LAYER"):
        pin_map.read_lef(bad)
