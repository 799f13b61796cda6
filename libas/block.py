"""The SRAM block generator: the bit-cell array, its row periphery and the lowered-wordline generator."""

from __future__ import annotations

import dataclasses
import math
import tempfile
from pathlib import Path

from . import tech
from .cells.bitcell import PORTS as BITCELL_PORTS
from .cells.lwl_gen import PORTS as LWL_GEN_PORTS
from .cells.wl_drv import PORTS as WL_DRV_PORTS
from .design import Design
from .devices import FieldError, check_count
from .layout import Drawing, Rect
from .mim import MIM_SPACE_VIA4, STACK_PAD
from .place import Assembly, Placement

MUX = 4

# Metal around one via cut, the endcap rule on every side.
PAD = tech.VIA_SIZE + 2 * tech.VIA_ENDCAP

# Length of the port shapes along their metal.
PIN_LENGTH = 0.4


def bitline_nets(col: int, cols: int) -> tuple[str, str]:
    """BL and BLB of a column; the last column's are the monitors."""
    if col == cols - 1:
        return "BLMON", "BLBMON"
    return f"BL{col}", f"BLB{col}"


def word_line_net(row: int, rows: int) -> str:
    return "WLMON" if row == rows - 1 else f"WL{row}"


def bus(name: str, width: int) -> list[str]:
    """Bus pins from the highest bit down, as RSEL[15:0] reads."""
    return [f"{name}[{bit}]" for bit in reversed(range(width))]


@dataclasses.dataclass(frozen=True)
class Block:
    rows: int = 16
    cols: int = 16
    mux: int = MUX
    name: str = "libas_sram16x16"

    def __post_init__(self) -> None:
        for field in ("rows", "cols", "mux"):
            check_count(self.name, field, getattr(self, field))
        if self.mux != MUX:
            raise FieldError(f"{self.name}.mux = {self.mux}: only a {MUX}:1 column mux is drawn")
        if self.cols % self.mux:
            raise FieldError(f"{self.name}.cols = {self.cols} is not a multiple of mux = {self.mux}")
        if not self.name.startswith("libas_"):
            raise FieldError(f"{self.name}: a cell name must start with libas_")

    @property
    def bits(self) -> int:
        return self.cols // self.mux

    @property
    def array_name(self) -> str:
        return f"libas_array{self.rows}x{self.cols}"

    def ports(self) -> tuple[str, ...]:
        """The finished block's pins, in the order of its subcircuit."""
        return ("VDD", "VSS", "SLEEP", *bus("RSEL", self.rows), *bus("CSEL", self.mux), "PRE_N", "REN", "WE",
                "BOOST_EN", "SEN", *bus("DIN", self.bits), *bus("DOUT", self.bits), "VWL", *bus("NBL", self.bits),
                "WLMON", "BLMON", "BLBMON")

    def array_ports(self) -> tuple[str, ...]:
        """The array cut: the block's row side, VDDP still open, and every column's bitlines."""
        lines = [net for col in range(self.cols) for net in bitline_nets(col, self.cols)]
        return ("VDD", "VSS", "VDDP", "SLEEP", *bus("RSEL", self.rows), "REN", "VWL", "WLMON", *lines)

    def array(self, design: Design) -> Assembly:
        return _Array(self, design).assembly

    def views(self, design: Design) -> dict[Path, bytes]:
        """SPICE, GDS and LEF of the array cut, as a build writes them."""
        assembly = self.array(design)
        title = (f"{assembly.name}: {self.rows} x {self.cols} libas_bitcell, a libas_wl_drv per row and "
                 "libas_lwl_gen, written by libas")
        return {
            Path("spice") / f"{assembly.name}.spice": assembly.spice(title).encode(),
            Path("gds") / f"{assembly.name}.gds": gds_bytes(assembly),
            Path("lef") / f"{assembly.name}.lef": assembly.lef().encode(),
        }


