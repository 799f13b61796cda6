"""Devices: a MOS transistor and the well ties, each emitting its SPICE line and its geometry.

A transistor is drawn as one finger: Activ along x with the source on the left and the drain on the
right, a vertical GatPoly gate with its contact pad above or below the Activ. The implants and the
well follow the kind: an sg13_lv_pmos gets pSD and NWell, an sg13_lv_nmos neither (N+ is where pSD
is not). Rule values come from libas.tech, which cites the SG13G2 Layout Rules.
"""

from __future__ import annotations

import dataclasses
import math
from typing import Literal

from . import tech
from .layout import Drawing, Rect

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

# Metal1 bridge between neighbouring devices in a row: the lowest 0.26 um of the Activ that both
# share, so the bridge stays at or under 0.3 um (no M1.e) and never reaches a gate pad above or
# below the row.
BRIDGE_INSET = tech.CONT_ENCL_ACTIV - tech.M1_ENDCAP_CONT
BRIDGE_HEIGHT = tech.CONT_SIZE + 2 * tech.CONT_ENCL_ACTIV - 2 * BRIDGE_INSET


class FieldError(ValueError):
    """A design field out of range; the message names the cell and the field."""


def subckt(title: str, name: str, ports: tuple[str, ...], cards: list[str]) -> str:
    """A cell's SPICE: its title comment, the subcircuit line, the device cards, .ends."""
    return "\n".join([f"* {title}", f".subckt {name} {' '.join(ports)}", *cards, ".ends", ""])


def check_width(cell: str, field: str, value: float, minimum: float) -> None:
    if not isinstance(value, (int, float)) or isinstance(value, bool) or math.isnan(value):
        raise FieldError(f"{cell}.{field} = {value!r} is not a number of um")
    if value < minimum - 1e-9:
        raise FieldError(f"{cell}.{field} = {value} um is under the kit's minimum of {minimum} um")
    if not tech.on_grid(value):
        raise FieldError(f"{cell}.{field} = {value} um is off the {tech.GRID * 1000:g} nm grid")


def check_count(cell: str, field: str, value: int, minimum: int = 1) -> None:
    if not isinstance(value, int) or isinstance(value, bool) or value < minimum:
        raise FieldError(f"{cell}.{field} = {value!r} must be a whole number of at least {minimum}")


@dataclasses.dataclass(frozen=True)
class Terminals:
    """Metal1 pads of a drawn transistor, for the cell to route to."""

    source: Rect
    drain: Rect
    gate: Rect
    active: Rect


