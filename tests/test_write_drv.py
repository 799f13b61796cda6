"""Tests of libas_write_drv."""

from __future__ import annotations

import dataclasses

import pytest

from libas.cells.write_drv import PITCH_WIDTH, PORTS, WriteDrv
from libas.devices import FieldError

BASE = WriteDrv()

# Rails as seen by the logic: NBL is the low rail of the two pull inverters.
RAILS = {"VDDP": 1, "VSS": 0, "NBL": 0}


def cards(cell: WriteDrv) -> dict[str, list[str]]:
    """Device name -> [d, g, s, b, model, w=, l=] from the SPICE text."""
    return {line.split()[0]: line.split()[1:8] for line in cell.spice().splitlines() if line.startswith("X")}


def drivers(cell: WriteDrv, inputs: dict[str, int]) -> dict[str, set[str]]:
    """Switch-level view of the netlist for one input vector: each inner net -> the rails that on
    devices connect it to. DL and DLB are ports, so no path runs through them."""
    c = cards(cell)
    levels: dict[str, int] = dict(inputs)
    rails_of: dict[str, set[str]] = {}

    def level(net: str) -> int:
        if net in levels:
            return levels[net]
        if net in RAILS:
            return RAILS[net]
        rails = reached(net)
        values = {RAILS[rail] for rail in rails}
        assert len(values) == 1, f"{net} for {inputs}: driven from {sorted(rails) or 'nothing'}"
        rails_of[net] = rails
        levels[net] = values.pop()
        return levels[net]

    def on(card: list[str]) -> bool:
        gate = level(card[1])
        return gate == 1 if card[4] == "sg13_lv_nmos" else gate == 0

    def reached(start: str) -> set[str]:
        rails: set[str] = set()
        seen, frontier = {start}, [start]
        while frontier:
            net = frontier.pop()
            for card in c.values():
                for a, b in ((card[0], card[2]), (card[2], card[0])):
                    if a != net or b in seen or b in ("DL", "DLB") or not on(card):
                        continue
                    if b in RAILS:
                        rails.add(b)
                    else:
                        seen.add(b)
                        frontier.append(b)
        return rails

    for net in ("dl_pull", "dlb_pull", "dl_pull_n", "dlb_pull_n"):
        level(net)
    return rails_of


def test_subcircuit_ports_in_order() -> None:
    assert PORTS == ("DIN", "WE", "DL", "DLB", "NBL", "VDDP", "VSS")
    assert ".subckt libas_write_drv DIN WE DL DLB NBL VDDP VSS" in BASE.spice().splitlines()


def test_defaults() -> None:
    assert (BASE.wd_n_w, BASE.wd_p_w, BASE.logic_p_w, BASE.logic_n_w, BASE.gate_n_w, BASE.l) == \
        (1.0, 0.5, 0.3, 0.3, 0.15, 0.13)


def test_line_drivers() -> None:
    c = cards(BASE)
    assert c["Xpd_dl"] == ["DL", "dl_pull", "NBL", "VSS", "sg13_lv_nmos", "w=1u", "l=0.13u"]
    assert c["Xpd_dlb"] == ["DLB", "dlb_pull", "NBL", "VSS", "sg13_lv_nmos", "w=1u", "l=0.13u"]
    assert c["Xhold_dl"] == ["DL", "dlb_pull_n", "VDDP", "VDDP", "sg13_lv_pmos", "w=0.5u", "l=0.13u"]
    assert c["Xhold_dlb"] == ["DLB", "dl_pull_n", "VDDP", "VDDP", "sg13_lv_pmos", "w=0.5u", "l=0.13u"]


