"""A cell's geometry as rectangles with their nets, and its GDS and LEF views.

Cells draw into a Drawing; the same shapes give the GDS (gdstk) and the LEF abstract, so the two
views can't disagree. Every coordinate is snapped to the 5 nm grid when it is drawn.
"""

from __future__ import annotations

import dataclasses
import datetime
from pathlib import Path

import gdstk

from . import tech

# GDS files carry a date; a fixed one keeps two builds byte-identical.
FIXED_DATE = datetime.datetime(2026, 1, 1, 0, 0, 0)


@dataclasses.dataclass(frozen=True)
class Rect:
    layer: tuple[int, int]
    x0: float
    y0: float
    x1: float
    y1: float
    net: str = ""

    @property
    def width(self) -> float:
        return round(self.x1 - self.x0, 4)

    @property
    def height(self) -> float:
        return round(self.y1 - self.y0, 4)


@dataclasses.dataclass(frozen=True)
class Pin:
    net: str
    metal: str  # "Metal1" .. "Metal5"
    rect: Rect
    direction: str = "INOUT"
    use: str = "SIGNAL"


class Drawing:
    """Rectangles on GDS layers, the pins among them, and the cell's name."""

    def __init__(self, name: str):
        self.name = name
        self.rects: list[Rect] = []
        self.pins: list[Pin] = []

    # Primitives -------------------------------------------------------------------------------
    def rect(self, layer: tuple[int, int], x0: float, y0: float, x1: float, y1: float, net: str = "") -> Rect:
        x0, x1 = sorted((tech.snap(x0), tech.snap(x1)))
        y0, y1 = sorted((tech.snap(y0), tech.snap(y1)))
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{self.name}: empty rectangle on layer {layer}: ({x0}, {y0}) to ({x1}, {y1})")
        shape = Rect(layer, x0, y0, x1, y1, net)
        self.rects.append(shape)
        return shape

    def square(self, layer: tuple[int, int], cx: float, cy: float, side: float, net: str = "") -> Rect:
        return self.rect(layer, cx - side / 2, cy - side / 2, cx + side / 2, cy + side / 2, net)

    def contact(self, cx: float, cy: float, net: str = "") -> Rect:
        """One Cont cut; the Activ or GatPoly under it and the Metal1 over it are the caller's."""
        return self.square(tech.CONT, cx, cy, tech.CONT_SIZE, net)

    def via(self, level: int, cx: float, cy: float, net: str = "", lower: tuple[float, float] | None = None,
            upper: tuple[float, float] | None = None) -> None:
        """Via1 (level 1) or Via2 (level 2) with its two metals. lower and upper give the metal pads'
        (width, height); the default pads enclose the cut by the endcap rule on every side."""
        cut = {1: tech.VIA1, 2: tech.VIA2, 3: tech.VIA3, 4: tech.VIA4}[level]
        metals = {1: (tech.METAL1, tech.METAL2), 2: (tech.METAL2, tech.METAL3), 3: (tech.METAL3, tech.METAL4),
                  4: (tech.METAL4, tech.METAL5)}[level]
        self.square(cut, cx, cy, tech.VIA_SIZE, net)
        side = tech.VIA_SIZE + 2 * tech.VIA_ENDCAP
        for metal, pad in zip(metals, (lower, upper)):
            w, h = pad or (side, side)
            self.rect(metal, cx - w / 2, cy - h / 2, cx + w / 2, cy + h / 2, net)

    def pin(self, metal: str, x0: float, y0: float, x1: float, y1: float, net: str, direction: str = "INOUT",
            use: str = "SIGNAL") -> None:
        """A port: the metal, its pin shape, and the net's label at its centre, all in this cell."""
        layer = tech.METALS[metal]
        shape = self.rect(layer, x0, y0, x1, y1, net)
        self.pins.append(Pin(net, metal, shape, direction, use))

    def raised(self, dy: float) -> "Drawing":
        """The same shapes and pins moved up by dy, in a new drawing of the same name and kind."""
        moved = type(self)(self.name)
        for r in self.rects:
            moved.rect(r.layer, r.x0, r.y0 + dy, r.x1, r.y1 + dy, r.net)
        for p in self.pins:
            r = p.rect
            moved.pins.append(dataclasses.replace(p, rect=Rect(r.layer, r.x0, tech.snap(r.y0 + dy), r.x1,
                                                                tech.snap(r.y1 + dy), r.net)))
        return moved

    # Whole-cell queries -----------------------------------------------------------------------
    def bbox(self) -> tuple[float, float, float, float]:
        xs0, ys0, xs1, ys1 = zip(*((r.x0, r.y0, r.x1, r.y1) for r in self.rects))
        return min(xs0), min(ys0), max(xs1), max(ys1)

    def area_um2(self) -> float:
        x0, y0, x1, y1 = self.bbox()
        return round((x1 - x0) * (y1 - y0), 4)

    def mirrored_x(self, axis: float, renamed: dict[str, str] | None = None) -> None:
        """Add the mirror image of every shape about the vertical line x = axis; renamed maps a net
        to its name on the mirrored side (a bit cell's BL becomes BLB there)."""
        renamed = renamed or {}
        for shape in list(self.rects):
            self.rect(shape.layer, 2 * axis - shape.x1, shape.y0, 2 * axis - shape.x0, shape.y1,
                      renamed.get(shape.net, shape.net))

    # Views ------------------------------------------------------------------------------------
    def gds_cell(self) -> gdstk.Cell:
        cell = gdstk.Cell(self.name)
        for shape in self.rects:
            cell.add(gdstk.rectangle((shape.x0, shape.y0), (shape.x1, shape.y1), layer=shape.layer[0], datatype=shape.layer[1]))
        for pin in self.pins:
            r = pin.rect
            number = r.layer[0]
            cell.add(gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1), layer=number, datatype=tech.PIN_DATATYPE))
            cell.add(gdstk.Label(pin.net, ((r.x0 + r.x1) / 2, (r.y0 + r.y1) / 2), layer=number, texttype=tech.LABEL_DATATYPE))
        return cell

    def write_gds(self, path: Path) -> None:
        library = gdstk.Library(name="libas", unit=1e-6, precision=1e-9)
        library.add(self.gds_cell())
        path.parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(str(path), timestamp=FIXED_DATE)

    def lef(self) -> str:
        """The LEF abstract: size from the bounding box, each pin's metal, every other metal as OBS."""
        x0, y0, x1, y1 = self.bbox()
        lines = [
            "VERSION 5.8 ;",
            'BUSBITCHARS "[]" ;',
            'DIVIDERCHAR "/" ;',
            f"MACRO {self.name}",
            "  CLASS BLOCK ;",
            f"  ORIGIN {_num(-x0)} {_num(-y0)} ;",
            f"  FOREIGN {self.name} {_num(x0)} {_num(y0)} ;",
            f"  SIZE {_num(x1 - x0)} BY {_num(y1 - y0)} ;",
            "  SYMMETRY X Y ;",
        ]
        metal_names = {layer: name for name, layer in tech.METALS.items()}
        pin_nets = {pin.net for pin in self.pins}
        for net in sorted(pin_nets):
            pins = [pin for pin in self.pins if pin.net == net]
            lines += [f"  PIN {net}", f"    DIRECTION {pins[0].direction} ;", f"    USE {pins[0].use} ;", "    PORT"]
            # Every metal shape of the pin's net is part of the pin, so no metal of it is left uncovered.
            for name, layer in tech.METALS.items():
                shapes = [r for r in self.rects if r.layer == layer and r.net == net]
                if shapes:
                    lines.append(f"      LAYER {name} ;")
                    lines += [f"        RECT {_num(r.x0)} {_num(r.y0)} {_num(r.x1)} {_num(r.y1)} ;" for r in shapes]
            lines += ["    END", f"  END {net}"]
        obstruction = [r for r in self.rects if r.layer in metal_names and r.net not in pin_nets]
        if obstruction:
            lines.append("  OBS")
            for name, layer in tech.METALS.items():
                shapes = [r for r in obstruction if r.layer == layer]
                if shapes:
                    lines.append(f"    LAYER {name} ;")
                    lines += [f"      RECT {_num(r.x0)} {_num(r.y0)} {_num(r.x1)} {_num(r.y1)} ;" for r in shapes]
            lines.append("  END")
        lines += [f"END {self.name}", "", "END LIBRARY", ""]
        return "\n".join(lines)


def _num(value: float) -> str:
    return f"{tech.snap(value):.3f}".rstrip("0").rstrip(".") if value else "0"

