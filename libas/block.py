"""The SRAM block generator: the bit-cell array, its row and column periphery, the lowered-wordline
generator and the sleep header."""

from __future__ import annotations

import dataclasses
import math
import tempfile
from pathlib import Path

from . import colgroup, tech
from .cells.bitcell import PORTS as BITCELL_PORTS
from .cells.header import PORTS as HEADER_PORTS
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

# A lone via pad on Metal2 or Metal3, PAD wide and long enough for Mx.d.
PAD_LONG = tech.snap(math.ceil(round(tech.MX_AREA / PAD / tech.GRID, 6)) * tech.GRID)

# Room between the generator's right edge and the column periphery for the SLEEP line that runs
# down between them; it also keeps the two sides' wells, Activ and pSD apart.
LWL_GAP = 0.62

# Supply trunks under the column periphery, in y from the block's bottom edge: VDD on Metal4 from
# the strap right of the array to the header, VSS on Metal4 above it.
VDD_TRUNK_TOP = 2.6
VSS_TRUNK_WIDTH = 2.2
# Width of the header's VDDP riser on Metal3, and the Via2 pitch under it.
RISER_WIDTH = 1.0
VIA_PITCH = tech.VIA_SIZE + tech.VIA_SPACE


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

    def assembly(self, design: Design) -> Assembly:
        return _Block(self, design).assembly

    def views(self, design: Design) -> dict[Path, bytes]:
        """SPICE, GDS and LEF of the block, as a build writes them."""
        assembly = self.assembly(design)
        title = (f"{assembly.name}: {self.rows} x {self.cols} libas_bitcell with {self.mux}:1 column mux, "
                 f"{self.bits} data bit(s), row and column periphery, libas_lwl_gen and libas_header, "
                 "written by libas")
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
        self.assembly = Assembly(*self.identity())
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
        self.array_x = tech.snap(max(drv_width, lwl_width + self.lwl_gap))
        self.array_x1 = tech.snap(self.array_x + block.cols * self.pitch_x)
        self.drv_x = tech.snap(self.array_x - drv_width)
        self.lwl_x = tech.snap(self.array_x - self.lwl_gap - lwl_width)
        self.channel()

        self.lwl = self.assembly.place(Placement(
            self.lwl_gen, LWL_GEN_PORTS, "lwl", self.lwl_x, self.lwl_y,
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

    # Cut or block ------------------------------------------------------------------------------
    lwl_gap = 0.0
    bottom_pins = True

    def identity(self) -> tuple[str, tuple[str, ...]]:
        return self.block.array_name, self.block.array_ports()

    def lift(self, row_y: float) -> float:
        """How far the generator and everything above it stand over y = 0."""
        return 0.0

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
        stack_y = tech.snap(max(mim_top + MIM_SPACE_VIA4 + tech.VIA_SIZE / 2, lwl_top + STACK_PAD / 2 + tech.MX_SPACE))
        cross_y = tech.snap(stack_y + STACK_PAD / 2 + tech.MX_SPACE + PAD / 2)
        row_y = tech.snap(cross_y + PAD / 2 + tech.MX_SPACE)
        self.lwl_y = self.lift(row_y)
        self.stack_y, self.cross_y, self.row_y = (tech.snap(y + self.lwl_y) for y in (stack_y, cross_y, row_y))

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
        # The driver's lines run its own row pitch: a taller bit cell needs them carried to its pitch.
        for port in ("VSS", "VDDP", "VWL", "SLEEP"):
            line = self.wl_drv_pin(port)
            if line.y1 < self.pitch_y - 1e-9:
                self.row_rect(row, tech.METAL2, self.drv_x + line.x0, line.y1, self.drv_x + line.x1, self.pitch_y, port)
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
        lwl_top = tech.snap(self.lwl.y + self.lwl_gen.bbox()[3])
        plate = _widest([self.lwl.rect(r) for r in _shapes(self.lwl_gen, tech.METAL5, "VSS")])
        if plate.y1 < lwl_top or plate.x1 - plate.x0 < STACK_PAD:
            raise FieldError(f"{self.lwl_gen.name}: its VSS Metal5 plate does not reach its top edge")
        down_x = tech.snap((line["VSS"].x0 + line["VSS"].x1) / 2)
        stack_x = tech.snap(max(down_x, plate.x0 + STACK_PAD / 2))
        self.vss_stack_x = stack_x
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
            if port not in self.assembly.ports:
                continue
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
        self.strap = (strap_x0, strap_x1)

    def column_pins(self) -> None:
        """Every column's bitlines at the array's bottom edge, where the column periphery meets
        them; WLMON, BLMON and BLBMON at the cell farthest from the row and column periphery."""
        bl = max(_shapes(self.bitcell, tech.METAL2, "BL"), key=lambda r: r.y1 - r.y0)
        blb = max(_shapes(self.bitcell, tech.METAL2, "BLB"), key=lambda r: r.y1 - r.y0)
        for col, cell in enumerate(self.cells[0] if self.bottom_pins else []):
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


class _Block(_Array):
    """The array cut with a column group per data bit below the array, the header in the bottom-left
    corner under the generator, the supply trunks and the block's pins."""

    lwl_gap = LWL_GAP
    bottom_pins = False

    def __init__(self, block: Block, design: Design):
        self.design = design
        self.header = design.header.drawing()
        self.group_height = tech.snap(colgroup.ColGroup(0).assembly(design).flat().bbox()[3])
        super().__init__(block, design)
        self.parts = [self.place_group(bit) for bit in range(block.bits)]
        self.header_at = self.assembly.place(Placement(
            self.header, HEADER_PORTS, "header", 0.0, 0.0, nets={"VDD": "VDD", "VDDP": "VDDP", "SLEEP": "SLEEP"}))
        self.vddp_trunk()
        self.vss_trunk()
        self.vdd_trunk()
        self.sleep_line()
        self.right_pins()
        self.bottom_bit_pins()

    def identity(self) -> tuple[str, tuple[str, ...]]:
        return self.block.name, self.block.ports()

    def lift(self, row_y: float) -> float:
        """Row 0's tie edge sits on the column groups' top edge."""
        if row_y > self.group_height:
            raise FieldError(f"{self.block.name}: the channel over the generator ({row_y} um) is taller than "
                             f"the column periphery ({self.group_height} um)")
        return tech.snap(self.group_height - row_y)

    # Column periphery --------------------------------------------------------------------------
    def place_group(self, bit: int) -> tuple[Assembly, dict[str, str]]:
        group = colgroup.ColGroup(bit, self.block.mux)
        part = group.assembly(self.design, tech.snap(self.array_x + bit * colgroup.WIDTH),
                              tech.snap(self.row_y - self.group_height))
        renamed = {colgroup.bus(name, bit): f"{name}[{bit}]" for name in ("DIN", "DOUT", "NBL")}
        renamed.update({colgroup.bus("CSEL", k): f"CSEL[{k}]" for k in range(self.block.mux)})
        for col in group.columns():
            bl, blb = bitline_nets(col, self.block.cols)
            renamed.update({colgroup.bus("BL", col): bl, colgroup.bus("BLB", col): blb})
        self.assembly.merge(part, renamed)
        return part, renamed

    def part_pin(self, bit: int, net: str) -> Rect:
        part, _ = self.parts[bit]
        return next(p.rect for p in part.own.pins if p.net == net)

    def part_shapes(self, layer: tuple[int, int]) -> list[Rect]:
        return [r for part, _ in self.parts for r in part.flat().rects if r.layer == layer]

    # Supplies ----------------------------------------------------------------------------------
    def vddp_trunk(self) -> None:
        """VDDP on Metal3: a plate over the header's line, a riser from it up the left column to
        the channel's crossing, the crossing carried on over the precharge rows, and a Via1 and
        Via2 stack onto every column's precharge strap."""
        header_line = self.header_at.pin("VDDP")[0]
        lwl_metal3 = [self.lwl.rect(r) for r in self.lwl_gen.rects if r.layer == tech.METAL3]
        lwl_vss = min(r.x0 for r in lwl_metal3 if r.net == "VSS")
        left = [self.vss_stack_x + STACK_PAD / 2] + [r.x1 for r in lwl_metal3 if r.x1 < lwl_vss]
        x0 = tech.snap(max(left) + tech.MX_SPACE_WIDE)
        x1 = tech.snap(x0 + RISER_WIDTH)
        if x1 + tech.MX_SPACE_WIDE > lwl_vss:
            raise FieldError(f"{self.block.name}: no room for the VDDP riser over the generator")
        top = tech.snap(self.cross_y + PAD / 2)
        self.riser = [self.own.rect(tech.METAL3, x0, header_line.y0, x1, top, "VDDP"),
                      self.own.rect(tech.METAL3, header_line.x0, header_line.y0, max(header_line.x1, x1),
                                    header_line.y1, "VDDP")]
        # Three rows of cuts at most: a larger array asks for V2.b1 between its cuts.
        reach = tech.VIA_SIZE / 2 + tech.VIA_ENDCAP
        low, high = header_line.y0 + reach, header_line.y1 - reach
        for cx in _steps(header_line.x0 + reach, header_line.x1 - reach):
            for cy in sorted({low, tech.snap((low + high) / 2), high}):
                self.own.square(tech.VIA2, cx, cy, tech.VIA_SIZE, "VDDP")

        # Over the precharge rows, clear of the column periphery's own Metal3
        below = max(r.y1 for r in self.part_shapes(tech.METAL3))
        trunk_y0 = tech.snap(below + tech.MX_SPACE_WIDE)
        self.own.rect(tech.METAL3, x1 - PAD, self.cross_y - PAD / 2, self.array_x, top, "VDDP")
        strap_x = colgroup.VDDP_STRAP_X % colgroup.PITCH
        pre = next(p for p in self.assembly.placements if p.drawing.name == "libas_precharge")
        via_y = tech.snap(pre.pin("VDDP")[0].y1 - PAD / 2)
        last = tech.snap(self.array_x + (self.block.cols - 1) * self.pitch_x + strap_x)
        self.own.rect(tech.METAL3, self.array_x, trunk_y0, last + STACK_PAD, top, "VDDP")
        for col in range(self.block.cols):
            x = tech.snap(self.array_x + col * self.pitch_x + strap_x)
            self.own.via(1, x, via_y, "VDDP", lower=(PAD, PAD), upper=(PAD, PAD_LONG))
            self.own.square(tech.VIA2, x, via_y, tech.VIA_SIZE, "VDDP")

    def vss_trunk(self) -> None:
        """VSS on Metal4 under the sense amplifiers' data lines, down to each group's VSS return
        line and up the left column to the generator's own VSS stack."""
        top = tech.snap(min(r.y0 for r in self.part_shapes(tech.METAL4)) - tech.MX_SPACE_WIDE)
        bottom = tech.snap(top - VSS_TRUNK_WIDTH)
        lwl_pad = _widest([self.lwl.rect(r) for r in _shapes(self.lwl_gen, tech.METAL4, "VSS")])
        drops = [tech.snap(self.array_x + bit * colgroup.WIDTH + colgroup.VSS_RETURN_X) for bit in range(self.block.bits)]
        self.own.rect(tech.METAL4, lwl_pad.x0, bottom, drops[-1] + STACK_PAD / 2, top, "VSS")
        self.own.rect(tech.METAL4, lwl_pad.x0, bottom, lwl_pad.x1, lwl_pad.y1, "VSS")
        cuts = [tech.snap(bottom + STACK_PAD), tech.snap(top - STACK_PAD)]
        for x in drops:
            self.own.rect(tech.METAL3, x - PAD / 2, cuts[0] - PAD / 2, x + PAD / 2, cuts[1] + PAD / 2, "VSS")
            for y in cuts:
                self.own.square(tech.VIA2, x, y, tech.VIA_SIZE, "VSS")
                self.own.square(tech.VIA3, x, y, tech.VIA_SIZE, "VSS")
        self.vss_bottom = bottom

    def vdd_trunk(self) -> None:
        """VDD on Metal4 along the bottom edge: stacks down onto the header's VDD columns, and up
        from the strap right of the array, which now runs down to the trunk."""
        rail = self.header_at.pin("VDD")[0]
        columns = [self.header_at.rect(r) for r in self.header.rects
                   if r.layer == tech.METAL1 and r.net == "VDD" and r.y0 <= rail.y0 and r.height > 1.0]
        y = tech.snap(rail.y0 + tech.VIA_SIZE / 2 + tech.VIA_ENDCAP)
        stacks = sorted({tech.snap((c.x0 + c.x1) / 2) for c in columns})
        stacks = [x for x in stacks if min(_space(Rect(tech.METAL3, x - STACK_PAD / 2, y - STACK_PAD / 2, x + STACK_PAD / 2,
                                                        y + STACK_PAD / 2), riser) for riser in self.riser)
                  >= tech.MX_SPACE_WIDE - 1e-9]
        if not stacks:
            raise FieldError(f"{self.block.name}: no VDD column of the header left of the VDDP riser")
        top = VDD_TRUNK_TOP
        if top + tech.MX_SPACE_WIDE > self.vss_bottom:
            raise FieldError(f"{self.block.name}: the VDD trunk meets the VSS trunk")
        for x in stacks:
            self.own.rect(tech.METAL1, x - PAD / 2, rail.y0, x + PAD / 2, y + PAD / 2, "VDD")
            self.own.via(1, x, y, "VDD", lower=(PAD, PAD), upper=(PAD_LONG, PAD))
            self.own.via(2, x, y, "VDD", lower=(PAD, PAD), upper=(STACK_PAD, STACK_PAD))
            self.own.square(tech.VIA3, x, y, tech.VIA_SIZE, "VDD")
        strap_x0, strap_x1 = self.strap
        cx = tech.snap((strap_x0 + strap_x1) / 2)
        levels = [tech.snap(top - STACK_PAD), tech.snap(top - 3 * STACK_PAD)]
        self.own.rect(tech.METAL2, strap_x0, levels[-1] - STACK_PAD / 2, strap_x1, self.row_y, "VDD")
        for level in levels:
            self.own.via(2, cx, level, "VDD", lower=(STACK_PAD, STACK_PAD), upper=(STACK_PAD, STACK_PAD))
            self.own.square(tech.VIA3, cx, level, tech.VIA_SIZE, "VDD")
        self.own.rect(tech.METAL4, stacks[0] - STACK_PAD / 2, y - STACK_PAD / 2, strap_x1, top, "VDD")

    def sleep_line(self) -> None:
        """The drivers' SLEEP line down past the generator to a Via1 on the header's last gate pad.
        The via stands above the header's VDDP line by M2.b."""
        line = self.drivers[0].pin("SLEEP")[0]
        header_sleep = self.header_at.pin("SLEEP")[0]
        header_vddp = self.header_at.pin("VDDP")[0]
        gate = max((self.header_at.rect(r) for r in self.header.rects if r.layer == tech.METAL1 and r.net == "SLEEP"
                    and r.width < 1.0), key=lambda r: r.x0)
        y = tech.snap(header_vddp.y1 + tech.MX_SPACE + PAD / 2)
        x = tech.snap((gate.x0 + gate.x1) / 2)
        self.own.rect(tech.METAL1, gate.x0, header_sleep.y0, gate.x1, max(gate.y1, y + PAD / 2), "SLEEP")
        self.own.square(tech.VIA1, x, y, tech.VIA_SIZE, "SLEEP")
        self.own.rect(tech.METAL2, x - PAD / 2, y - PAD / 2, line.x1, y + PAD / 2, "SLEEP")
        self.own.rect(tech.METAL2, line.x0, y - PAD / 2, line.x1, line.y0, "SLEEP")

    # Pins --------------------------------------------------------------------------------------
    def right_pins(self) -> None:
        """Shared controls of the column periphery to the right edge, past the VDD strap on Metal3.
        PRE_N runs on Metal1 in the precharge row, so it goes up to Metal3 right of the strap."""
        last = self.block.bits - 1
        _, renamed = self.parts[last]
        strap_x1 = self.strap[1]
        via_x = tech.snap(strap_x1 + tech.MX_SPACE + PAD / 2)
        edge = tech.snap(via_x + PAD / 2)
        pre_n = self.part_pin(last, "PRE_N")
        y = tech.snap((pre_n.y0 + pre_n.y1) / 2)
        self.own.rect(tech.METAL1, self.array_x1, pre_n.y0, via_x + PAD / 2, pre_n.y1, "PRE_N")
        self.own.via(1, via_x, y, "PRE_N", lower=(PAD, PAD), upper=(PAD, PAD_LONG))
        self.own.via(2, via_x, y, "PRE_N", lower=(PAD, PAD), upper=(PAD, PAD))
        self.own.rect(tech.METAL3, self.strap[0], y - PAD / 2, edge, y + PAD / 2, "PRE_N")
        self.own.pin("Metal3", edge - PIN_LENGTH, y - PAD / 2, edge, y + PAD / 2, "PRE_N", direction="INPUT")
        shared = ["WE", "BOOST_EN", "SEN", *(colgroup.bus("CSEL", k) for k in range(self.block.mux))]
        for net in shared:
            line = self.part_pin(last, net)
            name = renamed.get(net, net)
            self.own.rect(tech.METAL3, self.array_x1 - PIN_LENGTH, line.y0, edge, line.y1, name)
            self.own.pin("Metal3", edge - PIN_LENGTH, line.y0, edge, line.y1, name, direction="INPUT")

    def bottom_bit_pins(self) -> None:
        for bit, (part, renamed) in enumerate(self.parts):
            for pin in part.own.pins:
                if pin.net in {colgroup.bus(name, bit) for name in ("DIN", "DOUT", "NBL")}:
                    r = pin.rect
                    self.own.pin(pin.metal, r.x0, r.y0, r.x1, r.y1, renamed[pin.net], direction=pin.direction)


def _steps(first: float, last: float) -> list[float]:
    """Via centres from first on at VIA_PITCH, none past last."""
    count = int((last - first) / VIA_PITCH + 1e-9) + 1
    return [tech.snap(first + k * VIA_PITCH) for k in range(max(count, 0))]


def _space(a: Rect, b: Rect) -> float:
    dx = max(a.x0 - b.x1, b.x0 - a.x1, 0.0)
    dy = max(a.y0 - b.y1, b.y0 - a.y1, 0.0)
    return math.hypot(dx, dy)
