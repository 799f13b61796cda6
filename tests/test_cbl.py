"""Tests of the CBL reader (libas.measure.cbl): wiring from C cards, junctions from AD/AS/PD/PS,
the hand equation of the negative bitline, and bad input."""

from __future__ import annotations

from pathlib import Path

import pytest

from libas.measure import cbl
from libas.measure.snm import MeasureError

CASES = Path(__file__).parent / "cases" / "cbl"


def near(expected: float, rel: float = 1e-9):
    # Set abs to zero because pytest.approx otherwise allows 1e-12 absolute, which passes any
    # figure in fF.
    return pytest.approx(expected, rel=rel, abs=0.0)


def test_wiring_counts_cards_to_other_nets_only() -> None:
    netlist = cbl.read(CASES / "column.spice")
    # 1 fF to VSS + 0.5 fF to BLB + 0.25 fF to WL; the 7 fF card between two pieces of BL is inside.
    assert cbl.wiring_cap(netlist, "BL") == near(1.75e-15)
    assert cbl.wiring_cap(netlist, "BLB") == near(3.5e-15)


def test_junctions_at_zero_bias_by_hand() -> None:
    netlist = cbl.read(CASES / "column.spice")
    n, p = cbl.JUNCAP["sg13_lv_nmos"], cbl.JUNCAP["sg13_lv_pmos"]
    # X0 drain and X1 source: 0.1 pm2 bottom, 1.0 um of STI edge, 0.2 um of gate edge each;
    # X2 drain: 0.2 pm2, 1.1 um, 0.5 um.
    by_hand = 2 * (0.1e-12 * n.cjorbot + 1.0e-6 * n.cjorsti + 0.2e-6 * n.cjorgat) \
        + (0.2e-12 * p.cjorbot + 1.1e-6 * p.cjorsti + 0.5e-6 * p.cjorgat)
    assert cbl.junction_cap(netlist, "BL") == near(by_hand)
    # 0.2 fF per nmos drain of this size: the figure is in fF, not aF or pF.
    assert 0.1e-15 < cbl.junction_cap(netlist, "BL") / 3 < 0.4e-15


def test_junctions_by_hand_from_the_kit() -> None:
    # Kit figures of sg13g2_lv_nmos_psp and sg13g2_lv_pmos_psp at mos_tt, one drain of each size
    # on BL, at zero bias and then times (1 + V / VBIR)^-P at V = 1.2 V of reverse bias:
    #   nmos bottom 0.1 pm2 x 0.97636 fF/um2 =  97.636 aF x (1 + 1.2/0.70829)^-0.31309 =  71.589 aF
    #        STI    1.0 um x 25.279 aF/um    =  25.279 aF x (1 + 1.2/0.79368)^-0.27362 =  19.648 aF
    #        gate   0.2 um x 30 aF/um        =   6.000 aF x (1 + 1.2/2.0)^-0.5424      =   4.650 aF
    #        sum                               128.915 aF                                 95.886 aF
    #   pmos bottom 0.2 pm2 x 0.86306 fF/um2 = 172.612 aF x (1 + 1.2/0.7686)^-0.3618   = 122.826 aF
    #        STI    1.1 um x 31.915 aF/um    =  35.107 aF x (1 + 1.2/1.7036)^-0.2548   =  30.647 aF
    #        gate   0.5 um x 27.474 aF/um    =  13.737 aF x (1 + 1.2/1.399)^-0.6475    =   9.199 aF
    #        sum                               221.456 aF                                162.672 aF
    # BL holds two nmos junctions and one pmos: 479.286 aF at 0 V and 354.444 aF at 1.2 V. The
    # smallest part (nmos gate edge at 1.2 V) moves by 0.5 aF or more when any of its constants
    # is doubled.
    netlist = cbl.read(CASES / "column.spice")
    assert cbl.junction_cap(netlist, "BL") == near(479.286e-18, rel=1e-5)
    assert cbl.junction_cap(netlist, "BL", 1.2) == near(354.444e-18, rel=1e-5)


def test_reverse_bias_shrinks_the_junctions() -> None:
    netlist = cbl.read(CASES / "column.spice")
    assert cbl.junction_cap(netlist, "BL", 1.2) < 0.8 * cbl.junction_cap(netlist, "BL", 0.0)


def test_nbl_hand_equation() -> None:
    assert cbl.nbl_hand(1.2, 3e-15, 9e-15) == near(-0.3)
    # The larger capacitor on the boost side gives the deeper level, whichever is given first.
    assert cbl.nbl_hand(1.2, 9e-15, 3e-15) == near(-0.9)


