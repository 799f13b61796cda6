"""libas_write_drv: the write driver of one data bit, with its own well ties."""

from __future__ import annotations

import dataclasses
from typing import Literal

from .. import tech
from ..devices import BRIDGE_HEIGHT, BRIDGE_INSET, FieldError, Mos, Tap, Terminals, check_width, subckt
from ..layout import Drawing, Rect

CELL = "libas_write_drv"
PORTS = ("DIN", "WE", "DL", "DLB", "NBL", "VDDP", "VSS")

# Four bit-cell column pitches (libas_bitcell is 3.36 um wide).
PITCH_WIDTH = 13.44

# A line that lands a via: the cut plus V1.c (Vn.c) on its two long sides.
LINE = tech.VIA_SIZE + 2 * tech.VIA_ENCL
# The same line's end beyond a cut's centre: half the cut plus the endcap rule (V1.c1, Vn.c1).
LINE_END = tech.VIA_SIZE / 2 + tech.VIA_ENDCAP
# Metal2 pad of a Via1 and Via2 stack: the endcap on every side, and tall enough for M2.d.
STACK_PAD_W = tech.VIA_SIZE + 2 * tech.VIA_ENDCAP
STACK_PAD_H = tech.snap(max(STACK_PAD_W, tech.MX_AREA / STACK_PAD_W + tech.GRID / 2))
# Track pitch in the channel: line plus Mx.b.
TRACK_PITCH = LINE + tech.MX_SPACE

# Length of the port shapes of DIN and WE along y from the bottom edge.
PIN_LENGTH = 0.5

Side = Literal["left", "right"]


@dataclasses.dataclass(frozen=True)
class Column:
    """One column of the floorplan: a PMOS over an NMOS, drawn with source (left net) and drain
    (right net) as given. out: the strip that joins a track through Metal3, on which both devices
    are aligned, so that the PMOS and NMOS strips of that net sit at one x."""

    p: Mos
    n: Mos
    out: Side


