"""Tests of libas_colmux4: the schematic it writes (per column an NMOS and a PMOS pair to the data
lines, a local CSEL inverter on VDDP; the data lines' precharge and equaliser on PRE_N), its ports in
both views, its fit to four bit-cell columns, and the refusal of bad fields."""

from __future__ import annotations

import dataclasses

import pytest

from libas import tech
from libas.cells.bitcell import Bitcell
from libas.cells.colmux4 import BL_X0, BLB_X0, COLUMN_PITCH, DATA_LINE_INSET, PORTS, Colmux4
from libas.devices import FieldError

BASE = Colmux4()


def cards(mux: Colmux4) -> dict[str, list[str]]:
    """Device name -> [d, g, s, b, model, w=, l=] from the SPICE text."""
    return {line.split()[0]: line.split()[1:8] for line in mux.spice().splitlines() if line.startswith("X")}


def test_subcircuit_ports_in_order() -> None:
    assert PORTS == ("BL0", "BLB0", "BL1", "BLB1", "BL2", "BLB2", "BL3", "BLB3",
                     "CSEL0", "CSEL1", "CSEL2", "CSEL3", "PRE_N", "DL", "DLB", "VDDP", "VSS")
    assert f".subckt libas_colmux4 {' '.join(PORTS)}" in BASE.spice().splitlines()


def test_defaults() -> None:
    assert (BASE.mux_n_w, BASE.mux_p_w, BASE.inv_p_w, BASE.inv_n_w, BASE.l) == (0.5, 0.5, 0.3, 0.3, 0.13)
    assert (BASE.dl_pre_w, BASE.dl_eq_w) == (0.4, 0.3)


@pytest.mark.parametrize("i", range(4))
def test_each_column_has_its_mux_pairs_and_inverter(i: int) -> None:
    c = cards(BASE)
    n, p = "sg13_lv_nmos", "sg13_lv_pmos"
    assert c[f"Xmux_n_bl{i}"] == ["DL", f"CSEL{i}", f"BL{i}", "VSS", n, "w=0.5u", "l=0.13u"]
    assert c[f"Xmux_n_blb{i}"] == ["DLB", f"CSEL{i}", f"BLB{i}", "VSS", n, "w=0.5u", "l=0.13u"]
    assert c[f"Xmux_p_bl{i}"] == ["DL", f"CSEL_N{i}", f"BL{i}", "VDDP", p, "w=0.5u", "l=0.13u"]
    assert c[f"Xmux_p_blb{i}"] == ["DLB", f"CSEL_N{i}", f"BLB{i}", "VDDP", p, "w=0.5u", "l=0.13u"]
    assert c[f"Xinv_n{i}"] == [f"CSEL_N{i}", f"CSEL{i}", "VSS", "VSS", n, "w=0.3u", "l=0.13u"]
    assert c[f"Xinv_p{i}"] == [f"CSEL_N{i}", f"CSEL{i}", "VDDP", "VDDP", p, "w=0.3u", "l=0.13u"]


def test_data_lines_precharge_and_equaliser_on_pre_n() -> None:
    c = cards(BASE)
    p = "sg13_lv_pmos"
    assert c["Xpre_dl"] == ["DL", "PRE_N", "VDDP", "VDDP", p, "w=0.4u", "l=0.13u"]
    assert c["Xpre_dlb"] == ["DLB", "PRE_N", "VDDP", "VDDP", p, "w=0.4u", "l=0.13u"]
    assert c["Xeq_dl"] == ["DLB", "PRE_N", "DL", "VDDP", p, "w=0.3u", "l=0.13u"]
    assert [name for name, card in c.items() if card[1] == "PRE_N"] == ["Xpre_dl", "Xpre_dlb", "Xeq_dl"]


def test_only_the_kit_transistors() -> None:
    assert len(cards(BASE)) == 27
    assert {card[4] for card in cards(BASE).values()} == {"sg13_lv_nmos", "sg13_lv_pmos"}