def test_pull_inverters_sit_on_nbl() -> None:
    c = cards(BASE)
    assert c["Xdl_pull_inv_p"] == ["dl_pull", "dl_pull_n", "VDDP", "VDDP", "sg13_lv_pmos", "w=0.3u", "l=0.13u"]
    assert c["Xdl_pull_inv_n"] == ["dl_pull", "dl_pull_n", "NBL", "VSS", "sg13_lv_nmos", "w=0.15u", "l=0.13u"]
    assert c["Xdlb_pull_inv_p"] == ["dlb_pull", "dlb_pull_n", "VDDP", "VDDP", "sg13_lv_pmos", "w=0.3u", "l=0.13u"]
    assert c["Xdlb_pull_inv_n"] == ["dlb_pull", "dlb_pull_n", "NBL", "VSS", "sg13_lv_nmos", "w=0.15u", "l=0.13u"]
    # Nothing else reaches the pull signals, so no path takes them to VSS.
    for net in ("dl_pull", "dlb_pull"):
        ends = sorted((name, card[4]) for name, card in c.items() if net in (card[0], card[2]))
        assert [name for name, _ in ends] == [f"X{net}_inv_n", f"X{net}_inv_p"]


def test_gate_logic() -> None:
    c = cards(BASE)
    assert c["Xdin_inv_p"][:4] == ["din_n", "DIN", "VDDP", "VDDP"]
    assert c["Xdin_inv_n"][:4] == ["din_n", "DIN", "VSS", "VSS"]
    # NAND(WE, din_n): parallel PMOS to VDDP, series NMOS to VSS
    assert c["Xdl_nand_p1"][:4] == ["dl_pull_n", "din_n", "VDDP", "VDDP"]
    assert c["Xdl_nand_p2"][:4] == ["dl_pull_n", "WE", "VDDP", "VDDP"]
    assert c["Xdl_nand_n1"][:4] == ["dl_pull_n", "din_n", "dl_nand_mid", "VSS"]
    assert c["Xdl_nand_n2"][:4] == ["dl_nand_mid", "WE", "VSS", "VSS"]
    # NAND(WE, DIN)
    assert c["Xdlb_nand_p1"][:4] == ["dlb_pull_n", "DIN", "VDDP", "VDDP"]
    assert c["Xdlb_nand_p2"][:4] == ["dlb_pull_n", "WE", "VDDP", "VDDP"]
    assert c["Xdlb_nand_n1"][:4] == ["dlb_pull_n", "DIN", "dlb_nand_mid", "VSS"]
    assert c["Xdlb_nand_n2"][:4] == ["dlb_nand_mid", "WE", "VSS", "VSS"]
    assert len(c) == 18


def test_only_lv_devices() -> None:
    assert {card[4] for card in cards(BASE).values()} == {"sg13_lv_nmos", "sg13_lv_pmos"}


@pytest.mark.parametrize("we, din, pulled, held", [
    (0, 0, None, None),
    (0, 1, None, None),
    (1, 0, "dl", "dlb"),
    (1, 1, "dlb", "dl"),
])
def test_truth_table_of_the_netlist(we: int, din: int, pulled: str | None, held: str | None) -> None:
    rails = drivers(BASE, {"WE": we, "DIN": din})
    for line in ("dl", "dlb"):
        # pd gate from VDDP when pulling, else from NBL; hold gate from VSS when holding, else VDDP
        assert rails[f"{line}_pull"] == ({"VDDP"} if line == pulled else {"NBL"}), line
        assert rails[f"{line}_pull_n"] == ({"VSS"} if line == pulled else {"VDDP"}), line
    hold_gate = {"dl": "dlb_pull_n", "dlb": "dl_pull_n"}
    for line in ("dl", "dlb"):
        assert (rails[hold_gate[line]] == {"VSS"}) == (line == held), line


def test_a_floating_net_fails_the_logic_check() -> None:
    # Without its pull-down NMOS, dl_pull has no driver for WE = 0.
    class Broken(WriteDrv):
        def devices(self):
            return [device for device in super().devices() if device.name != "dl_pull_inv_n"]

    with pytest.raises(AssertionError, match="dl_pull for"):
        drivers(Broken(), {"WE": 0, "DIN": 0})


