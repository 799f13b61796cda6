"""libas_precharge: bitline precharge and equaliser of one column."""

from __future__ import annotations

import dataclasses

from .. import tech
from ..devices import FieldError, Mos, Tap, check_width, subckt
from ..layout import Drawing, Rect

CELL = "libas_precharge"
PORTS = ("BL", "BLB", "PRE_N", "VDDP")

# The bit cell's column: its width and its BL line's left edge (libas_bitcell at the design's
# sizes, 3.36 um wide, BL Metal2 at 0.47 to 0.67 um, BLB its mirror image). A test holds these to
# the bit cell as drawn from design/sram16x16.toml.
PITCH = 3.36
BL_X0 = 0.47


# PRE_N line on Metal1: M1.a with room, under 0.3 um so that it is not a wide line (M1.e).
PRE_N_LINE = 0.20

# Via1 landing on a 0.16 um contact strip: V1.c across the strip, V1.c1 along it.
VIA1_LANDING = (tech.VIA_SIZE + 2 * tech.VIA_ENCL, tech.VIA_SIZE + 2 * tech.VIA_ENDCAP)

# Metal2 stub from a bitline to the equaliser: V1's Metal2 enclosure (0.005 um) across, the endcap
# along it.
STUB_HEIGHT = tech.VIA_SIZE + 2 * 0.005


