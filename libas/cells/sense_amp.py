"""libas_sense_amp: latch sense amplifier of one data bit."""

from __future__ import annotations

import dataclasses
import math
from typing import Literal

from .. import tech
from ..devices import BRIDGE_HEIGHT, Mos, Tap, Terminals, check_width, subckt
from ..layout import Drawing, Rect

CELL = "libas_sense_amp"
PORTS = ("DL", "DLB", "SEN", "DOUT", "VDDP", "VSS")
# Left-half nets and their names on the mirror side
MIRRORED = {"DL": "DLB", "S": "SB", "SB": "S", "dout_dummy": "DOUT", "dout_mid_dummy": "dout_mid",
            "sen_n_dummy": "sen_n"}
WIDTHS = ("latch_n_w", "latch_p_w", "tail_w", "iso_w", "buf_p_w", "buf_n_w", "en_p_w", "en_n_w", "sen_inv_p_w",
          "sen_inv_n_w")

# Four bit-cell column pitches (libas_bitcell is 3.36 um wide): one sense amplifier per data bit.
PITCH_WIDTH = 4 * 3.36

# Signal lines on Metal2 and Metal3: the via pad's side, so a line encloses its cuts by the endcap
# rule (V1.c1, V2.c1) on every side.
LINE = tech.VIA_SIZE + 2 * tech.VIA_ENDCAP
# Two Metal2 tracks a line and a space apart (M2.b).
TRACK_PITCH = LINE + tech.MX_SPACE
# Half a Via1 cut plus its Metal1 enclosure across the line (V1.c): how far a cut's centre stays
# inside the end of a Metal1 strap along its length.
VIA_INSET = tech.VIA_SIZE / 2 + tech.VIA_ENCL
# Gap from the DL landing out to the dummy gate (and from DLB to the output gate): M1.b and a margin.
BUFFER_GAP = 0.40
# Metal2 over the dummy gate's output via: the least length of a line that meets M2.d.
DUMMY_LINE = tech.snap(math.ceil(tech.MX_AREA / LINE / tech.GRID) * tech.GRID)
# The sen_n lines on Metal2 are the cut plus V1.c wide, narrower than LINE, so that they keep M2.b from
# DL or DLB on one side and from a CSEL line of the column group that can pass on the other.
SEN_N_LINE = tech.VIA_SIZE + 2 * tech.VIA_ENCL
# Height of the Metal1 under the Via1 on a SEN inverter's drain: the strip alone is short of M1.d.
INV_LANDING = tech.snap(math.ceil(tech.M1_AREA / LINE / (2 * tech.GRID)) * 2 * tech.GRID)
# Length of the port shapes along the edge they sit on.
PIN_LENGTH = 0.5


