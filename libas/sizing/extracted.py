"""C_WL and C_res of the lowered word line, read from extracted netlists."""

from __future__ import annotations

import math
from dataclasses import dataclass

from ..measure import cbl
from ..measure.snm import MeasureError
from ..sim import Corner

EPS_OX = 3.9 * 8.8541878128e-12   # F/m


@dataclass(frozen=True)
class GateCharge:
    tox: float
    lov: float
    lap: float
    lvar: float
    dlq: float
    wot: float
    dwq: float
    cfrw: float    # F for a 1 um wide channel, per side


# PSP charge parameters of the kit's low-voltage cards, with the post-layout LOV and DLQ
GATE = {
    "sg13_lv_nmos": GateCharge(2.2404e-9, 2.9423e-8 - 9e-9, 2.9423e-8, 0.0, -1.3721e-8 - 2e-8, -1e-8, -1e-8, 2e-16),
    "sg13_lv_pmos": GateCharge(1.9704e-9, 2.5254e-8 - 8.85e-9, 2.5254e-8, 9.695e-8, -9.5922e-8 - 3e-8, 1.5e-8, 1.5e-8,
                               1e-16),
}

# The kit's corner multipliers of TOXO and TOXOVO (first) and of the three CJOR (second).
PROCESS = {
    "tt": {"sg13_lv_nmos": (1.00, 1.00), "sg13_lv_pmos": (1.00, 1.00)},
    "ss": {"sg13_lv_nmos": (1.04, 1.08), "sg13_lv_pmos": (1.04, 1.08)},
    "ff": {"sg13_lv_nmos": (0.96, 0.92), "sg13_lv_pmos": (0.96, 0.92)},
    "sf": {"sg13_lv_nmos": (1.02, 1.04), "sg13_lv_pmos": (0.98, 0.96)},
    "fs": {"sg13_lv_nmos": (0.98, 0.96), "sg13_lv_pmos": (1.02, 1.04)},
}

# Gauss-Legendre points on [0, 1] for the junctions' average over a swing.
NODES = (0.0469100770, 0.2307653449, 0.5, 0.7692346551, 0.9530899230)
WEIGHTS = (0.1184634425, 0.2393143352, 0.2844444444, 0.2393143352, 0.1184634425)


def _scales(corner: Corner, model: str) -> tuple[float, float]:
    if corner.process not in PROCESS:
        raise MeasureError(f"corner {corner.name}: process {corner.process!r} has no multipliers here")
    if model not in PROCESS[corner.process]:
        raise MeasureError(f"model {model!r} has no gate or junction parameters here")
    return PROCESS[corner.process][model]


def _size(device: cbl.Device) -> tuple[float, float]:
    missing = [key for key in ("w", "l") if key not in device.params]
    if missing:
        raise MeasureError(f"{device.name}: no {', '.join(missing)} on the card")
    return device.params["w"], device.params["l"]


def channel_cap(device: cbl.Device, corner: Corner) -> float:
    """Farads of the gate over an inverted channel, eps0 3.9 WEcv LEcv / TOXO as PSP takes it, with
    the post-layout DLQ that pre_layout=0 on an extracted card selects."""
    g = GATE.get(device.model)
    if g is None:
        raise MeasureError(f"{device.name}: model {device.model!r} has no gate parameters here")
    w, l = _size(device)
    tox = g.tox * _scales(corner, device.model)[0]
    return EPS_OX * (w - 2 * g.wot + g.dwq) * (l + g.lvar - 2 * g.lap + g.dlq) / tox


def overlap_cap(device: cbl.Device, corner: Corner) -> float:
    """Farads from the gate to one side (source or drain): eps0 3.9 WEcv LOV / TOXOVO plus the
    outer fringe CFRW (W + DWQ) / 1 um, with the post-layout LOV."""
    g = GATE.get(device.model)
    if g is None:
        raise MeasureError(f"{device.name}: model {device.model!r} has no gate parameters here")
    w, _ = _size(device)
    tox = g.tox * _scales(corner, device.model)[0]
    return EPS_OX * (w - 2 * g.wot + g.dwq) * g.lov / tox + g.cfrw * (w + g.dwq) / 1e-6


