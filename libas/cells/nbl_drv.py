"""libas_nbl_drv: the transient negative-bitline driver of the reference's Fig. 3."""

from __future__ import annotations

import dataclasses
import math

from .. import tech
from ..devices import FieldError, Mos, Tap, check_width, subckt
from ..layout import Drawing

CELL = "libas_nbl_drv"
PORTS = ("BOOST_EN", "NBL", "K", "VDDP", "VSS")

# The cell's width: four bit-cell column pitches.
PITCH_WIDTH = 13.44


# Section 5.17, Metal5 beside a line over 10 um wide (the bottom plate of a large Cboost).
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
# signoff runs has no such rule. It is kept so that the cell is clean in both.
MIM_SPACE_VIA4 = 0.81

# Section 5.22, TopMetal1.
TM1_ENCL_MIM = -(tech.MIM_ENCL_TOPVIA1 - tech.TM1_ENCL_TOPVIA1)  # 0.06 um: TopMetal1 past the MIM edge

# Metal lines that carry one via pad's width, so each cut sits inside its line with the endcap rule
# on every side (V1.c1 .. V4.c1).
LINE = tech.VIA_SIZE + 2 * tech.VIA_ENDCAP
# Landing pads of a via stack: square, large enough for M2.d .. M5.d.
STACK_PAD = 0.40
# Metal1 under a Via1 on a 0.16 um contact column: V1.c across, V1.c1 along the column.
LANDING = (tech.VIA_SIZE + 2 * tech.VIA_ENCL, LINE)

# Length of a port shape along the edge it sits on.
PIN_LENGTH = 0.5


def mim_capacitance_ff(w: float, l: float) -> float:
    """Cboost in fF at typical (cap_typ): area and perimeter terms of the kit's cmim_core model."""
    return MIM_CAREA * w * l + MIM_CPERIM * 2 * (w + l)


