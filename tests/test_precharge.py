"""Tests of libas_precharge: the schematic it writes (two PMOS to VDDP and an equaliser, gate
PRE_N), its fields' limits, and a drawing that fits the bit cell's column and abuts its
neighbours."""

from __future__ import annotations

import dataclasses
from pathlib import Path

import pytest

from libas import design, tech
from libas.cells.precharge import BL_X0, PITCH, PORTS, Precharge
from libas.devices import FieldError
from libas.layout import Drawing

ROOT = Path(__file__).parent.parent
BASE = Precharge()


def cards(cell: Precharge) -> dict[str, list[str]]:
    """Device name -> [d, g, s, b, model, w=, l=] from the SPICE text."""
    return {line.split()[0]: line.split()[1:8] for line in cell.spice().splitlines() if line.startswith("X")}


def pin(drawing: Drawing, net: str):
    (found,) = [p for p in drawing.pins if p.net == net]
    return found


def test_subcircuit_ports_in_order() -> None:
    assert PORTS == ("BL", "BLB", "PRE_N", "VDDP")
    assert ".subckt libas_precharge BL BLB PRE_N VDDP" in BASE.spice()


def test_netlist_is_two_precharge_pmos_and_an_equaliser() -> None:
    c = cards(BASE)
    assert set(c) == {"Xpre1", "Xpre2", "Xeq"}
    assert c["Xpre1"][:5] == ["BL", "PRE_N", "VDDP", "VDDP", "sg13_lv_pmos"]
    assert c["Xpre2"][:5] == ["BLB", "PRE_N", "VDDP", "VDDP", "sg13_lv_pmos"]
    assert sorted(c["Xeq"][0:3:2]) == ["BL", "BLB"] and c["Xeq"][1] == "PRE_N" and c["Xeq"][3:5] == ["VDDP", "sg13_lv_pmos"]
    assert "nmos" not in BASE.spice()


def test_defaults_and_sizes_reach_the_netlist() -> None:
    assert (BASE.pre_w, BASE.eq_w, BASE.l) == (0.5, 0.3, 0.13)
    c = cards(BASE)
    assert c["Xpre1"][5:7] == c["Xpre2"][5:7] == ["w=0.5u", "l=0.13u"] and c["Xeq"][5:7] == ["w=0.3u", "l=0.13u"]
    c = cards(Precharge(pre_w=0.75, eq_w=0.2, l=0.2))
    assert c["Xpre2"][5:7] == ["w=0.75u", "l=0.2u"] and c["Xeq"][5:7] == ["w=0.2u", "l=0.2u"]


@pytest.mark.parametrize("field, value", [
    ("pre_w", 0.145),     # just under the kit's 0.15 um
    ("eq_w", 0.1),
    ("l", 0.125),         # just under 0.13 um
    ("pre_w", 0.502),     # off the 5 nm grid
    ("eq_w", "wide"),
    ("l", 0.5),           # pre1 and pre2 no longer fit the column pitch (Act.b)
])
def test_bad_field_is_refused_by_name(field: str, value: object) -> None:
    with pytest.raises(FieldError, match=rf"\.{field} "):
        dataclasses.replace(BASE, **{field: value})


def test_longest_gate_that_fits_is_accepted() -> None:
    assert Precharge(l=0.475).drawing().bbox()[2] == PITCH


def test_the_cell_is_frozen() -> None:
    with pytest.raises(dataclasses.FrozenInstanceError):
        BASE.pre_w = 1.0  # type: ignore[misc]


@pytest.mark.parametrize("cell", [BASE, Precharge(pre_w=0.15, eq_w=0.15), Precharge(pre_w=1.2, eq_w=1.0, l=0.2)])
def test_drawing_fits_one_column_with_every_port_once(cell: Precharge) -> None:
    drawing = cell.drawing()
    x0, y0, x1, y1 = drawing.bbox()
    assert (x0, y0) == (0.0, 0.0) and x1 <= 3.36
    assert sorted(p.net for p in drawing.pins) == sorted(PORTS)
    assert all(tech.on_grid(v) for r in drawing.rects for v in (r.x0, r.y0, r.x1, r.y1))


def test_ports_run_as_the_floorplan_says() -> None:
    drawing = BASE.drawing()
    x0, y0, x1, y1 = drawing.bbox()
    for net in ("BL", "BLB"):                     # vertical Metal2, bottom edge to top edge
        r = pin(drawing, net).rect
        assert pin(drawing, net).metal == "Metal2" and (r.y0, r.y1) == (y0, y1) and r.width == tech.MX_WIDTH
    for net in ("PRE_N", "VDDP"):                 # horizontal Metal1, edge to edge
        r = pin(drawing, net).rect
        assert pin(drawing, net).metal == "Metal1" and (r.x0, r.x1) == (x0, x1)
    assert pin(drawing, "PRE_N").rect.height == 0.2


def test_bitlines_line_up_with_the_bit_cell() -> None:
    """The column's constants are those of the bit cell drawn at the design's sizes."""
    bitcell = design.load(ROOT / "design" / "sram16x16.toml").bitcell.drawing()
    assert bitcell.bbox()[2] - bitcell.bbox()[0] == PITCH
    drawing = BASE.drawing()
    for net in ("BL", "BLB"):
        theirs, ours = pin(bitcell, net).rect, pin(drawing, net).rect
        assert (theirs.x0, theirs.x1) == (ours.x0, ours.x1)
    assert pin(drawing, "BL").rect.x0 == BL_X0


def test_well_tie_inside_the_cell_and_no_nmos() -> None:
    drawing = BASE.drawing()
    wells = [r for r in drawing.rects if r.layer == tech.NWELL]
    actives = [r for r in drawing.rects if r.layer == tech.ACTIV]
    ties = [r for r in actives if r.net == "VDDP"]
    assert len(ties) == 1                          # the ntap, outside the pSD
    psd = [r for r in drawing.rects if r.layer == tech.PSD]
    assert not any(p.x0 < ties[0].x1 and ties[0].x0 < p.x1 and p.y0 < ties[0].y1 and ties[0].y0 < p.y1 for p in psd)
    # Every Activ lies inside the NWell: all devices are PMOS, and the tie is an ntap.
    for a in actives:
        assert any(w.x0 <= a.x0 and a.x1 <= w.x1 and w.y0 <= a.y0 and a.y1 <= w.y1 for w in wells), a


def test_lef_names_the_cell_its_size_and_pins() -> None:
    lef = BASE.lef()
    x0, y0, x1, y1 = BASE.drawing().bbox()
    assert "MACRO libas_precharge" in lef and f"SIZE 3.36 BY {y1 - y0:g} ;" in lef
    for net in PORTS:
        assert f"  PIN {net}\n" in lef
    assert "USE POWER" in lef.split("PIN VDDP")[1].split("END VDDP")[0]


def test_two_emissions_are_byte_identical(tmp_path: Path) -> None:
    BASE.gds(tmp_path / "a.gds")
    Precharge().gds(tmp_path / "b.gds")
    assert (tmp_path / "a.gds").read_bytes() == (tmp_path / "b.gds").read_bytes()
    assert BASE.spice() == Precharge().spice() and BASE.lef() == Precharge().lef()


def test_wider_devices_make_a_taller_cell_not_a_wider_one() -> None:
    small = BASE.drawing().bbox()
    large = Precharge(pre_w=1.5, eq_w=1.0).drawing().bbox()
    assert large[2] == small[2] == PITCH and large[3] > small[3] + 0.5
