"""libas_header: PMOS sleep header from VDD to VDDP."""

from __future__ import annotations

import dataclasses
from .. import tech
from ..devices import Mos, Tap, Terminals, check_count, check_width, subckt
from ..layout import Drawing, Rect

CELL = "libas_header"
PORTS = ("VDD", "VDDP", "SLEEP")

# SLEEP line on Metal1: M1.a with room, under 0.3 um so that it is not a wide line (M1.e).
SLEEP_LINE = 0.20

# Via1 landing on a 0.16 um contact strip: V1.c across the strip, V1.c1 along it.
VIA1_LANDING = (tech.VIA_SIZE + 2 * tech.VIA_ENCL, tech.VIA_SIZE + 2 * tech.VIA_ENDCAP)
VIA1_PITCH = tech.VIA_SIZE + tech.VIA_SPACE



@dataclasses.dataclass(frozen=True)
class Header:
    header_w: float = 2.0
    fingers: int = 4
    l: float = 0.13
    name: str = CELL

    def __post_init__(self) -> None:
        check_count(self.name, "fingers", self.fingers)
        check_width(self.name, "header_w", self.header_w, tech.MOS_MIN_W)
        check_width(self.name, "l", self.l, tech.MOS_MIN_L)

    # Schematic --------------------------------------------------------------------------------
    def devices(self) -> list[Mos]:
        return [Mos(f"h{i}", "pmos", self.header_w, self.l, "VDDP", "SLEEP", "VDD", "VDD")
                for i in range(1, self.fingers + 1)]

    def spice(self) -> str:
        title = (f"{self.name}: sleep header, {self.fingers} finger(s) of {self.header_w:g} um from VDD to VDDP, "
                 "gate SLEEP (1 = off), written by libas from its design fields")
        return subckt(title, self.name, PORTS, [device.spice() for device in self.devices()])

    # Layout -----------------------------------------------------------------------------------
    def _row(self) -> list[Mos]:
        """The fingers left to right as drawn: Mos draws its source on the left, so every second
        finger is drawn VDDP | VDD (the channel is symmetric; LVS permutes source and drain)."""
        return [device if i % 2 == 0 else dataclasses.replace(device, s="VDDP", d="VDD")
                for i, device in enumerate(self.devices())]

    def drawing(self) -> Drawing:
        """Draw with the row's Activ bottom at y = 0 and the NWell's left edge at x = 0, then raise
        the whole so that the cell's lower-left corner is the origin."""
        d = Drawing(self.name)
        ce, region = tech.CONT_ENCL_ACTIV, tech.CONT_SIZE + 2 * tech.CONT_ENCL_ACTIV
        row = self._row()
        length, height = row[0].footprint()

        x = tech.NW_ENCL_PACTIV
        terminals: list[Terminals] = []
        for device in row:
            terminals.append(device.draw(d, x, 0.0, gate_pad="top", well=False))
            x += length + tech.ACT_SPACE
        width = tech.snap(x - tech.ACT_SPACE + tech.NW_ENCL_PACTIV)

        # Terminal columns left to right, each a net and its Metal1: a lone strip at each end, a
        # bridge over both strips between neighbours.
        columns: list[tuple[str, Rect]] = [(row[0].s, terminals[0].source)]
        for i in range(len(row) - 1):
            left, right = terminals[i].drain, terminals[i + 1].source
            columns.append((row[i].d, d.rect(tech.METAL1, left.x0, left.y0, right.x1, left.y1, row[i].d)))
        columns.append((row[-1].d, terminals[-1].drain))

        # SLEEP line across the gate pads, edge to edge.
        pad = terminals[0].gate
        line_y0 = tech.snap((pad.y0 + pad.y1) / 2 - SLEEP_LINE / 2)
        d.pin("Metal1", 0.0, line_y0, width, line_y0 + SLEEP_LINE, "SLEEP", direction="INPUT")

        # NWell tie and VDD rail under the row: Act.b from the row's Activ, pSD.d1 from its pSD,
        # and the rail M1.b under the VDDP columns.
        psd_y0 = min(r.y0 for r in d.rects if r.layer == tech.PSD)
        lowest = min(strip.y0 for _, strip in columns)
        tap_y0 = tech.snap(min(-tech.ACT_SPACE - region, psd_y0 - tech.PSD_SPACE_NACTIV_NW - region,
                               lowest - tech.M1_SPACE - (region - ce)))
        tap_x0 = tech.NW_ENCL_NTAP
        Tap("ntap", width - 2 * tap_x0, "VDD").draw(d, tap_x0, tap_y0, well=False)
        rail = (tap_y0 + ce, tap_y0 + region - ce)
        d.pin("Metal1", 0.0, rail[0], width, rail[1], "VDD", use="POWER")

        # VDD columns down into the rail; Via1 up the middle of each VDDP column.
        strip_y0, strip_y1 = columns[0][1].y0, columns[0][1].y1
        vias = max(1, int((strip_y1 - strip_y0 - VIA1_LANDING[1]) / VIA1_PITCH + 1e-9) + 1)
        span = (vias - 1) * VIA1_PITCH
        first = tech.snap((strip_y0 + strip_y1) / 2 - span / 2)
        for net, column in columns:
            if net == "VDD":
                d.rect(tech.METAL1, column.x0, rail[0], column.x1, column.y1, "VDD")
                continue
            cx = tech.snap((column.x0 + column.x1) / 2)
            # One landing under the whole stack: landings apart would leave notches under M1.b
            # beside a lone 0.16 um strip.
            d.rect(tech.METAL1, cx - VIA1_LANDING[0] / 2, first - VIA1_LANDING[1] / 2, cx + VIA1_LANDING[0] / 2,
                   first + span + VIA1_LANDING[1] / 2, "VDDP")
            for k in range(vias):
                d.via(1, cx, first + k * VIA1_PITCH, "VDDP", lower=VIA1_LANDING)

        # VDDP line on Metal2 over the vias, edge to edge: V1's endcap above and below the column.
        reach = tech.VIA_SIZE / 2 + tech.VIA_ENDCAP
        d.pin("Metal2", 0.0, first - reach, width, first + span + reach, "VDDP", use="POWER")

        # NWell: NW.c around the row, NW.e under the tie.
        nw_y0 = tap_y0 - tech.NW_ENCL_NTAP
        d.rect(tech.NWELL, 0.0, nw_y0, width, height + tech.NW_ENCL_PACTIV, "VDD")
        return d.raised(-nw_y0)

    def lef(self) -> str:
        return self.drawing().lef()

    def gds(self, path) -> None:
        self.drawing().write_gds(path)