def test_sizes_reach_the_netlist() -> None:
    mux = Colmux4(mux_n_w=0.8, mux_p_w=0.4, inv_p_w=0.45, inv_n_w=0.2, dl_pre_w=0.6, dl_eq_w=0.2, l=0.15)
    c = cards(mux)
    assert c["Xmux_n_bl2"][5:] == ["w=0.8u", "l=0.15u"]
    assert c["Xmux_p_blb1"][5:] == ["w=0.4u", "l=0.15u"]
    assert c["Xinv_p3"][5:] == ["w=0.45u", "l=0.15u"]
    assert c["Xinv_n0"][5:] == ["w=0.2u", "l=0.15u"]
    assert c["Xpre_dlb"][5:] == ["w=0.6u", "l=0.15u"]
    assert c["Xeq_dl"][5:] == ["w=0.2u", "l=0.15u"]


@pytest.mark.parametrize("field", ["mux_n_w", "mux_p_w", "inv_p_w", "inv_n_w", "dl_pre_w", "dl_eq_w"])
@pytest.mark.parametrize("value", [0.1, 0.0, -0.5])
def test_width_under_the_kit_minimum_is_refused(field: str, value: float) -> None:
    with pytest.raises(FieldError, match=field):
        dataclasses.replace(BASE, **{field: value})


@pytest.mark.parametrize("value", [0.12, 0.0, -0.13])
def test_length_under_the_kit_minimum_is_refused(value: float) -> None:
    with pytest.raises(FieldError, match=r"\.l = "):
        dataclasses.replace(BASE, l=value)


def test_off_grid_width_is_refused() -> None:
    with pytest.raises(FieldError, match="mux_p_w"):
        dataclasses.replace(BASE, mux_p_w=0.503)


def test_devices_too_long_for_the_pitch_are_refused() -> None:
    with pytest.raises(FieldError, match="column pitch"):
        dataclasses.replace(BASE, l=0.3)


def test_the_cell_is_frozen() -> None:
    with pytest.raises(dataclasses.FrozenInstanceError):
        BASE.mux_n_w = 1.0  # type: ignore[misc]


VARIANTS = [BASE, Colmux4(mux_n_w=1.0, mux_p_w=0.2, inv_p_w=0.6, inv_n_w=0.15),
            Colmux4(dl_pre_w=0.7, dl_eq_w=0.15), Colmux4(dl_pre_w=0.15, dl_eq_w=0.7)]


@pytest.mark.parametrize("mux", VARIANTS)
def test_every_port_is_one_pin_and_the_origin_is_the_lower_left(mux: Colmux4) -> None:
    drawing = mux.drawing()
    assert sorted(pin.net for pin in drawing.pins) == sorted(PORTS)
    x0, y0, x1, y1 = drawing.bbox()
    assert (x0, y0) == (0.0, 0.0)


@pytest.mark.parametrize("mux", VARIANTS)
def test_the_cell_fits_four_column_pitches(mux: Colmux4) -> None:
    x0, y0, x1, y1 = mux.drawing().bbox()
    assert x1 - x0 <= 4 * COLUMN_PITCH + 1e-9


def test_pins_sit_on_their_edges_and_metals() -> None:
    drawing = BASE.drawing()
    x0, y0, x1, y1 = drawing.bbox()
    pins = {pin.net: pin for pin in drawing.pins}
    for i in range(4):
        for net in (f"BL{i}", f"BLB{i}"):
            assert pins[net].metal == "Metal2" and pins[net].rect.y1 == y1
        assert pins[f"CSEL{i}"].metal == "Metal2" and pins[f"CSEL{i}"].rect.y0 == y0
        assert i * COLUMN_PITCH <= pins[f"BL{i}"].rect.x0 < pins[f"BLB{i}"].rect.x1 <= (i + 1) * COLUMN_PITCH
    for net in ("DL", "DLB"):
        assert pins[net].metal == "Metal3" and pins[net].rect.x0 == x0 + DATA_LINE_INSET
    assert pins["PRE_N"].metal == "Metal2" and pins["PRE_N"].rect.y1 == y1
    assert BLB_X0 + tech.MX_WIDTH + tech.MX_SPACE <= pins["PRE_N"].rect.x0
    assert pins["PRE_N"].rect.x1 + tech.MX_SPACE <= COLUMN_PITCH + BL_X0


