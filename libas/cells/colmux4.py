"""libas_colmux4: 4:1 column mux of one data bit."""

from __future__ import annotations

import dataclasses
from typing import Literal

from .. import tech
from ..devices import FieldError, Mos, Tap, Terminals, check_width, subckt
from ..layout import Drawing, Rect

CELL = "libas_colmux4"
COLUMNS = 4
PORTS = tuple(f"{line}{i}" for i in range(COLUMNS) for line in ("BL", "BLB")) + \
    tuple(f"CSEL{i}" for i in range(COLUMNS)) + ("PRE_N", "DL", "DLB", "VDDP", "VSS")

# One column of libas_bitcell: its width at the design's sizes (3.36 um), the mux's pitch.
COLUMN_PITCH = 3.36
# libas_bitcell's BL Metal2 line, from the cell's left edge: its word-line island (x 0.04, 0.22 um
# wide) and M2.b beside it; BLB is its mirror about the column's centre line.
BL_X0 = 0.04 + 0.22 + tech.MX_SPACE
BLB_X0 = COLUMN_PITCH - BL_X0 - tech.MX_WIDTH


# Via landing on a 0.16 um source or drain strip: V1.c across it, V1.c1 along it.
VIA_LANDING = (tech.VIA_SIZE + 2 * tech.VIA_ENCL, tech.VIA_SIZE + 2 * tech.VIA_ENDCAP)
VIA_PAD = tech.VIA_SIZE + 2 * tech.VIA_ENDCAP
# Metal2 under a Via1-Via2 stack: the via pad lengthened to M2.d.
STACK_LENGTH = tech.snap(-(-tech.MX_AREA // (VIA_PAD * tech.GRID)) * tech.GRID)
# DL and DLB on Metal3: the via pad's side, under M3.e's 0.3 um.
DATA_LINE = VIA_PAD
# Length of a port shape along the edge it sits on.
PIN_LENGTH = 0.4
# DL and DLB stop half of M3.b short of each side, so that the data lines of two muxes placed side
# by side at the 13.44 um pitch keep M3.b and stay apart.
DATA_LINE_INSET = tech.MX_SPACE / 2
# Metal1 landing of a Via1 on a data-line precharge strip: V1.c across, long enough for M1.d.
STRIP_LANDING = (tech.VIA_SIZE + 2 * tech.VIA_ENCL,
                 tech.snap(-(-tech.M1_AREA // ((tech.VIA_SIZE + 2 * tech.VIA_ENCL) * tech.GRID)) * tech.GRID))


@dataclasses.dataclass(frozen=True)
class Colmux4:
    mux_n_w: float = 0.5
    mux_p_w: float = 0.5
    inv_p_w: float = 0.3
    inv_n_w: float = 0.3
    dl_pre_w: float = 0.4
    dl_eq_w: float = 0.3
    l: float = 0.13
    name: str = CELL

    def __post_init__(self) -> None:
        for field in ("mux_n_w", "mux_p_w", "inv_p_w", "inv_n_w", "dl_pre_w", "dl_eq_w"):
            check_width(self.name, field, getattr(self, field), tech.MOS_MIN_W)
        check_width(self.name, "l", self.l, tech.MOS_MIN_L)
        self._offsets()

    # Schematic --------------------------------------------------------------------------------
    def devices(self) -> list[Mos]:
        """Per column: the NMOS pair, the PMOS pair and the inverter. The mux devices' drain is the
        data line, their source the bitline. Then the data lines' precharge and equaliser on PRE_N."""
        devices = []
        for i in range(COLUMNS):
            bl, blb, csel, csel_n = f"BL{i}", f"BLB{i}", f"CSEL{i}", f"CSEL_N{i}"
            devices += [
                Mos(f"mux_n_bl{i}", "nmos", self.mux_n_w, self.l, "DL", csel, bl, "VSS"),
                Mos(f"mux_n_blb{i}", "nmos", self.mux_n_w, self.l, "DLB", csel, blb, "VSS"),
                Mos(f"mux_p_bl{i}", "pmos", self.mux_p_w, self.l, "DL", csel_n, bl, "VDDP"),
                Mos(f"mux_p_blb{i}", "pmos", self.mux_p_w, self.l, "DLB", csel_n, blb, "VDDP"),
                Mos(f"inv_n{i}", "nmos", self.inv_n_w, self.l, csel_n, csel, "VSS", "VSS"),
                Mos(f"inv_p{i}", "pmos", self.inv_p_w, self.l, csel_n, csel, "VDDP", "VDDP"),
            ]
        devices += [
            Mos("pre_dl", "pmos", self.dl_pre_w, self.l, "DL", "PRE_N", "VDDP", "VDDP"),
            Mos("pre_dlb", "pmos", self.dl_pre_w, self.l, "DLB", "PRE_N", "VDDP", "VDDP"),
            Mos("eq_dl", "pmos", self.dl_eq_w, self.l, "DLB", "PRE_N", "DL", "VDDP"),
        ]
        return devices

    def spice(self) -> str:
        title = (f"{self.name}: 4:1 column mux of one data bit (NMOS write pair on CSEL, PMOS read pair on "
                 "CSEL_N, local inverter on VDDP) and the data lines' precharge and equaliser on PRE_N, written "
                 "by libas from its design fields")
        return subckt(title, self.name, PORTS, [device.spice() for device in self.devices()])

    # Layout -----------------------------------------------------------------------------------
    def _slots(self) -> tuple[float, float, float]:
        """Activ lengths of the three slots of a slice (mux BL, inverter, mux BLB): the longer of
        the NMOS and the PMOS drawn in it, which share its gate line's x."""
        def length(w: float) -> float:
            return Mos("probe", "nmos", w, self.l, "d", "g", "s", "b").footprint()[0]
        mux = max(length(self.mux_n_w), length(self.mux_p_w))
        return mux, max(length(self.inv_n_w), length(self.inv_p_w)), mux

    def _offsets(self) -> list[float]:
        """Where each slice's devices start, from the slice's left edge: NW.c from the NWell's ends at
        the cell's edges, in equal steps between. Refuses sizes that leave less than Act.b between
        slices."""
        group = sum(self._slots()) + 2 * tech.ACT_SPACE
        first = tech.NW_ENCL_PACTIV
        last = COLUMN_PITCH - group - tech.NW_ENCL_PACTIV
        offsets = [tech.snap(first + (last - first) * i / (COLUMNS - 1)) for i in range(COLUMNS)]
        between = min(COLUMN_PITCH + b - a - group for a, b in zip(offsets, offsets[1:]))
        if last < 0 or between < tech.ACT_SPACE - 1e-9:
            raise FieldError(f"{self.name}: the devices at mux_n_w {self.mux_n_w}, mux_p_w {self.mux_p_w}, inv_n_w "
                             f"{self.inv_n_w}, inv_p_w {self.inv_p_w} and l {self.l} um do not fit a column pitch of "
                             f"{COLUMN_PITCH} um")
        return offsets

    def drawing(self) -> Drawing:
        """Draw with the NMOS row's Activ bottom at y = 0, then raise the whole so that the cell's
        lower-left corner is the origin."""
        d = Drawing(self.name)
        c, ce = tech.CONT_SIZE, tech.CONT_ENCL_ACTIV
        region = c + 2 * ce
        width = COLUMNS * COLUMN_PITCH
        pad = c + 2 * tech.CONT_ENCL_POLY

        def height(w: float) -> float:
            return max(w, region)

        def channel(w: float, y: float) -> tuple[float, float]:
            cy0 = tech.snap(y + (height(w) - w) / 2)
            return cy0, cy0 + w

        # Rows. The CSEL bar runs Gat.d over the NMOS row, thick enough to give the NMOS gates
        # their Gat.c; the PMOS row sits NW.d + NW.c above the NMOS row, and its gates' end caps
        # keep Gat.b from the bar.
        n_top = max(height(self.mux_n_w), height(self.inv_n_w))
        bar_n0 = n_top + tech.POLY_SPACE_ACTIV
        bar_n1 = max(bar_n0 + tech.POLY_WIDTH, n_top + tech.POLY_ENDCAP)
        y_p = tech.snap(max(n_top + tech.NW_SPACE_NACTIV + tech.NW_ENCL_PACTIV,
                            bar_n1 + tech.POLY_SPACE + tech.POLY_ENDCAP - (height(self.mux_p_w) - self.mux_p_w) / 2))
        p_top = y_p + max(height(self.mux_p_w), height(self.inv_p_w))
        # The CSEL_N bar keeps Gat.b from the end cap of the inverter's gate (net CSEL).
        inv_gate_top = channel(self.inv_p_w, y_p)[1] + tech.POLY_ENDCAP
        bar_p0 = tech.snap(max(inv_gate_top + tech.POLY_SPACE, p_top + tech.POLY_SPACE_ACTIV))
        bar_p1 = bar_p0 + tech.POLY_WIDTH
        cn_cy = bar_p0 + pad / 2                       # CSEL_N contact on the bar

        slots = self._slots()
        columns = []
        for i, offset in enumerate(self._offsets()):
            x0 = i * COLUMN_PITCH + offset
            centres = []
            for length in slots:
                centres.append(tech.snap(x0 + length / 2))
                x0 += length + tech.ACT_SPACE
            columns.append(self._column(d, i, centres, y_p, bar_n0, bar_n1, bar_p0, bar_p1, cn_cy))

        # Row-wide pSD and NWell, so that neighbouring slices' implants merge (pSD.b, NW.b). The pSD
        # runs to both sides, where it merges with a neighbouring mux's.
        psd = [r for r in d.rects if r.layer == tech.PSD]
        d.rect(tech.PSD, 0, min(r.y0 for r in psd), width, max(r.y1 for r in psd))
        psd_top = max(r.y1 for r in psd)

        # NWell tie and VDDP rail: Act.b over the PMOS row, pSD.d1 over its pSD, Gat.d over the
        # CSEL_N poly, and its rail M1.b over the Metal1 under the rail.
        poly_top = max(r.y1 for r in d.rects if r.layer == tech.GATPOLY)
        m1_top = max(r.y1 for r in d.rects if r.layer == tech.METAL1 and r.net != "VDDP")
        ntap_y0 = tech.snap(max(p_top + tech.ACT_SPACE, psd_top + tech.PSD_SPACE_NACTIV_NW, poly_top + tech.POLY_SPACE_ACTIV,
                                m1_top + tech.M1_SPACE - ce))
        Tap("ntap", width - 2 * tech.NW_ENCL_NTAP, "VDDP").draw(d, tech.NW_ENCL_NTAP, ntap_y0, well=False)
        vddp_rail = d.rect(tech.METAL1, 0, ntap_y0 + ce, width, ntap_y0 + region - ce, "VDDP")
        tie_top = ntap_y0 + region + tech.NW_ENCL_NTAP
        top, pre_n = self._data_line_precharge(d, columns[0], ntap_y0 + region, vddp_rail.y1)
        d.rect(tech.NWELL, 0, y_p - tech.NW_ENCL_PACTIV, width, top, "VDDP")

        # Substrate tie and VSS rail: its rail M1.b under the NMOS gate pads, its Activ Gat.d under
        # their poly and Cnt.e under their contacts, and its pSD pSD.j from the NMOS gates.
        m1_bottom = min(r.y0 for r in d.rects if r.layer == tech.METAL1 and r.net != "VSS")
        poly_bottom = min(r.y0 for r in d.rects if r.layer == tech.GATPOLY)
        cont_bottom = min(r.y0 for r in d.rects if r.layer == tech.CONT and r.y0 < 0)
        ptap_top = tech.snap(min(m1_bottom - tech.M1_SPACE + ce, poly_bottom - tech.POLY_SPACE_ACTIV,
                                 cont_bottom - tech.CONT_POLY_SPACE_ACTIV, -tech.ACT_SPACE,
                                 -tech.PSD_SPACE_NGATE - tech.PSD_ENCL_PTAP))
        ptap_y0 = ptap_top - region
        e = tech.PSD_ENCL_PTAP
        # The tie's Activ stops half of Act.b short of each side, so that it keeps Act.b from a
        # neighbouring mux's tie; its pSD runs to both sides.
        Tap("ptap", width - tech.ACT_SPACE, "VSS").draw(d, tech.ACT_SPACE / 2, ptap_y0)
        d.rect(tech.PSD, 0, ptap_y0 - e, width, ptap_top + e)
        vss_rail = d.rect(tech.METAL1, 0, ptap_y0 + ce, width, ptap_top - ce, "VSS")
        for column in columns:
            vss = column["vss"]
            d.rect(tech.METAL1, vss.x0, vss_rail.y0, vss.x1, vss.y1, "VSS")
            vddp = column["vddp"]
            d.rect(tech.METAL1, vddp.x0, vddp.y0, vddp.x1, vddp_rail.y1, "VDDP")
        bottom = ptap_y0 - e

        # DL and DLB on Metal3 across the cell at their vias (at the same y in every slice).
        mux_n_cy, mux_p_cy = columns[0]["via_y"]["DL"], columns[0]["via_y"]["DLB"]
        inset = DATA_LINE_INSET
        d.rect(tech.METAL3, inset, mux_n_cy - DATA_LINE / 2, width - inset, mux_n_cy + DATA_LINE / 2, "DL")
        d.rect(tech.METAL3, inset, mux_p_cy - DATA_LINE / 2, width - inset, mux_p_cy + DATA_LINE / 2, "DLB")

        # Bitlines: from their via on the PMOS row up, jogging under the NWell tie's edge onto the
        # bit cell's lines; CSEL from the bottom edge up to its via.
        jog = tie_top - PIN_LENGTH - tech.MX_WIDTH
        for i, column in enumerate(columns):
            for net, via_x, via_y, line_x0 in (
                    (f"BL{i}", column["bl_x"], column["via_y"]["BL"], i * COLUMN_PITCH + BL_X0),
                    (f"BLB{i}", column["blb_x"], column["via_y"]["BLB"], i * COLUMN_PITCH + BLB_X0)):
                w = tech.MX_WIDTH
                d.rect(tech.METAL2, via_x - w / 2, via_y, via_x + w / 2, jog + w, net)
                d.rect(tech.METAL2, min(via_x - w / 2, line_x0), jog, max(via_x + w / 2, line_x0 + w), jog + w, net)
                d.rect(tech.METAL2, line_x0, jog, line_x0 + w, top, net)
            gx, gy = column["csel_x"], column["csel_y"]
            d.rect(tech.METAL2, gx - tech.MX_WIDTH / 2, bottom, gx + tech.MX_WIDTH / 2, gy, f"CSEL{i}")

        raised = d.raised(-bottom)
        dy = -bottom
        h = top + dy
        for i, column in enumerate(columns):
            raised.pin("Metal2", i * COLUMN_PITCH + BL_X0, h - PIN_LENGTH, i * COLUMN_PITCH + BL_X0 + tech.MX_WIDTH, h,
                       f"BL{i}")
            raised.pin("Metal2", i * COLUMN_PITCH + BLB_X0, h - PIN_LENGTH, i * COLUMN_PITCH + BLB_X0 + tech.MX_WIDTH, h,
                       f"BLB{i}")
            gx = column["csel_x"]
            raised.pin("Metal2", gx - tech.MX_WIDTH / 2, 0, gx + tech.MX_WIDTH / 2, PIN_LENGTH, f"CSEL{i}",
                       direction="INPUT")
        raised.pin("Metal2", pre_n.x0, h - PIN_LENGTH, pre_n.x1, h, "PRE_N", direction="INPUT")
        for net, cy in (("DL", mux_n_cy), ("DLB", mux_p_cy)):
            raised.pin("Metal3", inset, cy - DATA_LINE / 2 + dy, inset + PIN_LENGTH, cy + DATA_LINE / 2 + dy, net)
        raised.pin("Metal1", 0, vddp_rail.y0 + dy, width, vddp_rail.y1 + dy, "VDDP", use="POWER")
        raised.pin("Metal1", 0, vss_rail.y0 + dy, width, vss_rail.y1 + dy, "VSS", use="GROUND")
        return raised

    def _column(self, d: Drawing, i: int, centres: list[float], y_p: float, bar_n0: float, bar_n1: float,
                bar_p0: float, bar_p1: float, cn_cy: float) -> dict:
        """One slice: six devices, the straps between the rows, both gate bars, and the vias of the
        bitlines, data lines and CSEL. Returns what the cell routes on to: the inverter's source
        strips, the places of the bitline vias and of the CSEL via, and the places of the data lines'
        stacks."""
        devices = {device.name[:-1]: device for device in self.devices()[6 * i:6 * i + 6]}
        c = tech.CONT_SIZE
        pad = c + 2 * tech.CONT_ENCL_POLY

        def place(name: str, slot: int, y: float, gate_pad: Literal["top", "bottom"], swap: bool = False,
                  padless: bool = False) -> Terminals:
            device = devices[name]
            if swap:
                # Drawn with the data line on the left; the channel is symmetric (LVS permutes).
                device = dataclasses.replace(device, s=device.d, d=device.s)
            x = tech.snap(centres[slot] - device.footprint()[0] / 2)
            if not padless:
                return device.draw(d, x, y, gate_pad=gate_pad, well=False)
            return _draw_padless(d, device, x, y, gate_pad)

        n_bl = place("mux_n_bl", 0, 0.0, "bottom")
        inv_n = place("inv_n", 1, 0.0, "top", padless=True)
        n_blb = place("mux_n_blb", 2, 0.0, "bottom", swap=True)
        p_bl = place("mux_p_bl", 0, y_p, "top")
        inv_p = place("inv_p", 1, y_p, "bottom", padless=True)
        p_blb = place("mux_p_blb", 2, y_p, "top", swap=True)
        csel, csel_n = f"CSEL{i}", f"CSEL_N{i}"

        # Straps across the gap: each NMOS terminal to the PMOS terminal over it.
        for lower, upper, net in ((n_bl.source, p_bl.source, f"BL{i}"), (n_bl.drain, p_bl.drain, "DL"),
                                  (inv_n.drain, inv_p.drain, csel_n), (n_blb.source, p_blb.source, "DLB"),
                                  (n_blb.drain, p_blb.drain, f"BLB{i}")):
            d.rect(tech.METAL1, min(lower.x0, upper.x0), lower.y0, max(lower.x1, upper.x1), upper.y1, net)

        # CSEL bar: the NMOS mux gates and the inverter's gate line in one poly.
        half = self.l / 2
        d.rect(tech.GATPOLY, centres[0] - half, bar_n0, centres[2] + half, bar_n1, csel)
        for slot, term in ((0, n_bl), (2, n_blb)):
            d.rect(tech.GATPOLY, centres[slot] - half, term.active.y1, centres[slot] + half, bar_n1, csel)
        d.rect(tech.GATPOLY, centres[1] - half, inv_n.active.y1, centres[1] + half, inv_p.active.y0, csel)

        # CSEL_N bar: the PMOS mux gates' pads carried up to it, and its contact on the inverter's drain.
        for term in (p_bl, p_blb):
            d.rect(tech.GATPOLY, term.gate.x0, term.gate.y0, term.gate.x1, bar_p1, csel_n)
        d.rect(tech.GATPOLY, centres[0] - half, bar_p0, centres[2] + half, bar_p1, csel_n)
        dx = tech.snap((inv_p.drain.x0 + inv_p.drain.x1) / 2)
        d.rect(tech.GATPOLY, dx - pad / 2, bar_p0, dx + pad / 2, bar_p0 + pad, csel_n)
        d.contact(dx, cn_cy, csel_n)
        d.rect(tech.METAL1, inv_p.drain.x0, inv_p.drain.y0, inv_p.drain.x1, cn_cy + c / 2 + tech.M1_ENDCAP_CONT,
               csel_n)

        # DL's Via1-Via2 stack on the NMOS row, reaching up along the strap for M2.d; DLB's on the
        # PMOS row, reaching down.
        via_y: dict[str, float] = {}
        stack_x: dict[str, float] = {}
        for term, row, sign, net in ((n_bl.drain, n_bl.active, 1, "DL"), (p_blb.source, p_blb.active, -1, "DLB")):
            x = tech.snap((term.x0 + term.x1) / 2)
            cy = _on_strip(term, tech.snap((row.y0 + row.y1) / 2))
            via_y[net], stack_x[net] = cy, x
            d.via(1, x, cy, net, lower=VIA_LANDING)
            d.via(2, x, cy, net)
            far = cy - sign * VIA_PAD / 2 + sign * STACK_LENGTH
            d.rect(tech.METAL2, x - VIA_PAD / 2, cy - sign * VIA_PAD / 2, x + VIA_PAD / 2, far, net)

        # Bitline vias on the PMOS row's outer strips.
        bl_x = tech.snap((p_bl.source.x0 + p_bl.source.x1) / 2)
        blb_x = tech.snap((p_blb.drain.x0 + p_blb.drain.x1) / 2)
        p_cy = tech.snap((p_bl.active.y0 + p_bl.active.y1) / 2)
        via_y["BL"] = _on_strip(p_bl.source, p_cy)
        via_y["BLB"] = _on_strip(p_blb.drain, p_cy)
        d.via(1, bl_x, via_y["BL"], f"BL{i}", lower=VIA_LANDING)
        d.via(1, blb_x, via_y["BLB"], f"BLB{i}", lower=VIA_LANDING)

        # CSEL's Via1 on the BL device's gate pad.
        gx = tech.snap((n_bl.gate.x0 + n_bl.gate.x1) / 2)
        gy = tech.snap((n_bl.gate.y0 + n_bl.gate.y1) / 2)
        d.via(1, gx, gy, csel, lower=(pad, pad))
        return {"vss": inv_n.source, "vddp": inv_p.source, "bl_x": bl_x, "blb_x": blb_x, "csel_x": gx, "csel_y": gy,
                "via_y": via_y, "stack_x": stack_x}

    # Data-line precharge ----------------------------------------------------------------------
    def _precharge_devices(self) -> tuple[Mos, Mos]:
        """pre_dl (pre_dlb is the same size) and eq_dl, as drawn in the row over the NWell tie."""
        devices = {device.name: device for device in self.devices()[6 * COLUMNS:]}
        return devices["pre_dl"], devices["eq_dl"]

    def _precharge_strips(self, dl_stack: float, dlb_stack: float) -> tuple[list[float], bool]:
        """x of the row's four contact columns (VDDP, DL, DLB, VDDP) over slice 0, and whether DLB's
        drop joins the DLB stack. DLB drops onto its stack where the stack stands short of BLB0's
        line by M2.b, and otherwise M2.b left of it to a Via2 of its own. DL is one equaliser to its
        left, where its drop passes between the two stacks."""
        c = tech.CONT_SIZE
        pre, eq = self._precharge_devices()
        pitch_pre = c + 2 * pre.gate_to_contact() + self.l
        pitch_eq = c + 2 * eq.gate_to_contact() + self.l
        half = tech.MX_WIDTH / 2
        dlb = tech.snap(min(dlb_stack, BLB_X0 - tech.MX_SPACE - half))
        joins = dlb + half > dlb_stack - VIA_PAD / 2 + 1e-9
        if not joins:
            dlb = tech.snap(min(dlb, dlb_stack - VIA_PAD / 2 - tech.MX_SPACE - half))
        dl = tech.snap(dlb - pitch_eq)
        assert dl - half - tech.MX_SPACE >= dl_stack + VIA_PAD / 2 - 1e-9, "DL's drop meets the DL stack"
        return [tech.snap(dl - pitch_pre), dl, dlb, tech.snap(dlb + pitch_pre)], joins

    def _data_line_precharge(self, d: Drawing, column: dict, tie_top: float, rail_top: float) -> tuple[float, Rect]:
        """pre_dl, eq_dl and pre_dlb on one Activ over the NWell tie of slice 0, gates joined by a
        PRE_N poly bar with its contact past the right end. Returns the cell's new top edge and the
        PRE_N Metal2 line, which runs up to it."""
        c, ce = tech.CONT_SIZE, tech.CONT_ENCL_ACTIV
        region = c + 2 * ce
        pad = c + 2 * tech.CONT_ENCL_POLY
        pre, eq = self._precharge_devices()
        xs, joins = self._precharge_strips(column["stack_x"]["DL"], column["stack_x"]["DLB"])
        parts = [(xs[0], xs[1], pre), (xs[1], xs[2], eq), (xs[2], xs[3], pre)]
        shared = [(pre.w,), (pre.w, eq.w), (eq.w, pre.w), (pre.w,)]

        # Row height: Act.b and pSD.d1 over the tie, Cnt.g from its contacts, Gat.d from its Activ
        # for the gates' end caps, and M1.b over the rail for the strips' landings.
        w_most = max(pre.w, eq.w)
        h_most = max(w_most, region)
        psd_half = max(h_most / 2 + tech.PSD_ENCL_PACTIV_NW, w_most / 2 + tech.PSD_ENCL_PGATE)
        end_cap = w_most / 2 + tech.POLY_ENDCAP
        pitch = c + tech.CONT_SPACE
        spans = [(Mos("probe", "pmos", min(w), self.l, "d", "g", "s", "b").contact_rows() - 1) * pitch for w in shared]
        landing = max(STRIP_LANDING[1], max(spans) + c + 2 * tech.M1_ENDCAP_CONT)
        yc = tech.snap(max(tie_top + tech.ACT_SPACE + h_most / 2, tie_top + tech.PSD_SPACE_NACTIV_NW + psd_half,
                           rail_top + tech.CONT_PSD_SPACE + psd_half, tie_top + tech.POLY_SPACE_ACTIV + end_cap,
                           rail_top + tech.M1_SPACE + landing / 2))

        # Activ: each device's channel between its two contact columns, widened to the contact
        # region where the channel is narrower. Where two widths meet, the wider channel stops at
        # the contacts' edge, so that it keeps Gat.d from the narrower device's gate.
        actives = []
        for k, (xa, xb, device) in enumerate(parts):
            y0 = tech.snap(yc - device.w / 2)
            left = ce if k == 0 or parts[k - 1][2].w >= device.w else 0.0
            right = ce if k == len(parts) - 1 or parts[k + 1][2].w >= device.w else 0.0
            actives.append(d.rect(tech.ACTIV, xa - c / 2 - left, y0, xb + c / 2 + right, y0 + device.w))
            if device.w < region - 1e-9:
                for x in (xa, xb):
                    y0 = tech.snap(yc - region / 2)
                    actives.append(d.rect(tech.ACTIV, x - c / 2 - ce, y0, x + c / 2 + ce, y0 + region))
        act_x0, act_x1 = min(r.x0 for r in actives), max(r.x1 for r in actives)
        act_top = max(r.y1 for r in actives)

        # Contacts and strips
        strips = []
        for x, span, net in zip(xs, spans, ("VDDP", "DL", "DLB", "VDDP")):
            first = tech.snap(yc - span / 2)
            rows = int(round(span / pitch)) + 1
            for k in range(rows):
                d.contact(x, first + k * pitch, net)
            strips.append(d.rect(tech.METAL1, x - c / 2, first - c / 2 - tech.M1_ENDCAP_CONT, x + c / 2,
                                 first + span + c / 2 + tech.M1_ENDCAP_CONT, net))

        # Gates and the PRE_N bar, Gat.d over the Activ, contacted past the right end.
        bar_y0 = tech.snap(act_top + tech.POLY_SPACE_ACTIV)
        bar_y1 = bar_y0 + tech.POLY_WIDTH
        gate_y0 = tech.snap(yc - end_cap)
        gates = [tech.snap(xa + c / 2 + device.gate_to_contact()) for xa, _, device in parts]
        for gx0 in gates:
            d.rect(tech.GATPOLY, gx0, gate_y0, gx0 + self.l, bar_y1, "PRE_N")
        px = tech.snap(max(strips[3].x1 + tech.M1_SPACE + pad / 2, act_x1 + tech.CONT_POLY_SPACE_ACTIV + c / 2,
                           act_x1 + tech.POLY_SPACE_ACTIV + pad / 2,
                           BLB_X0 + tech.MX_WIDTH + tech.MX_SPACE + tech.MX_WIDTH / 2))
        py = tech.snap((bar_y0 + bar_y1) / 2)
        d.rect(tech.GATPOLY, gates[0], bar_y0, px, bar_y1, "PRE_N")
        d.rect(tech.GATPOLY, px - pad / 2, py - pad / 2, px + pad / 2, py + pad / 2, "PRE_N")
        d.contact(px, py, "PRE_N")

        # pSD over the row (pSD.c, pSD.i), NWell edge NW.c over its Activ.
        psd = d.rect(tech.PSD, act_x0 - tech.PSD_ENCL_PACTIV_NW, yc - psd_half, act_x1 + tech.PSD_ENCL_PACTIV_NW,
                     yc + psd_half)
        top = tech.snap(max(act_top + tech.NW_ENCL_PACTIV, psd.y1, py + pad / 2))

        # VDDP strips down onto the rail; DL and DLB through Via1 onto Metal2 drops to their Metal3
        # lines, DLB's by way of its stack where the two meet.
        for strip in (strips[0], strips[3]):
            d.rect(tech.METAL1, strip.x0, rail_top - tech.M1_WIDTH, strip.x1, strip.y1, "VDDP")
        half = tech.MX_WIDTH / 2
        for x, net in ((xs[1], "DL"), (xs[2], "DLB")):
            d.rect(tech.METAL1, x - STRIP_LANDING[0] / 2, yc - landing / 2, x + STRIP_LANDING[0] / 2, yc + landing / 2, net)
            d.square(tech.VIA1, x, yc, tech.VIA_SIZE, net)
            low = column["via_y"][net]
            d.rect(tech.METAL2, x - half, low - VIA_PAD / 2, x + half, yc + VIA_PAD / 2, net)
        d.square(tech.VIA2, xs[1], column["via_y"]["DL"], tech.VIA_SIZE, "DL")
        if not joins:
            d.square(tech.VIA2, xs[2], column["via_y"]["DLB"], tech.VIA_SIZE, "DLB")

        # PRE_N: Via1 on the contact pad, Metal2 up to the top edge, long enough for M2.d.
        d.rect(tech.METAL1, px - pad / 2, py - pad / 2, px + pad / 2, py + pad / 2, "PRE_N")
        d.square(tech.VIA1, px, py, tech.VIA_SIZE, "PRE_N")
        least = tech.snap(-(-tech.MX_AREA // (tech.MX_WIDTH * tech.GRID)) * tech.GRID)
        line = d.rect(tech.METAL2, px - half, min(py - VIA_PAD / 2, top - least), px + half, top, "PRE_N")
        assert line.x1 + tech.MX_SPACE <= COLUMN_PITCH + BL_X0 + 1e-9, "the PRE_N line meets BL1"
        return top, line


def _on_strip(strip: Rect, cy: float) -> float:
    """A Via1 landing's centre at cy, or moved along the strip so that the landing stays within its
    ends: beyond them it would come nearer than M1.b to the gate pad that the strip ends short of."""
    half = VIA_LANDING[1] / 2
    return tech.snap(max(strip.y0 + half, min(cy, strip.y1 - half)))


def _draw_padless(d: Drawing, device: Mos, x: float, y: float, gate_pad: Literal["top", "bottom"]) -> Terminals:
    """A transistor whose gate is joined in poly by the cell: drawn as Mos draws it, less its gate
    pad (poly pad, contact and Metal1), so that its source and drain straps can pass where the pad
    was. The gate line is left as drawn; the cell carries it on."""
    scratch = Drawing(d.name)
    terms = device.draw(scratch, x, y, gate_pad=gate_pad, well=False)
    g = terms.gate
    gcx, gcy = (g.x0 + g.x1) / 2, (g.y0 + g.y1) / 2
    for r in scratch.rects:
        same = (r.x0, r.y0, r.x1, r.y1) == (g.x0, g.y0, g.x1, g.y1)
        if r.layer in (tech.GATPOLY, tech.METAL1) and same:
            continue
        if r.layer == tech.CONT and abs((r.x0 + r.x1) / 2 - gcx) < 1e-6 and abs((r.y0 + r.y1) / 2 - gcy) < 1e-6:
            continue
        d.rects.append(r)
    return terms