@pytest.mark.parametrize("cboost, cbl_f", [(0.0, 1e-15), (-1e-15, 1e-15), (1e-15, -1e-15)])
def test_nbl_hand_refuses_bad_capacitances(cboost: float, cbl_f: float) -> None:
    with pytest.raises(MeasureError):
        cbl.nbl_hand(1.2, cboost, cbl_f)


@pytest.mark.parametrize("text, expected", [
    ("1f", 1e-15), ("1p", 1e-12), ("1n", 1e-9), ("1u", 1e-6), ("1m", 1e-3), ("1", 1.0),
    ("250e-18", 250e-18), ("-2.5u", -2.5e-6),
])
def test_spice_numbers_by_suffix(text: str, expected: float) -> None:
    assert cbl.value(text) == near(expected)


@pytest.mark.parametrize("text", ["", "f", "1x", "1..2", "1 f"])
def test_garbled_spice_number_fails(text: str) -> None:
    with pytest.raises(MeasureError, match="not a SPICE number"):
        cbl.value(text)


def test_garbled_card_fails() -> None:
    with pytest.raises(MeasureError, match="line 3"):
        cbl.read(CASES / "garbled.spice")


def test_c_card_with_an_extra_field_fails(tmp_path: Path) -> None:
    path = tmp_path / "x.spice"
    path.write_text("Cw0 BL VSS 1f m=2\n")
    with pytest.raises(MeasureError, match="line 1: a C card"):
        cbl.read(path)


def test_c_card_with_a_bad_value_fails(tmp_path: Path) -> None:
    path = tmp_path / "x.spice"
    path.write_text("Cw0 BL VSS 1f\nCw1 BL VSS 1xf\n")
    with pytest.raises(MeasureError, match="line 2: .*not a SPICE number"):
        cbl.read(path)


def test_mos_card_with_three_nets_fails(tmp_path: Path) -> None:
    path = tmp_path / "x.spice"
    path.write_text("X0 BL WL VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.2u l=0.13u\n")
    with pytest.raises(MeasureError, match="X0: a MOS card with 3 nets"):
        cbl.junction_cap(cbl.read(path), "BL")


def test_missing_netlist_fails(tmp_path: Path) -> None:
    with pytest.raises(MeasureError, match="no such file"):
        cbl.read(tmp_path / "none.spice")


def test_device_without_areas_fails(tmp_path: Path) -> None:
    path = tmp_path / "x.spice"
    path.write_text("X0 BL WL Q VSS sg13_lv_nmos w=0.2u l=0.13u\n")
    with pytest.raises(MeasureError, match="no ad, pd"):
        cbl.junction_cap(cbl.read(path), "BL")


def test_cmim_by_hand_and_by_corner() -> None:
    # 4 x 4 um: 24 fF of area and 16 um x 40 aF = 0.64 fF of edge at cap_typ; the area term is
    # 21.6 fF at cap_bcs and 26.4 fF at cap_wcs, the edge term the same at every corner.
    assert cbl.cmim(4.0, 4.0) == near(24.64e-15)
    assert cbl.cmim(4.0, 4.0, "bcs") == near(22.24e-15)
    assert cbl.cmim(4.0, 4.0, "wcs") == near(27.04e-15)
    # 2 x 8 um, either way round: the same 24 fF of area, 20 um x 40 aF = 0.8 fF of edge.
    assert cbl.cmim(2.0, 8.0) == near(24.8e-15)
    assert cbl.cmim(8.0, 2.0) == near(24.8e-15)
    with pytest.raises(MeasureError, match="nocap"):
        cbl.cmim(4.0, 4.0, "nocap")
    with pytest.raises(MeasureError):
        cbl.cmim(0.0, 4.0)


def test_mim_card_is_read_and_left_out_of_the_junctions(tmp_path: Path) -> None:
    path = tmp_path / "nbl.spice"
    path.write_text("X0 NBL K VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.2u l=0.13u\n"
                    "X1 NBL K cap_cmim l=1.6u w=1.6u\n")
    netlist = cbl.read(path)
    assert netlist.devices[1].nets == ("NBL", "K") and netlist.devices[1].model == "cap_cmim"
    n = cbl.JUNCAP["sg13_lv_nmos"]
    by_hand = 0.1e-12 * n.cjorbot + 1.0e-6 * n.cjorsti + 0.2e-6 * n.cjorgat
    assert cbl.junction_cap(netlist, "NBL") == near(by_hand)


def test_unknown_device_on_the_net_fails(tmp_path: Path) -> None:
    path = tmp_path / "x.spice"
    path.write_text("X0 BL VSS rppd w=1u l=2u\n")
    with pytest.raises(MeasureError, match="rppd"):
        cbl.junction_cap(cbl.read(path), "BL")
