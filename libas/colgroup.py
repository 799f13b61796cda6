"""Column periphery of one data bit, placed under the array as one part of the block."""

from __future__ import annotations

import dataclasses
import math

from . import tech
from .cells import colmux4, nbl_drv, precharge, sense_amp, write_drv
from .devices import FieldError, check_count
from .layout import Rect
from .place import Assembly, Placement

# libas_bitcell's column and four of them, the width of a group.
PITCH = 3.36
COLUMNS = 4
WIDTH = COLUMNS * PITCH

# Routing lines land a via with V1.c (Vn.c) across and the endcap rule along them; tracks are a line
# and Mx.b apart.
LINE = tech.VIA_SIZE + 2 * tech.VIA_ENCL
LINE_END = tech.VIA_SIZE / 2 + tech.VIA_ENDCAP
TRACK = LINE + tech.MX_SPACE
# The VDDP line over the sense amplifier and the NBL driver is no wider than 0.3 um, so M1.e does
# not apply to it.
RAIL = 0.30
# Length of a pin shape along the edge it sits on.
PIN_LENGTH = 0.4
# A via pad lengthened to meet Mx.d.
PAD_HEIGHT = tech.snap(-(-tech.MX_AREA // (2 * LINE_END * tech.GRID)) * tech.GRID)

# Vertical straps and drops, at x from the group's left edge. The supply straps run in the
# colmux's free Metal2 column of slice 2 and between the sense amplifier and the NBL driver.
VDDP_STRAP_X = 8.075
VSS_STRAP_X = 8.495
DOUT_X = 11.5
VSS_RETURN_X = 12.75
# Where the NBL driver starts, leaving room for a neighbouring group's sense amplifier.
NBL_DRV_X = WIDTH - 3.2
# Height, in the sense amplifier, of the stacks that bring DL and DLB up to Metal4. They stay under
# the top of its SEN line so that the CSEL tracks can run just above the row.
SA_STACK_Y = 3.6


def bus(name: str, index: int) -> str:
    """One bit of a bus as the flow names it. ngspice's control language reads DIN[0] as an index
    into a vector DIN, so every bus bit is written DIN_0."""
    return f"{name}_{index}"


def ports(bit: int) -> tuple[str, ...]:
    """The group's nets that leave it, in the order of its subcircuit."""
    cols = range(COLUMNS * bit, COLUMNS * (bit + 1))
    return (*(bus("BL", c) for c in cols), *(bus("BLB", c) for c in cols), "PRE_N",
            *(bus("CSEL", k) for k in range(COLUMNS)), "SEN", "WE", "BOOST_EN",
            bus("DIN", bit), bus("DOUT", bit), bus("NBL", bit), "VDDP", "VSS")


@dataclasses.dataclass(frozen=True)
class ColGroup:
    """Precharge of four columns, the 4:1 mux, sense amplifier, write driver and NBL driver of data
    bit `bit`. Shared controls and supplies run across the whole width so that groups abut."""

    bit: int
    mux: int = 4

    def __post_init__(self) -> None:
        check_count("ColGroup", "bit", self.bit, minimum=0)
        check_count("ColGroup", "mux", self.mux)
        if self.mux != COLUMNS:
            raise FieldError(f"ColGroup.mux = {self.mux}: only a 4:1 mux (libas_colmux4) is drawn")

    def columns(self) -> range:
        return range(self.mux * self.bit, self.mux * (self.bit + 1))

    def nets(self) -> dict[str, str]:
        b = self.bit
        return {"DL": bus("DL", b), "DLB": bus("DLB", b), "DIN": bus("DIN", b), "DOUT": bus("DOUT", b),
                "NBL": bus("NBL", b), "K": bus("K", b)}

    def assembly(self, design, x0: float = 0.0, y0: float = 0.0, name: str = "libas_colgroup") -> Assembly:
        if design.mux != self.mux:
            raise FieldError(f"ColGroup.mux = {self.mux} but the design has a {design.mux}:1 mux")
        if self.columns().stop > design.cols:
            raise FieldError(f"ColGroup.bit = {self.bit}: the design's {design.cols} columns hold "
                             f"{design.cols // self.mux} data bits")
        return _Builder(self, design, x0, y0, name).build()


class _Builder:
    def __init__(self, group: ColGroup, design, x0: float, y0: float, name: str):
        self.group = group
        self.x0, self.y0 = x0, y0
        self.part = Assembly(name, ports(group.bit))
        self.d = self.part.own
        self.drawings = {
            "precharge": design.precharge.drawing(),
            "colmux": design.colmux4.drawing(),
            "sense_amp": design.sense_amp.drawing(),
            "write_drv": design.write_drv.drawing(),
            "nbl_drv": design.nbl_drv.drawing(),
        }
        self.bitcell = design.bitcell.drawing()

    # Shapes in group coordinates ---------------------------------------------------------------
    def rect(self, layer, x0: float, y0: float, x1: float, y1: float, net: str) -> Rect:
        return self.d.rect(layer, self.x0 + x0, self.y0 + y0, self.x0 + x1, self.y0 + y1, net)

    def vline(self, layer, x: float, y0: float, y1: float, net: str, width: float = LINE) -> None:
        self.rect(layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1), net)

    def hline(self, layer, y: float, x0: float, x1: float, net: str, width: float = LINE) -> None:
        self.rect(layer, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2, net)

    def cut(self, layer, x: float, y: float, net: str) -> None:
        self.d.square(layer, self.x0 + x, self.y0 + y, tech.VIA_SIZE, net)

    def pin(self, metal: str, x0: float, y0: float, x1: float, y1: float, net: str, **kind) -> None:
        self.d.pin(metal, self.x0 + x0, self.y0 + y0, self.x0 + x1, self.y0 + y1, net, **kind)

    def place(self, key: str, cell_ports: tuple[str, ...], instance: str, x: float, y: float,
              nets: dict[str, str]) -> Placement:
        return self.part.place(Placement(self.drawings[key], cell_ports, instance, tech.snap(self.x0 + x),
                                         tech.snap(self.y0 + y), nets))

    def local(self, shape: Rect) -> Rect:
        return Rect(shape.layer, tech.snap(shape.x0 - self.x0), tech.snap(shape.y0 - self.y0),
                    tech.snap(shape.x1 - self.x0), tech.snap(shape.y1 - self.y0), shape.net)

    def pin_of(self, placement: Placement, port: str) -> Rect:
        return self.local(placement.pin(port)[0])

    def shapes(self, placement: Placement, layer, net: str) -> list[Rect]:
        return [self.local(r) for r in placement.rects() if r.layer == layer and r.net == net]

    def shapes_above(self, placement: Placement, layer, y: float) -> list[Rect]:
        return [r for r in map(self.local, placement.rects()) if r.layer == layer and r.y1 > y]

    # The group ---------------------------------------------------------------------------------
    def build(self) -> Assembly:
        g = self.group
        net = g.nets()
        space = tech.MX_SPACE
        heights = {key: tech.snap(drawing.bbox()[3] - drawing.bbox()[1]) for key, drawing in self.drawings.items()}

        # Rows from the bottom: WE line, write driver, four tracks (a VSS shield, BOOST_EN, SEN,
        # DOUT), sense amplifier and NBL driver, four CSEL tracks, mux, precharge. The write
        # driver's top Metal3 line is DLB, which the boost drives in a write of 1: the shield keeps
        # BOOST_EN's rise off it.
        we_y = space + LINE / 2
        wd_y = tech.snap(we_y + LINE / 2 + space)
        wd = self.place("write_drv", write_drv.PORTS, f"write_drv_{g.bit}", 0.0, wd_y,
                        {"DIN": net["DIN"], "WE": "WE", "DL": net["DL"], "DLB": net["DLB"], "NBL": net["NBL"],
                         "VDDP": "VDDP", "VSS": "VSS"})
        wd_m3_top = max(r.y1 for r in self.shapes(wd, tech.METAL3, net["DLB"]))
        track_y = [tech.snap(wd_m3_top + space + LINE / 2 + k * TRACK) for k in range(4)]
        shield_y, boost_y, sen_y, dout_y = track_y
        self.shield_y = shield_y
        row_y = tech.snap(dout_y + LINE / 2 + space)
        sa = self.place("sense_amp", sense_amp.PORTS, f"sense_amp_{g.bit}", 0.0, row_y,
                        {"DL": net["DL"], "DLB": net["DLB"], "SEN": "SEN", "DOUT": net["DOUT"], "VDDP": "VDDP",
                         "VSS": "VSS"})
        nbl = self.place("nbl_drv", nbl_drv.PORTS, f"nbl_drv_{g.bit}", NBL_DRV_X, row_y,
                         {"BOOST_EN": "BOOST_EN", "NBL": net["NBL"], "K": net["K"], "VDDP": "VDDP", "VSS": "VSS"})
        row_top = row_y + max(heights["sense_amp"], heights["nbl_drv"])
        row_m3_top = max(r.y1 for p in (sa, nbl) for r in p.rects() if r.layer == tech.METAL3) - self.y0
        csel_y = [tech.snap(row_m3_top + space + LINE / 2 + k * TRACK) for k in range(COLUMNS)]
        # The mux over the CSEL tracks, its tie NW.f clear of the row's wells, and its Metal1 (with
        # the VSS strap's Via1 landing that hangs below its rail) M1.b clear of the VDDP line.
        mux_drawing = self.drawings["colmux"]
        mux_tie = min(r.y0 for r in mux_drawing.rects if r.layer == tech.ACTIV)
        mux_vss = next(pin.rect for pin in mux_drawing.pins if pin.net == "VSS")
        mux_m1 = min(min(r.y0 for r in mux_drawing.rects if r.layer == tech.METAL1),
                     mux_vss.y1 - (tech.VIA_SIZE + 2 * tech.VIA_ENDCAP))
        mux_y = tech.snap(max(csel_y[-1] + LINE / 2, row_top + tech.NW_SPACE_PTAP - mux_tie,
                              self._vddp_line(sa, nbl)[1] + tech.M1_SPACE - mux_m1))
        csel = [bus("CSEL", k) for k in range(COLUMNS)]
        mux_nets = {f"{line}{k}": bus(line, c) for k, c in enumerate(g.columns()) for line in ("BL", "BLB")}
        mux_nets.update({f"CSEL{k}": csel[k] for k in range(COLUMNS)})
        mux_nets.update({"PRE_N": "PRE_N", "DL": net["DL"], "DLB": net["DLB"], "VDDP": "VDDP", "VSS": "VSS"})
        mux = self.place("colmux", colmux4.PORTS, f"colmux_{g.bit}", 0.0, mux_y, mux_nets)
        pre_y = tech.snap(mux_y + heights["colmux"])
        pres = [self.place("precharge", precharge.PORTS, f"precharge_{c}", k * PITCH, pre_y,
                           {"BL": bus("BL", c), "BLB": bus("BLB", c), "PRE_N": "PRE_N", "VDDP": "VDDP"})
                for k, c in enumerate(g.columns())]
        top = tech.snap(pre_y + heights["precharge"] + self._top_margin())

        self._supplies(wd, sa, nbl, mux, pres)
        self._controls(wd, sa, nbl, mux, we_y, boost_y, sen_y, dout_y, csel_y)
        self._data_lines(wd, sa, mux)
        self._pre_n(mux, pres)
        self._bitlines(pres, top)
        self._pins(pres, wd, we_y, boost_y, sen_y, csel_y, top)
        return self.part

    def _vddp_line(self, sa: Placement, nbl: Placement) -> tuple[float, float]:
        """The VDDP line over the sense amplifier and the NBL driver: M1.b above the higher rail."""
        y0 = tech.snap(max(self.pin_of(nbl, "VDDP").y1, self.pin_of(sa, "VDDP").y1) + tech.M1_SPACE)
        return y0, y0 + RAIL

    def _top_margin(self) -> float:
        """Room above the precharge row for the array's bottom row, whose substrate tie and its pSD
        sit on the edge: NW.f from the tie, pSD.b from its pSD."""
        pre = self.drawings["precharge"]
        psd_top = max(r.y1 for r in pre.rects if r.layer == tech.PSD)
        nwell_top = max(r.y1 for r in pre.rects if r.layer == tech.NWELL)
        cell_psd_below = -min(r.y0 for r in self.bitcell.rects if r.layer == tech.PSD)
        return tech.snap(max(tech.NW_SPACE_PTAP - (pre.bbox()[3] - nwell_top),
                             tech.PSD_SPACE + cell_psd_below - (pre.bbox()[3] - psd_top)))

    def _supplies(self, wd, sa, nbl, mux, pres) -> None:
        """Every row's rails across the width, joined by Metal1 between the mux and the precharge
        row and by Metal2 straps elsewhere."""
        # Rails of the write driver and of the sense-amplifier row, edge to edge.
        for placement, net in ((wd, "VSS"), (wd, "VDDP"), (sa, "VSS")):
            rail = self.pin_of(placement, net)
            self.rect(tech.METAL1, 0.0, rail.y0, WIDTH, rail.y1, net)
        wd_vddp, wd_vss, row_vss = self.pin_of(wd, "VDDP"), self.pin_of(wd, "VSS"), self.pin_of(sa, "VSS")
        nbl_vss = self.pin_of(nbl, "VSS")
        assert (nbl_vss.y0, nbl_vss.y1) == (row_vss.y0, row_vss.y1), "the NBL driver's VSS rail is off the row's"

        # VDDP line over the sense amplifier and the NBL driver, with straps down to their rails.
        sa_vddp, nbl_vddp = self.pin_of(sa, "VDDP"), self.pin_of(nbl, "VDDP")
        vddp_line = self._vddp_line(sa, nbl)
        self.rect(tech.METAL1, 0.0, vddp_line[0], WIDTH, vddp_line[1], "VDDP")
        # The NBL driver's rail ends in the column that feeds it: the strap covers both.
        on_rail = [r for r in self.shapes(nbl, tech.METAL1, "VDDP") if r.y1 > nbl_vddp.y0 + 1e-9]
        self.rect(tech.METAL1, min(r.x0 for r in on_rail), nbl_vddp.y0, max(r.x1 for r in on_rail), vddp_line[0], "VDDP")
        strap = 0.5
        for x in (sa_vddp.x0, (sa_vddp.x0 + sa_vddp.x1 - strap) / 2, sa_vddp.x1 - strap):
            self.rect(tech.METAL1, x, sa_vddp.y0, x + strap, vddp_line[0], "VDDP")

        # Precharge rail to the mux's VDDP rail, one strap a column at the VDDP strap's place in
        # its column, so that one of them covers that strap's landing. A strap that would crowd
        # the mux's data-line precharge row is left out; the rails join in the other columns.
        mux_vddp, mux_vss = self.pin_of(mux, "VDDP"), self.pin_of(mux, "VSS")
        pre_vddp = self.pin_of(pres[0], "VDDP")
        row = [r for r in self.shapes_above(mux, tech.METAL1, mux_vddp.y1) if r.net != "VDDP"]
        for k in range(COLUMNS):
            cx = VDDP_STRAP_X % PITCH + k * PITCH
            strap = Rect(tech.METAL1, cx - 0.15, mux_vddp.y0, cx + 0.15, pre_vddp.y1, "VDDP")
            if any(_gap(strap, r) < tech.M1_SPACE - 1e-9 for r in row):
                continue
            self.rect(tech.METAL1, strap.x0, strap.y0, strap.x1, strap.y1, "VDDP")

        # VDDP strap: mux rail, the line over the row, the write driver's rail.
        landing = tech.VIA_SIZE + 2 * tech.VIA_ENDCAP
        self._rail_via(VDDP_STRAP_X, mux_vddp, "VDDP", "up")
        self._rail_via(VDDP_STRAP_X, wd_vddp, "VDDP", "up")
        self.cut(tech.VIA1, VDDP_STRAP_X, (vddp_line[0] + vddp_line[1]) / 2, "VDDP")
        self.vline(tech.METAL2, VDDP_STRAP_X, wd_vddp.y0, mux_vddp.y0 + landing, "VDDP")

        # VSS straps: the mux's rail to the row's, and the row's to the write driver's beside it.
        self._rail_via(VSS_STRAP_X, mux_vss, "VSS", "down")
        self._rail_via(VSS_STRAP_X, row_vss, "VSS", "both")
        self.vline(tech.METAL2, VSS_STRAP_X, (row_vss.y0 + row_vss.y1) / 2, mux_vss.y1, "VSS")
        self._rail_via(VSS_RETURN_X, row_vss, "VSS", "both")
        self._rail_via(VSS_RETURN_X, wd_vss, "VSS", "both")
        self.vline(tech.METAL2, VSS_RETURN_X, (wd_vss.y0 + wd_vss.y1) / 2, (row_vss.y0 + row_vss.y1) / 2, "VSS")
        self.vddp_line = vddp_line

    def _rail_via(self, x: float, rail: Rect, net: str, side: str) -> None:
        """Via1 on a 0.16 um rail: the rail's Metal1 grows to the endcap rule around the cut, up,
        down or both ways, and a Metal2 pad as wide as a line."""
        landing = tech.VIA_SIZE + 2 * tech.VIA_ENDCAP
        if side == "up":
            y0, y1 = rail.y0, rail.y0 + landing
        elif side == "down":
            y0, y1 = rail.y1 - landing, rail.y1
        else:
            cy = (rail.y0 + rail.y1) / 2
            y0, y1 = cy - landing / 2, cy + landing / 2
        self.rect(tech.METAL1, x - LINE / 2, y0, x + LINE / 2, y1, net)
        self.cut(tech.VIA1, x, (y0 + y1) / 2, net)
        self.rect(tech.METAL2, x - LINE / 2, y0, x + LINE / 2, y1, net)

    def _controls(self, wd, sa, nbl, mux, we_y, boost_y, sen_y, dout_y, csel_y) -> None:
        net = self.group.nets()

        # WE line under the write driver, its pin carried down into it.
        self.hline(tech.METAL3, we_y, 0.0, WIDTH, "WE")
        we = self.pin_of(wd, "WE")
        self.rect(tech.METAL3, we.x0, we_y, we.x1, we.y0, "WE")

        # DIN: Via2 at the foot of its Metal3 and Metal2 down to the bottom edge.
        din = self.pin_of(wd, "DIN")
        cx, cy = (din.x0 + din.x1) / 2, din.y0 + LINE_END
        self.cut(tech.VIA2, cx, cy, net["DIN"])
        self.vline(tech.METAL2, cx, 0.0, cy + LINE_END, net["DIN"])

        # VSS shield over the write driver's DLB line, down to the VSS return line; then the
        # BOOST_EN, SEN and DOUT tracks.
        self.hline(tech.METAL3, self.shield_y, 0.0, WIDTH, "VSS")
        self.cut(tech.VIA2, VSS_RETURN_X, self.shield_y, "VSS")
        self.hline(tech.METAL3, boost_y, 0.0, WIDTH, "BOOST_EN")
        self.hline(tech.METAL3, sen_y, 0.0, WIDTH, "SEN")
        sen = self.pin_of(sa, "SEN")
        cx = (sen.x0 + sen.x1) / 2
        self.rect(tech.METAL2, sen.x0, sen_y - LINE_END, sen.x1, sen.y1, "SEN")
        self.cut(tech.VIA2, cx, sen_y, "SEN")

        dout = self.pin_of(sa, "DOUT")
        cx = (dout.x0 + dout.x1) / 2
        self.rect(tech.METAL2, dout.x0, dout_y - LINE_END, dout.x1, dout.y1, net["DOUT"])
        self.cut(tech.VIA2, cx, dout_y, net["DOUT"])
        self.hline(tech.METAL3, dout_y, cx - LINE_END, DOUT_X + LINE_END, net["DOUT"])
        self.cut(tech.VIA2, DOUT_X, dout_y, net["DOUT"])
        self.vline(tech.METAL2, DOUT_X, 0.0, dout_y + LINE_END, net["DOUT"])

        # BOOST_EN: out of the NBL driver's left side on Metal1, down on Metal2.
        en = self.pin_of(nbl, "BOOST_EN")
        cx, cy = en.x0 - 0.3, (en.y0 + en.y1) / 2
        self.rect(tech.METAL1, cx - LINE_END, en.y0, en.x1, en.y1, "BOOST_EN")
        self.cut(tech.VIA1, cx, cy, "BOOST_EN")
        self.vline(tech.METAL2, cx, boost_y - LINE_END, cy + LINE_END, "BOOST_EN")
        self.cut(tech.VIA2, cx, boost_y, "BOOST_EN")

        # NBL: the write driver's line carried right, Metal2 from the bottom edge up to the NBL
        # driver's pin.
        nbl_pin = self.pin_of(nbl, "NBL")
        line = max(self.shapes(wd, tech.METAL3, net["NBL"]), key=lambda r: r.width)
        cx = (nbl_pin.x0 + nbl_pin.x1) / 2
        line_cy = (line.y0 + line.y1) / 2
        self.rect(tech.METAL3, line.x1 - LINE_END, line.y0, cx + LINE_END, line.y1, net["NBL"])
        self.cut(tech.VIA2, cx, line_cy, net["NBL"])
        pin_cy = nbl_pin.y0 + LINE_END
        self.cut(tech.VIA2, cx, pin_cy, net["NBL"])
        self.vline(tech.METAL2, cx, 0.0, pin_cy + LINE_END, net["NBL"])
        self.nbl_x = cx

        # CSEL tracks under the mux, each CSEL pin carried down to its own.
        for k, y in enumerate(csel_y):
            name = bus("CSEL", k)
            self.hline(tech.METAL3, y, 0.0, WIDTH, name)
            pin = self.pin_of(mux, f"CSEL{k}")
            cx = (pin.x0 + pin.x1) / 2
            self.vline(tech.METAL2, cx, y - LINE_END, pin.y0 + PIN_LENGTH / 2, name, width=pin.x1 - pin.x0)
            self.cut(tech.VIA2, cx, y, name)

    def _data_lines(self, wd, sa, mux) -> None:
        """DL and DLB on Metal4 from the mux's lines down over the sense amplifier, which joins them
        through a Via2 and Via3 stack on its pins, to the write driver's lines."""
        net = self.group.nets()
        for port in ("DL", "DLB"):
            pin = self.pin_of(sa, port)
            cx = (pin.x0 + pin.x1) / 2
            mux_line = max(self.shapes(mux, tech.METAL3, net[port]), key=lambda r: r.width)
            wd_line = max(self.shapes(wd, tech.METAL3, net[port]), key=lambda r: r.width)
            assert mux_line.x0 + LINE_END <= cx <= mux_line.x1 - LINE_END and wd_line.x0 + LINE_END <= cx
            mux_cy = (mux_line.y0 + mux_line.y1) / 2
            wd_cy = (wd_line.y0 + wd_line.y1) / 2
            stack_y = sa.point(0, SA_STACK_Y)[1] - self.y0
            self.cut(tech.VIA2, cx, stack_y, net[port])
            self.rect(tech.METAL3, cx - LINE_END, stack_y - PAD_HEIGHT / 2, cx + LINE_END, stack_y + PAD_HEIGHT / 2,
                      net[port])
            for y in (mux_cy, wd_cy, stack_y):
                self.cut(tech.VIA3, cx, y, net[port])
            self.vline(tech.METAL4, cx, wd_cy - LINE_END, mux_cy + LINE_END, net[port])

    def _pre_n(self, mux, pres) -> None:
        """The mux's PRE_N line on Metal2 up across the precharge rail to a Via1 on the precharge
        row's PRE_N line."""
        pin = self.pin_of(mux, "PRE_N")
        line = self.pin_of(pres[0], "PRE_N")
        cx, cy = (pin.x0 + pin.x1) / 2, (line.y0 + line.y1) / 2
        self.rect(tech.METAL2, pin.x0, pin.y1, pin.x1, cy + LINE_END, "PRE_N")
        self.cut(tech.VIA1, cx, cy, "PRE_N")
        self.rect(tech.METAL1, cx - LINE_END, cy - LINE / 2, cx + LINE_END, cy + LINE / 2, "PRE_N")

    def _bitlines(self, pres, top: float) -> None:
        """Bitlines carried up over the margin to the array's edge."""
        for placement, c in zip(pres, self.group.columns()):
            for port in ("BL", "BLB"):
                line = max(self.shapes(placement, tech.METAL2, bus(port, c)), key=lambda r: r.height)
                self.rect(tech.METAL2, line.x0, line.y1, line.x1, top, bus(port, c))

    def _pins(self, pres, wd, we_y, boost_y, sen_y, csel_y, top) -> None:
        net = self.group.nets()
        for placement, c in zip(pres, self.group.columns()):
            for port in ("BL", "BLB"):
                line = max(self.shapes(placement, tech.METAL2, bus(port, c)), key=lambda r: r.height)
                self.pin("Metal2", line.x0, line.y1, line.x1, top, bus(port, c))
        pre_n = self.pin_of(pres[0], "PRE_N")
        self.pin("Metal1", 0.0, pre_n.y0, PIN_LENGTH, pre_n.y1, "PRE_N", direction="INPUT")
        for name, y in ((bus("CSEL", k), csel_y[k]) for k in range(COLUMNS)):
            self.pin("Metal3", 0.0, y - LINE / 2, PIN_LENGTH, y + LINE / 2, name, direction="INPUT")
        for name, y in (("SEN", sen_y), ("BOOST_EN", boost_y), ("WE", we_y)):
            self.pin("Metal3", 0.0, y - LINE / 2, PIN_LENGTH, y + LINE / 2, name, direction="INPUT")
        din = self.pin_of(wd, "DIN")
        cx = (din.x0 + din.x1) / 2
        self.pin("Metal2", cx - LINE / 2, 0.0, cx + LINE / 2, PIN_LENGTH, net["DIN"], direction="INPUT")
        self.pin("Metal2", DOUT_X - LINE / 2, 0.0, DOUT_X + LINE / 2, PIN_LENGTH, net["DOUT"], direction="OUTPUT")
        self.pin("Metal2", self.nbl_x - LINE / 2, 0.0, self.nbl_x + LINE / 2, PIN_LENGTH, net["NBL"])
        self.pin("Metal1", 0.0, self.vddp_line[0], PIN_LENGTH, self.vddp_line[1], "VDDP", use="POWER")
        vss = self.pin_of(wd, "VSS")
        self.pin("Metal1", 0.0, vss.y0, PIN_LENGTH, vss.y1, "VSS", use="GROUND")


def _gap(a: Rect, b: Rect) -> float:
    """Edge-to-edge distance of two rectangles, 0 where they touch or overlap."""
    dx = max(a.x0 - b.x1, b.x0 - a.x1, 0.0)
    dy = max(a.y0 - b.y1, b.y0 - a.y1, 0.0)
    return math.hypot(dx, dy)
