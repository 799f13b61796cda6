"""The cap_cmim as the cells draw it: Metal5 bottom plate, MIM, TopVia1 and TopMetal1 top plate."""

from __future__ import annotations

import math

from . import tech
from .devices import FieldError, check_width
from .layout import Drawing, Rect

# Section 5.17, Metal5 beside a line over 10 um wide (the bottom plate of a large MIM).
M5_SPACE_HUGE = 0.60           # M5.f: one line wider than 10 um, parallel run over 10 um
M5_HUGE_WIDTH = 10.0

# Section 5.21, TopVia1: Metal5 enclosure (libas.tech has TV1.a, TV1.b and TV1.d only).
M5_ENCL_TOPVIA1 = 0.10         # TV1.c

# Section 6.11, MIM (libas.tech has MIM.a, MIM.c, MIM.d). The kit's KLayout deck also checks
# MIM.f and MIM.g; the kit's cmim device definition (sg13g2_tech.json: cmim_minLW 1.14u, cmim_maxLW
# 1 mm, cmim_maxC 8 pF at cmim_caspec 1.5 fF/um2 and cmim_cpspec 40 aF/um) also bounds the
# capacitance, taken here at typical.
MIM_MIN_AREA = 1.30            # MIM.f, um2 per device
MIM_MAX_AREA = 5625.0          # MIM.g, um2 per device
MIM_MAX_SIDE = 1000.0          # cmim_maxLW, um
MIM_MAX_C_FF = 8000.0          # cmim_maxC, fF
MIM_CAREA = 1.5                # fF/um2, cap_carea of cornerCAP.lib at typical
MIM_CPERIM = 0.04              # fF/um, CJSW of the kit's cmim_core model
# TopVia1 on the MIM at the pitch of the kit's cmim device (0.84 um between cuts); TV1.b alone
# would allow 0.42 um.
MIM_VIA_GAP = 0.84
# Magic's own IHP deck (ihp-sg13g2-drc.tech) keeps Via4 0.81 um from the MIM; the KLayout deck that
# signoff runs has no such rule. It is kept so that the cells are clean in both.
MIM_SPACE_VIA4 = 0.81

# Section 5.22, TopMetal1.
TM1_ENCL_MIM = -(tech.MIM_ENCL_TOPVIA1 - tech.TM1_ENCL_TOPVIA1)  # 0.06 um: TopMetal1 past the MIM edge

# Landing pads of a via stack: square, large enough for M2.d .. M5.d.
STACK_PAD = 0.40

# Half the width of the Metal5 island that carries the top plate's TopVia1.
ISLAND_HALF = tech.TOPVIA1_SIZE / 2 + M5_ENCL_TOPVIA1


def capacitance_ff(w: float, l: float) -> float:
    """The MIM in fF at typical (cap_typ): area and perimeter terms of the kit's cmim_core model."""
    return MIM_CAREA * w * l + MIM_CPERIM * 2 * (w + l)


def check_size(cell: str, w_field: str, l_field: str, w: float, l: float) -> None:
    for field, value in ((w_field, w), (l_field, l)):
        check_width(cell, field, value, tech.MIM_MIN_SIDE)
        if value > MIM_MAX_SIDE:
            raise FieldError(f"{cell}.{field} = {value} um is over the kit's cmim maximum of {MIM_MAX_SIDE} um")
    area = w * l
    if area < MIM_MIN_AREA - 1e-9:
        raise FieldError(f"{cell}.{w_field} x {l_field} = {area:.4f} um2 is under MIM.f, {MIM_MIN_AREA} um2")
    if area > MIM_MAX_AREA + 1e-9:
        raise FieldError(f"{cell}.{w_field} x {l_field} = {area:g} um2 is over MIM.g, {MIM_MAX_AREA} um2")
    c = capacitance_ff(w, l)
    if c > MIM_MAX_C_FF:
        raise FieldError(f"{cell}.{w_field} x {l_field} gives {c:.0f} fF, over the kit's cmim maximum of "
                         f"{MIM_MAX_C_FF:.0f} fF")


def card(name: str, top: str, bottom: str, w: float, l: float) -> str:
    """The SPICE card: top plate (PLUS) first, as the kit's cap_cmim and Magic's extraction order it."""
    return f"X{name} {top} {bottom} cap_cmim w={_um(w)} l={_um(l)}"


def plate_gap(width: float, height: float) -> float:
    """Metal5 space that a bottom plate of this size needs from another net's Metal5."""
    huge = width > M5_HUGE_WIDTH and height > M5_HUGE_WIDTH
    return M5_SPACE_HUGE if huge else tech.MX_SPACE_WIDE


