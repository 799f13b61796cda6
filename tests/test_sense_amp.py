"""Tests of libas_sense_amp: the schematic it writes (cross-coupled latch on S and SB over a tail
gated by SEN, PMOS isolation from DL and DLB gated by SEN, DOUT = NOR(SB, sen_n) with a local SEN
inverter, and the same gate on S as a dummy load), its logic, its ports in both views, its fit in
four column pitches, and the refusal of bad fields."""

from __future__ import annotations

import dataclasses

import pytest

from libas.cells.sense_amp import PITCH_WIDTH, PORTS, SenseAmp
from libas import tech
from libas.devices import FieldError, Mos

BASE = SenseAmp()


def cards(amp: SenseAmp) -> dict[str, list[str]]:
    """Device name -> [d, g, s, b, model, w=, l=] from the SPICE text."""
    return {line.split()[0]: line.split()[1:8] for line in amp.spice().splitlines() if line.startswith("X")}


def test_subcircuit_ports_in_order() -> None:
    assert PORTS == ("DL", "DLB", "SEN", "DOUT", "VDDP", "VSS")
    assert ".subckt libas_sense_amp DL DLB SEN DOUT VDDP VSS" in BASE.spice().splitlines()


def test_defaults() -> None:
    assert (BASE.latch_n_w, BASE.latch_p_w, BASE.tail_w, BASE.iso_w, BASE.buf_p_w, BASE.buf_n_w, BASE.en_p_w,
            BASE.en_n_w, BASE.sen_inv_p_w, BASE.sen_inv_n_w, BASE.l, BASE.latch_l) == \
        (0.6, 0.3, 1.0, 0.5, 0.6, 0.3, 0.6, 0.3, 0.3, 0.3, 0.13, 0.13)


def test_netlist_is_the_latch_with_isolation_and_output_gate() -> None:
    c = cards(BASE)
    assert set(c) == {"Xlatch_p_s", "Xlatch_n_s", "Xlatch_p_sb", "Xlatch_n_sb", "Xtail", "Xiso_dl", "Xiso_dlb",
                      "Xbuf_p", "Xen_p", "Xbuf_n", "Xen_n", "Xsen_inv_p", "Xsen_inv_n",
                      "Xdummy_p", "Xdummy_en_p", "Xdummy_n", "Xdummy_en_n", "Xdummy_sen_inv_p", "Xdummy_sen_inv_n"}
    # Cross-coupled inverters: S driven by the pair gated by SB, and the other way round.
    assert c["Xlatch_p_s"][:5] == ["S", "SB", "VDDP", "VDDP", "sg13_lv_pmos"]
    assert c["Xlatch_n_s"][:5] == ["S", "SB", "tail", "VSS", "sg13_lv_nmos"]
    assert c["Xlatch_p_sb"][:5] == ["SB", "S", "VDDP", "VDDP", "sg13_lv_pmos"]
    assert c["Xlatch_n_sb"][:5] == ["SB", "S", "tail", "VSS", "sg13_lv_nmos"]
    # The tail fires the latch on SEN = 1.
    assert c["Xtail"][:5] == ["tail", "SEN", "VSS", "VSS", "sg13_lv_nmos"]
    # PMOS isolation: on while SEN = 0, DL to S and DLB to SB.
    assert c["Xiso_dl"][:5] == ["S", "SEN", "DL", "VDDP", "sg13_lv_pmos"]
    assert c["Xiso_dlb"][:5] == ["SB", "SEN", "DLB", "VDDP", "sg13_lv_pmos"]
    # DOUT = NOR(SB, sen_n), sen_n the local inverse of SEN: DL > DLB gives S = 1, SB = 0, DOUT = 1
    # once SEN = 1.
    assert c["Xsen_inv_p"][:5] == ["sen_n", "SEN", "VDDP", "VDDP", "sg13_lv_pmos"]
    assert c["Xsen_inv_n"][:5] == ["sen_n", "SEN", "VSS", "VSS", "sg13_lv_nmos"]
    assert c["Xen_p"][:5] == ["dout_mid", "sen_n", "VDDP", "VDDP", "sg13_lv_pmos"]
    assert c["Xbuf_p"][:5] == ["DOUT", "SB", "dout_mid", "VDDP", "sg13_lv_pmos"]
    assert c["Xbuf_n"][:5] == ["DOUT", "SB", "VSS", "VSS", "sg13_lv_nmos"]
    assert c["Xen_n"][:5] == ["DOUT", "sen_n", "VSS", "VSS", "sg13_lv_nmos"]
    # The dummy is the same gate on S, with its own inverter; its output goes nowhere.
    assert c["Xdummy_sen_inv_p"][:5] == ["sen_n_dummy", "SEN", "VDDP", "VDDP", "sg13_lv_pmos"]
    assert c["Xdummy_sen_inv_n"][:5] == ["sen_n_dummy", "SEN", "VSS", "VSS", "sg13_lv_nmos"]
    assert c["Xdummy_en_p"][:5] == ["dout_mid_dummy", "sen_n_dummy", "VDDP", "VDDP", "sg13_lv_pmos"]
    assert c["Xdummy_p"][:5] == ["dout_dummy", "S", "dout_mid_dummy", "VDDP", "sg13_lv_pmos"]
    assert c["Xdummy_n"][:5] == ["dout_dummy", "S", "VSS", "VSS", "sg13_lv_nmos"]
    assert c["Xdummy_en_n"][:5] == ["dout_dummy", "sen_n_dummy", "VSS", "VSS", "sg13_lv_nmos"]
    assert not {"dout_dummy", "dout_mid_dummy", "sen_n_dummy"} & set(PORTS)


