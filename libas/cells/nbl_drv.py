"""libas_nbl_drv: the transient negative-bitline driver of the reference's Fig. 3."""

from __future__ import annotations

import dataclasses

from .. import mim, tech
from ..devices import FieldError, Mos, Tap, check_width, subckt
from ..mim import MIM_SPACE_VIA4, STACK_PAD

CELL = "libas_nbl_drv"
PORTS = ("BOOST_EN", "NBL", "K", "VDDP", "VSS")

# The cell's width: four bit-cell column pitches.
PITCH_WIDTH = 13.44


# Metal lines that carry one via pad's width, so each cut sits inside its line with the endcap rule
# on every side (V1.c1 .. V4.c1).
LINE = tech.VIA_SIZE + 2 * tech.VIA_ENDCAP
# Metal1 under a Via1 on a 0.16 um contact column: V1.c across, V1.c1 along the column.
LANDING = (tech.VIA_SIZE + 2 * tech.VIA_ENCL, LINE)

# Length of a port shape along the edge it sits on.
PIN_LENGTH = 0.5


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
        mim.check_size(self.name, "cboost_w", "cboost_l", self.cboost_w, self.cboost_l)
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
        return mim.card("cboost", "NBL", "K", self.cboost_w, self.cboost_l)

    def spice(self) -> str:
        title = (f"{self.name}: transient negative-bitline driver (reference Fig. 3), Cboost "
                 f"{self.cboost_w:g} x {self.cboost_l:g} um, written by libas from its design fields")
        return subckt(title, self.name, PORTS, [*(device.spice() for device in self.devices()), self.cboost_card()])

    # Layout -----------------------------------------------------------------------------------
    def drawing(self) -> mim.MimDrawing:
        """Draw with the NMOS row's Activ bottom at y = 0, then raise the whole so that the cell's
        lower-left corner is the origin."""
        d = mim.MimDrawing(self.name)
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
        cap = mim.draw_mim(d, mim_x0, mim_y0, self.cboost_w, self.cboost_l, "NBL")

        # NBL island on Metal5 above the plate, Via4 from NBL's line in its lower part, TopVia1 to
        # TopMetal1 in its upper part.
        via4_y, tv_y0 = mim.draw_island(d, nbl_x, plate.y1 + mim.plate_gap(plate.width, plate.height), "NBL")
        d.rect(tech.METAL3, nbl_x - LINE / 2, ptap_y0 - tech.PSD_ENCL_PTAP, nbl_x + LINE / 2, via4_y + LINE / 2, "NBL")
        d.via(3, nbl_x, via4_y, "NBL", lower=(LINE, LINE), upper=(STACK_PAD, STACK_PAD))
        d.via(4, nbl_x, via4_y, "NBL", lower=(STACK_PAD, STACK_PAD), upper=(STACK_PAD, STACK_PAD))

        # TopMetal1 over the MIM and the island
        mim.draw_top_plate(d, cap, nbl_x, tv_y0, "NBL")

        # Substrate tie across the whole width; the VSS columns of inv_n and the switch run down
        # into its rail.
        e = tech.PSD_ENCL_PTAP
        width = max(r.x1 for r in d.rects)
        ptap_rail = Tap("ptap", width - 2 * e, "VSS").draw(d, e, ptap_y0)
        for strip in (tn.drain, ts.source):
            d.rect(tech.METAL1, strip.x0, ptap_rail.y0, strip.x1, strip.y1, "VSS")

        # Ports: K and NBL at the bottom edge, BOOST_EN at the left edge, the supplies on their rails.
        dy = -(ptap_y0 - e)
        raised = mim.MimDrawing(self.name)
        for r in d.rects:
            raised.rect(r.layer, r.x0, r.y0 + dy, r.x1, r.y1 + dy, r.net)
        raised.pin("Metal1", 0.0, en_y0 + dy, PIN_LENGTH, en_y1 + dy, "BOOST_EN", direction="INPUT")
        raised.pin("Metal3", nbl_x - LINE / 2, 0.0, nbl_x + LINE / 2, PIN_LENGTH, "NBL")
        raised.pin("Metal2", k_x - LINE / 2, 0.0, k_x + LINE / 2, PIN_LENGTH, "K", direction="OUTPUT")
        raised.pin("Metal1", ntap_rail.x0, ntap_rail.y0 + dy, ntap_rail.x1, ntap_rail.y1 + dy, "VDDP", use="POWER")
        raised.pin("Metal1", ptap_rail.x0, ptap_rail.y0 + dy, ptap_rail.x1, ptap_rail.y1 + dy, "VSS", use="GROUND")
        return raised