def draw_mim(d: Drawing, x0: float, y0: float, w: float, l: float, net: str) -> Rect:
    """The MIM with its lower-left corner at (x0, y0) and the TopVia1 array on it, MIM.d inside
    and centred."""
    mim = d.rect(tech.MIM, x0, y0, x0 + w, y0 + l, net)
    cut, gap, inset = tech.TOPVIA1_SIZE, MIM_VIA_GAP, tech.MIM_ENCL_TOPVIA1
    cuts = []
    for lo, side in ((x0, w), (y0, l)):
        n = int((side - 2 * inset + gap) / (cut + gap) + 1e-9)
        span = n * (cut + gap) - gap
        offset = math.floor((side - 2 * inset - span) / 2 / tech.GRID + 1e-9) * tech.GRID
        cuts.append([lo + inset + offset + i * (cut + gap) for i in range(n)])
    for x in cuts[0]:
        for y in cuts[1]:
            d.rect(tech.TOPVIA1, x, y, x + cut, y + cut, net)
    return mim


def draw_island(d: Drawing, x: float, y0: float, net: str) -> tuple[float, float]:
    """A Metal5 island centred on x from y0 up: a Via4 landing in its lower part and a TopVia1 above
    it. Returns the Via4 centre's y and the TopVia1's lower edge; the via stack is the caller's."""
    cut = tech.TOPVIA1_SIZE
    via4_y = y0 + STACK_PAD / 2
    tv_y0 = via4_y + STACK_PAD / 2
    d.rect(tech.METAL5, x - ISLAND_HALF, y0, x + ISLAND_HALF, tv_y0 + cut + M5_ENCL_TOPVIA1, net)
    d.rect(tech.TOPVIA1, x - cut / 2, tv_y0, x + cut / 2, tv_y0 + cut, net)
    return via4_y, tv_y0


def draw_top_plate(d: Drawing, mim: Rect, x: float, tv_y0: float, net: str) -> Rect:
    """TopMetal1 as one rectangle over the MIM (TV1.d past its cuts, so 0.06 um past its edges, and at
    least TM1.a wide) and over the island's TopVia1 (TV1.d). Being one rectangle that holds the MIM,
    it has no edge that faces the MIM from outside (MIM.e)."""
    cut, encl = tech.TOPVIA1_SIZE, tech.TM1_ENCL_TOPVIA1
    grow_x = max(TM1_ENCL_MIM, (tech.TM1_WIDTH - mim.width) / 2)
    grow_y = max(TM1_ENCL_MIM, (tech.TM1_WIDTH - mim.height) / 2)
    x0 = _down(min(mim.x0 - grow_x, x - cut / 2 - encl))
    x1 = _up(max(mim.x1 + grow_x, x + cut / 2 + encl))
    y0 = _down(min(mim.y0 - grow_y, tv_y0 - encl))
    y1 = max(mim.y1 + grow_y, tv_y0 + cut + encl)
    return d.rect(tech.TOPMETAL1, x0, y0, x1, y1, net)


class MimDrawing(Drawing):
    """A Drawing whose LEF also carries TopMetal1, which libas.tech.METALS (Metal1 to Metal5) leaves
    out: the top plate's TopMetal1 is part of its pin, so no metal of the cell is missing from the
    abstract."""

    def lef(self) -> str:
        text = super().lef()
        shapes = [r for r in self.rects if r.layer == tech.TOPMETAL1]
        pin_nets = {pin.net for pin in self.pins}
        for net in sorted({r.net for r in shapes}):
            rects = [f"        RECT {_num(r.x0)} {_num(r.y0)} {_num(r.x1)} {_num(r.y1)} ;" for r in shapes if r.net == net]
            if net in pin_nets:
                marker = f"  PIN {net}\n"
                start = text.index(marker)
                end = text.index("    END\n", start)
                text = text[:end] + "      LAYER TopMetal1 ;\n" + "\n".join(rects) + "\n" + text[end:]
        hidden = [f"      RECT {_num(r.x0)} {_num(r.y0)} {_num(r.x1)} {_num(r.y1)} ;" for r in shapes
                  if r.net not in pin_nets]
        if hidden:
            block = "    LAYER TopMetal1 ;\n" + "\n".join(hidden) + "\n"
            if "  OBS\n" in text:
                end = text.index("  END\n", text.index("  OBS\n"))
                text = text[:end] + block + text[end:]
            else:
                end = text.index(f"END {self.name}\n")
                text = text[:end] + "  OBS\n" + block + "  END\n" + text[end:]
        return text


def _down(value: float) -> float:
    return math.floor(value / tech.GRID + 1e-9) * tech.GRID


def _up(value: float) -> float:
    return math.ceil(value / tech.GRID - 1e-9) * tech.GRID


def _num(value: float) -> str:
    return f"{tech.snap(value):.3f}".rstrip("0").rstrip(".") if value else "0"


def _um(value: float) -> str:
    return f"{tech.snap(value):g}u"
