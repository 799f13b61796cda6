"""libas_wl_drv: row periphery of one word line."""

from __future__ import annotations

import dataclasses
from typing import Literal

from .. import tech
from ..devices import BRIDGE_HEIGHT, BRIDGE_INSET, FieldError, Mos, Tap, Terminals, check_width, subckt
from ..layout import Drawing, Rect

CELL = "libas_wl_drv"
PORTS = ("RSEL", "SLEEP", "WL", "VDDP", "VWL", "VSS")

# One bit-cell row: the cell stands beside the array's row and must not be taller.
ROW_PITCH = 3.40
# Centre of the bit cell's Metal3 word line above its origin (libas_bitcell: ptap 0.30 um, the word
# line's poly 0.49 um up, its pad's centre 0.15 um higher); WL leaves on the same track.
WL_TRACK_Y = 0.64
WL_TRACK = 0.20



# Metal2 lines and stubs: a Via1 or Via2 cut with V1.c on both sides; the line runs on past the cut
# along its length, or ends VIA_ENDCAP beyond it.
M2_LINE = tech.VIA_SIZE + 2 * tech.VIA_ENCL
# Metal1 under a Via1 cut: V1.c1 along x, V1.c along y (a device's strip is only Cnt.a wide).
LANDING = (tech.VIA_SIZE + 2 * tech.VIA_ENDCAP, tech.VIA_SIZE + 2 * tech.VIA_ENCL)

# SEL_N line on Metal1 under the row: wide enough for M1.a, narrow enough to stay clear of M1.e.
SEL_N_LINE = 0.20

# Activ of the first device from the left edge; the VSS line on Metal2 sits over its source.
LEFT_MARGIN = 0.25
# Right of the SLEEP line: a neighbour's Metal2 at its own edge (the bit cell's word-line island
# sits 0.04 um in) keeps M2.b.
RIGHT_MARGIN = 0.20

# Length of the port shapes of RSEL and WL along the edge they sit on.
PIN_LENGTH = 0.5

WIDTH_FIELDS = ("sel_p_w", "sel_n_w", "drv_p_w", "drv_n_w", "clamp_w")


