"""Bitline capacitance for the hand equations (DR-7): wiring from an extracted netlist plus the
junction capacitance of the devices on the net, from their AD, AS, PD and PS.

An extraction by `signoff extract` (Magic, rc) names the pieces of a net NET, NET__label..., NET__a...;
the net of a piece is the part of its name before the first '__'. Its C cards are wiring only:
a card between the net and another net counts, at its value, towards the net's capacitance (the
other nets held at AC ground); a card with both ends on the net does not.

Junction capacitance at zero bias, with the JUNCAP2 parameters of the kit's PSP cards
(sg13g2_moslv_parm.lib, model sg13g2_lv_nmos_psp and sg13g2_lv_pmos_psp, corner multipliers 1, as at
mos_tt): bottom AD x CJORBOT, STI edge (PD - W) x CJORSTI, gate edge W x CJORGAT. At a reverse
bias V each part shrinks by (1 + V / VBIR)^-P with its own VBIR and P. Overlap and gate capacitance
are not counted: the issue's CBL is wiring plus junctions.
"""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .snm import MeasureError


@dataclass(frozen=True)
class Juncap:
    cjorbot: float   # F/m2
    cjorsti: float   # F/m
    cjorgat: float   # F/m
    vbirbot: float
    vbirsti: float
    vbirgat: float
    pbot: float
    psti: float
    pgat: float


JUNCAP = {
    "sg13_lv_nmos": Juncap(0.00097636, 2.5279e-11, 3e-11, 0.70829, 0.79368, 2.0, 0.31309, 0.27362, 0.5424),
    "sg13_lv_pmos": Juncap(0.00086306, 3.1915e-11, 2.7474e-11, 0.7686, 1.7036, 1.399, 0.3618, 0.2548, 0.6475),
}

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text: str) -> float:
    m = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)", text)
    if not m:
        raise MeasureError(f"{text!r} is not a SPICE number")
    return float(m[1]) * UNITS[m[2]]


def net_of(piece: str) -> str:
    return piece.split("__", 1)[0]


@dataclass(frozen=True)
class Device:
    """A subcircuit card: X name, its nets, the model, its parameters. A MOS has four nets
    (d g s b); the MIM (cap_cmim) two."""

    name: str
    nets: tuple[str, ...]
    model: str
    params: dict


@dataclass(frozen=True)
class Netlist:
    devices: tuple[Device, ...]
    caps: tuple[tuple[str, str, float], ...]


def read(path: Path) -> Netlist:
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    devices, caps = [], []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].startswith("."):
            continue
        where = f"{path}: line {number}"
        if fields[0][0] in "Xx":
            first_param = next((i for i, f in enumerate(fields) if "=" in f), len(fields))
            if first_param < 4:
                raise MeasureError(f"{where}: a device card needs two or more nets and a model: {line!r}")
            params = {}
            for field in fields[first_param:]:
                key, sep, raw = field.partition("=")
                if not sep:
                    raise MeasureError(f"{where}: {field!r} is not name=value")
                if key in ("w", "l", "ad", "as", "pd", "ps"):
                    try:
                        params[key] = value(raw)
                    except MeasureError as error:
                        raise MeasureError(f"{where}: {error}") from None
            devices.append(Device(fields[0], tuple(fields[1:first_param - 1]), fields[first_param - 1], params))
        elif fields[0][0] in "Cc":
            if len(fields) != 4:
                raise MeasureError(f"{where}: a C card needs two nets and a value: {line!r}")
            try:
                caps.append((fields[1], fields[2], value(fields[3])))
            except MeasureError as error:
                raise MeasureError(f"{where}: {error}") from None
    if not devices and not caps:
        raise MeasureError(f"{path}: no device and no C card")
    return Netlist(tuple(devices), tuple(caps))


def wiring_cap(netlist: Netlist, net: str) -> float:
    """Farads of C cards between the net and any other net."""
    return sum(c for a, b, c in netlist.caps if (net_of(a) == net) != (net_of(b) == net))


def junction_cap(netlist: Netlist, net: str, reverse_v: float = 0.0) -> float:
    """Farads of the drain and source junctions on the net, at a reverse bias in volts."""
    total = 0.0
    for device in netlist.devices:
        if not any(net_of(n) == net for n in device.nets):
            continue
        if device.model not in JUNCAP:
            # Only a MOS has junctions here; the MIM on the net is Cboost itself, not bitline load.
            if device.model == "cap_cmim":
                continue
            raise MeasureError(f"{device.name}: model {device.model!r} has no junction parameters here")
        if len(device.nets) != 4:
            raise MeasureError(f"{device.name}: a MOS card with {len(device.nets)} nets")
        drain, _gate, source, _body = device.nets
        for terminal, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            if net_of(terminal) != net:
                continue
            missing = [key for key in ("w", area, perimeter) if key not in device.params]
            if missing:
                raise MeasureError(f"{device.name}: no {', '.join(missing)} on the card")
            j = JUNCAP[device.model]
            w = device.params["w"]
            sti = max(device.params[perimeter] - w, 0.0)
            total += (device.params[area] * j.cjorbot * (1 + reverse_v / j.vbirbot) ** -j.pbot
                      + sti * j.cjorsti * (1 + reverse_v / j.vbirsti) ** -j.psti
                      + w * j.cjorgat * (1 + reverse_v / j.vbirgat) ** -j.pgat)
    return total


def nbl_hand(vdd: float, cboost: float, cbl: float) -> float:
    """The reference's negative-bitline level: -VDD x Cboost / (Cboost + CBL), in volts."""
    if cboost <= 0 or cbl < 0:
        raise MeasureError(f"Cboost {cboost} F and CBL {cbl} F: Cboost must be positive, CBL not negative")
    return -vdd * cboost / (cboost + cbl)


# The kit's cap_cmim (capacitors_mod.lib, cornerCAP.lib): area term CJ = cap_carea per um2, 1.5 fF at
# cap_typ, x0.9 at cap_bcs, x1.1 at cap_wcs; edge term CJSW = 40 aF per um of perimeter at every corner.
CMIM_AREA_F_UM2 = {"typ": 1.5e-15, "bcs": 0.9 * 1.5e-15, "wcs": 1.1 * 1.5e-15}
CMIM_EDGE_F_UM = 40e-18


def cmim(w_um: float, l_um: float, cap: str = "typ") -> float:
    """Farads of a cap_cmim of w x l um at a MIM corner (typ, bcs, wcs)."""
    if cap not in CMIM_AREA_F_UM2:
        raise MeasureError(f"MIM corner {cap!r} is none of {', '.join(CMIM_AREA_F_UM2)}")
    if w_um <= 0 or l_um <= 0:
        raise MeasureError(f"a MIM of {w_um} x {l_um} um")
    return CMIM_AREA_F_UM2[cap] * w_um * l_um + CMIM_EDGE_F_UM * 2 * (w_um + l_um)
