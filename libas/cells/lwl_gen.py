"""libas_lwl_gen: the lowered-wordline generator of the reference's Fig. 2."""

from __future__ import annotations

import dataclasses
from typing import Literal

from .. import mim, tech
from ..devices import BRIDGE_HEIGHT, BRIDGE_INSET, Mos, Tap, Terminals, check_count, check_width, subckt
from ..layout import Rect
from ..mim import MIM_SPACE_VIA4, STACK_PAD

CELL = "libas_lwl_gen"
PORTS = ("VDDP", "VSS", "REN", "VWL")



# REN line on Metal1: wide enough for M1.a, narrow enough to stay clear of M1.e beside long rails.
REN_LINE = 0.20

# Metal2 of VWL: the Via1 pad's side, so the line encloses every cut by the endcap rule (V1.c1).
VWL_LINE = tech.VIA_SIZE + 2 * tech.VIA_ENDCAP

# Length of the port shapes along the edge they sit on.
PIN_LENGTH = 0.5


@dataclasses.dataclass(frozen=True)
class LwlGen:
    p1_w: float
    n1_w: float
    n_diodes: int
    diode_w: float
    n2_w: float
    bleed_w: float
    bleed_l: float
    cres_w: float
    cres_l: float
    p1_l: float = 0.13
    n1_l: float = 0.13
    diode_l: float = 0.13
    n2_l: float = 0.13
    name: str = CELL

    def __post_init__(self) -> None:
        check_count(self.name, "n_diodes", self.n_diodes)
        for field in ("p1_w", "n1_w", "diode_w", "n2_w", "bleed_w"):
            check_width(self.name, field, getattr(self, field), tech.MOS_MIN_W)
        for field in ("p1_l", "n1_l", "diode_l", "n2_l", "bleed_l"):
            check_width(self.name, field, getattr(self, field), tech.MOS_MIN_L)
        mim.check_size(self.name, "cres_w", "cres_l", self.cres_w, self.cres_l)

    # Schematic --------------------------------------------------------------------------------
    def devices(self) -> list[Mos]:
        k = self.n_diodes
        devices = [
            Mos("p1", "pmos", self.p1_w, self.p1_l, "VWL", "REN", "VDDP", "VDDP"),
            Mos("n1", "nmos", self.n1_w, self.n1_l, "VDDP", "REN", "a0", "VSS"),
        ]
        devices += [Mos(f"diode{i}", "nmos", self.diode_w, self.diode_l, f"a{i - 1}", f"a{i - 1}", f"a{i}", "VSS")
                    for i in range(1, k + 1)]
        devices += [
            Mos("n2", "nmos", self.n2_w, self.n2_l, f"a{k}", "REN", "VWL", "VSS"),
            # Gate on VSS: a REN-gated bleeder draws microamperes and puts both drops in strong
            # inversion, which leaves no read current at sf_cold.
            Mos("bleed", "nmos", self.bleed_w, self.bleed_l, "VWL", "VSS", "VSS", "VSS"),
        ]
        return devices

    def cres_card(self) -> str:
        return mim.card("cres", "VWL", "VSS", self.cres_w, self.cres_l)

    def spice(self) -> str:
        title = (f"{self.name}: lowered-wordline generator (reference Fig. 2) with {self.n_diodes} diode(s) and a "
                 f"{self.cres_w:g} x {self.cres_l:g} um reservoir, written by libas from its design fields")
        return subckt(title, self.name, PORTS, [*(device.spice() for device in self.devices()), self.cres_card()])

    # Layout -----------------------------------------------------------------------------------
    def _row(self) -> list[tuple[Mos, Literal["top", "bottom"]]]:
        """The devices left to right as drawn: Mos draws its source on the left, so each device is
        given the chain's left net as source and its right net as drain (the channel is symmetric;
        LVS permutes source and drain). REN and VSS gates take their pad below the row, diodes above."""
        row: list[tuple[Mos, Literal["top", "bottom"]]] = []
        left = "VWL"
        for device in self.devices():
            right = device.d if device.s == left else device.s
            pad: Literal["top", "bottom"] = "bottom" if device.g in ("REN", "VSS") else "top"
            row.append((dataclasses.replace(device, s=left, d=right), pad))
            left = right
        return row

    def drawing(self) -> mim.MimDrawing:
        """Draw with the NMOS row's Activ bottom at y = 0, then raise the whole so that the cell's
        lower-left corner is the origin."""
        d = mim.MimDrawing(self.name)
        c, ce = tech.CONT_SIZE, tech.CONT_ENCL_ACTIV
        region = c + 2 * ce
        row = self._row()

        # Device row. P1 sits NW.c inside the NWell, whose left edge is the cell's; the first NMOS
        # keeps NW.d from that NWell, the others Act.b from their neighbour.
        nw_x0 = 0.0
        x = nw_x0 + tech.NW_ENCL_PACTIV
        terminals: list[Terminals] = []
        extents: list[tuple[float, float, float]] = []   # Activ x0, x1 and height of each device
        p1_psd: Rect | None = None
        for index, (device, pad) in enumerate(row):
            length, height = device.footprint()
            before = len(d.rects)
            terminals.append(device.draw(d, x, 0.0, gate_pad=pad, well=False))
            extents.append((x, x + length, height))
            if device.kind == "pmos":
                p1_psd = next(r for r in d.rects[before:] if r.layer == tech.PSD)
                x = x + length + tech.NW_ENCL_PACTIV + tech.NW_SPACE_NACTIV
            else:
                x = x + length + tech.ACT_SPACE
        assert p1_psd is not None
        p1, bleed = terminals[0], terminals[-1]
        p1_x0, p1_x1, p1_h = extents[0]

        # Bridges between neighbours, each on the chain's net between them.
        bridges = []
        for index in range(len(row) - 1):
            left, right = terminals[index].drain, terminals[index + 1].source
            bridges.append(d.rect(tech.METAL1, left.x0, BRIDGE_INSET, right.x1, BRIDGE_INSET + BRIDGE_HEIGHT,
                                  row[index][0].d))

        # Each diode's gate pad, above the row, tied to its drain (the left strip, net a(i-1)).
        for (device, pad), term in zip(row, terminals):
            if pad == "top":
                d.rect(tech.METAL1, term.source.x0, term.source.y0, term.source.x1, term.gate.y1, device.g)
                d.rect(tech.METAL1, term.source.x0, term.gate.y0, term.gate.x1, term.gate.y1, device.g)

        # REN line under the row: at the gate pads' foot, or lower where a diode's drain strip has
        # grown downwards for M1.d; each REN gate pad reaches down to it.
        ren_pads = [term.gate for (device, pad), term in zip(row, terminals) if device.g == "REN"]
        lowest = min(strip.y0 for (device, pad), term in zip(row, terminals) if pad == "top"
                     for strip in (term.source, term.drain))
        ren_y1 = min(min(p.y0 for p in ren_pads) + REN_LINE, lowest - tech.M1_SPACE)
        ren_y0 = ren_y1 - REN_LINE
        for p in ren_pads:
            d.rect(tech.METAL1, p.x0, ren_y0, p.x1, p.y1, "REN")
        ren_x1 = max(p.x1 for p in ren_pads)
        d.rect(tech.METAL1, 0.0, ren_y0, ren_x1, ren_y1, "REN")

        # VSS from the bleeder's source strip down to the ptap rail, beside its gate pad.
        assert bleed.gate.x0 - ren_x1 >= tech.M1_SPACE, "the bleeder's VSS gate pad is too close to the REN line"
        vss_x0 = max(bleed.drain.x0, bleed.gate.x1 + tech.M1_SPACE)
        d.rect(tech.METAL1, bleed.drain.x0, bleed.drain.y0, vss_x0 + c, bleed.drain.y1, "VSS")

        # NWell tie above P1: Act.b from P1's Activ, pSD.d1 from its pSD, and its rail M1.b above
        # P1's VWL strip. P1's VDDP strip runs up into the rail.
        ntap_y0 = max(p1_h + tech.ACT_SPACE, p1_psd.y1 + tech.PSD_SPACE_NACTIV_NW,
                      p1.source.y1 + tech.M1_SPACE - ce)
        ntap_y0 = tech.snap(ntap_y0)
        ntap_rail = Tap("ntap", p1_x1 - p1_x0, "VDDP").draw(d, p1_x0, ntap_y0, well=False)
        # The tie's rail covers only its contacts' span: it is carried over P1's strip.
        d.rect(tech.METAL1, p1.drain.x0, p1.drain.y0, p1.drain.x1, ntap_rail.y1, "VDDP")
        d.rect(tech.METAL1, min(ntap_rail.x0, p1.drain.x0), ntap_rail.y0, max(ntap_rail.x1, p1.drain.x1), ntap_rail.y1,
               "VDDP")
        nw_x1 = p1_x1 + tech.NW_ENCL_PACTIV
        nw_y0 = -tech.NW_ENCL_PACTIV
        d.rect(tech.NWELL, nw_x0, nw_y0, nw_x1, ntap_y0 + region + tech.NW_ENCL_NTAP, "VDDP")

        # Substrate tie along the bottom: its rail M1.b under the REN line, its Activ NW.f under the
        # NWell, its pSD pSD.b under P1's pSD.
        ptap_y0 = min(ren_y0 - tech.M1_SPACE - (region - ce),
                      nw_y0 - tech.NW_SPACE_PTAP - region,
                      p1_psd.y0 - tech.PSD_SPACE - tech.PSD_ENCL_PTAP - region)
        ptap_y0 = tech.snap(ptap_y0)
        width = max(max(r.x1 for r in d.rects), vss_x0 + c)
        e = tech.PSD_ENCL_PTAP
        ptap_rail = Tap("ptap", width - 2 * e, "VSS").draw(d, e, ptap_y0)
        d.rect(tech.METAL1, vss_x0, ptap_rail.y0, vss_x0 + c, bleed.drain.y1, "VSS")
        d.rect(tech.METAL1, ptap_rail.x0, ptap_rail.y0, vss_x0 + c, ptap_rail.y1, "VSS")
        # The bleeder's gate pad straight down to the rail: its gate is VSS (see the module docstring).
        d.rect(tech.METAL1, bleed.gate.x0, ptap_rail.y0, bleed.gate.x1, bleed.gate.y1, "VSS")

        # VWL: Via1 on the N2-bleeder bridge and on P1's VWL strip, Metal2 between them.
        vwl_bridge = bridges[-1]
        # The Metal1 under each cut is V1.c inside the bridge's height and V1.c1 along x, so it
        # stays within the bridge and, on P1's strip, keeps M1.b from P1's gate pad below.
        via_y = BRIDGE_INSET + BRIDGE_HEIGHT / 2
        bridge_x = (vwl_bridge.x0 + vwl_bridge.x1) / 2
        p1_x = (p1.source.x0 + p1.source.x1) / 2
        landing = (VWL_LINE, tech.VIA_SIZE + 2 * tech.VIA_ENCL)
        d.via(1, bridge_x, via_y, "VWL", lower=landing)
        d.via(1, p1_x, via_y, "VWL", lower=landing)
        d.rect(tech.METAL2, p1_x - VWL_LINE / 2, via_y - VWL_LINE / 2, bridge_x + VWL_LINE / 2, via_y + VWL_LINE / 2,
               "VWL")

        # VSS stack from the bleeder's gate strap up to the bottom plate, kept below VWL's Metal2.
        pad = (STACK_PAD, STACK_PAD)
        vss_x = tech.snap((bleed.gate.x0 + bleed.gate.x1) / 2)
        stack_y = ptap_rail.y0 + STACK_PAD / 2
        assert stack_y + STACK_PAD / 2 + tech.MX_SPACE <= via_y - VWL_LINE / 2, "the VSS stack meets VWL's Metal2"
        d.via(1, vss_x, stack_y, "VSS", upper=pad)
        for level in (2, 3, 4):
            d.via(level, vss_x, stack_y, "VSS", lower=pad, upper=pad)

        # Reservoir. The bottom plate (Metal5, VSS) lies over the row, flush with its right edge and
        # MIM_SPACE_VIA4 above the stack. VWL's island sits left of the plate on VWL's Metal2 line,
        # so the plate starts far enough right for the island and its TopMetal1.
        plate_w = self.cres_w + 2 * tech.M5_ENCL_MIM
        plate_y0 = stack_y - STACK_PAD / 2
        mim_y0 = tech.snap(stack_y + tech.VIA_SIZE / 2 + MIM_SPACE_VIA4)
        plate_y1 = mim_y0 + self.cres_l + tech.M5_ENCL_MIM
        gap = mim.plate_gap(plate_w, plate_y1 - plate_y0)
        island_x_min = max(p1_x, tech.TOPVIA1_SIZE / 2 + tech.TM1_ENCL_TOPVIA1)
        row_x1 = max(r.x1 for r in d.rects)
        plate_x0 = tech.snap(max(min(row_x1 - plate_w, vss_x - STACK_PAD / 2), island_x_min + mim.ISLAND_HALF + gap))
        plate = d.rect(tech.METAL5, plate_x0, plate_y0, plate_x0 + plate_w, plate_y1, "VSS")
        assert plate.x0 <= vss_x - STACK_PAD / 2 and vss_x + STACK_PAD / 2 <= plate.x1
        cap = mim.draw_mim(d, plate_x0 + tech.M5_ENCL_MIM, mim_y0, self.cres_w, self.cres_l, "VWL")

        # VWL island, its stack on VWL's Metal2 line, TopMetal1 over it and the MIM
        island_x = min(tech.snap(plate_x0 - gap - mim.ISLAND_HALF), tech.snap(bridge_x))
        via4_y, tv_y0 = mim.draw_island(d, island_x, via_y - STACK_PAD / 2, "VWL")
        d.via(2, island_x, via4_y, "VWL", lower=(VWL_LINE, VWL_LINE), upper=pad)
        d.via(3, island_x, via4_y, "VWL", lower=pad, upper=pad)
        d.via(4, island_x, via4_y, "VWL", lower=pad, upper=pad)
        mim.draw_top_plate(d, cap, island_x, tv_y0, "VWL")

        # VWL's Metal2 from the bridge up to the top edge, under the plate
        top = max(r.y1 for r in d.rects)
        d.rect(tech.METAL2, bridge_x - VWL_LINE / 2, via_y - VWL_LINE / 2, bridge_x + VWL_LINE / 2, top, "VWL")

        # Ports: REN at the left edge and VWL at the top edge, where the block's wiring meets them;
        # the supplies on their rails.
        raised = d.raised(-ptap_y0 + e)
        dy = -ptap_y0 + e
        raised.pin("Metal1", 0.0, ren_y0 + dy, PIN_LENGTH, ren_y1 + dy, "REN", direction="INPUT")
        raised.pin("Metal2", bridge_x - VWL_LINE / 2, top + dy - PIN_LENGTH, bridge_x + VWL_LINE / 2, top + dy, "VWL",
                   direction="OUTPUT")
        raised.pin("Metal1", ntap_rail.x0, ntap_rail.y0 + dy, ntap_rail.x1, ntap_rail.y1 + dy, "VDDP", use="POWER")
        raised.pin("Metal1", ptap_rail.x0, ptap_rail.y0 + dy, ptap_rail.x1, ptap_rail.y1 + dy, "VSS", use="GROUND")
        return raised