def test_s_and_sb_carry_the_same_gates() -> None:
    """Apart from the latch, whatever gate hangs on SB hangs on S too, with the same kind and size."""
    def gates(net: str) -> list[tuple[str, float, float]]:
        return sorted((m.kind, m.w, m.l) for m in BASE.devices() if m.g == net and not m.name.startswith("latch"))

    assert gates("SB") == gates("S") == [("nmos", 0.3, 0.13), ("pmos", 0.6, 0.13)]


def settle(devices: list[Mos], levels: dict[str, int]) -> dict[str, int]:
    """Switch-level levels: every net joined to VDDP or VSS through devices that are on takes that
    supply's level; a net joined to both, or to neither, is left out."""
    levels = {"VDDP": 1, "VSS": 0, **levels}
    for _ in devices:
        on = [m for m in devices if levels.get(m.g) == (1 if m.kind == "nmos" else 0)]
        group = {net: {net} for m in on for net in (m.d, m.s)}
        for m in on:
            joined = group[m.d] | group[m.s]
            for net in joined:
                group[net] = joined
        found = {}
        for net, members in group.items():
            supplies = {levels[n] for n in members if n in ("VDDP", "VSS")}
            if len(supplies) == 1:
                found[net] = supplies.pop()
        levels = {"VDDP": 1, "VSS": 0, **{k: v for k, v in levels.items() if k in ("SEN", "S", "SB")}, **found}
    return levels


@pytest.mark.parametrize("sen", [0, 1])
@pytest.mark.parametrize("s", [0, 1])
def test_dout_is_sen_and_s(sen: int, s: int) -> None:
    """DOUT stays 0 while SEN = 0, whatever S and SB hold, and follows S once SEN = 1; the dummy does
    the same on SB."""
    output = [m for m in BASE.devices() if not m.name.startswith(("latch", "tail", "iso"))]
    levels = settle(output, {"SEN": sen, "S": s, "SB": 1 - s})
    assert levels["DOUT"] == (sen and s)
    assert levels["dout_dummy"] == (sen and 1 - s)


def test_sizes_come_from_the_fields() -> None:
    amp = SenseAmp(latch_n_w=0.8, latch_p_w=0.4, tail_w=1.5, iso_w=0.7, buf_p_w=0.9, buf_n_w=0.45, en_p_w=1.1,
                   en_n_w=0.35, sen_inv_p_w=0.25, sen_inv_n_w=0.2, l=0.15, latch_l=0.2)
    c = cards(amp)
    for name in ("Xlatch_n_s", "Xlatch_n_sb"):
        assert c[name][5:] == ["w=0.8u", "l=0.2u"]
    for name in ("Xlatch_p_s", "Xlatch_p_sb"):
        assert c[name][5:] == ["w=0.4u", "l=0.2u"]
    assert c["Xtail"][5:] == ["w=1.5u", "l=0.15u"]
    assert c["Xiso_dl"][5:] == c["Xiso_dlb"][5:] == ["w=0.7u", "l=0.15u"]
    assert c["Xbuf_p"][5:] == c["Xdummy_p"][5:] == ["w=0.9u", "l=0.15u"]
    assert c["Xbuf_n"][5:] == c["Xdummy_n"][5:] == ["w=0.45u", "l=0.15u"]
    assert c["Xen_p"][5:] == c["Xdummy_en_p"][5:] == ["w=1.1u", "l=0.15u"]
    assert c["Xen_n"][5:] == c["Xdummy_en_n"][5:] == ["w=0.35u", "l=0.15u"]
    assert c["Xsen_inv_p"][5:] == c["Xdummy_sen_inv_p"][5:] == ["w=0.25u", "l=0.15u"]
    assert c["Xsen_inv_n"][5:] == c["Xdummy_sen_inv_n"][5:] == ["w=0.2u", "l=0.15u"]