def test_sizes_reach_the_netlist() -> None:
    c = cards(dataclasses.replace(BASE, wd_n_w=2.0, wd_p_w=0.75, logic_p_w=0.45, logic_n_w=0.2, gate_n_w=0.25,
                                  l=0.15))
    assert c["Xpd_dl"][5:] == ["w=2u", "l=0.15u"] and c["Xpd_dlb"][5] == "w=2u"
    assert c["Xhold_dl"][5:] == ["w=0.75u", "l=0.15u"] and c["Xhold_dlb"][5] == "w=0.75u"
    assert c["Xdl_pull_inv_n"][5] == "w=0.25u" and c["Xdlb_pull_inv_n"][5] == "w=0.25u"
    line_drivers = ("Xpd_dl", "Xpd_dlb", "Xhold_dl", "Xhold_dlb")
    gate_nmos = ("Xdl_pull_inv_n", "Xdlb_pull_inv_n")
    assert all(card[5] == "w=0.45u" for name, card in c.items()
               if card[4] == "sg13_lv_pmos" and name not in line_drivers)
    assert all(card[5] == "w=0.2u" for name, card in c.items()
               if card[4] == "sg13_lv_nmos" and name not in line_drivers + gate_nmos)
    assert all(card[6] == "l=0.15u" for card in c.values())


@pytest.mark.parametrize("field", ["wd_n_w", "wd_p_w", "logic_p_w", "logic_n_w", "gate_n_w"])
def test_width_under_the_kit_minimum_is_refused(field: str) -> None:
    with pytest.raises(FieldError, match=field):
        dataclasses.replace(BASE, **{field: 0.145})


def test_gate_n_w_at_the_kit_minimum_is_taken() -> None:
    cell = dataclasses.replace(BASE, gate_n_w=0.15)
    assert cards(cell)["Xdl_pull_inv_n"][5] == "w=0.15u"


@pytest.mark.parametrize("value", [float("nan"), "0.2", None, 0.152])
def test_garbled_gate_n_w_is_refused(value: object) -> None:
    with pytest.raises(FieldError, match="gate_n_w"):
        dataclasses.replace(BASE, gate_n_w=value)


@pytest.mark.parametrize("value", [0.12, 0.0, -0.13])
def test_length_under_the_kit_minimum_is_refused(value: float) -> None:
    with pytest.raises(FieldError, match=r"\.l = "):
        dataclasses.replace(BASE, l=value)


def test_the_cell_is_frozen() -> None:
    with pytest.raises(dataclasses.FrozenInstanceError):
        BASE.gate_n_w = 0.2  # type: ignore[misc]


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
        assert pins[net].metal == "Metal3"
        assert (pins[net].rect.x0, pins[net].rect.x1) == (x0, x1)
        assert pins[net].rect.height < pins[net].rect.width
    # NBL lowest, DLB on top
    assert pins["NBL"].rect.y1 < pins["DL"].rect.y0 < pins["DL"].rect.y1 < pins["DLB"].rect.y0
    for net in ("DIN", "WE"):
        assert pins[net].metal == "Metal3"
        assert pins[net].rect.y0 == y0


def test_nbl_rises_once_from_each_island() -> None:
    # Each pull inverter's source is bridged to its pull-down's, which carries the rise.
    drawing = BASE.drawing()
    nbl_vias = [r for r in drawing.rects if r.net == "NBL" and r.layer == (29, 0)]
    assert len(nbl_vias) == 2


@pytest.mark.parametrize("cell", [
    BASE,
    dataclasses.replace(BASE, wd_n_w=2.0, wd_p_w=1.0, logic_p_w=0.5, logic_n_w=0.15, gate_n_w=0.5),
])
def test_fits_four_column_pitches(cell: WriteDrv) -> None:
    x0, y0, x1, y1 = cell.drawing().bbox()
    assert x1 - x0 <= PITCH_WIDTH + 1e-9
    assert PITCH_WIDTH == pytest.approx(4 * 3.36)


def test_a_length_that_overflows_the_pitch_is_refused() -> None:
    # l = 0.425 um is the longest on the grid that fits; the next step draws 13.46 um.
    x0, _, x1, _ = dataclasses.replace(BASE, l=0.425).drawing().bbox()
    assert x1 - x0 == pytest.approx(13.415)
    with pytest.raises(FieldError, match=r"\.l = 0\.43 um makes the cell 13\.46 um wide, over .*four bit-cell"):
        dataclasses.replace(BASE, l=0.43).drawing()