def _on(device: cbl.Device, net: str) -> list[int]:
    return [i for i, n in enumerate(device.nets) if cbl.net_of(n) == net]


def wiring(netlist: cbl.Netlist, net: str, besides: tuple[str, ...] = ()) -> float:
    """Farads of C cards from the net to any net other than itself and those named."""
    total = 0.0
    for a, b, c in netlist.caps:
        ends = (cbl.net_of(a), cbl.net_of(b))
        if (ends[0] == net) == (ends[1] == net):
            continue
        other = ends[1] if ends[0] == net else ends[0]
        if other not in besides:
            total += c
    return total


def junctions(netlist: cbl.Netlist, net: str, corner: Corner, swing: tuple[float, float],
              bodies: dict[str, float]) -> float:
    """Farads of the drain and source junctions on the net, averaged over the net's swing between
    the two voltages, each junction reverse-biased by the distance to its bulk's voltage."""
    mos = [d for d in netlist.devices if d.model != "cap_cmim" and _on(d, net)]
    total = 0.0
    for device in mos:
        if device.model not in cbl.JUNCAP:
            raise MeasureError(f"{device.name}: model {device.model!r} has no junction parameters here")
        if len(device.nets) != 4:
            raise MeasureError(f"{device.name}: a MOS card with {len(device.nets)} nets")
        body = cbl.net_of(device.nets[3])
        if body not in bodies:
            raise MeasureError(f"{device.name}: no voltage given for its bulk {body}")
        # The corner scales all three CJOR terms alike, so it scales their sum.
        scale = _scales(corner, device.model)[1]
        alone = cbl.Netlist((device,), ())
        for x, weight in zip(NODES, WEIGHTS):
            v = swing[0] + x * (swing[1] - swing[0])
            total += scale * weight * cbl.junction_cap(alone, net, abs(bodies[body] - v))
    return total


def overlaps(netlist: cbl.Netlist, net: str, corner: Corner) -> float:
    """Farads of gate overlap and fringe from every MOS terminal on the net (drain or source) to its
    gate, and from every gate on the net to the device's drain and source."""
    total = 0.0
    for device in netlist.devices:
        if device.model == "cap_cmim":
            continue
        drain, gate, source, _ = (cbl.net_of(n) for n in device.nets)
        if gate == net:
            total += sum(overlap_cap(device, corner) for side in (drain, source) if side != net)
        else:
            total += sum(overlap_cap(device, corner) for side in (drain, source) if side == net)
    return total


@dataclass(frozen=True)
class Load:
    """A capacitance and its parts, in farads."""

    parts: dict[str, float]

    @property
    def total(self) -> float:
        return sum(self.parts.values())

    def describe(self) -> str:
        return ", ".join(f"{name} {value * 1e15:.2f} fF" for name, value in self.parts.items())


def _check_level(vddp: float, level: float) -> None:
    if not (math.isfinite(vddp) and math.isfinite(level) and 0 < level < vddp):
        raise MeasureError(f"level {level!r} V must lie between 0 and VDDP {vddp!r} V")