@dataclasses.dataclass(frozen=True)
class WriteDrv:
    wd_n_w: float = 1.0      # pd_dl, pd_dlb: the pull-downs to NBL
    wd_p_w: float = 0.5      # hold_dl, hold_dlb: the hold PMOS to VDDP
    logic_p_w: float = 0.3   # PMOS of the inverters and NANDs
    logic_n_w: float = 0.3   # NMOS of the DIN inverter and the NANDs
    gate_n_w: float = 0.15   # NMOS of the pull inverters, source on NBL
    l: float = 0.13          # every device
    name: str = CELL

    def __post_init__(self) -> None:
        for field in ("wd_n_w", "wd_p_w", "logic_p_w", "logic_n_w", "gate_n_w"):
            check_width(self.name, field, getattr(self, field), tech.MOS_MIN_W)
        check_width(self.name, "l", self.l, tech.MOS_MIN_L)

    # Schematic --------------------------------------------------------------------------------
    def devices(self) -> list[Mos]:
        lp, ln, l = self.logic_p_w, self.logic_n_w, self.l
        return [
            # DIN inverter
            Mos("din_inv_p", "pmos", lp, l, "din_n", "DIN", "VDDP", "VDDP"),
            Mos("din_inv_n", "nmos", ln, l, "din_n", "DIN", "VSS", "VSS"),

            # dl_pull_n = NAND(WE, din_n)
            Mos("dl_nand_p1", "pmos", lp, l, "dl_pull_n", "din_n", "VDDP", "VDDP"),
            Mos("dl_nand_p2", "pmos", lp, l, "dl_pull_n", "WE", "VDDP", "VDDP"),
            Mos("dl_nand_n1", "nmos", ln, l, "dl_pull_n", "din_n", "dl_nand_mid", "VSS"),
            Mos("dl_nand_n2", "nmos", ln, l, "dl_nand_mid", "WE", "VSS", "VSS"),

            # dlb_pull_n = NAND(WE, DIN)
            Mos("dlb_nand_p1", "pmos", lp, l, "dlb_pull_n", "DIN", "VDDP", "VDDP"),
            Mos("dlb_nand_p2", "pmos", lp, l, "dlb_pull_n", "WE", "VDDP", "VDDP"),
            Mos("dlb_nand_n1", "nmos", ln, l, "dlb_pull_n", "DIN", "dlb_nand_mid", "VSS"),
            Mos("dlb_nand_n2", "nmos", ln, l, "dlb_nand_mid", "WE", "VSS", "VSS"),

            # Pull inverters from VDDP to NBL. Their NMOS source is on NBL so that the idle
            # pull-down's gate follows NBL below ground, and that pull-down stays off in the boost.
            Mos("dl_pull_inv_p", "pmos", lp, l, "dl_pull", "dl_pull_n", "VDDP", "VDDP"),
            Mos("dl_pull_inv_n", "nmos", self.gate_n_w, l, "dl_pull", "dl_pull_n", "NBL", "VSS"),
            Mos("dlb_pull_inv_p", "pmos", lp, l, "dlb_pull", "dlb_pull_n", "VDDP", "VDDP"),
            Mos("dlb_pull_inv_n", "nmos", self.gate_n_w, l, "dlb_pull", "dlb_pull_n", "NBL", "VSS"),

            # Line drivers
            Mos("pd_dl", "nmos", self.wd_n_w, l, "DL", "dl_pull", "NBL", "VSS"),
            Mos("pd_dlb", "nmos", self.wd_n_w, l, "DLB", "dlb_pull", "NBL", "VSS"),
            Mos("hold_dl", "pmos", self.wd_p_w, l, "DL", "dlb_pull_n", "VDDP", "VDDP"),
            Mos("hold_dlb", "pmos", self.wd_p_w, l, "DLB", "dl_pull_n", "VDDP", "VDDP"),
        ]

    def spice(self) -> str:
        title = (f"{self.name}: write driver of one data bit (WE = 1 pulls DL for DIN = 0, DLB for DIN = 1, "
                 "to NBL, and holds the other line at VDDP), written by libas from its design fields")
        return subckt(title, self.name, PORTS, [device.spice() for device in self.devices()])

    # Layout -----------------------------------------------------------------------------------
    def _columns(self) -> list[Column]:
        """The nine columns left to right. Each device is given its left net as source and its right
        net as drain (LVS permutes source and drain), so that neighbours in a row meet on a shared
        net where they can."""
        by_name = {device.name: device for device in self.devices()}

        def placed(name: str, left: str, right: str) -> Mos:
            device = by_name[name]
            assert {left, right} == {device.s, device.d}, name
            return dataclasses.replace(device, s=left, d=right)

        return [
            Column(placed("din_inv_p", "VDDP", "din_n"), placed("din_inv_n", "VSS", "din_n"), "right"),
            Column(placed("dl_nand_p1", "dl_pull_n", "VDDP"), placed("dl_nand_n1", "dl_pull_n", "dl_nand_mid"),
                   "left"),
            Column(placed("dl_nand_p2", "VDDP", "dl_pull_n"), placed("dl_nand_n2", "dl_nand_mid", "VSS"), "right"),
            Column(placed("dl_pull_inv_p", "dl_pull", "VDDP"), placed("dl_pull_inv_n", "dl_pull", "NBL"), "left"),
            Column(placed("hold_dl", "VDDP", "DL"), placed("pd_dl", "NBL", "DL"), "right"),
            Column(placed("hold_dlb", "DLB", "VDDP"), placed("pd_dlb", "DLB", "NBL"), "left"),
            Column(placed("dlb_pull_inv_p", "VDDP", "dlb_pull"), placed("dlb_pull_inv_n", "NBL", "dlb_pull"), "right"),
            Column(placed("dlb_nand_p2", "dlb_pull_n", "VDDP"), placed("dlb_nand_n2", "VSS", "dlb_nand_mid"), "left"),
            Column(placed("dlb_nand_p1", "VDDP", "dlb_pull_n"), placed("dlb_nand_n1", "dlb_nand_mid", "dlb_pull_n"),
                   "right"),
        ]

    def drawing(self) -> Drawing:
        """Draw with the NMOS row's Activ bottom at y = 0, then move the whole so that the cell's
        lower-left corner is the origin."""
        d = Drawing(self.name)
        columns = self._columns()
        supplies = ("VDDP", "VSS")
        c, ce = tech.CONT_SIZE, tech.CONT_ENCL_ACTIV
        region = c + 2 * ce

        # Tracks from the bottom of the channel up. In the two line-driver columns the PMOS gate
        # reaches its track from above and the NMOS gate from below along the same x, so the hold
        # gates' tracks lie at least two above the pull signals'. Nets whose spans along x do not
        # overlap share a track.
        tracks: list[tuple[str, ...]] = [
            ("din_n", "dl_pull", "dlb_pull"), ("WE",), ("DIN",), ("dl_pull_n",), ("dlb_pull_n",),
        ]
        track_of = {net: index for index, nets in enumerate(tracks) for net in nets}
        # Metal3 lines edge to edge above the PMOS row, from the bottom up (DL under DLB, as in
        # libas_colmux4). NBL is lowest because its Metal3 rises from the pull-downs' strips into it.
        data_lines = ("NBL", "DL", "DLB")
        for col in columns:
            if col.p.g != col.n.g:
                assert track_of[col.p.g] - track_of[col.n.g] >= 2, f"{col.p.name}: gate lines of two nets would meet"

        # x: DIN and WE enter on Metal3 left of the devices; the first column keeps Mx.b from them.
        pin_x = {"DIN": tech.snap(LINE_END + tech.MX_SPACE / 2)}
        pin_x["WE"] = tech.snap(pin_x["DIN"] + TRACK_PITCH)
        slot = max(max(col.p.footprint()[0], col.n.footprint()[0]) for col in columns)
        pitch = tech.snap(slot + tech.ACT_SPACE)
        # Strip centre to Activ edge.
        strip_in = ce + c / 2
        x_first = tech.snap(max(pin_x["WE"] + LINE / 2 + tech.MX_SPACE + LINE / 2 - strip_in,
                                tech.NW_ENCL_PACTIV))

        def place(col: Column, device: Mos, index: int) -> float:
            x = x_first + index * pitch
            return x + slot - device.footprint()[0] if col.out == "right" else x

        # NMOS row at y = 0 with gate pads above; PMOS row later, gate pads below.
        n_terms: list[Terminals] = []
        for index, col in enumerate(columns):
            n_terms.append(col.n.draw(d, place(col, col.n, index), 0.0, gate_pad="top"))
        self._bridges(d, [col.n for col in columns], n_terms)

        # Via stacks (Via1 and Via2) on the NMOS output strips.
        def strip_centre(strip: Rect) -> tuple[float, float]:
            return tech.snap((strip.x0 + strip.x1) / 2), tech.snap((strip.y0 + strip.y1) / 2)

        n_stacks: dict[tuple[int, str], tuple[float, float, str]] = {}
        for index, (col, term) in enumerate(zip(columns, n_terms)):
            for side, strip, net in (("left", term.source, col.n.s), ("right", term.drain, col.n.d)):
                if net not in supplies and not self._bridged_only(columns, index, side, "n"):
                    n_stacks[(index, side)] = (*strip_centre(strip), net)
                    self._stack(d, strip, net)

        # Channel: the lowest track keeps Mx.b above the NMOS stacks' Metal2 pads, and its Via1
        # landings stay above the NMOS gate pads' row, so they keep M1.b from the NMOS strips.
        n_pad_top = max(cy + STACK_PAD_H / 2 for cx, cy, net in n_stacks.values())
        t0 = tech.snap(max(n_pad_top + tech.MX_SPACE + LINE / 2, max(term.gate.y0 for term in n_terms) + LINE_END))
        track_y = [tech.snap(t0 + k * TRACK_PITCH) for k in range(len(tracks))]
        # PMOS row: the Via1 landings on the top track stay under its gate pads' row, so they keep
        # M1.b from the PMOS strips; its stacks' Metal2 pads keep Mx.b above the top track. The
        # stacks' height in the row comes from a trial drawing of each PMOS at y = 0.
        gap = max(tech.CONT_POLY_SPACE_ACTIV - tech.CONT_ENCL_POLY,
                  tech.M1_SPACE - (tech.CONT_ENCL_ACTIV - tech.M1_ENDCAP_CONT))
        top_track = track_y[-1]
        lowest_pad = 0.0
        for col in columns:
            trial = col.p.draw(Drawing("trial"), 0.0, 0.0, gate_pad="bottom", well=False)
            for strip in (trial.source, trial.drain):
                lowest_pad = min(lowest_pad, strip_centre(strip)[1] - STACK_PAD_H / 2)
        y_p = tech.snap(max(top_track + LINE_END + gap,
                            top_track + LINE / 2 + tech.MX_SPACE - lowest_pad))
        p_terms: list[Terminals] = []
        start = len(d.rects)
        for index, col in enumerate(columns):
            p_terms.append(col.p.draw(d, place(col, col.p, index), y_p, gate_pad="bottom", well=False))
        psd_top = max(r.y1 for r in d.rects[start:] if r.layer == tech.PSD)
        self._bridges(d, [col.p for col in columns], p_terms, y_p)
        p_stacks: dict[tuple[int, str], tuple[float, float, str]] = {}
        for index, (col, term) in enumerate(zip(columns, p_terms)):
            for side, strip, net in (("left", term.source, col.p.s), ("right", term.drain, col.p.d)):
                if net not in supplies and not self._bridged_only(columns, index, side, "p"):
                    p_stacks[(index, side)] = (*strip_centre(strip), net)
                    self._stack(d, strip, net)
        p_pad_bottom = min(cy - STACK_PAD_H / 2 for cx, cy, net in p_stacks.values())
        assert p_pad_bottom - (top_track + LINE / 2) >= tech.MX_SPACE - 1e-9, "PMOS stacks too close to the channel"

        # Data lines above the PMOS stacks' Metal3.
        p_m3_top = max(cy + LINE_END for cx, cy, net in p_stacks.values())
        line_y = {net: tech.snap(p_m3_top + tech.MX_SPACE + LINE / 2 + k * TRACK_PITCH)
                  for k, net in enumerate(data_lines)}

        # Metal3 lines from the stacks to their tracks, one per column and side; where the PMOS and
        # the NMOS strip carry one net, one line joins both. DL and DLB go on from the PMOS stack
        # up to their Metal3 line on Metal2 (crossing the NBL line); NBL rises on Metal3 into its line.
        spans: dict[str, list[float]] = {}
        for key in sorted(set(n_stacks) | set(p_stacks)):
            ends = [stack for stack in (n_stacks.get(key), p_stacks.get(key)) if stack]
            nets = {net for cx, cy, net in ends}
            assert len(nets) == 1, f"column {key}: PMOS and NMOS strips of different nets on one Metal3 line"
            net = nets.pop()
            cx = ends[0][0]
            assert all(abs(e[0] - cx) < 1e-9 for e in ends)
            ys = [cy for _, cy, _ in ends]
            top = max(ys) + LINE_END
            if net == "NBL":
                # Into the line and no further, or it leaves a notch under the DL line (M3.b).
                top = line_y[net] + LINE / 2
            elif net in data_lines:
                top_stack = max(ys)
                d.rect(tech.METAL2, cx - LINE / 2, top_stack, cx + LINE / 2, line_y[net] + LINE_END, net)
                d.square(tech.VIA2, cx, line_y[net], tech.VIA_SIZE, net)
            else:
                ys.append(track_y[track_of[net]])
                top = max(ys) + LINE_END
                d.square(tech.VIA2, cx, track_y[track_of[net]], tech.VIA_SIZE, net)
                spans.setdefault(net, []).append(cx)
            d.rect(tech.METAL3, cx - LINE / 2, min(ys) - LINE_END, cx + LINE / 2, top, net)

        # Gates: Metal1 from the pad to the track, with a Via1 there. Where the PMOS and NMOS gates
        # of a column share a net, one line joins both pads.
        for index, (col, pt, nt) in enumerate(zip(columns, p_terms, n_terms)):
            for net, pads in ((col.p.g, [pt.gate, nt.gate]),) if col.p.g == col.n.g else (
                    (col.p.g, [pt.gate]), (col.n.g, [nt.gate])):
                centres = [tech.snap((p.x0 + p.x1) / 2) for p in pads]
                gx = tech.snap(sum(centres) / len(centres))
                ty = track_y[track_of[net]]
                # As wide as the landing, so that line, landing and pad leave no notch (M1.b).
                x0 = min(centres) - LINE / 2
                x1 = max(centres) + LINE / 2
                ys = [p.y0 for p in pads] + [p.y1 for p in pads] + [ty]
                d.rect(tech.METAL1, x0, min(ys), x1, max(ys), net)
                d.rect(tech.METAL1, gx - LINE / 2, ty - LINE_END, gx + LINE / 2, ty + LINE_END, net)
                d.square(tech.VIA1, gx, ty, tech.VIA_SIZE, net)
                spans.setdefault(net, []).append(gx)

        # Ntap above the PMOS row: Act.b from the PMOS Activ, pSD.d1 from their pSD, and its rail
        # M1.b above every strip that is not VDDP.
        p_activ_top = max(term.active.y1 for term in p_terms)
        p_activ_top = max(p_activ_top, y_p + max(col.p.footprint()[1] for col in columns))
        p_m1_top = max(max(strip.y1 for term, col in zip(p_terms, columns)
                           for strip, net in ((term.source, col.p.s), (term.drain, col.p.d)) if net != "VDDP"),
                       max(cy + LINE_END for cx, cy, net in p_stacks.values()))
        ntap_y0 = tech.snap(max(p_activ_top + tech.ACT_SPACE, psd_top + tech.PSD_SPACE_NACTIV_NW,
                                p_m1_top + tech.M1_SPACE - ce))
        p_x0 = min(term.active.x0 for term in p_terms)
        p_x1 = max(x_first + index * pitch + slot for index in range(len(columns)))
        nw_x0, nw_x1 = p_x0 - tech.NW_ENCL_PACTIV, p_x1 + tech.NW_ENCL_PACTIV
        width = tech.snap(nw_x1)
        if width > PITCH_WIDTH + 1e-9:
            # Nine device lengths side by side, so the gate length sets the width.
            raise FieldError(f"{self.name}.l = {self.l} um makes the cell {width:g} um wide, over the "
                             f"{PITCH_WIDTH} um of four bit-cell column pitches")
        ntap_x0, ntap_x1 = nw_x0 + tech.NW_ENCL_NTAP, nw_x1 - tech.NW_ENCL_NTAP
        Tap("ntap", tech.snap(ntap_x1 - ntap_x0), "VDDP").draw(d, ntap_x0, ntap_y0, well=False)
        vddp_rail = (ntap_y0 + ce, ntap_y0 + region - ce)
        d.rect(tech.NWELL, nw_x0, y_p - tech.NW_ENCL_PACTIV, nw_x1, ntap_y0 + region + tech.NW_ENCL_NTAP, "VDDP")
        for term, col in zip(p_terms, columns):
            for strip, net in ((term.source, col.p.s), (term.drain, col.p.d)):
                if net == "VDDP":
                    d.rect(tech.METAL1, strip.x0, strip.y0, strip.x1, vddp_rail[1], "VDDP")

        # Ptap under the NMOS row: its pSD pSD.d from the NMOS Activ and pSD.j from their gates, its
        # rail M1.b under every strip that is not VSS.
        n_m1_bottom = min(min(strip.y0 for term, col in zip(n_terms, columns)
                              for strip, net in ((term.source, col.n.s), (term.drain, col.n.d)) if net != "VSS"),
                          min(cy - LINE_END for cx, cy, net in n_stacks.values()))
        n_channel_bottom = min(term.active.y0 for term in n_terms)
        ptap_top = tech.snap(min(n_channel_bottom - tech.PSD_SPACE_NGATE - tech.PSD_ENCL_PTAP,
                                 0.0 - tech.PSD_SPACE_NACTIV - tech.PSD_ENCL_PTAP,
                                 n_m1_bottom - tech.M1_SPACE + ce))
        ptap_y0 = ptap_top - region
        e = tech.PSD_ENCL_PTAP
        bottom = ptap_y0 - e
        Tap("ptap", tech.snap(width - 2 * e), "VSS").draw(d, e, ptap_y0)
        vss_rail = (ptap_y0 + ce, ptap_y0 + region - ce)
        for term, col in zip(n_terms, columns):
            for strip, net in ((term.source, col.n.s), (term.drain, col.n.d)):
                if net == "VSS":
                    d.rect(tech.METAL1, strip.x0, vss_rail[0], strip.x1, strip.y1, "VSS")

        # DIN and WE: Metal3 from the bottom edge up to their tracks.
        for net, x in pin_x.items():
            ty = track_y[track_of[net]]
            d.rect(tech.METAL3, x - LINE / 2, bottom, x + LINE / 2, ty + LINE_END, net)
            d.square(tech.VIA2, x, ty, tech.VIA_SIZE, net)
            spans.setdefault(net, []).append(x)

        # Metal2 tracks: each net from its first to its last via.
        track_rects: dict[str, tuple[float, float, float, float]] = {}
        for net, xs in spans.items():
            ty = track_y[track_of[net]]
            track_rects[net] = (min(xs) - LINE_END, ty - LINE / 2, max(xs) + LINE_END, ty + LINE / 2)
            d.rect(tech.METAL2, *track_rects[net], net)
        for index, nets in enumerate(tracks):
            segs = sorted(track_rects[net][0:3:2] for net in nets if net in track_rects)
            for (a0, a1), (b0, b1) in zip(segs, segs[1:]):
                assert b0 - a1 >= tech.MX_SPACE - 1e-9, f"track {index}: {nets} overlap"

        # Move the cell to the origin and add the ports.
        dx, dy = 0.0, -bottom
        moved = Drawing(self.name)
        for r in d.rects:
            moved.rect(r.layer, r.x0 + dx, r.y0 + dy, r.x1 + dx, r.y1 + dy, r.net)
        for net, y in line_y.items():
            moved.pin("Metal3", 0.0, y - LINE / 2 + dy, width, y + LINE / 2 + dy, net)
        for net, x in pin_x.items():
            moved.pin("Metal3", x - LINE / 2, 0.0, x + LINE / 2, PIN_LENGTH, net, direction="INPUT")
        moved.pin("Metal1", 0.0, vddp_rail[0] + dy, width, vddp_rail[1] + dy, "VDDP", use="POWER")
        moved.pin("Metal1", 0.0, vss_rail[0] + dy, width, vss_rail[1] + dy, "VSS", use="GROUND")
        return moved

    @staticmethod
    def _bridged_only(columns: list[Column], index: int, side: str, row: str) -> bool:
        """A strip needs no stack when its net reaches the channel through a bridged neighbour (a
        NAND's middle node, or a pull inverter's NBL source beside its pull-down's)."""
        col = columns[index]
        device = col.p if row == "p" else col.n
        net = device.s if side == "left" else device.d
        if net in ("dl_nand_mid", "dlb_nand_mid"):
            return True
        if net == "NBL":
            return not device.name.startswith("pd_")
        return False

    @staticmethod
    def _bridges(d: Drawing, row: list[Mos], terms: list[Terminals], y: float = 0.0) -> None:
        """Metal1 bridges between neighbours whose facing strips carry one net."""
        for left, right, lt, rt in zip(row, row[1:], terms, terms[1:]):
            if left.d == right.s:
                d.rect(tech.METAL1, lt.drain.x0, y + BRIDGE_INSET, rt.source.x1, y + BRIDGE_INSET + BRIDGE_HEIGHT,
                       left.d)

    @staticmethod
    def _stack(d: Drawing, strip: Rect, net: str) -> None:
        """Via1 and Via2 at the centre of one strip: the strip widened to V1.c along its whole
        length (a shorter landing would leave a notch under M1.b beside a bridge), and a Metal2
        pad that meets M2.d."""
        cx, cy = tech.snap((strip.x0 + strip.x1) / 2), tech.snap((strip.y0 + strip.y1) / 2)
        d.rect(tech.METAL1, cx - LINE / 2, min(strip.y0, cy - LINE_END), cx + LINE / 2, max(strip.y1, cy + LINE_END),
               net)
        d.square(tech.VIA1, cx, cy, tech.VIA_SIZE, net)
        d.rect(tech.METAL2, cx - STACK_PAD_W / 2, cy - STACK_PAD_H / 2, cx + STACK_PAD_W / 2, cy + STACK_PAD_H / 2,
               net)
        d.square(tech.VIA2, cx, cy, tech.VIA_SIZE, net)