def gds_bytes(assembly: Assembly) -> bytes:
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "block.gds"
        assembly.write_gds(path)
        return path.read_bytes()


def _shapes(drawing: Drawing, layer: tuple[int, int], net: str) -> list[Rect]:
    found = [r for r in drawing.rects if r.layer == layer and r.net == net]
    if not found:
        raise FieldError(f"{drawing.name}: no {net} shape on layer {layer}")
    return found


def _widest(shapes: list[Rect]) -> Rect:
    return max(shapes, key=lambda r: (r.x1 - r.x0, r.y0))


class _Array:
    """Places the cells of the array cut and draws its own joins, routing and pins."""

    def __init__(self, block: Block, design: Design):
        self.block = block
        self.bitcell = design.bitcell.drawing()
        self.wl_drv = design.wl_drv.drawing()
        self.lwl_gen = design.lwl_gen.drawing()
        self.assembly = Assembly(block.array_name, block.array_ports())
        self.own = self.assembly.own

        x0, _, x1, y1 = self.bitcell.bbox()
        if x0 != 0:
            raise FieldError(f"{self.bitcell.name}: drawn from x = {x0}, not from its origin")
        # A row mirrors about its two tie edges: the substrate tie at y = 0 and the NWell's top.
        self.pitch_x = x1
        self.pitch_y = y1
        if design.wl_drv.drawn_height() > self.pitch_y + 1e-9:
            raise FieldError(f"{self.wl_drv.name} is drawn {design.wl_drv.drawn_height():.3f} um tall, over "
                             f"the bit-cell row of {self.pitch_y} um")

        # The cells' own tie shapes, which the joins between rows and columns continue.
        bit_tie = _shapes(self.bitcell, tech.ACTIV, "VSS")
        self.tie_x0 = min(r.x0 for r in bit_tie)
        self.tie_x1 = max(r.x1 for r in bit_tie)
        self.tie_top = min(r.y1 for r in bit_tie)
        self.bit_rails = [r for r in _shapes(self.bitcell, tech.METAL1, "VSS") if r.y1 <= self.tie_top]
        self.drv_tie = _widest(_shapes(self.wl_drv, tech.ACTIV, "VSS"))
        self.drv_rail = _widest([r for r in _shapes(self.wl_drv, tech.METAL1, "VSS") if r.y1 <= self.drv_tie.y1])
        self.tie_gap = self.gap_between_ties()

        drv_width = self.wl_drv.bbox()[2]
        lwl_width = self.lwl_gen.bbox()[2]
        self.array_x = max(drv_width, lwl_width)
        self.array_x1 = tech.snap(self.array_x + block.cols * self.pitch_x)
        self.drv_x = tech.snap(self.array_x - drv_width)
        self.lwl_x = tech.snap(self.array_x - lwl_width)
        self.channel()

        self.lwl = self.assembly.place(Placement(
            self.lwl_gen, LWL_GEN_PORTS, "lwl", self.lwl_x, 0.0,
            nets={"VDDP": "VDDP", "VSS": "VSS", "REN": "REN", "VWL": "VWL"}))
        self.drivers: list[Placement] = []
        self.cells: list[list[Placement]] = []
        for row in range(block.rows):
            self.place_row(row)
            self.join_row(row)
            if row % 2 and row + 1 < block.rows:
                self.join_shared_tie(row)
        self.row_pins()
        self.feed_column()
        self.vdd_strap()
        self.column_pins()

    # Floorplan ---------------------------------------------------------------------------------
    def gap_between_ties(self) -> float:
        """Rows mirrored about one tie edge would put the bit cells' tie contacts 0.14 um apart
        (Cnt.b) and the drivers' VSS vias 0.17 um apart (V1.b): the space that clears both."""
        gap = 0.0
        for drawing in (self.bitcell, self.wl_drv):
            for layer, space in ((tech.CONT, tech.CONT_SPACE), (tech.VIA1, tech.VIA_SPACE),
                                 (tech.METAL1, tech.M1_SPACE), (tech.GATPOLY, tech.POLY_SPACE)):
                lowest = min((r.y0 for r in drawing.rects if r.layer == layer), default=space)
                gap = max(gap, space - 2 * lowest)
        return tech.snap(tech.GRID * math.ceil(round(gap / tech.GRID, 6)))

    def channel(self) -> None:
        """Heights of the routing channel between the generator and row 0: a VSS stack down to
        the generator's Metal5, then the VDDP and VWL crossings, then the array."""
        mim_top = max(r.y1 for r in self.lwl_gen.rects if r.layer == tech.MIM)
        lwl_top = self.lwl_gen.bbox()[3]
        self.stack_y = tech.snap(max(mim_top + MIM_SPACE_VIA4 + tech.VIA_SIZE / 2,
                                     lwl_top + STACK_PAD / 2 + tech.MX_SPACE))
        self.cross_y = tech.snap(self.stack_y + STACK_PAD / 2 + tech.MX_SPACE + PAD / 2)
        self.row_y = tech.snap(self.cross_y + PAD / 2 + tech.MX_SPACE)

    def tie_edge(self, row: int) -> tuple[float, int]:
        """y of the row's substrate-tie edge, and +1 if the row grows up from it, -1 if down. Odd
        rows are mirrored, so rows 2k and 2k + 1 share one NWell and rows 2k + 1 and 2k + 2 face
        each other across their substrate ties, tie_gap apart."""
        pair = 2 * self.pitch_y + self.tie_gap
        if row % 2:
            return tech.snap(self.row_y + (row // 2) * pair + 2 * self.pitch_y), -1
        return tech.snap(self.row_y + (row // 2) * pair), 1

    def row_rect(self, row: int, layer: tuple[int, int], x0: float, y0: float, x1: float, y1: float,
                 net: str = "") -> Rect:
        """A rectangle given in the row's own y, from its tie edge into the row."""
        edge, sense = self.tie_edge(row)
        return self.own.rect(layer, x0, edge + sense * y0, x1, edge + sense * y1, net)

    # Rows --------------------------------------------------------------------------------------
    def place_row(self, row: int) -> None:
        block = self.block
        edge, sense = self.tie_edge(row)
        mirrored = sense < 0
        wl = word_line_net(row, block.rows)
        self.drivers.append(self.assembly.place(Placement(
            self.wl_drv, WL_DRV_PORTS, f"drv_{row}", self.drv_x, edge, x_reflection=mirrored,
            nets={"RSEL": f"RSEL[{row}]", "SLEEP": "SLEEP", "WL": wl, "VDDP": "VDDP", "VWL": "VWL", "VSS": "VSS"})))
        cells = []
        for col in range(block.cols):
            bl, blb = bitline_nets(col, block.cols)
            cells.append(self.assembly.place(Placement(
                self.bitcell, BITCELL_PORTS, f"bit_{row}_{col}", tech.snap(self.array_x + col * self.pitch_x), edge,
                x_reflection=mirrored,
                nets={"BL": bl, "BLB": blb, "WL": wl, "VDD": "VDD", "VSS": "VSS", "Q": f"Q_{row}_{col}",
                      "QB": f"QB_{row}_{col}"})))
        self.cells.append(cells)

    def join_row(self, row: int) -> None:
        """Close the gaps along the row: every cell stops its substrate tie pSD.c1 short of its
        sides, and the row driver's VSS rail ends 0.03 um before the bit cell's begins."""
        x = self.array_x
        self.row_rect(row, tech.ACTIV, self.drv_x + self.drv_tie.x1 - tech.ACT_WIDTH, self.drv_tie.y0,
                      x + self.tie_x0 + tech.ACT_WIDTH, min(self.drv_tie.y1, self.tie_top))
        rails = self.bit_rails + [self.drv_rail]
        self.row_rect(row, tech.METAL1, self.drv_x + self.drv_rail.x1 - tech.M1_WIDTH, min(r.y0 for r in rails),
                      x + tech.M1_WIDTH, max(r.y1 for r in rails), "VSS")
        for col in range(1, self.block.cols):
            b = x + col * self.pitch_x
            self.row_rect(row, tech.ACTIV, b + self.tie_x1 - self.pitch_x - tech.ACT_WIDTH, 0,
                          b + self.tie_x0 + tech.ACT_WIDTH, self.tie_top)

    def join_shared_tie(self, below: int) -> None:
        """Rows below and below + 1 face each other across the tie gap: one Activ tie from the
        drivers to the array's end, and the lines that cross the gap."""
        edge, _ = self.tie_edge(below)
        mid = edge + self.tie_gap / 2
        reach = self.tie_gap / 2 + self.drv_tie.y0
        self.own.rect(tech.ACTIV, self.drv_x + self.drv_tie.x0, mid - reach, self.array_x1 - self.tie_x0, mid + reach,
                      "VSS")
        self.own.rect(tech.PSD, self.drv_x, edge, self.array_x, edge + self.tie_gap)
        for port in ("VSS", "VDDP", "VWL", "SLEEP"):
            line = self.wl_drv_pin(port)
            self.own.rect(tech.METAL2, self.drv_x + line.x0, edge, self.drv_x + line.x1, edge + self.tie_gap, port)
        bitlines = [max(_shapes(self.bitcell, tech.METAL2, port), key=lambda r: r.y1 - r.y0) for port in ("BL", "BLB")]
        for col in range(self.block.cols):
            left = self.array_x + col * self.pitch_x
            for line, net in zip(bitlines, bitline_nets(col, self.block.cols)):
                self.own.rect(tech.METAL2, left + line.x0, edge, left + line.x1, edge + self.tie_gap, net)

    def row_pins(self) -> None:
        """RSEL on Metal3 at the left edge: a stack from the driver's RSEL line, between its VSS
        and VDDP lines on Metal2."""
        rsel = _widest(_shapes(self.wl_drv, tech.METAL1, "RSEL"))
        vss = self.wl_drv_pin("VSS")
        vddp = self.wl_drv_pin("VDDP")
        via_x = tech.snap((vss.x1 + vddp.x0) / 2)
        via_y = tech.snap((rsel.y0 + rsel.y1) / 2)
        for row, driver in enumerate(self.drivers):
            x, y = driver.point(via_x, via_y)
            net = f"RSEL[{row}]"
            self.own.via(1, x, y, net, lower=(PAD, rsel.y1 - rsel.y0), upper=(STACK_PAD, STACK_PAD))
            self.own.via(2, x, y, net, lower=(STACK_PAD, STACK_PAD), upper=(PAD, PAD))
            self.own.rect(tech.METAL3, 0.0, y - PAD / 2, x + PAD / 2, y + PAD / 2, net)
            self.own.pin("Metal3", 0.0, y - PAD / 2, PIN_LENGTH, y + PAD / 2, net, direction="INPUT")

    def wl_drv_pin(self, port: str) -> Rect:
        return next(p.rect for p in self.wl_drv.pins if p.net == port)

    # Row periphery column ----------------------------------------------------------------------
    def feed_column(self) -> None:
        """VSS, VDDP and VWL from the generator to the drivers' lines, REN to the left edge, and
        the column's pins at the top edge."""
        bottom, top = self.drivers[0], self.drivers[-1]
        line = {port: bottom.pin(port)[0] for port in ("VSS", "VDDP", "VWL", "SLEEP")}

        # VSS: across on Metal3 to a stack down to the generator's Metal5 plate, which ends at its top
        # edge. The stack stands above that edge, so V4 keeps its spacing to the MIM below.
        lwl_top = self.lwl.y + self.lwl_gen.bbox()[3]
        plate = _widest([self.lwl.rect(r) for r in _shapes(self.lwl_gen, tech.METAL5, "VSS")])
        if plate.y1 < lwl_top or plate.x1 - plate.x0 < STACK_PAD:
            raise FieldError(f"{self.lwl_gen.name}: its VSS Metal5 plate does not reach its top edge")
        down_x = tech.snap((line["VSS"].x0 + line["VSS"].x1) / 2)
        stack_x = tech.snap(max(down_x, plate.x0 + STACK_PAD / 2))
        y = self.stack_y
        self.own.rect(tech.METAL2, line["VSS"].x0, y - STACK_PAD / 2, line["VSS"].x1, self.row_y, "VSS")
        self.own.via(2, down_x, y, "VSS", lower=(line["VSS"].x1 - line["VSS"].x0, STACK_PAD),
                     upper=(STACK_PAD, STACK_PAD))
        self.own.rect(tech.METAL3, down_x - STACK_PAD / 2, y - STACK_PAD / 2, stack_x + STACK_PAD / 2, y + STACK_PAD / 2,
                      "VSS")
        for level in (3, 4):
            self.own.via(level, stack_x, y, "VSS", lower=(STACK_PAD, STACK_PAD), upper=(STACK_PAD, STACK_PAD))
        self.own.rect(tech.METAL5, stack_x - STACK_PAD / 2, lwl_top - STACK_PAD, stack_x + STACK_PAD / 2, y, "VSS")

        # VDDP: up from the generator's tie rail on Metal2, across on Metal3, into the drivers' line.
        tie = self.lwl.pin("VDDP")[0]
        up_x = tech.snap((tie.x0 + tie.x1) / 2)
        self.own.via(1, up_x, tie.y0 + PAD / 2, "VDDP")
        self.own.rect(tech.METAL2, up_x - PAD / 2, tie.y0, up_x + PAD / 2, self.cross_y + PAD / 2, "VDDP")
        down_x = tech.snap((line["VDDP"].x0 + line["VDDP"].x1) / 2)
        self.own.rect(tech.METAL2, line["VDDP"].x0, self.cross_y - PAD / 2, line["VDDP"].x1, self.row_y, "VDDP")
        for x in (up_x, down_x):
            self.own.via(2, x, self.cross_y, "VDDP", lower=(line["VDDP"].x1 - line["VDDP"].x0, PAD))
        self.own.rect(tech.METAL3, up_x - PAD / 2, self.cross_y - PAD / 2, down_x + PAD / 2, self.cross_y + PAD / 2,
                      "VDDP")

        # VWL: the generator's output line up and across on Metal2 to the drivers' line.
        out = self.lwl.pin("VWL")[0]
        self.own.rect(tech.METAL2, out.x0, out.y1 - PAD, out.x1, self.cross_y + PAD / 2, "VWL")
        self.own.rect(tech.METAL2, line["VWL"].x0, self.cross_y - PAD / 2, out.x1, self.cross_y + PAD / 2, "VWL")
        self.own.rect(tech.METAL2, line["VWL"].x0, self.cross_y - PAD / 2, line["VWL"].x1, self.row_y, "VWL")

        # REN: a via on the generator's leftmost REN gate pad, on Metal2 to the left edge. Its Metal2
        # is only V1.c taller than the cut, so it keeps M2.b from the generator's VWL line above.
        pads = [r for r in _shapes(self.lwl_gen, tech.METAL1, "REN") if r.x1 - r.x0 < 2 * PAD and r.y1 - r.y0 >= PAD]
        ren = min(pads, key=lambda r: r.x0)
        pad = self.lwl.rect(ren)
        x, y = tech.snap((pad.x0 + pad.x1) / 2), tech.snap((pad.y0 + pad.y1) / 2)
        strip = tech.VIA_SIZE / 2 + tech.VIA_ENCL
        self.own.via(1, x, y, "REN", lower=(pad.x1 - pad.x0, pad.y1 - pad.y0), upper=(PAD, 2 * strip))
        self.own.rect(tech.METAL2, 0.0, y - strip, x + PAD / 2, y + strip, "REN")
        self.own.pin("Metal2", 0.0, y - strip, PIN_LENGTH, y + strip, "REN", direction="INPUT")

        # Pins at the top of the column
        uses = {"VSS": "GROUND", "VDDP": "POWER", "VWL": "POWER", "SLEEP": "SIGNAL"}
        for port, use in uses.items():
            r = top.pin(port)[0]
            self.own.pin("Metal2", r.x0, r.y1 - PIN_LENGTH, r.x1, r.y1, port, use=use,
                         direction="INPUT" if port == "SLEEP" else "INOUT")

    # Array supply and monitors -----------------------------------------------------------------
    def vdd_strap(self) -> None:
        """VDD rails on Metal1 at the NWell edges, joined by a Metal2 strap right of the array."""
        rails = [r for r in _shapes(self.bitcell, tech.METAL1, "VDD") if r.x1 - r.x0 > self.pitch_x / 3]
        metal2_end = max(r.x1 for r in self.bitcell.rects if r.layer == tech.METAL2)
        strap_x0 = tech.snap(self.array_x1 + max(0.0, tech.MX_SPACE - (self.pitch_x - metal2_end)))
        strap_x1 = strap_x0 + STACK_PAD
        last = self.cells[-1][-1]
        top = max(last.rect(r).y1 for r in self.bitcell.rects)
        self.own.rect(tech.METAL2, strap_x0, self.row_y, strap_x1, top, "VDD")
        for row in range(0, self.block.rows, 2):
            # A row pair's rails face each other across the NWell edge; an odd last row has its own.
            placed = [self.cells[row][-1].rect(r) for r in rails]
            if row + 1 < self.block.rows:
                placed += [self.cells[row + 1][-1].rect(r) for r in rails]
            y0 = min(r.y0 for r in placed)
            y1 = max(r.y1 for r in placed)
            y = tech.snap((y0 + y1) / 2)
            y0, y1 = min(y0, y - PAD / 2), max(y1, y + PAD / 2)
            self.own.rect(tech.METAL1, self.array_x1 - tech.M1_WIDTH, y0, strap_x1, y1, "VDD")
            self.own.square(tech.VIA1, (strap_x0 + strap_x1) / 2, y, tech.VIA_SIZE, "VDD")
        self.own.pin("Metal2", strap_x0, top - PIN_LENGTH, strap_x1, top, "VDD", use="POWER")

    def column_pins(self) -> None:
        """Every column's bitlines at the array's bottom edge, where the column periphery meets
        them; WLMON, BLMON and BLBMON at the cell farthest from the row and column periphery."""
        bl = max(_shapes(self.bitcell, tech.METAL2, "BL"), key=lambda r: r.y1 - r.y0)
        blb = max(_shapes(self.bitcell, tech.METAL2, "BLB"), key=lambda r: r.y1 - r.y0)
        for col, cell in enumerate(self.cells[0]):
            for shape, net in zip((bl, blb), bitline_nets(col, self.block.cols)):
                r = cell.rect(shape)
                self.own.pin("Metal2", r.x0, r.y0, r.x1, r.y0 + PIN_LENGTH, net)

        far = self.cells[-1][-1]
        for shape, net in zip((bl, blb), ("BLMON", "BLBMON")):
            r = far.rect(shape)
            self.own.pin("Metal2", r.x0, r.y1 - PIN_LENGTH, r.x1, r.y1, net, direction="OUTPUT")
        word_line = far.rect(max(_shapes(self.bitcell, tech.METAL3, "WL"), key=lambda r: r.x1))
        self.own.pin("Metal3", word_line.x1 - PIN_LENGTH, word_line.y0, word_line.x1, word_line.y1, "WLMON",
                     direction="OUTPUT")