@dataclasses.dataclass(frozen=True)
class Mos:
    """One sg13_lv transistor: instance name, kind, size in um and its four nets."""

    name: str
    kind: Literal["nmos", "pmos"]
    w: float
    l: float
    d: str
    g: str
    s: str
    b: str

    def __post_init__(self) -> None:
        if self.kind not in MODELS:
            raise FieldError(f"{self.name}: kind {self.kind!r} is neither nmos nor pmos")
        check_width(self.name, "w", self.w, tech.MOS_MIN_W)
        check_width(self.name, "l", self.l, tech.MOS_MIN_L)

    @property
    def model(self) -> str:
        return MODELS[self.kind]

    def spice(self) -> str:
        return f"X{self.name} {self.d} {self.g} {self.s} {self.b} {self.model} w={_um(self.w)} l={_um(self.l)} ng=1 m=1"

    # Geometry ---------------------------------------------------------------------------------
    def contact_rows(self) -> int:
        """Contacts stacked along the width: as many as fit at the Cont pitch."""
        usable = max(self.w, tech.CONT_SIZE + 2 * tech.CONT_ENCL_ACTIV) - 2 * tech.CONT_ENCL_ACTIV
        return max(1, int((usable - tech.CONT_SIZE) / (tech.CONT_SIZE + tech.CONT_SPACE) + 1e-9) + 1)

    def gate_to_contact(self) -> float:
        """Cont to gate: Cnt.f where the Activ is straight, more where it widens for the contact
        (the widened part keeps Gat.d from the poly)."""
        # The tolerance: 0.16 + 2 x 0.07 is 0.30000000000000004 in floating point, and w = 0.3 is wide.
        if self.w >= tech.CONT_SIZE + 2 * tech.CONT_ENCL_ACTIV - 1e-9:
            return tech.CONT_SPACE_GATE
        return max(tech.CONT_SPACE_GATE, tech.POLY_SPACE_ACTIV + tech.CONT_ENCL_ACTIV)

    def footprint(self) -> tuple[float, float]:
        """Activ length along x and height along y, without the gate pad."""
        contact_region = tech.CONT_SIZE + 2 * tech.CONT_ENCL_ACTIV
        side = self.gate_to_contact() + tech.CONT_SIZE + tech.CONT_ENCL_ACTIV
        return tech.snap(2 * side + self.l), tech.snap(max(self.w, contact_region))

    def draw(self, d: Drawing, x: float, y: float, gate_pad: Literal["top", "bottom"] = "top", well: bool = True) -> Terminals:
        """Draw with the Activ's lower-left corner at (x, y). Returns the Metal1 pads."""
        length, height = self.footprint()
        side = self.gate_to_contact() + tech.CONT_SIZE + tech.CONT_ENCL_ACTIV
        contact_region = tech.CONT_SIZE + 2 * tech.CONT_ENCL_ACTIV
        # The channel is w high, centred on the contact regions when they are higher.
        # Centres that fall between grid points (a w, l or tap length that is an odd number of
        # 5 nm steps) are snapped here, so that every contact is drawn whole at Cnt.a.
        cy0 = tech.snap(y + (height - self.w) / 2)
        gx0, gx1 = x + side, x + side + self.l
        narrow = self.w < contact_region - 1e-9
        widen = tech.POLY_SPACE_ACTIV if narrow else 0.0
        active = d.rect(tech.ACTIV, x, cy0, x + length, cy0 + self.w)
        if narrow:
            d.rect(tech.ACTIV, x, y, gx0 - widen, y + height)
            d.rect(tech.ACTIV, gx1 + widen, y, x + length, y + height)
        # Gate with its end cap on the far side and the contact pad on the near side. The pad sits
        # far enough out that its Metal1 keeps M1.b from the source and drain strips.
        pad = tech.CONT_SIZE + 2 * tech.CONT_ENCL_POLY
        strip_end = tech.CONT_ENCL_ACTIV - tech.M1_ENDCAP_CONT  # strip ends this far inside the Activ
        gap = max(tech.CONT_POLY_SPACE_ACTIV - tech.CONT_ENCL_POLY, tech.M1_SPACE - strip_end)
        # A gate longer than the pad is wide runs on to the pad's far edge: beside a narrower pad,
        # gap alone would be its end cap on that side, short of Gat.c.
        long_gate = self.l > pad + 1e-9
        if gate_pad == "top":
            p0, p1 = y + height + gap, y + height + gap + pad
            d.rect(tech.GATPOLY, gx0, cy0 - tech.POLY_ENDCAP, gx1, p1 if long_gate else p0, self.g)
        else:
            p0, p1 = y - gap - pad, y - gap
            d.rect(tech.GATPOLY, gx0, p0 if long_gate else p1, gx1, cy0 + self.w + tech.POLY_ENDCAP, self.g)
        gcx = tech.snap((gx0 + gx1) / 2)
        d.rect(tech.GATPOLY, gcx - pad / 2, p0, gcx + pad / 2, p1, self.g)
        d.contact(gcx, (p0 + p1) / 2, self.g)
        gate = d.rect(tech.METAL1, gcx - pad / 2, p0, gcx + pad / 2, p1, self.g)
        # Source and drain: a column of contacts each, under a Metal1 strip that meets M1.d by
        # reaching further on the side away from the gate pad.
        rows = self.contact_rows()
        pitch = tech.CONT_SIZE + tech.CONT_SPACE
        span = (rows - 1) * pitch
        first = tech.snap(y + height / 2 - span / 2)
        s0 = first - tech.CONT_SIZE / 2 - tech.M1_ENDCAP_CONT
        s1 = first + span + tech.CONT_SIZE / 2 + tech.M1_ENDCAP_CONT
        least = tech.snap(math.ceil(tech.M1_AREA / tech.CONT_SIZE / tech.GRID) * tech.GRID)
        if s1 - s0 < least:
            if gate_pad == "top":
                s0 = s1 - least
            else:
                s1 = s0 + least
        pads = []
        for cx, net in ((x + tech.CONT_ENCL_ACTIV + tech.CONT_SIZE / 2, self.s),
                        (x + length - tech.CONT_ENCL_ACTIV - tech.CONT_SIZE / 2, self.d)):
            for row in range(rows):
                d.contact(cx, first + row * pitch, net)
            pads.append(d.rect(tech.METAL1, cx - tech.CONT_SIZE / 2, s0, cx + tech.CONT_SIZE / 2, s1, net))
        if self.kind == "pmos":
            # pSD.c around the P+ Activ and pSD.i around the gate; NW.c around the Activ.
            d.rect(tech.PSD, x - tech.PSD_ENCL_PACTIV_NW, min(y - tech.PSD_ENCL_PACTIV_NW, cy0 - tech.PSD_ENCL_PGATE),
                   x + length + tech.PSD_ENCL_PACTIV_NW, max(y + height + tech.PSD_ENCL_PACTIV_NW, cy0 + self.w + tech.PSD_ENCL_PGATE))
            if well:
                e = tech.NW_ENCL_PACTIV
                d.rect(tech.NWELL, x - e, y - e, x + length + e, y + height + e, self.b)
        return Terminals(pads[0], pads[1], gate, active)