@dataclasses.dataclass(frozen=True)
class SenseAmp:
    latch_n_w: float = 0.6
    latch_p_w: float = 0.3
    tail_w: float = 1.0
    iso_w: float = 0.5
    buf_p_w: float = 0.6
    buf_n_w: float = 0.3
    en_p_w: float = 0.6
    en_n_w: float = 0.3
    sen_inv_p_w: float = 0.3
    sen_inv_n_w: float = 0.3
    l: float = 0.13
    latch_l: float = 0.13
    name: str = CELL

    def __post_init__(self) -> None:
        for field in WIDTHS:
            check_width(self.name, field, getattr(self, field), tech.MOS_MIN_W)
        for field in ("l", "latch_l"):
            check_width(self.name, field, getattr(self, field), tech.MOS_MIN_L)

    # Schematic --------------------------------------------------------------------------------
    def devices(self) -> list[Mos]:
        return [
            Mos("latch_p_s", "pmos", self.latch_p_w, self.latch_l, "S", "SB", "VDDP", "VDDP"),
            Mos("latch_n_s", "nmos", self.latch_n_w, self.latch_l, "S", "SB", "tail", "VSS"),
            Mos("latch_p_sb", "pmos", self.latch_p_w, self.latch_l, "SB", "S", "VDDP", "VDDP"),
            Mos("latch_n_sb", "nmos", self.latch_n_w, self.latch_l, "SB", "S", "tail", "VSS"),
            Mos("tail", "nmos", self.tail_w, self.l, "tail", "SEN", "VSS", "VSS"),
            Mos("iso_dl", "pmos", self.iso_w, self.l, "S", "SEN", "DL", "VDDP"),
            Mos("iso_dlb", "pmos", self.iso_w, self.l, "SB", "SEN", "DLB", "VDDP"),
            # DOUT = NOR(SB, sen_n): 0 while SEN = 0, SB inverted once SEN = 1.
            Mos("buf_p", "pmos", self.buf_p_w, self.l, "DOUT", "SB", "dout_mid", "VDDP"),
            Mos("en_p", "pmos", self.en_p_w, self.l, "dout_mid", "sen_n", "VDDP", "VDDP"),
            Mos("buf_n", "nmos", self.buf_n_w, self.l, "DOUT", "SB", "VSS", "VSS"),
            Mos("en_n", "nmos", self.en_n_w, self.l, "DOUT", "sen_n", "VSS", "VSS"),
            Mos("sen_inv_p", "pmos", self.sen_inv_p_w, self.l, "sen_n", "SEN", "VDDP", "VDDP"),
            Mos("sen_inv_n", "nmos", self.sen_inv_n_w, self.l, "sen_n", "SEN", "VSS", "VSS"),
            # The same gate again on S, with its own SEN inverter and its output left open, so that S
            # carries the load that the output gate puts on SB, Miller charge included.
            Mos("dummy_p", "pmos", self.buf_p_w, self.l, "dout_dummy", "S", "dout_mid_dummy", "VDDP"),
            Mos("dummy_en_p", "pmos", self.en_p_w, self.l, "dout_mid_dummy", "sen_n_dummy", "VDDP", "VDDP"),
            Mos("dummy_n", "nmos", self.buf_n_w, self.l, "dout_dummy", "S", "VSS", "VSS"),
            Mos("dummy_en_n", "nmos", self.en_n_w, self.l, "dout_dummy", "sen_n_dummy", "VSS", "VSS"),
            Mos("dummy_sen_inv_p", "pmos", self.sen_inv_p_w, self.l, "sen_n_dummy", "SEN", "VDDP", "VDDP"),
            Mos("dummy_sen_inv_n", "nmos", self.sen_inv_n_w, self.l, "sen_n_dummy", "SEN", "VSS", "VSS"),
        ]

    def spice(self) -> str:
        title = (f"{self.name}: latch sense amplifier with PMOS input isolation, fired by SEN = 1; "
                 "DOUT = 0 while SEN = 0, then 1 when DL > DLB; written by libas from its design fields")
        return subckt(title, self.name, PORTS, [device.spice() for device in self.devices()])

    # Layout -----------------------------------------------------------------------------------
    def _mos(self, name: str, left: str, right: str) -> Mos:
        """The device as drawn: Mos draws its source on the left, so the left net is given as source
        (the channel is symmetric; LVS permutes source and drain)."""
        device = next(m for m in self.devices() if m.name == name)
        assert {left, right} == {device.s, device.d}, name
        return dataclasses.replace(device, s=left, d=right)

    def drawing(self) -> Drawing:
        """Draw with the PMOS row's Activ bottom at y = 0 and iso_dl's Activ at x = 0, then move
        the whole so that the cell's lower-left corner is the origin."""
        d = Drawing(self.name)
        m1s, m1w = tech.M1_SPACE, tech.M1_SPACE_WIDE

        iso = self._mos("iso_dl", "DL", "S")
        lp = self._mos("latch_p_s", "S", "VDDP")
        ln = self._mos("latch_n_s", "S", "tail")
        tail = self._mos("tail", "VSS", "tail")
        # The dummy output gate is drawn on the left half; its mirror image drives DOUT.
        dp = self._mos("dummy_p", "dout_dummy", "dout_mid_dummy")
        dn = self._mos("dummy_n", "dout_dummy", "VSS")
        ep = self._mos("dummy_en_p", "VDDP", "dout_mid_dummy")
        en = self._mos("dummy_en_n", "dout_dummy", "VSS")
        ip = self._mos("dummy_sen_inv_p", "sen_n_dummy", "VDDP")
        # Turned a quarter, VSS below its gate
        inv_n = next(m for m in self.devices() if m.name == "dummy_sen_inv_n")

        # The gap between the rows: each row's gate pads face it, and two Via1 a track pitch apart
        # land on the two gate straps that join the pads.
        pad_reach = -_probe(lp, "bottom").gate.y0     # footprint bottom to the far side of its gate pad
        gap = max(2 * (pad_reach - tech.CONT_SIZE - 2 * tech.CONT_ENCL_POLY) + TRACK_PITCH + 2 * VIA_INSET,
                  tech.NW_ENCL_PACTIV + tech.NW_SPACE_NACTIV, 2 * pad_reach)
        gap = tech.snap(gap)
        y_n = -gap                                   # top of the NMOS row's footprints

        # Left half: iso_dl, latch_p_s above latch_n_s on one gate line.
        x_iso = 0.0
        t_iso = iso.draw(d, x_iso, 0.0, gate_pad="top", well=False)
        x_lp = x_iso + iso.footprint()[0] + tech.ACT_SPACE
        t_lp = lp.draw(d, x_lp, 0.0, gate_pad="bottom", well=False)
        gate_x = (t_lp.gate.x0 + t_lp.gate.x1) / 2
        x_ln = tech.snap(x_lp + _gate_offset(lp) - _gate_offset(ln))
        t_ln = ln.draw(d, x_ln, y_n - ln.footprint()[1], gate_pad="top")
        centre = tech.snap(max(x_lp + lp.footprint()[0], x_ln + ln.footprint()[0]) + tech.ACT_SPACE / 2)

        # The latch gate (net SB on this half): one poly line and one Metal1 strap from pad to pad.
        _join_gates(d, t_lp, t_ln, lp, "SB")
        strap = d.rect(tech.METAL1, t_lp.gate.x0, t_ln.gate.y0, t_lp.gate.x1, t_lp.gate.y1, "SB")

        # Node S: the bridge from iso_dl's drain to latch_p_s's source, and a column down to
        # latch_n_s's source, M1.e clear of the gate strap.
        bridge = d.rect(tech.METAL1, t_iso.drain.x0, t_lp.source.y0, t_lp.source.x1,
                        t_lp.source.y0 + BRIDGE_HEIGHT, "S")
        column = d.rect(tech.METAL1, t_iso.drain.x0, t_ln.source.y0, strap.x0 - m1w, bridge.y1, "S")
        d.rect(tech.METAL1, column.x0, t_ln.source.y0, t_ln.source.x1, t_ln.source.y1, "S")
        assert column.x1 - column.x0 >= LINE - 1e-9, "the S column is too narrow for its Via1"

        # SEN: Via1 on iso_dl's gate pad; the Metal2 line between the two pads comes after the mirror.
        sen_x = (t_iso.gate.x0 + t_iso.gate.x1) / 2
        sen_y = (t_iso.gate.y0 + t_iso.gate.y1) / 2
        d.via(1, sen_x, sen_y, "SEN")

        # DL: a Metal1 stub from iso_dl's source strip out to a Via1 that keeps M2.b from the SEN
        # via's pad; the Metal2 line from there to the top edge comes once the top is known.
        dl_x = tech.snap(sen_x - LINE - tech.MX_SPACE)
        dl_y = tech.snap((t_iso.active.y0 + t_iso.active.y1) / 2)
        landing = (LINE, tech.VIA_SIZE + 2 * tech.VIA_ENCL)
        d.via(1, dl_x, dl_y, "DL", lower=landing)
        d.rect(tech.METAL1, dl_x - LINE / 2, dl_y - landing[1] / 2, t_iso.source.x1, dl_y + landing[1] / 2, "DL")

        # The gate's S input, outside the DL landing: dummy_p in the PMOS row, dummy_n under it on
        # one gate line, S to its gate on Metal1 at the NMOS pads' height.
        core_x0 = min(r.x0 for r in d.rects if r.layer in (tech.METAL1, tech.METAL2, tech.ACTIV))
        x_dp = tech.snap(core_x0 - BUFFER_GAP - dp.footprint()[0])
        t_dp = dp.draw(d, x_dp, 0.0, gate_pad="bottom", well=False)
        x_dn = tech.snap(x_dp + _gate_offset(dp) - _gate_offset(dn))
        t_dn = dn.draw(d, x_dn, y_n - dn.footprint()[1], gate_pad="top")
        _join_gates(d, t_dp, t_dn, dp, "S")
        dummy_strap = d.rect(tech.METAL1, t_dp.gate.x0, t_dn.gate.y0, t_dp.gate.x1, t_dp.gate.y1, "S")
        d.rect(tech.METAL1, dummy_strap.x0, t_dn.gate.y0, column.x1, t_dn.gate.y1, "S")
        # Its output: a column M1.e clear of its gate strap joining the two drains, with the Via1
        # that DOUT leaves by on the mirror side.
        out_x1 = dummy_strap.x0 - m1w
        out_x0 = out_x1 - LINE
        d.rect(tech.METAL1, out_x0, t_dn.source.y0, out_x1, t_dp.source.y1, "dout_dummy")
        d.rect(tech.METAL1, out_x0, t_dn.source.y0, t_dn.source.x1, t_dn.source.y1, "dout_dummy")
        d.rect(tech.METAL1, out_x0, t_dp.source.y0, t_dp.source.x1, t_dp.source.y1, "dout_dummy")
        out_x = tech.snap((out_x0 + out_x1) / 2)
        out_y = tech.snap((t_dn.gate.y0 + t_dp.gate.y1) / 2)
        d.via(1, out_x, out_y, "dout_dummy", lower=landing)
        # The Metal2 over it: on the DOUT side the start of the line to the bottom edge, here the
        # least piece that meets M2.d.
        d.rect(tech.METAL2, out_x - LINE / 2, out_y + LINE / 2 - DUMMY_LINE, out_x + LINE / 2, out_y + LINE / 2,
               "dout_dummy")

        # dummy_en_p over dummy_p, pad on top
        # Its VDDP strip turns out to the output column's line and rises to the rail there, because
        # a strip carried up past its own gate pad would break M1.b.
        probe_ep = _probe(ep, "top")
        x_ep = tech.snap(x_dp + _gate_offset(dp) - _gate_offset(ep))
        y_ep = tech.snap(max(dp.footprint()[1] + tech.ACT_SPACE,
                             t_dp.active.y1 + 2 * tech.POLY_ENDCAP + tech.POLY_SPACE - probe_ep.active.y0,
                             t_dp.source.y1 + m1s - probe_ep.source.y0))
        t_ep = ep.draw(d, x_ep, y_ep, gate_pad="top", well=False)
        d.rect(tech.METAL1, min(t_dp.drain.x0, t_ep.drain.x0), t_dp.drain.y0, max(t_dp.drain.x1, t_ep.drain.x1),
               t_ep.drain.y1, "dout_mid_dummy")
        d.rect(tech.METAL1, out_x0, t_ep.source.y0, t_ep.source.x1, t_ep.source.y1, "VDDP")
        assert out_x1 + m1s <= t_ep.gate.x0 + 1e-9, "the VDDP column is too close to dummy_en_p's gate pad"

        # dummy_sen_inv_p over iso_dl, sharing its SEN pad
        probe_ip = _probe(ip, "bottom")
        x_ip = tech.snap(x_iso + _gate_offset(iso) - _gate_offset(ip))
        t_ip = ip.draw(d, x_ip, tech.snap(t_iso.gate.y0 - probe_ip.gate.y0), gate_pad="bottom", well=False)
        assert x_ep + ep.footprint()[0] + tech.ACT_SPACE <= x_ip + 1e-9, "the SEN inverter's PMOS meets dummy_en_p"

        # sen_n_dummy across to dummy_en_p's pad, down on Metal2 beside DL
        route = d.rect(tech.METAL1, t_ep.gate.x0, t_ep.gate.y0, t_ip.source.x1, t_ep.gate.y1, "sen_n_dummy")
        d.rect(tech.METAL1, t_ip.source.x0, t_ip.source.y0, t_ip.source.x1, route.y1, "sen_n_dummy")
        assert route.y0 >= max(t_ep.drain.y1, t_ip.active.y1) + m1s - 1e-9, "the sen_n route is too low"
        sen_n_x = tech.snap(dl_x - TRACK_PITCH)
        sen_n_top = tech.snap((route.y0 + route.y1) / 2)
        assert sen_n_x - LINE / 2 >= out_x + LINE / 2 + tech.MX_SPACE - 1e-9
        d.via(1, sen_n_x, sen_n_top, "sen_n_dummy", lower=landing, upper=(SEN_N_LINE, LINE))

        # dummy_en_n under dummy_n, pad below
        # VSS leaves its strip sideways to a drop clear of the pad, for the same reason as VDDP above.
        probe_en = _probe(en, "bottom")
        x_en = tech.snap(x_dn + _gate_offset(dn) - _gate_offset(en))
        y_en = tech.snap(min(t_dn.active.y0 - 2 * tech.POLY_ENDCAP - tech.POLY_SPACE - probe_en.active.y1,
                             y_n - dn.footprint()[1] - tech.ACT_SPACE - en.footprint()[1]))
        t_en = en.draw(d, x_en, y_en, gate_pad="bottom")
        for lower, upper, net in ((t_en.source, t_dn.source, "dout_dummy"), (t_en.drain, t_dn.drain, "VSS")):
            d.rect(tech.METAL1, min(lower.x0, upper.x0), lower.y0, max(lower.x1, upper.x1), upper.y1, net)
        vss_x0 = tech.snap(t_en.gate.x1 + m1s)
        vss_x1 = vss_x0 + tech.M1_WIDTH
        vss_jog = d.rect(tech.METAL1, t_en.drain.x0, t_en.drain.y0, vss_x1, t_en.drain.y0 + tech.M1_WIDTH, "VSS")
        en_x = tech.snap((t_en.gate.x0 + t_en.gate.x1) / 2)
        en_y = tech.snap((t_en.gate.y0 + t_en.gate.y1) / 2)
        d.via(1, en_x, en_y, "sen_n_dummy")
        d.rect(tech.METAL2, en_x - LINE / 2, en_y - LINE / 2, sen_n_x + SEN_N_LINE / 2, en_y + LINE / 2, "sen_n_dummy")

        # The right half is the mirror image: DL becomes DLB, S and SB change places, and the
        # dummy becomes the output gate on SB.
        d.mirrored_x(centre, MIRRORED)

        def mx(x: float) -> float:
            return tech.snap(2 * centre - x)

        # tail between latch_n_s and latch_n_sb.
        tail_bridge = d.rect(tech.METAL1, t_ln.drain.x0, t_ln.drain.y0, mx(t_ln.drain.x0),
                             t_ln.drain.y0 + BRIDGE_HEIGHT, "tail")

        # Crossing on Metal2: S from the left column to the right gate strap, SB a track pitch
        # higher from the right column to the left gate strap.
        s_y = tech.snap(t_ln.gate.y0 + VIA_INSET)
        sb_y = tech.snap(s_y + TRACK_PITCH)
        assert sb_y <= t_lp.gate.y1 - VIA_INSET + 1e-9
        column_x = tech.snap((column.x0 + column.x1) / 2)
        for x in (column_x, mx(gate_x)):
            d.via(1, x, s_y, "S", lower=landing)
        for x in (gate_x, mx(column_x)):
            d.via(1, x, sb_y, "SB", lower=landing)
        d.rect(tech.METAL2, column_x - LINE / 2, s_y - LINE / 2, mx(gate_x) + LINE / 2, s_y + LINE / 2, "S")
        d.rect(tech.METAL2, gate_x - LINE / 2, sb_y - LINE / 2, mx(column_x) + LINE / 2, sb_y + LINE / 2, "SB")
        # A supply line a track pitch beyond each track, over the same span: each track then has the
        # other on one side and a quiet line on the other. Unshielded, the upper track faced the SEN
        # line above the PMOS row alone (Magic's sidewall halo is 8 um) and, in a scratch extraction and
        # run made while drawing (not kept), took 0.075 fF more of SEN
        # than the lower one; SEN's rising edge then pushed the extracted latch's trip point beyond
        # DL - DLB = +10 mV (tt, 27 C). VDDP above, on the VDDP strap between the latch's PMOS; VSS
        # below (drawn once the substrate tie is placed), down to the tie at both sides.
        vddp_shield_y = tech.snap(sb_y + TRACK_PITCH)
        vss_shield_y = tech.snap(s_y - TRACK_PITCH)
        # Short isolation devices bring the SEN Via1 on their gate pads down beside the VDDP shield's
        # ends: there the shield stops M2.b short of them.
        shield_x0 = column_x - LINE / 2
        if sen_y - LINE / 2 < vddp_shield_y + LINE / 2 + tech.MX_SPACE - 1e-9:
            shield_x0 = max(shield_x0, sen_x + LINE / 2 + tech.MX_SPACE)
        d.rect(tech.METAL2, shield_x0, vddp_shield_y - LINE / 2, mx(shield_x0), vddp_shield_y + LINE / 2, "VDDP")
        d.via(1, centre, vddp_shield_y, "VDDP", lower=landing)
        # The VDDP strap (drawn once the rail is placed) reaches down to this Via1, M1.b above the
        # latch's gate pads.
        vddp_y0 = min(t_lp.drain.y0, vddp_shield_y - landing[1] / 2)
        assert vddp_y0 >= t_lp.gate.y1 + m1s - 1e-9, "the VDDP shield's Via1 is too close to the latch's gate pads"

        # Tail device across the centre line under the NMOS row, its gate along x: VSS below it, tail
        # above it, a SEN pad at each end, so that latch_n_s and latch_n_sb see the same tail. Act.b
        # from the row's Activ, Gat.d between the row's gate end caps and its Activ, and M1.b from the
        # row's lowest Metal1 of other nets above it (strips reach below the Activ for M1.d).
        probe_t = _draw_across(Drawing("probe"), tail, centre, 0.0)
        row_bottom = min(t_ln.active.y0, y_n - ln.footprint()[1])
        reach = (probe_t.pads[0].x0 - m1s, probe_t.pads[1].x1 + m1s)
        row_m1_bottom = min(r.y0 for r in d.rects if r.layer == tech.METAL1 and r.net != "tail"
                            and r.x1 > reach[0] and r.x0 < reach[1])
        row_space = max(tech.ACT_SPACE, tech.POLY_ENDCAP + tech.POLY_SPACE_ACTIV)
        tail_y = tech.snap(min(row_bottom - row_space - probe_t.height,
                               row_m1_bottom - m1s - max(probe_t.drain.y1, probe_t.pads[0].y1)))
        t_tail = _draw_across(d, tail, centre, tail_y)
        # Its drain strip up into the tail bridge.
        d.rect(tech.METAL1, max(t_tail.drain.x0, tail_bridge.x0), t_tail.drain.y0, min(t_tail.drain.x1, tail_bridge.x1),
               tail_bridge.y1, "tail")
        # SEN: Via1 on both gate pads, Metal2 between them, Via2 on the centre line to the spine.
        tail_gx, tail_gy = centre, t_tail.gate_y
        for pad in t_tail.pads:
            d.via(1, (pad.x0 + pad.x1) / 2, tail_gy, "SEN")
        d.rect(tech.METAL2, (t_tail.pads[0].x0 + t_tail.pads[0].x1) / 2 - LINE / 2, tail_gy - LINE / 2,
               (t_tail.pads[1].x0 + t_tail.pads[1].x1) / 2 + LINE / 2, tail_gy + LINE / 2, "SEN")
        d.via(2, tail_gx, tail_gy, "SEN")

        # SEN inverters' NMOS on the tail's gate line
        # They have no gate pads: the tail's GatPoly carries on past its pads into their gates.
        half = Drawing("half")
        inv_x = tech.snap(vss_x1 + m1s + LINE / 2)
        t_inv = _draw_across(half, inv_n, inv_x, tail_y, pads=())
        half.rect(tech.GATPOLY, t_inv.active.x1, t_inv.gate_y0, (t_tail.pads[0].x0 + t_tail.pads[0].x1) / 2,
                  t_inv.gate_y0 + inv_n.l, "SEN")
        inv_y = tech.snap((t_inv.drain.y0 + t_inv.drain.y1) / 2)
        half.via(1, inv_x, inv_y, "sen_n_dummy", lower=(LINE, INV_LANDING))
        half.rect(tech.METAL2, sen_n_x - SEN_N_LINE / 2, inv_y - LINE / 2, inv_x + LINE / 2, inv_y + LINE / 2,
                  "sen_n_dummy")
        half.rect(tech.METAL2, sen_n_x - SEN_N_LINE / 2, min(inv_y, en_y) - LINE / 2, sen_n_x + SEN_N_LINE / 2,
                  sen_n_top + LINE / 2, "sen_n_dummy")
        half.mirrored_x(centre, MIRRORED)
        d.rects.extend(half.rects)

        # pSD over the whole PMOS row: the devices' own pSD pieces would leave gaps under pSD.b.
        psd = [r for r in d.rects if r.layer == tech.PSD]
        d.rect(tech.PSD, min(r.x0 for r in psd), min(r.y0 for r in psd), max(r.x1 for r in psd),
               max(r.y1 for r in psd))
        psd_y1 = max(r.y1 for r in psd)
        p_top = max(t.active.y1 for t in (t_iso, t_lp, t_dp, t_ep, t_ip))
        p_m1_top = max(r.y1 for r in d.rects if r.layer == tech.METAL1 and r.y0 >= -1e-9)
        p_poly_top = max(r.y1 for r in d.rects if r.layer == tech.GATPOLY)

        # Cell edges in x: the NWell's NW.c around the outer P+ Activ, and everything drawn; the
        # drawing is symmetric about the centre line.
        x0 = tech.snap(min(min(r.x0 for r in d.rects), t_dp.active.x0 - tech.NW_ENCL_PACTIV))
        x1 = mx(x0)

        # NWell tie along the top: Act.b from the PMOS Activ, pSD.d1 from the pSD, Gat.d from the
        # poly, and its rail M1.b above the isolation gate pads.
        ce = tech.CONT_ENCL_ACTIV
        region = tech.CONT_SIZE + 2 * ce
        ntap_y0 = tech.snap(max(p_top + tech.ACT_SPACE, psd_y1 + tech.PSD_SPACE_NACTIV_NW,
                                p_poly_top + tech.POLY_SPACE_ACTIV, p_m1_top + m1s - ce))
        ntap_x0 = x0 + tech.NW_ENCL_NTAP
        ntap_x1 = x1 - tech.NW_ENCL_NTAP
        Tap("ntap", ntap_x1 - ntap_x0, "VDDP").draw(d, ntap_x0, ntap_y0, well=False)
        ntap_rail = d.rect(tech.METAL1, ntap_x0, ntap_y0 + ce, ntap_x1, ntap_y0 + region - ce, "VDDP")
        # The SEN line over the isolation gates keeps M2.b above the VDDP shield.
        sen_line_y = max(sen_y, vddp_shield_y + TRACK_PITCH)
        top = max(tech.snap(ntap_y0 + region + tech.NW_ENCL_NTAP), tech.snap(sen_line_y + LINE / 2))
        d.rect(tech.NWELL, x0, -tech.NW_ENCL_PACTIV, x1, top, "VDDP")
        # VDDP down from the rail into latch_p_s's and latch_p_sb's strips, the enable PMOS and the
        # SEN inverters' PMOS.
        d.rect(tech.METAL1, t_lp.drain.x0, vddp_y0, mx(t_lp.drain.x0), ntap_rail.y1, "VDDP")
        for x in (out_x0, mx(out_x1)):
            d.rect(tech.METAL1, x, t_ep.source.y0, x + LINE, ntap_rail.y1, "VDDP")
        for xa, xb in ((t_ip.drain.x0, t_ip.drain.x1), (mx(t_ip.drain.x1), mx(t_ip.drain.x0))):
            d.rect(tech.METAL1, xa, t_ip.drain.y0, xb, ntap_rail.y1, "VDDP")

        # SEN on Metal2 between the two isolation gates, and on Metal3 down the centre line to the
        # tail gate. Where the isolation devices are short, the line rises from their gate pads' Via1.
        for x in (sen_x, mx(sen_x)):
            d.rect(tech.METAL2, x - LINE / 2, sen_y - LINE / 2, x + LINE / 2, sen_line_y + LINE / 2, "SEN")
        d.rect(tech.METAL2, sen_x - LINE / 2, sen_line_y - LINE / 2, mx(sen_x) + LINE / 2, sen_line_y + LINE / 2, "SEN")
        d.via(2, centre, sen_line_y, "SEN")
        d.rect(tech.METAL3, tail_gx - LINE / 2, tail_gy - LINE / 2, tail_gx + LINE / 2, sen_line_y + LINE / 2, "SEN")

        # DL and DLB on Metal2 up to the top edge.
        d.rect(tech.METAL2, dl_x - LINE / 2, dl_y - LINE / 2, dl_x + LINE / 2, top, "DL")
        d.rect(tech.METAL2, mx(dl_x) - LINE / 2, dl_y - LINE / 2, mx(dl_x) + LINE / 2, top, "DLB")

        # Substrate tie along the bottom: its rail M1.b under the lowest other Metal1, its Activ
        # Act.b and Gat.d from the tail's Activ and gate pad, its pSD pSD.j from the tail's gate
        # and pSD.d from every N+ Activ.
        low_m1 = min(r.y0 for r in d.rects if r.layer == tech.METAL1 and r.net != "VSS")
        low_poly = min(r.y0 for r in d.rects if r.layer == tech.GATPOLY)
        n_act = min(t.active.y0 for t in (t_tail, t_ln, t_dn, t_en, t_inv))
        ptap_top = min(low_m1 - m1s + ce, n_act - tech.ACT_SPACE, low_poly - tech.POLY_SPACE_ACTIV,
                       t_tail.gate_y0 - tech.PSD_SPACE_NGATE - tech.PSD_ENCL_PTAP,
                       n_act - tech.PSD_SPACE_NACTIV - tech.PSD_ENCL_PTAP)
        ptap_y0 = tech.snap(ptap_top - region)
        e = tech.PSD_ENCL_PTAP
        Tap("ptap", x1 - x0 - 2 * e, "VSS").draw(d, x0 + e, ptap_y0)
        ptap_rail = d.rect(tech.METAL1, x0 + e, ptap_y0 + ce, x1 - e, ptap_y0 + region - ce, "VSS")
        bottom = tech.snap(ptap_y0 - e)
        # The tail's and the output gates' sources down to the rail.
        d.rect(tech.METAL1, t_tail.source.x0, ptap_rail.y0, t_tail.source.x1, t_tail.source.y1, "VSS")
        for xa, xb in ((vss_x0, vss_x1), (mx(vss_x1), mx(vss_x0))):
            d.rect(tech.METAL1, xa, ptap_rail.y0, xb, vss_jog.y1, "VSS")
        for xa, xb in ((t_inv.source.x0, t_inv.source.x1), (mx(t_inv.source.x1), mx(t_inv.source.x0))):
            d.rect(tech.METAL1, xa, ptap_rail.y0, xb, t_inv.source.y1, "VSS")
        # The VSS shield, and its drops to the substrate tie's rail at both sides, M2.b beyond the
        # ends of the SEN line across the tail.
        rail_y = (ptap_rail.y0 + ptap_rail.y1) / 2
        drop_x = tech.snap(min(column_x, (t_tail.pads[0].x0 + t_tail.pads[0].x1) / 2 - LINE - tech.MX_SPACE))
        d.rect(tech.METAL2, drop_x - LINE / 2, vss_shield_y - LINE / 2, mx(drop_x) + LINE / 2, vss_shield_y + LINE / 2,
               "VSS")
        for x in (drop_x, mx(drop_x)):
            d.rect(tech.METAL2, x - LINE / 2, rail_y - LINE / 2, x + LINE / 2, vss_shield_y + LINE / 2, "VSS")
            d.via(1, x, rail_y, "VSS", lower=landing)
        # SEN and DOUT on Metal2 down to the bottom edge.
        d.rect(tech.METAL2, tail_gx - LINE / 2, bottom, tail_gx + LINE / 2, tail_gy + LINE / 2, "SEN")
        dout_x = mx(out_x)
        d.rect(tech.METAL2, dout_x - LINE / 2, bottom, dout_x + LINE / 2, out_y + LINE / 2, "DOUT")

        # Move the cell to the origin, then the ports: DL and DLB at the top edge, SEN and DOUT at
        # the bottom edge, the supplies on their rails.
        dx, dy = -x0, -bottom
        moved = Drawing(d.name)
        for r in d.rects:
            moved.rect(r.layer, r.x0 + dx, r.y0 + dy, r.x1 + dx, r.y1 + dy, r.net)
        h = top + dy
        for net, x in (("DL", dl_x), ("DLB", mx(dl_x))):
            moved.pin("Metal2", x - LINE / 2 + dx, h - PIN_LENGTH, x + LINE / 2 + dx, h, net)
        moved.pin("Metal2", tail_gx - LINE / 2 + dx, 0.0, tail_gx + LINE / 2 + dx, PIN_LENGTH, "SEN", direction="INPUT")
        moved.pin("Metal2", dout_x - LINE / 2 + dx, 0.0, dout_x + LINE / 2 + dx, PIN_LENGTH, "DOUT", direction="OUTPUT")
        moved.pin("Metal1", ntap_rail.x0 + dx, ntap_rail.y0 + dy, ntap_rail.x1 + dx, ntap_rail.y1 + dy, "VDDP",
                  use="POWER")
        moved.pin("Metal1", ptap_rail.x0 + dx, ptap_rail.y0 + dy, ptap_rail.x1 + dx, ptap_rail.y1 + dy, "VSS",
                  use="GROUND")
        return moved