def word_line_cap(cell: cbl.Netlist, driver: cbl.Netlist, corner: Corner, level: float,
                  columns: int = 16) -> Load:
    """C_WL of one row, the charge that raises its word line from 0 V to the level divided by the level.

    It holds the wiring of the word line over the cells and of the driver's WL piece, the junctions
    and gate overlaps of the driver's drains, and the pass gates' gate charge from the kit's PSP
    parameters. A pass gate's channel counts only on the cell's 0 side, whose source sits at 0 V, and
    at its full Cox, an upper bound since it inverts only above threshold. On the 1 side both
    terminals sit at VDD and the channel stays off. Left out are the depletion charge under the
    gates, the channel of the driver's PMOS while it conducts, the charge that SEL_N's fall couples
    in, and the cards from WL to VWL, whose ends both sit on the shared node once the driver is on.
    """
    _check_level(corner.vdd, level)
    if columns < 1:
        raise MeasureError(f"{columns} columns")
    gates = [d for d in cell.devices if d.model != "cap_cmim" and len(d.nets) == 4 and cbl.net_of(d.nets[1]) == "WL"]
    if len(gates) != 2:
        raise MeasureError(f"the bit cell has {len(gates)} pass gates on WL, expected 2")
    bodies = {"VDDP": corner.vdd, "VSS": 0.0}
    return Load({
        "cell wiring": columns * wiring(cell, "WL"),
        "pass-gate overlap": columns * overlaps(cell, "WL", corner),
        "pass-gate channel": columns * channel_cap(gates[0], corner),
        "driver wiring": wiring(driver, "WL", besides=("VWL",)),
        "driver junctions": junctions(driver, "WL", corner, (0.0, level), bodies),
        "driver overlap": overlaps(driver, "WL", corner),
    })


def reservoir_mim(generator: cbl.Netlist, corner: Corner) -> float:
    """Farads of the reservoir card, cap_cmim from VWL to VSS, at the corner's MIM corner."""
    cards = [d for d in generator.devices if d.model == "cap_cmim"
             and sorted(cbl.net_of(n) for n in d.nets) == ["VSS", "VWL"]]
    if len(cards) != 1:
        raise MeasureError(f"the generator has {len(cards)} cap_cmim cards from VWL to VSS, expected 1")
    card = cards[0]
    missing = [key for key in ("w", "l") if key not in card.params]
    if missing:
        raise MeasureError(f"{card.name}: no {', '.join(missing)} on the card")
    return cbl.cmim(card.params["w"] * 1e6, card.params["l"] * 1e6, corner.cap)


def reservoir_cap(generator: cbl.Netlist, driver: cbl.Netlist, corner: Corner, level: float,
                  rows: int = 16) -> Load:
    """C_res, the charge the rail gives up falling from VDDP to the level divided by that fall.

    It holds the MIM and, over the generator and every row's driver, the VWL rail's wiring, the
    junctions on it (each averaged over the swing) and the overlaps of the gates beside it. The
    selected driver's cards from VWL to WL are left out, as in word_line_cap, and so are the N
    path's current during the access and the kick that REN's rise couples into the rail.
    """
    _check_level(corner.vdd, level)
    if rows < 1:
        raise MeasureError(f"{rows} rows")
    bodies = {"VDDP": corner.vdd, "VSS": 0.0}
    swing = (level, corner.vdd)
    return Load({
        "MIM": reservoir_mim(generator, corner),
        "generator wiring": wiring(generator, "VWL"),
        "generator junctions": junctions(generator, "VWL", corner, swing, bodies),
        "generator overlap": overlaps(generator, "VWL", corner),
        "driver wiring": rows * wiring(driver, "VWL") - (wiring(driver, "VWL") - wiring(driver, "VWL", besides=("WL",))),
        "driver junctions": rows * junctions(driver, "VWL", corner, swing, bodies),
        "driver overlap": rows * overlaps(driver, "VWL", corner),
    })


def hand_access_level(generator: cbl.Netlist, driver: cbl.Netlist, cell: cbl.Netlist, corner: Corner,
                      start: float = 0.85, passes: int = 20) -> tuple[float, Load, Load]:
    """The access level by hand, with C_res and C_WL taken over the swings that the level itself
    sets: repeated until it moves by less than 0.1 mV."""
    from .hand import access_level

    level = start
    for _ in range(passes):
        c_wl = word_line_cap(cell, driver, corner, level)
        c_res = reservoir_cap(generator, driver, corner, level)
        settled = access_level(corner.vdd, c_res.total, c_wl.total)
        if abs(settled - level) < 1e-4:
            return settled, c_res, c_wl
        level = settled
    raise MeasureError(f"{corner.name}: the hand access level did not settle in {passes} passes")