@dataclasses.dataclass(frozen=True)
class Tap:
    """A well tie: ptap (P+ Activ in the substrate, net VSS) or ntap (N+ Activ in an NWell, net VDD).
    Drawn as a strip of contacts along x; an ntap brings its own NWell (NW.e)."""

    kind: Literal["ptap", "ntap"]
    length: float
    net: str

    def draw(self, d: Drawing, x: float, y: float, well: bool = True) -> Rect:
        height = tech.CONT_SIZE + 2 * tech.CONT_ENCL_ACTIV
        d.rect(tech.ACTIV, x, y, x + self.length, y + height, self.net)
        if self.kind == "ptap":
            e = tech.PSD_ENCL_PTAP
            d.rect(tech.PSD, x - e, y - e, x + self.length + e, y + height + e)
        elif well:
            e = tech.NW_ENCL_NTAP
            d.rect(tech.NWELL, x - e, y - e, x + self.length + e, y + height + e, self.net)
        pitch = tech.CONT_SIZE + tech.CONT_SPACE
        count = max(1, int((self.length - 2 * tech.CONT_ENCL_ACTIV - tech.CONT_SIZE) / pitch + 1e-9) + 1)
        span = (count - 1) * pitch
        # Snapped for the same reason as a transistor's contacts.
        x0 = tech.snap(x + self.length / 2 - span / 2)
        for n in range(count):
            d.contact(x0 + n * pitch, y + height / 2, self.net)
        return d.rect(tech.METAL1, x0 - tech.CONT_SIZE / 2 - tech.M1_ENDCAP_CONT, y + tech.CONT_ENCL_ACTIV,
                      x0 + span + tech.CONT_SIZE / 2 + tech.M1_ENDCAP_CONT, y + height - tech.CONT_ENCL_ACTIV, self.net)


def _um(value: float) -> str:
    return f"{tech.snap(value):g}u"