@dataclasses.dataclass(frozen=True)
class NblDrv:
    cboost_w: float = 4.0
    cboost_l: float = 4.0
    inv_p_w: float = 2.0
    inv_n_w: float = 1.0
    switch_w: float = 1.0
    l: float = 0.13
    name: str = CELL

    def __post_init__(self) -> None:
        for field in ("inv_p_w", "inv_n_w", "switch_w"):
            check_width(self.name, field, getattr(self, field), tech.MOS_MIN_W)
        check_width(self.name, "l", self.l, tech.MOS_MIN_L)
        for field in ("cboost_w", "cboost_l"):
            value = getattr(self, field)
            check_width(self.name, field, value, tech.MIM_MIN_SIDE)
            if value > MIM_MAX_SIDE:
                raise FieldError(f"{self.name}.{field} = {value} um is over the kit's cmim maximum of {MIM_MAX_SIDE} um")
        area = self.cboost_w * self.cboost_l
        if area < MIM_MIN_AREA - 1e-9:
            raise FieldError(f"{self.name}.cboost_w x cboost_l = {area:.4f} um2 is under MIM.f, {MIM_MIN_AREA} um2")
        if area > MIM_MAX_AREA + 1e-9:
            raise FieldError(f"{self.name}.cboost_w x cboost_l = {area:g} um2 is over MIM.g, {MIM_MAX_AREA} um2")
        c = mim_capacitance_ff(self.cboost_w, self.cboost_l)
        if c > MIM_MAX_C_FF:
            raise FieldError(f"{self.name}.cboost_w x cboost_l gives {c:.0f} fF, over the kit's cmim maximum of "
                             f"{MIM_MAX_C_FF:.0f} fF")
        if self.cboost_w + 2 * tech.M5_ENCL_MIM > PITCH_WIDTH + 1e-9:
            raise FieldError(f"{self.name}.cboost_w = {self.cboost_w} um: with MIM.c the plate is wider than "
                             f"{PITCH_WIDTH} um (four column pitches)")

    # Schematic --------------------------------------------------------------------------------
    def devices(self) -> list[Mos]:
        return [
            Mos("inv_p", "pmos", self.inv_p_w, self.l, "K", "BOOST_EN", "VDDP", "VDDP"),
            Mos("inv_n", "nmos", self.inv_n_w, self.l, "K", "BOOST_EN", "VSS", "VSS"),
            Mos("switch", "nmos", self.switch_w, self.l, "NBL", "K", "VSS", "VSS"),
        ]

    def cboost_card(self) -> str:
        """The MIM: top plate (PLUS, NBL) first, as the kit's cap_cmim and Magic's extraction order it."""
        return f"Xcboost NBL K cap_cmim w={_um(self.cboost_w)} l={_um(self.cboost_l)}"

    def spice(self) -> str:
        title = (f"{self.name}: transient negative-bitline driver (reference Fig. 3), Cboost "
                 f"{self.cboost_w:g} x {self.cboost_l:g} um, written by libas from its design fields")
        return subckt(title, self.name, PORTS, [*(device.spice() for device in self.devices()), self.cboost_card()])

    # Layout -----------------------------------------------------------------------------------
    def drawing(self) -> Drawing:
        """Draw with the NMOS row's Activ bottom at y = 0, then raise the whole so that the cell's
        lower-left corner is the origin."""
        d = _MimDrawing(self.name)
        c, ce = tech.CONT_SIZE, tech.CONT_ENCL_ACTIV
        region = c + 2 * ce
        inv_p, inv_n, switch = self.devices()
        # Mos draws its source on the left: K on the left of both inverter devices, VSS between
        # inv_n and the switch, NBL on the switch's right.
        inv_n = dataclasses.replace(inv_n, s="K", d="VSS")
        inv_p = dataclasses.replace(inv_p, s="K", d="VDDP")

        # NMOS row. inv_n sits NW.c inside the NWell of inv_p above it, whose left edge is the cell's.
        xn = tech.NW_ENCL_PACTIV
        n_len, n_h = inv_n.footprint()
        s_len, s_h = switch.footprint()
        tn = inv_n.draw(d, xn, 0.0, gate_pad="top", well=False)
        xs = xn + n_len + tech.ACT_SPACE
        ts = switch.draw(d, xs, 0.0, gate_pad="top", well=False)

        # inv_p: NW.d above the NMOS row plus NW.c; its gate pad below meets inv_n's.
        yp = tech.snap(max(n_h, s_h) + tech.NW_SPACE_NACTIV + tech.NW_ENCL_PACTIV)
        p_len, p_h = inv_p.footprint()
        before = len(d.rects)
        tp = inv_p.draw(d, xn, yp, gate_pad="bottom", well=False)
        p_psd = next(r for r in d.rects[before:] if r.layer == tech.PSD)

        # BOOST_EN: one pad from inv_n's gate pad up to inv_p's, in GatPoly and Metal1, and a
        # Metal1 line from it to the left edge.
        g0, g1 = tn.gate, tp.gate
        d.rect(tech.GATPOLY, g0.x0, g0.y0, g0.x1, g1.y1, "BOOST_EN")
        d.rect(tech.METAL1, g0.x0, g0.y0, g0.x1, g1.y1, "BOOST_EN")
        en_y0, en_y1 = g0.y0, g0.y1
        d.rect(tech.METAL1, 0.0, en_y0, g0.x1, en_y1, "BOOST_EN")
        assert en_y0 - tn.source.y1 >= tech.M1_SPACE - 1e-9 and tp.source.y0 - en_y1 >= tech.M1_SPACE - 1e-9

        # NWell tie above inv_p: Act.b from its Activ, pSD.d1 from its pSD, its rail M1.b above inv_p's
        # K column. inv_p's VDDP column runs up into the rail.
        ntap_y0 = tech.snap(max(yp + p_h + tech.ACT_SPACE, p_psd.y1 + tech.PSD_SPACE_NACTIV_NW,
                                tp.source.y1 + tech.M1_SPACE - ce))
        ntap_rail = Tap("ntap", p_len, "VDDP").draw(d, xn, ntap_y0, well=False)
        d.rect(tech.METAL1, tp.drain.x0, tp.drain.y0, tp.drain.x1, ntap_rail.y1, "VDDP")
        d.rect(tech.METAL1, min(ntap_rail.x0, tp.drain.x0), ntap_rail.y0, max(ntap_rail.x1, tp.drain.x1),
               ntap_rail.y1, "VDDP")
        d.rect(tech.NWELL, xn - tech.NW_ENCL_PACTIV, yp - tech.NW_ENCL_PACTIV, xn + p_len + tech.NW_ENCL_PACTIV,
               ntap_y0 + region + tech.NW_ENCL_NTAP, "VDDP")

        # Via centres are snapped: a 0.19 um cut centred between grid points would be drawn off size.
        # K on Metal2: Via1 on the K columns of inv_n and inv_p, a line from the bottom edge up to
        # the plate's via stack, and a branch to the switch's gate pad.
        k_x = tech.snap((tn.source.x0 + tn.source.x1) / 2)
        for t in (tn, tp):
            d.via(1, k_x, tech.snap((t.source.y0 + t.source.y1) / 2), "K", lower=LANDING)
        sw_gate = ts.gate
        gate_x, gate_y = tech.snap((sw_gate.x0 + sw_gate.x1) / 2), tech.snap((sw_gate.y0 + sw_gate.y1) / 2)
        d.via(1, gate_x, gate_y, "K")
        d.rect(tech.METAL2, k_x - LINE / 2, gate_y - LINE / 2, gate_x + LINE / 2, gate_y + LINE / 2, "K")

        # NBL: Via1 and Via2 stacked on the switch's drain column, Metal3 from the bottom edge up.
        nbl_x = tech.snap((ts.drain.x0 + ts.drain.x1) / 2)
        nbl_y = tech.snap((ts.drain.y0 + ts.drain.y1) / 2)
        d.via(1, nbl_x, nbl_y, "NBL", lower=LANDING, upper=(STACK_PAD, STACK_PAD))
        d.via(2, nbl_x, nbl_y, "NBL", lower=(STACK_PAD, STACK_PAD))

        # Substrate tie along the bottom: its pSD pSD.j below the NMOS gates, its rail M1.b below
        # the columns that are not VSS. The VSS columns run down into the rail.
        not_vss = [tn.source, ts.drain]
        ptap_y0 = tech.snap(min(-(tech.PSD_SPACE_NGATE + tech.PSD_ENCL_PTAP) - region,
                                min(r.y0 for r in not_vss) - tech.M1_SPACE - (region - ce)))

        # Bottom plate (Metal5, K) over the transistors, from the bottom edge up, reached by K's stack
        # at its lower-left corner; the MIM MIM.c inside it and MIM_SPACE_VIA4 above the stack.
        stack_y = ptap_y0 - tech.PSD_ENCL_PTAP + STACK_PAD / 2
        top_k = tech.snap((tp.source.y0 + tp.source.y1) / 2) + LINE / 2
        d.rect(tech.METAL2, k_x - LINE / 2, ptap_y0 - tech.PSD_ENCL_PTAP, k_x + LINE / 2, top_k, "K")
        d.via(2, k_x, stack_y, "K", lower=(LINE, LINE), upper=(STACK_PAD, STACK_PAD))
        d.via(3, k_x, stack_y, "K", lower=(STACK_PAD, STACK_PAD), upper=(STACK_PAD, STACK_PAD))
        d.via(4, k_x, stack_y, "K", lower=(STACK_PAD, STACK_PAD), upper=(STACK_PAD, STACK_PAD))
        mim_x0 = tech.M5_ENCL_MIM
        mim_y0 = tech.snap(stack_y + tech.VIA_SIZE / 2 + MIM_SPACE_VIA4)
        mim_x1, mim_y1 = mim_x0 + self.cboost_w, mim_y0 + self.cboost_l
        plate_y0 = stack_y - STACK_PAD / 2
        # The bottom plate goes on K, the driven node, because it has the larger parasitic to the
        # substrate. NBL gets the top plate.
        plate = d.rect(tech.METAL5, 0.0, plate_y0, mim_x1 + tech.M5_ENCL_MIM, mim_y1 + tech.M5_ENCL_MIM, "K")
        d.rect(tech.MIM, mim_x0, mim_y0, mim_x1, mim_y1, "NBL")

        # TopVia1 array on the MIM, MIM.d inside it, centred.
        cut, gap, inset = tech.TOPVIA1_SIZE, MIM_VIA_GAP, tech.MIM_ENCL_TOPVIA1
        cuts = []
        for lo, side in ((mim_x0, self.cboost_w), (mim_y0, self.cboost_l)):
            n = int((side - 2 * inset + gap) / (cut + gap) + 1e-9)
            span = n * (cut + gap) - gap
            offset = math.floor((side - 2 * inset - span) / 2 / tech.GRID + 1e-9) * tech.GRID
            cuts.append([lo + inset + offset + i * (cut + gap) for i in range(n)])
        for x in cuts[0]:
            for y in cuts[1]:
                d.rect(tech.TOPVIA1, x, y, x + cut, y + cut, "NBL")

        # NBL island on Metal5 above the plate, Via4 from NBL's line in its lower part, TopVia1 to
        # TopMetal1 in its upper part.
        wide = plate.width > M5_HUGE_WIDTH and plate.height > M5_HUGE_WIDTH
        island_y0 = plate.y1 + (M5_SPACE_HUGE if wide else tech.MX_SPACE_WIDE)
        island_half = cut / 2 + M5_ENCL_TOPVIA1
        via4_y = island_y0 + STACK_PAD / 2
        tv_y0 = via4_y + STACK_PAD / 2
        island_y1 = tv_y0 + cut + M5_ENCL_TOPVIA1
        d.rect(tech.METAL5, nbl_x - island_half, island_y0, nbl_x + island_half, island_y1, "NBL")
        d.rect(tech.TOPVIA1, nbl_x - cut / 2, tv_y0, nbl_x + cut / 2, tv_y0 + cut, "NBL")
        d.rect(tech.METAL3, nbl_x - LINE / 2, ptap_y0 - tech.PSD_ENCL_PTAP, nbl_x + LINE / 2, via4_y + LINE / 2, "NBL")
        d.via(3, nbl_x, via4_y, "NBL", lower=(LINE, LINE), upper=(STACK_PAD, STACK_PAD))
        d.via(4, nbl_x, via4_y, "NBL", lower=(STACK_PAD, STACK_PAD), upper=(STACK_PAD, STACK_PAD))

        # TopMetal1: one rectangle over the MIM (TV1.d past its cuts, so 0.06 um past its edges, and at
        # least TM1.a wide) and the island's TopVia1 (TV1.d). Being one rectangle that holds the MIM,
        # it has no edge that faces the MIM from outside (MIM.e).
        grow_x = max(TM1_ENCL_MIM, (tech.TM1_WIDTH - self.cboost_w) / 2)
        grow_y = max(TM1_ENCL_MIM, (tech.TM1_WIDTH - self.cboost_l) / 2)
        tm_x0 = min(mim_x0 - grow_x, nbl_x - cut / 2 - tech.TM1_ENCL_TOPVIA1)
        tm_x1 = max(mim_x1 + grow_x, nbl_x + cut / 2 + tech.TM1_ENCL_TOPVIA1)
        tm_x0 = math.floor(tm_x0 / tech.GRID + 1e-9) * tech.GRID
        tm_x1 = math.ceil(tm_x1 / tech.GRID - 1e-9) * tech.GRID
        tm_y0 = math.floor((mim_y0 - grow_y) / tech.GRID + 1e-9) * tech.GRID
        d.rect(tech.TOPMETAL1, tm_x0, tm_y0, tm_x1, tv_y0 + cut + tech.TM1_ENCL_TOPVIA1, "NBL")

        # Substrate tie across the whole width; the VSS columns of inv_n and the switch run down
        # into its rail.
        e = tech.PSD_ENCL_PTAP
        width = max(r.x1 for r in d.rects)
        ptap_rail = Tap("ptap", width - 2 * e, "VSS").draw(d, e, ptap_y0)
        for strip in (tn.drain, ts.source):
            d.rect(tech.METAL1, strip.x0, ptap_rail.y0, strip.x1, strip.y1, "VSS")

        # Ports: K and NBL at the bottom edge, BOOST_EN at the left edge, the supplies on their rails.
        dy = -(ptap_y0 - e)
        raised = _MimDrawing(self.name)
        for r in d.rects:
            raised.rect(r.layer, r.x0, r.y0 + dy, r.x1, r.y1 + dy, r.net)
        raised.pin("Metal1", 0.0, en_y0 + dy, PIN_LENGTH, en_y1 + dy, "BOOST_EN", direction="INPUT")
        raised.pin("Metal3", nbl_x - LINE / 2, 0.0, nbl_x + LINE / 2, PIN_LENGTH, "NBL")
        raised.pin("Metal2", k_x - LINE / 2, 0.0, k_x + LINE / 2, PIN_LENGTH, "K", direction="OUTPUT")
        raised.pin("Metal1", ntap_rail.x0, ntap_rail.y0 + dy, ntap_rail.x1, ntap_rail.y1 + dy, "VDDP", use="POWER")
        raised.pin("Metal1", ptap_rail.x0, ptap_rail.y0 + dy, ptap_rail.x1, ptap_rail.y1 + dy, "VSS", use="GROUND")
        return raised


class _MimDrawing(Drawing):
    """A Drawing whose LEF also carries TopMetal1, which libas.tech.METALS (Metal1 to Metal5) leaves
    out: NBL's TopMetal1 is part of its pin, so no metal of the cell is missing from the abstract."""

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
            else:
                raise ValueError(f"{self.name}: TopMetal1 on {net!r}, which is not a pin, has no OBS writer here")
        return text


def _num(value: float) -> str:
    return f"{tech.snap(value):.3f}".rstrip("0").rstrip(".") if value else "0"


def _um(value: float) -> str:
    return f"{tech.snap(value):g}u"
