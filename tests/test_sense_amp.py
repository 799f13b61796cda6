"""Tests of libas_sense_amp: the schematic it writes (cross-coupled latch on S and SB over a tail
gated by SEN, PMOS isolation from DL and DLB gated by SEN, DOUT from SB through an inverter, and the
same inverter on S as a dummy load), its ports in both views, its fit in four column pitches, and
the refusal of bad fields."""

from __future__ import annotations

import dataclasses

import pytest

from libas.cells.sense_amp import PITCH_WIDTH, PORTS, SenseAmp
from libas import tech
from libas.devices import FieldError

BASE = SenseAmp()


def cards(amp: SenseAmp) -> dict[str, list[str]]:
    """Device name -> [d, g, s, b, model, w=, l=] from the SPICE text."""
    return {line.split()[0]: line.split()[1:8] for line in amp.spice().splitlines() if line.startswith("X")}


def test_subcircuit_ports_in_order() -> None:
    assert PORTS == ("DL", "DLB", "SEN", "DOUT", "VDDP", "VSS")
    assert ".subckt libas_sense_amp DL DLB SEN DOUT VDDP VSS" in BASE.spice().splitlines()


def test_defaults() -> None:
    assert (BASE.latch_n_w, BASE.latch_p_w, BASE.tail_w, BASE.iso_w, BASE.buf_p_w, BASE.buf_n_w, BASE.l,
            BASE.latch_l) == (0.6, 0.3, 1.0, 0.5, 0.6, 0.3, 0.13, 0.13)


def test_netlist_is_the_latch_with_isolation_and_buffer() -> None:
    c = cards(BASE)
    assert set(c) == {"Xlatch_p_s", "Xlatch_n_s", "Xlatch_p_sb", "Xlatch_n_sb", "Xtail", "Xiso_dl", "Xiso_dlb",
                      "Xbuf_p", "Xbuf_n", "Xdummy_p", "Xdummy_n"}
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
    # DOUT is SB inverted: DL > DLB gives S = 1, SB = 0, DOUT = 1.
    assert c["Xbuf_p"][:5] == ["DOUT", "SB", "VDDP", "VDDP", "sg13_lv_pmos"]
    assert c["Xbuf_n"][:5] == ["DOUT", "SB", "VSS", "VSS", "sg13_lv_nmos"]
    # The dummy loads S as the buffer loads SB; its output goes nowhere.
    assert c["Xdummy_p"][:5] == ["dout_dummy", "S", "VDDP", "VDDP", "sg13_lv_pmos"]
    assert c["Xdummy_n"][:5] == ["dout_dummy", "S", "VSS", "VSS", "sg13_lv_nmos"]
    assert "dout_dummy" not in PORTS


def test_sizes_come_from_the_fields() -> None:
    amp = SenseAmp(latch_n_w=0.8, latch_p_w=0.4, tail_w=1.5, iso_w=0.7, buf_p_w=0.9, buf_n_w=0.45, l=0.15,
                   latch_l=0.2)
    c = cards(amp)
    for name in ("Xlatch_n_s", "Xlatch_n_sb"):
        assert c[name][5:] == ["w=0.8u", "l=0.2u"]
    for name in ("Xlatch_p_s", "Xlatch_p_sb"):
        assert c[name][5:] == ["w=0.4u", "l=0.2u"]
    assert c["Xtail"][5:] == ["w=1.5u", "l=0.15u"]
    assert c["Xiso_dl"][5:] == c["Xiso_dlb"][5:] == ["w=0.7u", "l=0.15u"]
    assert c["Xbuf_p"][5:] == c["Xdummy_p"][5:] == ["w=0.9u", "l=0.15u"]
    assert c["Xbuf_n"][5:] == c["Xdummy_n"][5:] == ["w=0.45u", "l=0.15u"]


@pytest.mark.parametrize("field", ["latch_n_w", "latch_p_w", "tail_w", "iso_w", "buf_p_w", "buf_n_w"])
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


VARIANTS = [BASE, SenseAmp(latch_n_w=1.2, latch_p_w=0.6, tail_w=2.0, iso_w=1.0, buf_p_w=1.2, buf_n_w=0.6),
            SenseAmp(latch_n_w=0.3, latch_p_w=0.15, tail_w=0.5, iso_w=0.2, buf_p_w=0.3, buf_n_w=0.15, l=0.2,
                     latch_l=0.3),
            SenseAmp(latch_n_w=0.15, latch_p_w=0.15, tail_w=0.2, iso_w=0.15, buf_p_w=0.15, buf_n_w=0.15, l=0.5,
                     latch_l=0.4)]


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
    """Every shape has its mirror image about the centre line, with S and SB, DL and DLB, and DOUT
    and the dummy's output exchanged; only the Metal2 crossing of S and SB (one track a pitch above
    the other) and the DOUT line to the bottom edge are drawn once."""
    drawing = BASE.drawing()
    x0, y0, x1, y1 = drawing.bbox()
    swap = {"S": "SB", "SB": "S", "DL": "DLB", "DLB": "DL", "DOUT": "dout_dummy", "dout_dummy": "DOUT"}
    shapes = {(r.layer, r.x0, r.y0, r.x1, r.y1, r.net) for r in drawing.rects}
    once = [r for r in drawing.rects
            if (r.layer, round(x1 - r.x1, 4), r.y0, round(x1 - r.x0, 4), r.y1, swap.get(r.net, r.net)) not in shapes]
    crossing = [r for r in once if r.net in ("S", "SB")]
    assert {r.layer for r in crossing} == {tech.VIA1, tech.METAL1, tech.METAL2}
    assert sum(r.layer == tech.VIA1 for r in crossing) == 4
    assert all(r.net in ("S", "SB") or (r.net == "DOUT" and r.layer == tech.METAL2) for r in once), once
