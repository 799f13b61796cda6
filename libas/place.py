"""Hierarchical assemblies: drawn cells placed by reference, with the assembly's own shapes on top."""

from __future__ import annotations

import dataclasses
from pathlib import Path

import gdstk

from . import tech
from .layout import FIXED_DATE, Drawing, Rect
from .mim import MimDrawing


@dataclasses.dataclass(frozen=True)
class Placement:
    """One instance. The cell's shapes are mirrored about the x axis first when x_reflection is set,
    then turned by rotation (0, 90, 180 or 270 degrees), then moved to (x, y), as GDS references do.
    nets maps every port of the cell to a net of the assembly."""

    drawing: Drawing
    ports: tuple[str, ...]
    instance: str
    x: float
    y: float
    nets: dict
    rotation: int = 0
    x_reflection: bool = False

    def __post_init__(self) -> None:
        if self.rotation not in (0, 90, 180, 270):
            raise ValueError(f"{self.instance}: rotation {self.rotation} is not a multiple of 90 degrees")
        missing = [port for port in self.ports if port not in self.nets]
        extra = [port for port in self.nets if port not in self.ports]
        if missing or extra:
            raise ValueError(f"{self.instance} ({self.drawing.name}): ports without a net {missing}, "
                             f"nets of no port {extra}")

    def point(self, x: float, y: float) -> tuple[float, float]:
        if self.x_reflection:
            y = -y
        for _ in range(self.rotation // 90):
            x, y = -y, x
        return tech.snap(x + self.x), tech.snap(y + self.y)

    def rect(self, shape: Rect) -> Rect:
        (ax, ay), (bx, by) = self.point(shape.x0, shape.y0), self.point(shape.x1, shape.y1)
        net = self.nets.get(shape.net, f"{self.instance}/{shape.net}" if shape.net else "")
        return Rect(shape.layer, min(ax, bx), min(ay, by), max(ax, bx), max(ay, by), net)

    def rects(self) -> list[Rect]:
        """The cell's shapes where they land, named by the assembly's nets (a net that is no port keeps
        the instance's name in front)."""
        return [self.rect(shape) for shape in self.drawing.rects]

    def pin(self, port: str) -> list[Rect]:
        """Where the port's pin shapes land."""
        shapes = [self.rect(p.rect) for p in self.drawing.pins if p.net == port]
        if not shapes:
            raise ValueError(f"{self.instance} ({self.drawing.name}): no pin {port}")
        return shapes


class Assembly:
    """Placed cells and the assembly's own shapes and pins (its routing, in a Drawing of its name)."""

    def __init__(self, name: str, ports: tuple[str, ...]):
        self.name = name
        self.ports = ports
        self.own = Drawing(name)
        self.placements: list[Placement] = []

    def place(self, placement: Placement) -> Placement:
        if any(p.instance == placement.instance for p in self.placements):
            raise ValueError(f"{self.name}: instance {placement.instance} placed twice")
        self.placements.append(placement)
        return placement

    def merge(self, part: "Assembly", renamed: dict[str, str] | None = None) -> None:
        """Take a part built in this assembly's coordinates (a column group at its place): its
        placements and its own shapes, but not its pins. renamed maps the part's nets to this
        assembly's names."""
        renamed = renamed or {}
        for placement in part.placements:
            nets = {port: renamed.get(net, net) for port, net in placement.nets.items()}
            self.place(dataclasses.replace(placement, nets=nets))
        self.own.rects += [dataclasses.replace(r, net=renamed.get(r.net, r.net)) for r in part.own.rects]

    def flat(self) -> Drawing:
        """Every shape of the assembly in its own coordinates: the placed cells' and its own. Pins are
        the assembly's only. TopMetal1 (the MIMs' top plates) goes into the LEF too."""
        flat = MimDrawing(self.name)
        for placement in self.placements:
            flat.rects += placement.rects()
        flat.rects += self.own.rects
        flat.pins = list(self.own.pins)
        return flat

    def spice(self, title: str) -> str:
        lines = [f"* {title}", f".subckt {self.name} {' '.join(self.ports)}"]
        for p in self.placements:
            nets = " ".join(p.nets[port] for port in p.ports)
            lines.append(f"X{p.instance} {nets} {p.drawing.name}")
        lines += [f".ends {self.name}", ""]
        return "\n".join(lines)

    def gds_library(self) -> gdstk.Library:
        library = gdstk.Library(name="libas", unit=1e-6, precision=1e-9)
        cells: dict[str, gdstk.Cell] = {}
        for p in self.placements:
            if p.drawing.name not in cells:
                cells[p.drawing.name] = p.drawing.gds_cell()
        top = self.own.gds_cell()
        for p in self.placements:
            top.add(gdstk.Reference(cells[p.drawing.name], (p.x, p.y), rotation=p.rotation * 3.141592653589793 / 180,
                                    x_reflection=p.x_reflection))
        for name in sorted(cells):
            library.add(cells[name])
        library.add(top)
        return library

    def write_gds(self, path: Path) -> None:
        path.parent.mkdir(parents=True, exist_ok=True)
        self.gds_library().write_gds(str(path), timestamp=FIXED_DATE)

    def lef(self) -> str:
        return self.flat().lef()
