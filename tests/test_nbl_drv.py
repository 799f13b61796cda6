"""Tests of libas_nbl_drv."""

from __future__ import annotations

import dataclasses

import pytest

from libas import tech
from libas.cells.nbl_drv import PITCH_WIDTH, PORTS, NblDrv
from libas.devices import FieldError

BASE = NblDrv()


def cards(cell: NblDrv) -> dict[str, list[str]]:
    """Instance name -> its nets, model and parameters, from the SPICE text."""
    return {line.split()[0]: line.split()[1:] for line in cell.spice().splitlines() if line.startswith("X")}


def test_subcircuit_ports_in_order() -> None:
    assert PORTS == ("BOOST_EN", "NBL", "K", "VDDP", "VSS")
    assert ".subckt libas_nbl_drv BOOST_EN NBL K VDDP VSS" in BASE.spice().splitlines()


def test_defaults() -> None:
    assert (BASE.cboost_w, BASE.cboost_l, BASE.inv_p_w, BASE.inv_n_w, BASE.switch_w, BASE.l) == \
        (4.0, 4.0, 2.0, 1.0, 1.0, 0.13)


def test_netlist_is_fig3() -> None:
    c = cards(BASE)
    assert set(c) == {"Xinv_p", "Xinv_n", "Xswitch", "Xcboost"}
    assert c["Xinv_p"][:7] == ["K", "BOOST_EN", "VDDP", "VDDP", "sg13_lv_pmos", "w=2u", "l=0.13u"]
    assert c["Xinv_n"][:7] == ["K", "BOOST_EN", "VSS", "VSS", "sg13_lv_nmos", "w=1u", "l=0.13u"]
    assert c["Xswitch"][:7] == ["NBL", "K", "VSS", "VSS", "sg13_lv_nmos", "w=1u", "l=0.13u"]
    # Top plate (PLUS) on NBL first, bottom plate on K: the order of the kit's cap_cmim and of Magic.
    assert c["Xcboost"] == ["NBL", "K", "cap_cmim", "w=4u", "l=4u"]


def test_sizes_reach_the_netlist() -> None:
    c = cards(NblDrv(cboost_w=3.5, cboost_l=6.0, inv_p_w=2.5, inv_n_w=1.2, switch_w=0.8, l=0.15))
    assert c["Xinv_p"][5:7] == ["w=2.5u", "l=0.15u"]
    assert c["Xinv_n"][5:7] == ["w=1.2u", "l=0.15u"]
    assert c["Xswitch"][5:7] == ["w=0.8u", "l=0.15u"]
    assert c["Xcboost"][3:] == ["w=3.5u", "l=6u"]


@pytest.mark.parametrize("field", ["inv_p_w", "inv_n_w", "switch_w"])
def test_width_under_the_kit_minimum_is_refused(field: str) -> None:
    with pytest.raises(FieldError, match=field):
        dataclasses.replace(BASE, **{field: 0.14})


def test_length_under_the_kit_minimum_is_refused() -> None:
    with pytest.raises(FieldError, match=r"\.l = "):
        dataclasses.replace(BASE, l=0.12)


@pytest.mark.parametrize("field", ["cboost_w", "cboost_l"])
@pytest.mark.parametrize("value", [0.0, -4.0, 1.1])
def test_mim_side_non_positive_or_under_mim_a_is_refused(field: str, value: float) -> None:
    with pytest.raises(FieldError, match=field):
        dataclasses.replace(BASE, **{field: value})


def test_mim_under_mim_f_area_is_refused() -> None:
    # 1.14 um sides meet MIM.a but give 1.2996 um2, under MIM.f's 1.30 um2.
    with pytest.raises(FieldError, match="cboost_w x cboost_l"):
        dataclasses.replace(BASE, cboost_w=1.14, cboost_l=1.14)
    dataclasses.replace(BASE, cboost_w=1.14, cboost_l=1.15)


def test_mim_over_the_kit_maximum_is_refused() -> None:
    # 12 x 450 um = 5400 um2 is under MIM.g (5625 um2) but 8.1 pF, over the kit's cmim_maxC of 8 pF.
    with pytest.raises(FieldError, match="cboost_w x cboost_l"):
        dataclasses.replace(BASE, cboost_w=12.0, cboost_l=450.0)


def test_mim_wider_than_four_pitches_is_refused() -> None:
    dataclasses.replace(BASE, cboost_w=12.24)
    with pytest.raises(FieldError, match="cboost_w"):
        dataclasses.replace(BASE, cboost_w=12.25)


def test_off_grid_field_is_refused() -> None:
    with pytest.raises(FieldError, match="cboost_l"):
        dataclasses.replace(BASE, cboost_l=4.002)


def test_the_cell_is_frozen() -> None:
    with pytest.raises(dataclasses.FrozenInstanceError):
        BASE.cboost_w = 5.0  # type: ignore[misc]


@pytest.mark.parametrize("cell", [BASE, NblDrv(cboost_w=1.14, cboost_l=1.15), NblDrv(cboost_w=12.24, cboost_l=11.0),
                                  NblDrv(inv_p_w=0.15, inv_n_w=0.15, switch_w=0.15)])
def test_every_port_is_one_pin_origin_and_pitch(cell: NblDrv) -> None:
    drawing = cell.drawing()
    assert sorted(pin.net for pin in drawing.pins) == sorted(PORTS)
    x0, y0, x1, y1 = drawing.bbox()
    assert (x0, y0) == (0.0, 0.0)
    assert x1 <= PITCH_WIDTH


def test_mim_is_drawn_at_the_field_size_under_topmetal1() -> None:
    drawing = NblDrv(cboost_w=3.5, cboost_l=6.0).drawing()
    mims = [r for r in drawing.rects if r.layer == tech.MIM]
    assert len(mims) == 1 and (mims[0].width, mims[0].height) == (3.5, 6.0)
    plate = [r for r in drawing.rects if r.layer == tech.METAL5 and r.net == "K"]
    assert any(p.x0 <= mims[0].x0 - tech.M5_ENCL_MIM and p.x1 >= mims[0].x1 + tech.M5_ENCL_MIM for p in plate)
    top = [r for r in drawing.rects if r.layer == tech.TOPMETAL1]
    assert len(top) == 1 and top[0].net == "NBL"
    assert top[0].x0 < mims[0].x0 and top[0].y0 < mims[0].y0 and top[0].x1 > mims[0].x1 and top[0].y1 > mims[0].y1


def test_lef_carries_every_pin_and_nbl_topmetal1() -> None:
    lef = BASE.drawing().lef()
    for port in PORTS:
        assert lef.count(f"  PIN {port}\n") == 1
    nbl = lef[lef.index("  PIN NBL\n"):lef.index("  END NBL\n")]
    assert "LAYER TopMetal1 ;" in nbl