@dataclasses.dataclass(frozen=True)
class _Across:
    """Metal1 pads of a transistor drawn with its gate along x (see _draw_across)."""

    source: Rect                # strip over the contacts below the gate
    drain: Rect                 # strip over the contacts above the gate
    pads: tuple[Rect, ...]      # gate pads beyond the left and the right end of the Activ, as drawn
    active: Rect
    gate_y0: float
    gate_y: float               # the gate's centre line
    height: float               # of the Activ


def _draw_across(d: Drawing, device: Mos, cx: float, y0: float,
                 pads: tuple[Literal["left", "right"], ...] = ("left", "right")) -> _Across:
    """One transistor turned a quarter: the channel w wide along x, centred on x = cx, its Activ from
    y = y0 up; source contacts below the gate, drain contacts above, and a gate contact pad beyond
    each end of the Activ named in pads (an end without one gets the end cap alone). The rules are
    those of Mos.draw (libas.devices lacks this orientation)."""
    c, ce = tech.CONT_SIZE, tech.CONT_ENCL_ACTIV
    region = c + 2 * ce
    narrow = device.w < region - 1e-9
    # As in Mos.draw: where the Activ widens for the contacts, the wide part keeps Gat.d from the gate.
    to_gate = max(tech.CONT_SPACE_GATE, tech.POLY_SPACE_ACTIV + ce) if narrow else tech.CONT_SPACE_GATE
    side = to_gate + c + ce
    height = tech.snap(2 * side + device.l)
    ax0 = tech.snap(cx - device.w / 2)
    active = d.rect(tech.ACTIV, ax0, y0, ax0 + device.w, y0 + height)
    wide = max(device.w, region)
    wx0 = tech.snap(cx - wide / 2)
    wx1 = wx0 + wide
    gy0, gy1 = y0 + side, y0 + side + device.l
    if narrow:
        d.rect(tech.ACTIV, wx0, y0, wx1, gy0 - tech.POLY_SPACE_ACTIV)
        d.rect(tech.ACTIV, wx0, gy1 + tech.POLY_SPACE_ACTIV, wx1, y0 + height)
    pitch = c + tech.CONT_SPACE
    count = max(1, int((wide - 2 * ce - c) / pitch + 1e-9) + 1)
    span = (count - 1) * pitch
    first = tech.snap((wx0 + wx1) / 2 - span / 2)
    strips = []
    for cy, net in ((y0 + ce + c / 2, device.s), (y0 + height - ce - c / 2, device.d)):
        for n in range(count):
            d.contact(first + n * pitch, cy, net)
        strips.append(d.rect(tech.METAL1, first - c / 2 - tech.M1_ENDCAP_CONT, cy - c / 2,
                             first + span + c / 2 + tech.M1_ENDCAP_CONT, cy + c / 2, net))
    # Gate pads: Cnt.e from the Activ, and their Metal1 M1.b beyond the strips' ends.
    pad = c + 2 * tech.CONT_ENCL_POLY
    gate_y = tech.snap((gy0 + gy1) / 2)
    right = tech.snap(max(wx1 + tech.CONT_POLY_SPACE_ACTIV + c / 2, strips[0].x1 + tech.M1_SPACE + pad / 2))
    left = tech.snap(2 * cx - right)
    gx0 = left - pad / 2 if "left" in pads else ax0 - tech.POLY_ENDCAP
    gx1 = right + pad / 2 if "right" in pads else ax0 + device.w + tech.POLY_ENDCAP
    d.rect(tech.GATPOLY, gx0, gy0, gx1, gy1, device.g)
    drawn = []
    for side, px in (("left", left), ("right", right)):
        if side not in pads:
            continue
        d.rect(tech.GATPOLY, px - pad / 2, gate_y - pad / 2, px + pad / 2, gate_y + pad / 2, device.g)
        d.contact(px, gate_y, device.g)
        drawn.append(d.rect(tech.METAL1, px - pad / 2, gate_y - pad / 2, px + pad / 2, gate_y + pad / 2, device.g))
    return _Across(strips[0], strips[1], tuple(drawn), active, gy0, gate_y, height)


def _join_gates(d: Drawing, upper: Terminals, lower: Terminals, device: Mos, net: str) -> None:
    """GatPoly from the lower device's top gate pad to the upper device's bottom pad (the two on one
    gate line), as wide as the wider of pad and gate, so that a gate longer than the pad leaves no
    notch under Gat.b."""
    gx0 = upper.active.x0 + _gate_offset(device)
    d.rect(tech.GATPOLY, min(upper.gate.x0, gx0), lower.gate.y1, max(upper.gate.x1, gx0 + device.l), upper.gate.y0,
           net)


def _probe(device: Mos, pad: Literal["top", "bottom"]) -> Terminals:
    """The device's Metal1 pads when drawn at the origin, to place it before it is drawn."""
    return device.draw(Drawing("probe"), 0.0, 0.0, gate_pad=pad, well=False)


def _gate_offset(device: Mos) -> float:
    """From the left edge of the device's Activ to its gate's left edge."""
    return device.gate_to_contact() + tech.CONT_SIZE + tech.CONT_ENCL_ACTIV