@dataclasses.dataclass(frozen=True)
class WlDrv:
    sel_p_w: float = 0.3
    sel_n_w: float = 0.3
    drv_p_w: float = 1.0
    drv_n_w: float = 0.5
    clamp_w: float = 0.3
    l: float = 0.13
    name: str = CELL

    def __post_init__(self) -> None:
        for field in WIDTH_FIELDS:
            check_width(self.name, field, getattr(self, field), tech.MOS_MIN_W)
        check_width(self.name, "l", self.l, tech.MOS_MIN_L)
        top = self.drawn_height()
        if top > ROW_PITCH + 1e-9:
            sizes = ", ".join(f"{field} = {getattr(self, field)} um" for field in WIDTH_FIELDS)
            raise FieldError(f"{self.name}: drawn {top:.3f} um tall, over the bit-cell row pitch of {ROW_PITCH} um "
                             f"({sizes}, l = {self.l} um)")

    # Schematic --------------------------------------------------------------------------------
    def devices(self) -> list[Mos]:
        return [
            Mos("sel_p", "pmos", self.sel_p_w, self.l, "SEL_N", "RSEL", "VDDP", "VDDP"),
            Mos("sel_n", "nmos", self.sel_n_w, self.l, "SEL_N", "RSEL", "VSS", "VSS"),
            # Body on VDDP, source on VWL: never forward-biased, because VWL stays under VDDP.
            Mos("drv_p", "pmos", self.drv_p_w, self.l, "WL", "SEL_N", "VWL", "VDDP"),
            Mos("drv_n", "nmos", self.drv_n_w, self.l, "WL", "SEL_N", "VSS", "VSS"),
            Mos("clamp", "nmos", self.clamp_w, self.l, "WL", "SLEEP", "VSS", "VSS"),
        ]

    def spice(self) -> str:
        title = (f"{self.name}: select inverter on VDDP, word-line driver on VWL, sleep clamp to VSS, "
                 "written by libas from its design fields")
        return subckt(title, self.name, PORTS, [device.spice() for device in self.devices()])

    # Layout -----------------------------------------------------------------------------------
    def _row(self) -> list[tuple[Mos, Literal["top", "bottom"]]]:
        """The devices left to right as drawn, each with the chain's left net as source (the
        channel is symmetric; LVS permutes source and drain) and its gate pad's side: RSEL and
        SLEEP above the row, SEL_N below."""
        by_name = {device.name: device for device in self.devices()}
        order = (("sel_n", "VSS", "top"), ("sel_p", "SEL_N", "top"), ("drv_p", "VWL", "bottom"),
                 ("drv_n", "WL", "bottom"), ("clamp", "VSS", "top"))
        row: list[tuple[Mos, Literal["top", "bottom"]]] = []
        for name, left, pad in order:
            device = by_name[name]
            right = device.d if device.s == left else device.s
            row.append((dataclasses.replace(device, s=left, d=right), pad))  # type: ignore[arg-type]
        return row

    def _place(self, d: Drawing, y: float) -> tuple[dict[str, Terminals], dict[str, float], list[Rect]]:
        """Draw the row with its Activ bottoms at y; the terminals, each device's Activ x0 by name,
        and the pSD of the two PMOS."""
        x = LEFT_MARGIN
        terminals: dict[str, Terminals] = {}
        x0: dict[str, float] = {}
        psd: list[Rect] = []
        previous = ""
        for device, pad in self._row():
            # Act.b between neighbours of one kind; NW.d and NW.c across the NWell's edge.
            if previous and (previous == "pmos") != (device.kind == "pmos"):
                x += tech.NW_SPACE_NACTIV + tech.NW_ENCL_PACTIV - tech.ACT_SPACE
            before = len(d.rects)
            x0[device.name] = x
            terminals[device.name] = device.draw(d, x, y, gate_pad=pad, well=False)
            if device.kind == "pmos":
                psd += [r for r in d.rects[before:] if r.layer == tech.PSD]
            x = tech.snap(x + device.footprint()[0] + tech.ACT_SPACE)
            previous = device.kind
        return terminals, x0, psd

    def _sel_n_line(self, t: dict[str, Terminals], d: Drawing) -> tuple[float, float, float, float]:
        """The SEL_N line under the row, from sel_n's drain to drv_n's gate pad: at the driver
        pads' foot, or lower, M1.b under every other net's Metal1 it passes."""
        x0, x1 = t["sel_n"].drain.x0, t["drv_n"].gate.x1
        others = [r.y0 for r in d.rects if r.layer == tech.METAL1 and r.net != "SEL_N" and r.x1 > x0 and r.x0 < x1]
        y1 = min(t["drv_p"].gate.y0, t["drv_n"].gate.y0, min(others) - tech.M1_SPACE)
        return x0, tech.snap(y1 - SEL_N_LINE), x1, tech.snap(y1)

    def _layout(self) -> Drawing:
        """Find the height of the row above the bottom edge from a first placement at y = 0, then
        draw the cell with its lower-left corner at the origin."""
        c, ce = tech.CONT_SIZE, tech.CONT_ENCL_ACTIV
        region = c + 2 * ce
        trial = Drawing(self.name)
        t, _, psd = self._place(trial, 0.0)
        line = self._sel_n_line(t, trial)
        nmos_gate_y0 = min(0.0 + (device.footprint()[1] - device.w) / 2 for device, _ in self._row())
        # The substrate tie's Activ top: M1.b from its rail to the SEL_N line, NW.f from the NWell,
        # pSD.b from the PMOS pSD, pSD.j from an NMOS gate and Gat.d from any poly.
        poly_y0 = min(r.y0 for r in trial.rects if r.layer == tech.GATPOLY)
        ptap_top = min(line[1] - tech.M1_SPACE + ce,
                       -tech.NW_ENCL_PACTIV - tech.NW_SPACE_PTAP,
                       min(r.y0 for r in psd) - tech.PSD_SPACE - tech.PSD_ENCL_PTAP,
                       nmos_gate_y0 - tech.PSD_SPACE_NGATE - tech.PSD_ENCL_PTAP,
                       poly_y0 - tech.POLY_SPACE_ACTIV)
        row_y = tech.snap(tech.PSD_ENCL_PTAP + region - ptap_top)

        d = Drawing(self.name)
        t, x0, psd = self._place(d, row_y)
        row = dict((device.name, device) for device, _ in self._row())
        line = self._sel_n_line(t, d)

        # Bridges between neighbours on one net: SEL_N (sel_n | sel_p), WL (drv_p | drv_n) and VSS
        # (drv_n | clamp).
        bridges: dict[str, Rect] = {}
        for left, right in (("sel_n", "sel_p"), ("drv_p", "drv_n"), ("drv_n", "clamp")):
            bridges[left] = d.rect(tech.METAL1, t[left].drain.x0, row_y + BRIDGE_INSET, t[right].source.x1,
                                   row_y + BRIDGE_INSET + BRIDGE_HEIGHT, row[left].d)

        # SEL_N: sel_n's drain strip down to the line, the line, and the driver pair's pads down to it.
        sel_n_x0, sel_n_y0, sel_n_x1, sel_n_y1 = line
        d.rect(tech.METAL1, sel_n_x0, sel_n_y0, sel_n_x1, sel_n_y1, "SEL_N")
        drain = t["sel_n"].drain
        d.rect(tech.METAL1, drain.x0, sel_n_y0, drain.x1, drain.y1, "SEL_N")
        for name in ("drv_p", "drv_n"):
            pad = t[name].gate
            d.rect(tech.METAL1, pad.x0, sel_n_y0, pad.x1, pad.y1, "SEL_N")

        # RSEL: a line at the select pair's gate pads, from the left edge.
        rsel_y0 = max(t[name].gate.y0 for name in ("sel_n", "sel_p"))
        rsel_y1 = rsel_y0 + (t["sel_n"].gate.y1 - t["sel_n"].gate.y0)
        for name in ("sel_n", "sel_p"):
            pad = t[name].gate
            d.rect(tech.METAL1, pad.x0, pad.y0, pad.x1, rsel_y1, "RSEL")
        d.rect(tech.METAL1, 0.0, rsel_y0, t["sel_p"].gate.x1, rsel_y1, "RSEL")

        # NWell around sel_p and drv_p (NW.c), with its tie above them: Act.b from their Activ,
        # pSD.d1 from their pSD, M1.b from the Metal1 and Gat.d from the poly under the well.
        nw_x0 = x0["sel_p"] - tech.NW_ENCL_PACTIV
        nw_x1 = x0["drv_p"] + row["drv_p"].footprint()[0] + tech.NW_ENCL_PACTIV
        inside = [r for r in d.rects if r.x1 > nw_x0 and r.x0 < nw_x1]
        ntap_y0 = tech.snap(max(
            max(r.y1 for r in inside if r.layer == tech.ACTIV) + tech.ACT_SPACE,
            max(r.y1 for r in psd) + tech.PSD_SPACE_NACTIV_NW,
            # The VDDP via's landing stands out of the rail by half their difference in height.
            max(r.y1 for r in inside if r.layer == tech.METAL1) + tech.M1_SPACE - ce + (LANDING[1] - c) / 2,
            max(r.y1 for r in inside if r.layer == tech.GATPOLY) + tech.POLY_SPACE_ACTIV))
        ntap_x0 = nw_x0 + tech.NW_ENCL_NTAP
        ntap_x1 = nw_x1 - tech.NW_ENCL_NTAP
        Tap("ntap", ntap_x1 - ntap_x0, "VDDP").draw(d, ntap_x0, ntap_y0, well=False)
        ntap_rail = d.rect(tech.METAL1, ntap_x0, ntap_y0 + ce, ntap_x1, ntap_y0 + region - ce, "VDDP")
        d.rect(tech.NWELL, nw_x0, row_y - tech.NW_ENCL_PACTIV, nw_x1, ntap_y0 + region + tech.NW_ENCL_NTAP, "VDDP")

        # Metal2 lines, each over the terminal it serves: VSS over sel_n's source, VDDP over sel_p's
        # drain, VWL over drv_p's source, SLEEP right of the clamp's WL stub (M2.b).
        def centre(r: Rect) -> float:
            return tech.snap((r.x0 + r.x1) / 2)

        x_vss = centre(t["sel_n"].source)
        x_vddp = centre(t["sel_p"].drain)
        x_vwl = centre(t["drv_p"].source)
        x_wl_clamp = centre(t["clamp"].drain)
        x_sleep = tech.snap(x_wl_clamp + M2_LINE + tech.MX_SPACE)
        width = tech.snap(x_sleep + M2_LINE / 2 + RIGHT_MARGIN)

        # Substrate tie along the bottom, its rail the full width; sel_n's and the clamp's VSS
        # strips run down to it.
        e = tech.PSD_ENCL_PTAP
        Tap("ptap", width - 2 * e, "VSS").draw(d, e, e)
        ptap_rail = d.rect(tech.METAL1, e, e + ce, width - e, e + region - ce, "VSS")
        for name in ("sel_n", "clamp"):
            strip = t[name].source
            d.rect(tech.METAL1, strip.x0, ptap_rail.y0, strip.x1, strip.y1, "VSS")

        # Vias from Metal1 to the Metal2 lines.
        def mid(r: Rect) -> float:
            return tech.snap((r.y0 + r.y1) / 2)

        d.via(1, x_vss, mid(ptap_rail), "VSS", lower=LANDING, upper=(M2_LINE, M2_LINE))
        d.via(1, x_vddp, mid(ntap_rail), "VDDP", lower=LANDING, upper=(M2_LINE, M2_LINE))
        d.via(1, x_vddp, row_y + tech.CONT_ENCL_ACTIV + c / 2, "VDDP", lower=LANDING, upper=(M2_LINE, M2_LINE))
        d.via(1, x_vwl, mid(t["drv_p"].source), "VWL", lower=LANDING, upper=(M2_LINE, M2_LINE))
        # SLEEP: the clamp's gate pad carried right, above its drain strip, to the line.
        clamp_pad = t["clamp"].gate
        reach = x_sleep + LANDING[0] / 2
        d.rect(tech.METAL1, clamp_pad.x0, clamp_pad.y0, reach, clamp_pad.y1, "SLEEP")
        d.via(1, x_sleep, mid(clamp_pad), "SLEEP", lower=(LANDING[0], clamp_pad.y1 - clamp_pad.y0),
              upper=(M2_LINE, M2_LINE))

        # WL: Via1 on the driver bridge and on the clamp's drain, a Metal2 stub from each to the
        # word-line track, Via2, and the Metal3 word line out to the right edge.
        x_wl_drv = centre(bridges["drv_p"])
        wl_vias = ((x_wl_drv, mid(bridges["drv_p"])),
                   (x_wl_clamp, min(mid(t["clamp"].drain), clamp_pad.y0 - tech.M1_SPACE - LANDING[1] / 2)))
        for x, y in wl_vias:
            y = tech.snap(y)
            d.via(1, x, y, "WL", lower=LANDING, upper=(M2_LINE, M2_LINE))
            d.square(tech.VIA2, x, WL_TRACK_Y, tech.VIA_SIZE, "WL")
            reach_y = tech.VIA_SIZE / 2 + tech.VIA_ENDCAP
            d.rect(tech.METAL2, x - M2_LINE / 2, min(y, WL_TRACK_Y) - reach_y, x + M2_LINE / 2,
                   max(y, WL_TRACK_Y) + reach_y, "WL")
        d.rect(tech.METAL3, x_wl_drv - tech.VIA_SIZE / 2 - tech.VIA_ENDCAP, WL_TRACK_Y - WL_TRACK / 2, width,
               WL_TRACK_Y + WL_TRACK / 2, "WL")

        # Ports: RSEL at the left edge, WL at the right edge; SLEEP and the three supplies are their
        # Metal2 lines, the row pitch high, so that a column of cells joins them by abutment.
        d.pin("Metal1", 0.0, rsel_y0, PIN_LENGTH, rsel_y1, "RSEL", direction="INPUT")
        d.pin("Metal2", x_sleep - M2_LINE / 2, 0.0, x_sleep + M2_LINE / 2, ROW_PITCH, "SLEEP", direction="INPUT")
        d.pin("Metal3", width - PIN_LENGTH, WL_TRACK_Y - WL_TRACK / 2, width, WL_TRACK_Y + WL_TRACK / 2, "WL",
              direction="OUTPUT")
        d.pin("Metal2", x_vddp - M2_LINE / 2, 0.0, x_vddp + M2_LINE / 2, ROW_PITCH, "VDDP", use="POWER")
        d.pin("Metal2", x_vwl - M2_LINE / 2, 0.0, x_vwl + M2_LINE / 2, ROW_PITCH, "VWL", use="POWER")
        d.pin("Metal2", x_vss - M2_LINE / 2, 0.0, x_vss + M2_LINE / 2, ROW_PITCH, "VSS", use="GROUND")
        return d

    def drawing(self) -> Drawing:
        return self._layout()

    def drawn_height(self) -> float:
        """Top of the highest shape other than the Metal2 lines, which run the full row pitch."""
        d = self._layout()
        lines = {pin.rect for pin in d.pins if pin.metal == "Metal2"}
        return max(r.y1 for r in d.rects if r not in lines)
