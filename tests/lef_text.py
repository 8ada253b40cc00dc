"""LEF abstracts written by the tests, so that no layout view is kept as a test input."""

from pathlib import Path


def write_lef(path: Path, name: str, size: tuple[float, float], pins: list[tuple],
              origin: tuple[float, float] = (0.0, 0.0)) -> Path:
    """A MACRO with its pins, each (name, direction or None, use or None, [(layer, rect), ...])."""
    lines = ["VERSION 5.7 ;", f"MACRO {name}", "  CLASS BLOCK ;", f"  FOREIGN {name} ;",
             f"  ORIGIN {origin[0]:.3f} {origin[1]:.3f} ;",
             f"  SIZE {size[0]:.3f} BY {size[1]:.3f} ;"]
    for pin, direction, use, shapes in pins:
        lines.append(f"  PIN {pin}")
        if direction:
            lines.append(f"    DIRECTION {direction} ;")
        if use:
            lines.append(f"    USE {use} ;")
        lines.append("    PORT")
        layer = None
        for shape_layer, rect in shapes:
            if shape_layer != layer:
                lines.append(f"      LAYER {shape_layer} ;")
                layer = shape_layer
            lines.append("        RECT " + " ".join(f"{value:.3f}" for value in rect) + " ;")
        lines += ["    END", f"  END {pin}"]
    left, bottom = -origin[0], -origin[1]
    lines += ["  OBS", "    LAYER met1 ;",
              f"      RECT {left:.3f} {bottom:.3f} {left + size[0]:.3f} {bottom + size[1]:.3f} ;",
              "  END", f"END {name}", "END LIBRARY"]
    path.write_text("\n".join(lines) + "\n")
    return path
