"""Tests of libas_header: one card per finger from VDD to VDDP gated by SLEEP, the refusal of a
bad finger count, and a drawing with one device per finger, its VDDP columns on Metal2."""

from __future__ import annotations

import dataclasses
from pathlib import Path

import pytest

from libas import tech
from libas.cells.header import PORTS, Header
from libas.devices import FieldError

BASE = Header()


def cards(cell: Header) -> dict[str, list[str]]:
    """Device name -> [d, g, s, b, model, w=, l=] from the SPICE text."""
    return {line.split()[0]: line.split()[1:8] for line in cell.spice().splitlines() if line.startswith("X")}


def pin(cell: Header, net: str):
    (found,) = [p for p in cell.drawing().pins if p.net == net]
    return found


def test_subcircuit_ports_in_order() -> None:
    assert PORTS == ("VDD", "VDDP", "SLEEP")
    assert ".subckt libas_header VDD VDDP SLEEP" in BASE.spice()


def test_defaults() -> None:
    assert (BASE.header_w, BASE.fingers, BASE.l) == (2.0, 4, 0.13)


@pytest.mark.parametrize("fingers", [1, 3, 4])
def test_one_card_per_finger_from_vdd_to_vddp(fingers: int) -> None:
    c = cards(Header(header_w=1.5, fingers=fingers))
    assert list(c) == [f"Xh{i}" for i in range(1, fingers + 1)]
    for card in c.values():
        assert card == ["VDDP", "SLEEP", "VDD", "VDD", "sg13_lv_pmos", "w=1.5u", "l=0.13u"]


@pytest.mark.parametrize("fingers", [0, -1, 2.0, 1.5, True, "4"])
def test_bad_finger_count_is_refused_by_name(fingers: object) -> None:
    with pytest.raises(FieldError, match="fingers"):
        Header(fingers=fingers)  # type: ignore[arg-type]


@pytest.mark.parametrize("field, value", [("header_w", 0.145), ("header_w", 2.003), ("l", 0.125)])
def test_bad_width_is_refused_by_name(field: str, value: float) -> None:
    with pytest.raises(FieldError, match=rf"\.{field} "):
        dataclasses.replace(BASE, **{field: value})


def test_the_cell_is_frozen() -> None:
    with pytest.raises(dataclasses.FrozenInstanceError):
        BASE.fingers = 2  # type: ignore[misc]


@pytest.mark.parametrize("fingers", [1, 2, 4, 5])
def test_drawing_has_one_device_per_finger_and_every_port_once(fingers: int) -> None:
    cell = Header(fingers=fingers)
    drawing = cell.drawing()
    x0, y0, x1, y1 = drawing.bbox()
    assert (x0, y0) == (0.0, 0.0)
    assert sorted(p.net for p in drawing.pins) == sorted(PORTS)
    gates = [r for r in drawing.rects if r.layer == tech.CONT and r.net == "SLEEP"]
    assert len(gates) == fingers
    # Channel Activ of the devices (w >= 0.3 um: one rectangle each, no net); the tie is on VDD.
    assert len([r for r in drawing.rects if r.layer == tech.ACTIV and not r.net]) == fingers
    assert len([r for r in drawing.rects if r.layer == tech.ACTIV and r.net == "VDD"]) == 1
    assert all(tech.on_grid(v) for r in drawing.rects for v in (r.x0, r.y0, r.x1, r.y1))


@pytest.mark.parametrize("fingers, vddp_columns", [(1, 1), (2, 1), (3, 2), (4, 2), (5, 3)])
def test_each_vddp_column_has_its_vias(fingers: int, vddp_columns: int) -> None:
    """Columns alternate VDD | VDDP | VDD ..., so fingers // 2 + fingers % 2 of them are VDDP,
    each with a stack of Via1 to the VDDP line (five for 2 um)."""
    vias = [r for r in Header(fingers=fingers).drawing().rects if r.layer == tech.VIA1]
    assert all(v.net == "VDDP" for v in vias)
    assert len({v.x0 for v in vias}) == vddp_columns
    assert len(vias) == 5 * vddp_columns


def test_ports_run_as_the_floorplan_says() -> None:
    drawing = BASE.drawing()
    x0, y0, x1, y1 = drawing.bbox()
    for net, metal in (("VDD", "Metal1"), ("VDDP", "Metal2"), ("SLEEP", "Metal1")):
        p = pin(BASE, net)
        assert p.metal == metal and (p.rect.x0, p.rect.x1) == (x0, x1), net
    assert pin(BASE, "VDD").rect.y0 < pin(BASE, "VDDP").rect.y0 < pin(BASE, "SLEEP").rect.y0


def test_every_finger_adds_one_pitch() -> None:
    widths = [Header(fingers=n).drawing().bbox()[2] for n in (1, 2, 3)]
    pitch = round(widths[1] - widths[0], 4)
    assert round(widths[2] - widths[1], 4) == pitch
    length = BASE.devices()[0].footprint()[0]
    assert pitch == round(length + tech.ACT_SPACE, 4)


def test_lef_names_the_cell_its_size_and_pins() -> None:
    lef = BASE.lef()
    x0, y0, x1, y1 = BASE.drawing().bbox()
    assert "MACRO libas_header" in lef and f"SIZE {x1 - x0:g} BY {y1 - y0:g} ;" in lef
    for net in PORTS:
        assert f"  PIN {net}\n" in lef
    assert "LAYER Metal2" in lef.split("PIN VDDP")[1].split("END VDDP")[0]


def test_two_emissions_are_byte_identical(tmp_path: Path) -> None:
    BASE.gds(tmp_path / "a.gds")
    Header().gds(tmp_path / "b.gds")
    assert (tmp_path / "a.gds").read_bytes() == (tmp_path / "b.gds").read_bytes()
    assert BASE.spice() == Header().spice() and BASE.lef() == Header().lef()
