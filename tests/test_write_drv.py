"""Tests of libas_write_drv: the schematic it writes (inverters and NORs on VDDP driving the NBL
pull-downs and the hold PMOS), its ports in both views, the refusal of bad fields, and its fit
in four bit-cell column pitches."""

from __future__ import annotations

import dataclasses

import pytest

from libas.cells.write_drv import PITCH_WIDTH, PORTS, WriteDrv
from libas.devices import FieldError

BASE = WriteDrv()


def cards(cell: WriteDrv) -> dict[str, list[str]]:
    """Device name -> [d, g, s, b, model, w=, l=] from the SPICE text."""
    return {line.split()[0]: line.split()[1:8] for line in cell.spice().splitlines() if line.startswith("X")}


def test_subcircuit_ports_in_order() -> None:
    assert PORTS == ("DIN", "WE", "DL", "DLB", "NBL", "VDDP", "VSS")
    assert ".subckt libas_write_drv DIN WE DL DLB NBL VDDP VSS" in BASE.spice().splitlines()


def test_defaults() -> None:
    assert (BASE.wd_n_w, BASE.wd_p_w, BASE.logic_p_w, BASE.logic_n_w, BASE.l) == (1.0, 0.5, 0.3, 0.3, 0.13)


def test_line_drivers() -> None:
    c = cards(BASE)
    # Pull-downs: source on NBL, body on VSS (the substrate), gate from the NOR of its line.
    assert c["Xpd_dl"] == ["DL", "dl_pull", "NBL", "VSS", "sg13_lv_nmos", "w=1u", "l=0.13u"]
    assert c["Xpd_dlb"] == ["DLB", "dlb_pull", "NBL", "VSS", "sg13_lv_nmos", "w=1u", "l=0.13u"]
    # Hold PMOS to VDDP, each gated by the inverse of the other line's pull signal.
    assert c["Xhold_dl"] == ["DL", "dl_hold_n", "VDDP", "VDDP", "sg13_lv_pmos", "w=0.5u", "l=0.13u"]
    assert c["Xhold_dlb"] == ["DLB", "dlb_hold_n", "VDDP", "VDDP", "sg13_lv_pmos", "w=0.5u", "l=0.13u"]
    assert c["Xdl_hold_inv_p"][:4] == ["dl_hold_n", "dlb_pull", "VDDP", "VDDP"]
    assert c["Xdl_hold_inv_n"][:4] == ["dl_hold_n", "dlb_pull", "VSS", "VSS"]
    assert c["Xdlb_hold_inv_p"][:4] == ["dlb_hold_n", "dl_pull", "VDDP", "VDDP"]
    assert c["Xdlb_hold_inv_n"][:4] == ["dlb_hold_n", "dl_pull", "VSS", "VSS"]


def test_gate_logic() -> None:
    c = cards(BASE)
    assert c["Xwe_inv_p"][:4] == ["we_n", "WE", "VDDP", "VDDP"] and c["Xwe_inv_n"][:4] == ["we_n", "WE", "VSS", "VSS"]
    assert c["Xdin_inv_p"][:4] == ["din_n", "DIN", "VDDP", "VDDP"]
    assert c["Xdin_inv_n"][:4] == ["din_n", "DIN", "VSS", "VSS"]
    # dl_pull = NOR(we_n, DIN): series PMOS from VDDP, parallel NMOS to VSS.
    assert c["Xdl_nor_p1"][:4] == ["dl_pull_mid", "DIN", "VDDP", "VDDP"]
    assert c["Xdl_nor_p2"][:4] == ["dl_pull", "we_n", "dl_pull_mid", "VDDP"]
    assert c["Xdl_nor_n1"][:4] == ["dl_pull", "DIN", "VSS", "VSS"]
    assert c["Xdl_nor_n2"][:4] == ["dl_pull", "we_n", "VSS", "VSS"]
    # dlb_pull = NOR(we_n, din_n).
    assert c["Xdlb_nor_p1"][:4] == ["dlb_pull_mid", "din_n", "VDDP", "VDDP"]
    assert c["Xdlb_nor_p2"][:4] == ["dlb_pull", "we_n", "dlb_pull_mid", "VDDP"]
    assert c["Xdlb_nor_n1"][:4] == ["dlb_pull", "din_n", "VSS", "VSS"]
    assert c["Xdlb_nor_n2"][:4] == ["dlb_pull", "we_n", "VSS", "VSS"]
    assert len(c) == 20


def test_only_lv_devices() -> None:
    assert {card[4] for card in cards(BASE).values()} == {"sg13_lv_nmos", "sg13_lv_pmos"}