@pytest.mark.parametrize("mux", VARIANTS)
def test_metal1_and_metal2_keep_their_space_from_other_nets(mux: Colmux4) -> None:
    """The data lines' drops and the PRE_N line of the precharge row among the bitlines and stacks."""
    rects = mux.drawing().rects
    for layer, space in ((tech.METAL1, tech.M1_SPACE), (tech.METAL2, tech.MX_SPACE)):
        shapes = [r for r in rects if r.layer == layer]
        for r in shapes:
            for q in shapes:
                if r.net != q.net:
                    gx, gy = max(r.x0 - q.x1, q.x0 - r.x1), max(r.y0 - q.y1, q.y0 - r.y1)
                    assert gx >= space - 1e-9 or gy >= space - 1e-9, (r, q)


def data_line_cuts(mux: Colmux4) -> dict[str, list]:
    """Via2 of DL and DLB, each checked to sit on its Metal3 line."""
    drawing = mux.drawing()
    found = {}
    for net in ("DL", "DLB"):
        line = max((r for r in drawing.rects if r.layer == tech.METAL3 and r.net == net), key=lambda r: r.width)
        found[net] = [r for r in drawing.rects if r.layer == tech.VIA2 and r.net == net]
        assert all(line.y0 <= r.y0 and r.y1 <= line.y1 for r in found[net])
    return found


def test_the_precharge_row_reaches_the_data_lines() -> None:
    """DL's drop ends on a Via2 of its own; DLB's joins the DLB stack of slice 0."""
    cuts = data_line_cuts(BASE)
    assert (len(cuts["DL"]), len(cuts["DLB"])) == (5, 4)


def test_a_dlb_stack_out_of_reach_gets_a_via2_of_its_own() -> None:
    """With a narrow NMOS row, slice 0's DLB stack stands too far right for a drop that keeps M2.b from BLB0."""
    cuts = data_line_cuts(Colmux4(mux_n_w=0.15, mux_p_w=0.3, inv_n_w=0.15, inv_p_w=0.15))
    assert (len(cuts["DL"]), len(cuts["DLB"])) == (5, 5)


@pytest.mark.parametrize("layer, nets, space", [(tech.METAL3, ("DL", "DLB"), tech.MX_SPACE),
                                                 (tech.ACTIV, ("VSS",), tech.ACT_SPACE)])
def test_a_neighbouring_mux_keeps_its_space(layer, nets, space) -> None:
    """Data lines and the substrate tie of two muxes side by side at the 13.44 um pitch."""
    shapes = [r for r in BASE.drawing().rects if r.layer == layer and r.net in nets]
    assert min(r.x0 for r in shapes) + 4 * COLUMN_PITCH - max(r.x1 for r in shapes) >= space - 1e-9


def test_both_rows_of_pSD_reach_the_sides() -> None:
    implants = [r for r in BASE.drawing().rects if r.layer == tech.PSD and r.x0 == 0.0 and r.x1 == 4 * COLUMN_PITCH]
    assert len(implants) == 2


def test_bitlines_enter_over_the_bit_cells_lines() -> None:
    """The Metal2 BL and BLB lines of libas_bitcell at the design's sizes, column by column."""
    cell = Bitcell(pd_w=0.4, pd_l=0.13, pg_w=0.2, pg_l=0.13, pu_w=0.15, pu_l=0.13).drawing()
    assert cell.bbox()[2] - cell.bbox()[0] == pytest.approx(COLUMN_PITCH)
    cell_pins = {pin.net: pin.rect for pin in cell.pins}
    assert (cell_pins["BL"].x0, cell_pins["BLB"].x0) == (tech.snap(BL_X0), tech.snap(BLB_X0))
    pins = {pin.net: pin.rect for pin in BASE.drawing().pins}
    for i in range(4):
        for net, rect in (("BL", cell_pins["BL"]), ("BLB", cell_pins["BLB"])):
            assert (pins[f"{net}{i}"].x0, pins[f"{net}{i}"].x1) == (tech.snap(i * COLUMN_PITCH + rect.x0),
                                                                     tech.snap(i * COLUMN_PITCH + rect.x1))


def test_views_are_byte_identical_across_runs(tmp_path) -> None:
    BASE.drawing().write_gds(tmp_path / "a.gds")
    Colmux4().drawing().write_gds(tmp_path / "b.gds")
    assert (tmp_path / "a.gds").read_bytes() == (tmp_path / "b.gds").read_bytes()
    assert BASE.drawing().lef() == Colmux4().drawing().lef()