@dataclasses.dataclass(frozen=True)
class Precharge:
    pre_w: float = 0.5
    eq_w: float = 0.3
    l: float = 0.13
    name: str = CELL

    def __post_init__(self) -> None:
        for field in ("pre_w", "eq_w"):
            check_width(self.name, field, getattr(self, field), tech.MOS_MIN_W)
        check_width(self.name, "l", self.l, tech.MOS_MIN_L)
        # pre1 and pre2 sit under BL and BLB: their Activs keep Act.b only up to a length.
        gap = self._pre2_x() - (self._pre1_x() + self._pre(0).footprint()[0])
        if gap < tech.ACT_SPACE - 1e-9:
            raise FieldError(f"{self.name}.l = {self.l} um is too long: pre1 and pre2 do not fit the "
                             f"{PITCH} um column pitch (their Activs are {gap:.3f} um apart, Act.b is {tech.ACT_SPACE})")

    # Schematic --------------------------------------------------------------------------------
    def devices(self) -> list[Mos]:
        return [
            Mos("pre1", "pmos", self.pre_w, self.l, "BL", "PRE_N", "VDDP", "VDDP"),
            Mos("pre2", "pmos", self.pre_w, self.l, "BLB", "PRE_N", "VDDP", "VDDP"),
            Mos("eq", "pmos", self.eq_w, self.l, "BLB", "PRE_N", "BL", "VDDP"),
        ]

    def spice(self) -> str:
        title = (f"{self.name}: bitline precharge to VDDP and equaliser, gate PRE_N (0 = precharge), "
                 "written by libas from its design fields")
        return subckt(title, self.name, PORTS, [device.spice() for device in self.devices()])

    # Layout -----------------------------------------------------------------------------------
    def _pre(self, index: int) -> Mos:
        """pre1 drawn BL | VDDP and pre2 drawn VDDP | BLB (Mos draws its source on the left; LVS
        permutes source and drain)."""
        pre1, pre2, _ = self.devices()
        if index == 0:
            return dataclasses.replace(pre1, s="BL", d="VDDP")
        return dataclasses.replace(pre2, s="VDDP", d="BLB")

    @staticmethod
    def _edge_contact() -> float:
        """From a device's Activ edge to the centre of its outer contact column."""
        return tech.CONT_ENCL_ACTIV + tech.CONT_SIZE / 2

    def _pre1_x(self) -> float:
        return tech.snap(BL_X0 + tech.MX_WIDTH / 2 - self._edge_contact())

    def _pre2_x(self) -> float:
        blb_cx = PITCH - BL_X0 - tech.MX_WIDTH / 2
        return tech.snap(blb_cx + self._edge_contact() - self._pre(1).footprint()[0])

    def drawing(self) -> Drawing:
        """Draw with the precharge row's Activ bottom at y = 0, then raise the whole so that the
        cell's lower-left corner is the origin."""
        d = Drawing(self.name)
        ce, region = tech.CONT_ENCL_ACTIV, tech.CONT_SIZE + 2 * tech.CONT_ENCL_ACTIV
        eq = self.devices()[2]
        bl_x1 = BL_X0 + tech.MX_WIDTH
        blb_x0 = PITCH - bl_x1

        # Precharge row, gate pads above.
        pre1 = self._pre(0).draw(d, self._pre1_x(), 0.0, gate_pad="top", well=False)
        pre2 = self._pre(1).draw(d, self._pre2_x(), 0.0, gate_pad="top", well=False)
        row_top = self._pre(0).footprint()[1]

        # PRE_N line centred on the precharge row's gate pads, edge to edge.
        pad_cy = (pre1.gate.y0 + pre1.gate.y1) / 2
        line_y0 = tech.snap(pad_cy - PRE_N_LINE / 2)

        # Equaliser row: drawn once where it would sit with y = 0 to learn where its gate pad falls,
        # then at the height that puts that pad on the precharge row's pads.
        eq_length, eq_height = eq.footprint()
        eq_x = tech.snap(PITCH / 2 - eq_length / 2)
        trial = eq.draw(Drawing("trial"), eq_x, 0.0, gate_pad="bottom", well=False)
        eq_y = tech.snap(pad_cy - (trial.gate.y0 + trial.gate.y1) / 2)
        # Act.b from the precharge row (the pads' height keeps it for any width; checked here).
        assert eq_y - row_top >= tech.ACT_SPACE - 1e-9, "the equaliser row is too close to the precharge row"
        eq_t = eq.draw(d, eq_x, eq_y, gate_pad="bottom", well=False)
        d.pin("Metal1", 0.0, line_y0, PITCH, line_y0 + PRE_N_LINE, "PRE_N", direction="INPUT")

        # One pSD over all three PMOS: the two rows' own pSD would stand closer than pSD.b.
        implants = [r for r in d.rects if r.layer == tech.PSD]
        psd = d.rect(tech.PSD, min(r.x0 for r in implants), min(r.y0 for r in implants),
                     max(r.x1 for r in implants), max(r.y1 for r in implants))

        # NWell tie and VDDP rail under the precharge row: Act.b from its Activ, pSD.d1 from the
        # pSD, and the rail M1.b under the BL and BLB strips.
        lowest_strip = min(pre1.source.y0, pre2.drain.y0)
        tap_y0 = tech.snap(min(-tech.ACT_SPACE - region, psd.y0 - tech.PSD_SPACE_NACTIV_NW - region,
                               lowest_strip - tech.M1_SPACE - (region - ce)))
        tap_inset = tech.NW_ENCL_NTAP   # NW.e holds at the cell's side too, for the cell alone
        Tap("ntap", PITCH - 2 * tap_inset, "VDDP").draw(d, tap_inset, tap_y0, well=False)
        rail = (tap_y0 + ce, tap_y0 + region - ce)
        for strip in (pre1.drain, pre2.source):
            d.rect(tech.METAL1, strip.x0, rail[0], strip.x1, strip.y1, "VDDP")

        # BL and BLB: Via1 on the outer strips of the precharge row, right under the lines.
        _via_on(d, pre1.source, "BL")
        _via_on(d, pre2.drain, "BLB")
        # The equaliser: Via1 on each strip and a Metal2 stub out to its line.
        for strip, net, line_x in ((eq_t.source, "BL", BL_X0), (eq_t.drain, "BLB", PITCH - BL_X0)):
            cx, cy = _via_on(d, strip, net)
            reach = tech.VIA_SIZE / 2 + tech.VIA_ENDCAP
            x0, x1 = (line_x, cx + reach) if net == "BL" else (cx - reach, line_x)
            d.rect(tech.METAL2, x0, cy - STUB_HEIGHT / 2, x1, cy + STUB_HEIGHT / 2, net)

        # NWell: the whole width, NW.e under the tie, NW.c over the equaliser.
        nw_y0 = tap_y0 - tech.NW_ENCL_NTAP
        nw_y1 = eq_y + eq_height + tech.NW_ENCL_PACTIV
        d.rect(tech.NWELL, 0.0, nw_y0, PITCH, nw_y1, "VDDP")

        # Ports: the bitlines whole, bottom edge to top edge; the rail edge to edge.
        d.pin("Metal2", BL_X0, nw_y0, bl_x1, nw_y1, "BL")
        d.pin("Metal2", blb_x0, nw_y0, PITCH - BL_X0, nw_y1, "BLB")
        d.pin("Metal1", 0.0, rail[0], PITCH, rail[1], "VDDP", use="POWER")
        return d.raised(-nw_y0)

    def lef(self) -> str:
        return self.drawing().lef()

    def gds(self, path) -> None:
        self.drawing().write_gds(path)


def _via_on(d: Drawing, strip: Rect, net: str) -> tuple[float, float]:
    """Via1 at the middle of a contact strip, on a landing that the strip's M1.b room allows."""
    cx = tech.snap((strip.x0 + strip.x1) / 2)
    cy = tech.snap((strip.y0 + strip.y1) / 2)
    if strip.height < VIA1_LANDING[1] - 1e-9:
        raise ValueError(f"{d.name}: a {strip.height} um contact strip is too short for a Via1 landing")
    d.via(1, cx, cy, net, lower=VIA1_LANDING, upper=(tech.MX_WIDTH, VIA1_LANDING[1]))
    return cx, cy