def test_truth_table_of_the_netlist() -> None:
    """Evaluate the drawn logic as switches: for each WE, DIN, which line is pulled and which held."""
    c = cards(BASE)

    def level(net: str, inputs: dict[str, int]) -> int:
        if net in inputs:
            return inputs[net]
        if net in ("VDDP",):
            return 1
        if net in ("VSS",):
            return 0
        # A static CMOS node: 0 when a path of on NMOS reaches VSS, else 1.
        return 0 if reaches(net, "VSS", inputs, set()) else 1

    def on(card: list[str], inputs: dict[str, int]) -> bool:
        gate = level(card[1], inputs)
        return gate == 1 if card[4] == "sg13_lv_nmos" else gate == 0

    def reaches(net: str, target: str, inputs: dict[str, int], seen: set[str]) -> bool:
        if net == target:
            return True
        seen = seen | {net}
        for name, card in c.items():
            if card[4] != "sg13_lv_nmos" or name.startswith("Xpd_"):
                continue
            for a, b in ((card[0], card[2]), (card[2], card[0])):
                if a == net and b not in seen and on(card, inputs) and reaches(b, target, inputs, seen):
                    return True
        return False

    table = {}
    for we in (0, 1):
        for din in (0, 1):
            inputs = {"WE": we, "DIN": din}
            table[(we, din)] = tuple(int(on(c[name], inputs)) for name in ("Xpd_dl", "Xpd_dlb", "Xhold_dl", "Xhold_dlb"))
    #                  pd_dl pd_dlb hold_dl hold_dlb
    assert table == {(0, 0): (0, 0, 0, 0), (0, 1): (0, 0, 0, 0), (1, 0): (1, 0, 0, 1), (1, 1): (0, 1, 1, 0)}


def test_sizes_reach_the_netlist() -> None:
    c = cards(dataclasses.replace(BASE, wd_n_w=2.0, wd_p_w=0.75, logic_p_w=0.45, logic_n_w=0.2, l=0.15))
    assert c["Xpd_dl"][5:] == ["w=2u", "l=0.15u"] and c["Xpd_dlb"][5] == "w=2u"
    assert c["Xhold_dl"][5:] == ["w=0.75u", "l=0.15u"] and c["Xhold_dlb"][5] == "w=0.75u"
    assert all(card[5] == "w=0.45u" for name, card in c.items() if card[4] == "sg13_lv_pmos" and name not in ("Xhold_dl", "Xhold_dlb"))
    assert all(card[5] == "w=0.2u" for name, card in c.items() if card[4] == "sg13_lv_nmos" and not name.startswith("Xpd_"))
    assert all(card[6] == "l=0.15u" for card in c.values())


@pytest.mark.parametrize("field", ["wd_n_w", "wd_p_w", "logic_p_w", "logic_n_w"])
def test_width_under_the_kit_minimum_is_refused(field: str) -> None:
    with pytest.raises(FieldError, match=field):
        dataclasses.replace(BASE, **{field: 0.14})


@pytest.mark.parametrize("value", [0.12, 0.0, -0.13])
def test_length_under_the_kit_minimum_is_refused(value: float) -> None:
    with pytest.raises(FieldError, match=r"\.l = "):
        dataclasses.replace(BASE, l=value)


def test_the_cell_is_frozen() -> None:
    with pytest.raises(dataclasses.FrozenInstanceError):
        BASE.wd_n_w = 2.0  # type: ignore[misc]


def test_drawing_has_every_port_once_at_the_origin() -> None:
    drawing = BASE.drawing()
    assert sorted(pin.net for pin in drawing.pins) == sorted(PORTS)
    x0, y0, x1, y1 = drawing.bbox()
    assert (x0, y0) == (0.0, 0.0)


def test_ports_sit_where_the_block_meets_them() -> None:
    drawing = BASE.drawing()
    x0, y0, x1, y1 = drawing.bbox()
    pins = {pin.net: pin for pin in drawing.pins}
    for net in ("DL", "DLB", "NBL"):
        # Horizontal Metal3 lines from side edge to side edge.
        assert pins[net].metal == "Metal3"
        assert (pins[net].rect.x0, pins[net].rect.x1) == (x0, x1)
        assert pins[net].rect.height < pins[net].rect.width
    assert pins["DL"].rect.y0 != pins["DLB"].rect.y0 != pins["NBL"].rect.y0
    for net in ("DIN", "WE"):
        assert pins[net].rect.y0 == y0


@pytest.mark.parametrize("cell", [BASE, dataclasses.replace(BASE, wd_n_w=2.0, wd_p_w=1.0, logic_p_w=0.5, logic_n_w=0.15)])
def test_fits_four_column_pitches(cell: WriteDrv) -> None:
    x0, y0, x1, y1 = cell.drawing().bbox()
    assert x1 - x0 <= PITCH_WIDTH + 1e-9
    assert PITCH_WIDTH == pytest.approx(4 * 3.36)


def test_a_length_that_overflows_the_pitch_is_refused() -> None:
    # l = 0.35 um draws exactly 13.44 um; the next grid step over is refused.
    x0, _, x1, _ = dataclasses.replace(BASE, l=0.35).drawing().bbox()
    assert x1 - x0 == pytest.approx(13.44)
    with pytest.raises(FieldError, match=r"\.l = .*four bit-cell column pitches"):
        dataclasses.replace(BASE, l=0.355).drawing()