@pytest.mark.parametrize("field", ["latch_n_w", "latch_p_w", "tail_w", "iso_w", "buf_p_w", "buf_n_w", "en_p_w",
                                   "en_n_w", "sen_inv_p_w", "sen_inv_n_w"])
def test_width_under_the_kit_minimum_is_refused(field: str) -> None:
    with pytest.raises(FieldError, match=field):
        dataclasses.replace(BASE, **{field: 0.14})


@pytest.mark.parametrize("field", ["l", "latch_l"])
def test_length_under_the_kit_minimum_is_refused(field: str) -> None:
    with pytest.raises(FieldError, match=field):
        dataclasses.replace(BASE, **{field: 0.12})


@pytest.mark.parametrize("value", [0.0, -0.5])
def test_non_positive_size_is_refused(value: float) -> None:
    # The cell has no count field; a non-positive size is the nearest bad value.
    with pytest.raises(FieldError, match="tail_w"):
        dataclasses.replace(BASE, tail_w=value)


def test_the_cell_is_frozen() -> None:
    with pytest.raises(dataclasses.FrozenInstanceError):
        BASE.tail_w = 2.0  # type: ignore[misc]


VARIANTS = [BASE, SenseAmp(latch_n_w=1.2, latch_p_w=0.6, tail_w=2.0, iso_w=1.0, buf_p_w=1.2, buf_n_w=0.6, en_p_w=1.2,
                           en_n_w=0.6, sen_inv_p_w=0.6, sen_inv_n_w=0.6),
            SenseAmp(latch_n_w=0.3, latch_p_w=0.15, tail_w=0.5, iso_w=0.2, buf_p_w=0.3, buf_n_w=0.15, en_p_w=0.3,
                     en_n_w=0.15, sen_inv_p_w=0.2, sen_inv_n_w=0.15, l=0.2, latch_l=0.3),
            SenseAmp(latch_n_w=0.15, latch_p_w=0.15, tail_w=0.2, iso_w=0.15, buf_p_w=0.15, buf_n_w=0.15, en_p_w=0.15,
                     en_n_w=0.15, sen_inv_p_w=0.15, sen_inv_n_w=0.15, l=0.5, latch_l=0.4)]


@pytest.mark.parametrize("amp", VARIANTS)
def test_drawing_has_every_port_once_at_its_edge(amp: SenseAmp) -> None:
    drawing = amp.drawing()
    assert sorted(pin.net for pin in drawing.pins) == sorted(PORTS)
    x0, y0, x1, y1 = drawing.bbox()
    assert (x0, y0) == (0.0, 0.0)
    pins = {pin.net: pin for pin in drawing.pins}
    for net in ("DL", "DLB"):
        assert pins[net].metal == "Metal2" and pins[net].rect.y1 == y1
    for net in ("SEN", "DOUT"):
        assert pins[net].metal == "Metal2" and pins[net].rect.y0 == y0
    # DL enters left of DLB, each on its own half.
    assert pins["DL"].rect.x1 < x1 / 2 < pins["DLB"].rect.x0


@pytest.mark.parametrize("amp", VARIANTS)
def test_the_cell_fits_four_column_pitches(amp: SenseAmp) -> None:
    x0, y0, x1, y1 = amp.drawing().bbox()
    assert x1 - x0 <= PITCH_WIDTH + 1e-9
    assert PITCH_WIDTH == pytest.approx(13.44)


def test_the_cell_is_drawn_symmetric() -> None:
    """Every shape has its mirror image about the centre line, with S and SB, DL and DLB, and the
    output gate's nets and the dummy's exchanged; only the Metal2 crossing of S and SB (one track a
    pitch above the other) and the DOUT line to the bottom edge are drawn once."""
    drawing = BASE.drawing()
    x0, y0, x1, y1 = drawing.bbox()
    swap = {"S": "SB", "SB": "S", "DL": "DLB", "DLB": "DL"}
    for net in ("DOUT", "dout_mid", "sen_n"):
        dummy = "dout_dummy" if net == "DOUT" else f"{net}_dummy"
        swap.update({net: dummy, dummy: net})
    shapes = {(r.layer, r.x0, r.y0, r.x1, r.y1, r.net) for r in drawing.rects}
    once = [r for r in drawing.rects
            if (r.layer, round(x1 - r.x1, 4), r.y0, round(x1 - r.x0, 4), r.y1, swap.get(r.net, r.net)) not in shapes]
    crossing = [r for r in once if r.net in ("S", "SB")]
    assert {r.layer for r in crossing} == {tech.VIA1, tech.METAL1, tech.METAL2}
    assert sum(r.layer == tech.VIA1 for r in crossing) == 4
    assert all(r.net in ("S", "SB") or (r.net == "DOUT" and r.layer == tech.METAL2) for r in once), once
