"""Tests of libas_wl_drv: the schematic it writes (select inverter on VDDP, driver on VWL with its
body at VDDP, sleep clamp), the refusal of bad fields, and its pins, origin and height in the
drawing."""

from __future__ import annotations

import dataclasses

import pytest

from libas.cells.wl_drv import PORTS, ROW_PITCH, WlDrv
from libas.devices import FieldError

BASE = WlDrv()


def cards(drv: WlDrv) -> dict[str, list[str]]:
    """Device name -> [d, g, s, b, model, w=, l=] from the SPICE text."""
    return {line.split()[0]: line.split()[1:8] for line in drv.spice().splitlines() if line.startswith("X")}


def test_defaults_are_the_first_cut() -> None:
    assert (BASE.sel_p_w, BASE.sel_n_w, BASE.drv_p_w, BASE.drv_n_w, BASE.clamp_w, BASE.l) == (0.3, 0.3, 1.0, 0.5, 0.3, 0.13)


def test_subcircuit_ports_in_order() -> None:
    assert PORTS == ("RSEL", "SLEEP", "WL", "VDDP", "VWL", "VSS")
    assert ".subckt libas_wl_drv RSEL SLEEP WL VDDP VWL VSS" in BASE.spice().splitlines()


def test_netlist_is_select_driver_and_clamp() -> None:
    c = cards(BASE)
    assert set(c) == {"Xsel_p", "Xsel_n", "Xdrv_p", "Xdrv_n", "Xclamp"}
    assert c["Xsel_p"][:5] == ["SEL_N", "RSEL", "VDDP", "VDDP", "sg13_lv_pmos"]
    assert c["Xsel_n"][:5] == ["SEL_N", "RSEL", "VSS", "VSS", "sg13_lv_nmos"]
    # The driver's source is the lowered rail, its body the NWell at VDDP.
    assert c["Xdrv_p"][:5] == ["WL", "SEL_N", "VWL", "VDDP", "sg13_lv_pmos"]
    assert c["Xdrv_n"][:5] == ["WL", "SEL_N", "VSS", "VSS", "sg13_lv_nmos"]
    assert c["Xclamp"][:5] == ["WL", "SLEEP", "VSS", "VSS", "sg13_lv_nmos"]


def test_sizes_reach_the_netlist() -> None:
    c = cards(WlDrv(sel_p_w=0.4, sel_n_w=0.35, drv_p_w=1.2, drv_n_w=0.6, clamp_w=0.45, l=0.15))
    assert [c[name][5] for name in ("Xsel_p", "Xsel_n", "Xdrv_p", "Xdrv_n", "Xclamp")] == \
        ["w=0.4u", "w=0.35u", "w=1.2u", "w=0.6u", "w=0.45u"]
    assert {c[name][6] for name in c} == {"l=0.15u"}
    c = cards(BASE)
    assert [c[name][5] for name in ("Xsel_p", "Xsel_n", "Xdrv_p", "Xdrv_n", "Xclamp")] == \
        ["w=0.3u", "w=0.3u", "w=1u", "w=0.5u", "w=0.3u"]
    assert {c[name][6] for name in c} == {"l=0.13u"}


@pytest.mark.parametrize("field", ["sel_p_w", "sel_n_w", "drv_p_w", "drv_n_w", "clamp_w"])
@pytest.mark.parametrize("value", [0.1, 0.0, -0.3])
def test_width_under_the_kit_minimum_is_refused(field: str, value: float) -> None:
    with pytest.raises(FieldError, match=field):
        dataclasses.replace(BASE, **{field: value})


@pytest.mark.parametrize("value", [0.12, 0.0, -0.13])
def test_length_under_the_kit_minimum_is_refused(value: float) -> None:
    with pytest.raises(FieldError, match=r"\.l = "):
        dataclasses.replace(BASE, l=value)


def test_a_driver_too_wide_for_the_row_pitch_is_refused() -> None:
    with pytest.raises(FieldError, match="drv_p_w"):
        dataclasses.replace(BASE, drv_p_w=2.0)


def test_the_cell_is_frozen() -> None:
    with pytest.raises(dataclasses.FrozenInstanceError):
        BASE.drv_p_w = 2.0  # type: ignore[misc]


def test_every_port_is_one_pin() -> None:
    pins = BASE.drawing().pins
    assert sorted(pin.net for pin in pins) == sorted(PORTS)
    metals = {pin.net: pin.metal for pin in pins}
    assert metals["WL"] == "Metal3" and metals["RSEL"] == "Metal1"
    assert {metals[net] for net in ("SLEEP", "VDDP", "VWL", "VSS")} == {"Metal2"}


def test_rsel_enters_left_and_wl_leaves_right() -> None:
    d = BASE.drawing()
    x0, y0, x1, y1 = d.bbox()
    pins = {pin.net: pin.rect for pin in d.pins}
    assert pins["RSEL"].x0 == x0
    assert pins["WL"].x1 == x1


def test_lower_left_corner_is_the_origin() -> None:
    x0, y0, x1, y1 = BASE.drawing().bbox()
    assert (x0, y0) == (0.0, 0.0)


@pytest.mark.parametrize("drv", [BASE, WlDrv(drv_p_w=1.4, drv_n_w=0.8)])
def test_the_cell_fits_one_row_pitch(drv: WlDrv) -> None:
    x0, y0, x1, y1 = drv.drawing().bbox()
    assert y1 - y0 <= ROW_PITCH + 1e-9
    assert drv.drawn_height() <= ROW_PITCH + 1e-9
