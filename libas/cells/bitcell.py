"""libas_bitcell: the 6T cell with its own well ties."""

from __future__ import annotations

import dataclasses

from .. import tech
from ..devices import Mos, check_width, subckt
from ..layout import Drawing

CELL = "libas_bitcell"
PORTS = ("BL", "BLB", "WL", "VDD", "VSS", "Q", "QB")


@dataclasses.dataclass(frozen=True)
class Bitcell:
    pd_w: float
    pd_l: float
    pg_w: float
    pg_l: float
    pu_w: float
    pu_l: float
    name: str = CELL

    def __post_init__(self) -> None:
        for field in ("pd_w", "pg_w", "pu_w"):
            check_width(self.name, field, getattr(self, field), tech.MOS_MIN_W)
        for field in ("pd_l", "pg_l", "pu_l"):
            check_width(self.name, field, getattr(self, field), tech.MOS_MIN_L)

    # Schematic --------------------------------------------------------------------------------
    def devices(self) -> list[Mos]:
        return [
            Mos("pg1", "nmos", self.pg_w, self.pg_l, "BL", "WL", "Q", "VSS"),
            Mos("pd1", "nmos", self.pd_w, self.pd_l, "Q", "QB", "VSS", "VSS"),
            Mos("pu1", "pmos", self.pu_w, self.pu_l, "Q", "QB", "VDD", "VDD"),
            Mos("pg2", "nmos", self.pg_w, self.pg_l, "BLB", "WL", "QB", "VSS"),
            Mos("pd2", "nmos", self.pd_w, self.pd_l, "QB", "Q", "VSS", "VSS"),
            Mos("pu2", "pmos", self.pu_w, self.pu_l, "QB", "Q", "VDD", "VDD"),
        ]

    def spice(self) -> str:
        title = f"{self.name}: 6T bit cell, written by libas from its design fields"
        return subckt(title, self.name, PORTS, [device.spice() for device in self.devices()])

    # Layout -----------------------------------------------------------------------------------
    def drawing(self) -> Drawing:
        d = Drawing(self.name)
        c, ce, g, pe = tech.CONT_SIZE, tech.CONT_ENCL_ACTIV, tech.CONT_SPACE_GATE, tech.POLY_SPACE_ACTIV
        region = c + 2 * ce  # Activ height that holds one contact

        def spacing(region_height: float, channel: float) -> float:
            # Cnt.f where the Activ runs straight into the channel; where it widens for the contact,
            # the wide part keeps Gat.d from the gate and the contact sits Cnt.c inside it.
            return g if region_height <= channel + 1e-9 else max(g, pe + ce)

        h_bl = max(self.pg_w, region)
        h_q = max(self.pg_w, self.pd_w, region)
        h_vss = max(self.pd_w, region)
        h_pq = max(self.pu_w, region)

        # x positions of the left half; the right half is their mirror image.
        wl_pad = c + 2 * tech.CONT_ENCL_POLY                    # poly pad at the cell's side
        island_w = 0.22                                         # Metal2 landing of the word-line stack
        island_x0 = 0.04                                        # keeps M3.c1 at the Metal3 line's end
        bl_x0 = island_x0 + island_w + tech.MX_SPACE            # left edge of the BL Metal2 line
        bl_cx = bl_x0 + tech.MX_WIDTH / 2
        a0 = bl_cx - c / 2 - ce                                 # NMOS Activ starts here
        bl_c0 = a0 + ce
        pg_x0 = bl_c0 + c + spacing(h_bl, self.pg_w)
        q_c0 = pg_x0 + self.pg_l + spacing(h_q, self.pg_w)
        pd_x0 = q_c0 + c + spacing(h_q, self.pd_w)
        vss_c0 = pd_x0 + self.pd_l + spacing(h_vss, self.pd_w)
        # PMOS row: the pull-up shares the pull-down's gate line.
        pq_c1 = pd_x0 - spacing(h_pq, self.pu_w)
        pq_c0 = pq_c1 - c
        vdd_c0 = pd_x0 + self.pu_l + spacing(h_pq, self.pu_w)
        centre = tech.snap(max(vss_c0, vdd_c0) + c / 2)
        width = 2 * centre

        # y positions, bottom to top.
        ptap_top = region
        wl_y0 = ptap_top + max(pe, tech.M1_SPACE + 0.01)        # word-line poly line
        wl_y0 = max(wl_y0, tech.snap(0.43))
        wl_pad_y1 = wl_y0 + wl_pad
        wl_cy = wl_y0 + wl_pad / 2
        yn0 = max(wl_pad_y1 + pe, wl_cy + c / 2 + tech.CONT_POLY_SPACE_ACTIV,
                  wl_y0 + tech.POLY_WIDTH + tech.POLY_SPACE + tech.POLY_ENDCAP)
        yn0 = tech.snap(yn0)
        n_top = yn0 + h_q
        contact_y = yn0 + ce + c / 2                            # centre of the NMOS row contacts
        # Track A (Q to the right gate) keeps Cnt.e from the row and M1.b from the VSS contact's Metal1.
        track_a = max(n_top + tech.CONT_POLY_SPACE_ACTIV + c / 2,
                      contact_y + c / 2 + tech.M1_ENDCAP_CONT + tech.M1_SPACE + c / 2)
        track_b = track_a + wl_pad + tech.POLY_SPACE             # QB to the left gate
        yp0 = tech.snap(max(track_b + c / 2 + tech.CONT_POLY_SPACE_ACTIV,
                            track_b + c / 2 + tech.M1_SPACE + tech.M1_ENDCAP_CONT - ce))
        p_top = yp0 + h_pq
        p_contact_y = yp0 + ce + c / 2
        psd_top = max(p_top + tech.PSD_ENCL_PACTIV_NW, yp0 + self.pu_w + tech.PSD_ENCL_PGATE)
        ntap_y0 = tech.snap(max(psd_top + 0.03, p_top + tech.ACT_SPACE))
        ntap_top = ntap_y0 + region
        height = ntap_top + tech.NW_ENCL_NTAP

        # Substrate tie and VSS rail along the bottom edge.
        # The tie stops pSD.c1 short of the side so that its pSD stays inside the cell.
        e = tech.PSD_ENCL_PTAP
        d.rect(tech.ACTIV, e, 0, width / 2, ptap_top, "VSS")
        d.rect(tech.PSD, 0, -e, width / 2, ptap_top + e)
        for cx in (e + ce + c / 2, centre - 0.34 * 2, centre):
            d.contact(cx, region / 2, "VSS")
        d.rect(tech.METAL1, 0, ce, width / 2, region - ce, "VSS")

        # Word line: poly line and Metal3 line; the stack between them comes after the mirror.
        d.rect(tech.GATPOLY, 0, wl_y0, width / 2, wl_y0 + tech.POLY_WIDTH, "WL")
        d.rect(tech.METAL3, 0, wl_cy - tech.MX_WIDTH / 2, width / 2, wl_cy + tech.MX_WIDTH / 2, "WL")

        # NMOS row Activ: BL region, pg channel, Q region, pd channel, VSS region.
        d.rect(tech.ACTIV, a0, yn0, pg_x0 - (pe if h_bl > self.pg_w else 0), yn0 + h_bl)
        d.rect(tech.ACTIV, a0, yn0, pg_x0 + self.pg_l + pe, yn0 + self.pg_w)
        q_x0 = pg_x0 + self.pg_l + (pe if h_q > self.pg_w else 0)
        q_x1 = pd_x0 - (pe if h_q > self.pd_w else 0)
        d.rect(tech.ACTIV, q_x0, yn0, q_x1, yn0 + h_q)
        d.rect(tech.ACTIV, q_x1 - pe, yn0, pd_x0 + self.pd_l + pe, yn0 + self.pd_w)
        d.rect(tech.ACTIV, pd_x0 + self.pd_l + (pe if h_vss > self.pd_w else 0), yn0, centre, yn0 + h_vss)

        # Pass gate: from the word-line poly up through the row to its end cap.
        d.rect(tech.GATPOLY, pg_x0, wl_y0, pg_x0 + self.pg_l, yn0 + self.pg_w + tech.POLY_ENDCAP, "WL")
        pu_top = yp0 + self.pu_w + tech.POLY_ENDCAP
        # Pull-down and pull-up share one gate line (net QB on the left half), pd_l wide over the
        # NMOS row and pu_l wide from track B up, both on the same left edge.
        d.rect(tech.GATPOLY, pd_x0, yn0 - tech.POLY_ENDCAP, pd_x0 + self.pd_l, track_b, "QB")
        d.rect(tech.GATPOLY, pd_x0, track_b - wl_pad / 2, pd_x0 + self.pu_l, pu_top, "QB")

        # Contacts of the NMOS row and their Metal1.
        d.contact(bl_cx, contact_y, "BL")
        d.contact(q_c0 + c / 2, contact_y, "Q")
        d.contact(centre, contact_y, "VSS")
        # BL: contact, Via1 stacked over it, Metal2 line the whole height.
        d.rect(tech.METAL1, bl_cx - 0.105, contact_y - 0.145, bl_cx + 0.105, contact_y + 0.365, "BL")
        d.square(tech.VIA1, bl_cx, contact_y, tech.VIA_SIZE, "BL")
        d.rect(tech.METAL2, bl_x0, 0, bl_x0 + tech.MX_WIDTH, height, "BL")
        # VSS: from the row's centre contact down to the rail.
        d.rect(tech.METAL1, centre - c / 2, ce, centre, contact_y + c / 2 + tech.M1_ENDCAP_CONT, "VSS")

        # PMOS row Activ: Q region, pu channel, VDD region.
        narrow_p = h_pq > self.pu_w
        d.rect(tech.ACTIV, pq_c0 - ce, yp0, pd_x0 - (pe if narrow_p else 0), yp0 + h_pq)
        d.rect(tech.ACTIV, pd_x0 - pe, yp0, pd_x0 + self.pu_l + pe, yp0 + self.pu_w)
        d.rect(tech.ACTIV, pd_x0 + self.pu_l + (pe if narrow_p else 0), yp0, centre, yp0 + h_pq)
        d.contact(pq_c0 + c / 2, p_contact_y, "Q")
        d.contact(centre, p_contact_y, "VDD")
        psd_x0 = pq_c0 - ce - tech.PSD_ENCL_PACTIV_NW
        psd_y0 = min(yp0 - tech.PSD_ENCL_PACTIV_NW, yp0 - tech.PSD_ENCL_PGATE)
        d.rect(tech.PSD, psd_x0, psd_y0, centre, psd_top)
        nw_x0 = pq_c0 - ce - tech.NW_ENCL_PACTIV
        d.rect(tech.NWELL, nw_x0, yp0 - tech.NW_ENCL_PACTIV, centre, height, "VDD")

        # Q: one Metal1 stub from the NMOS drain to the PMOS drain, then track A to the right gate.
        stub_x0 = min(q_c0, pq_c0)
        stub_x1 = max(q_c0, pq_c0) + c
        d.rect(tech.METAL1, stub_x0, contact_y - c / 2 - tech.M1_ENDCAP_CONT, stub_x1,
               p_contact_y + c / 2 + tech.M1_ENDCAP_CONT, "Q")
        # Gate contact of the right half's gate line (net Q), mirrored later: here the left gate
        # line (net QB) is contacted on track B, reached by QB's Metal1 from the right.
        gate_c0 = stub_x1 + tech.M1_SPACE + tech.M1_ENDCAP_CONT   # left end of QB's track B line
        d.rect(tech.GATPOLY, pd_x0, track_b - wl_pad / 2, gate_c0 + c + tech.CONT_ENCL_POLY, track_b + wl_pad / 2, "QB")
        d.contact(gate_c0 + c / 2, track_b, "QB")
        if gate_c0 + c + tech.CONT_ENCL_POLY > centre:
            raise ValueError(f"{self.name}: the gate contacts do not fit between the gate lines")
        # Track A (Q) runs from the stub to the centre and on into the mirrored half; track B (QB)
        # runs from the left gate contact to the centre.
        d.rect(tech.METAL1, stub_x0, track_a - c / 2, centre, track_a + c / 2, "Q")
        d.rect(tech.METAL1, gate_c0 - tech.M1_ENDCAP_CONT, track_b - c / 2, centre, track_b + c / 2, "QB")

        # NWell tie and VDD rail along the top edge; VDD from the PMOS row's centre contact up.
        ntap_x0 = nw_x0 + tech.NW_ENCL_NTAP
        d.rect(tech.ACTIV, ntap_x0, ntap_y0, centre, ntap_top, "VDD")
        cx = centre
        while cx - c / 2 - ce >= ntap_x0 - 1e-9:
            d.contact(cx, ntap_y0 + region / 2, "VDD")
            cx -= c + tech.CONT_SPACE
        d.rect(tech.METAL1, 0, ntap_y0 + ce, centre, ntap_top - ce, "VDD")
        d.rect(tech.METAL1, centre - c / 2, p_contact_y - c / 2 - tech.M1_ENDCAP_CONT, centre, ntap_top - ce, "VDD")

        # The right half: the mirror image, with BL/BLB and Q/QB exchanged. Track A (Q) and track B
        # (QB) must not swap on the mirrored half, so they are drawn after the mirror, whole.
        d.mirrored_x(centre, {"BL": "BLB", "Q": "QB", "QB": "Q"})
        self._cross_coupling(d, centre, stub_x0, stub_x1, gate_c0, track_a, track_b, pd_x0, wl_pad)

        # Word-line stack from poly to Metal3 on the left side only. A second stack on the right
        # would stand 0.11 um from the next column's (V1.b, V2.b); in the array the poly runs on
        # through the cell edge, so the right pass gate is fed from the neighbour's stack.
        via_cx = island_x0 + island_w / 2
        d.rect(tech.GATPOLY, via_cx - wl_pad / 2, wl_y0, via_cx + wl_pad / 2, wl_pad_y1, "WL")
        d.contact(via_cx, wl_cy, "WL")
        d.rect(tech.METAL1, via_cx - wl_pad / 2, wl_cy - 0.16, via_cx + wl_pad / 2, wl_cy + 0.16, "WL")
        d.square(tech.VIA1, via_cx, wl_cy, tech.VIA_SIZE, "WL")
        d.rect(tech.METAL2, island_x0, wl_cy - 0.33, island_x0 + island_w, wl_cy + 0.33, "WL")
        d.square(tech.VIA2, via_cx, wl_cy, tech.VIA_SIZE, "WL")

        # Ports, each labelled on its metal in this cell.
        d.pin("Metal2", bl_x0, height - 0.4, bl_x0 + tech.MX_WIDTH, height, "BL")
        d.pin("Metal2", width - bl_x0 - tech.MX_WIDTH, height - 0.4, width - bl_x0, height, "BLB")
        d.pin("Metal3", 0, wl_cy - tech.MX_WIDTH / 2, 0.6, wl_cy + tech.MX_WIDTH / 2, "WL")
        d.pin("Metal1", width / 2 - 0.3, ntap_y0 + ce, width / 2 + 0.3, ntap_top - ce, "VDD")
        d.pin("Metal1", width / 2 - 0.3, ce, width / 2 + 0.3, region - ce, "VSS")
        d.pin("Metal1", stub_x0, track_a - c / 2 - 0.3, stub_x1, track_a - c / 2, "Q")
        d.pin("Metal1", width - stub_x1, track_a - c / 2 - 0.3, width - stub_x0, track_a - c / 2, "QB")
        return d

    def _cross_coupling(self, d: Drawing, centre: float, stub_x0: float, stub_x1: float, gate_c0: float,
                        track_a: float, track_b: float, pd_x0: float, wl_pad: float) -> None:
        """The mirror made each half's tracks cross the centre line with the other half's names:
        remove the mirrored track pieces and draw the two tracks and the right gate contact."""
        width = 2 * centre
        c = tech.CONT_SIZE
        keep = []
        for shape in d.rects:
            mirrored_track = shape.layer == tech.METAL1 and shape.x0 >= centre - 1e-9 and \
                abs(shape.y1 - shape.y0 - c) < 1e-6 and (
                abs((shape.y0 + shape.y1) / 2 - track_a) < 1e-6 or abs((shape.y0 + shape.y1) / 2 - track_b) < 1e-6)
            mirrored_gate = shape.x0 >= centre - 1e-9 and shape.layer in (tech.GATPOLY, tech.CONT) and \
                abs((shape.y0 + shape.y1) / 2 - track_b) < 1e-6
            if not (mirrored_track or mirrored_gate):
                keep.append(shape)
        d.rects = keep
        # Q's track A: from the left stub to the right gate contact (the mirror of the left one, on
        # track A). QB's track B: from the right stub to the left gate contact.
        right_c1 = width - gate_c0
        d.rect(tech.GATPOLY, right_c1 - c - tech.CONT_ENCL_POLY, track_a - wl_pad / 2, width - pd_x0, track_a + wl_pad / 2, "Q")
        d.contact(right_c1 - c / 2, track_a, "Q")
        d.rect(tech.METAL1, stub_x0, track_a - c / 2, right_c1 + tech.M1_ENDCAP_CONT, track_a + c / 2, "Q")
        d.rect(tech.METAL1, gate_c0 - tech.M1_ENDCAP_CONT, track_b - c / 2, width - stub_x0, track_b + c / 2, "QB")
