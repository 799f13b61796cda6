"""Tests of the CBL reader (libas.measure.cbl): wiring from C cards, junctions from AD/AS/PD/PS,
the hand equation of the negative bitline, and bad input."""

from __future__ import annotations

from pathlib import Path

import pytest

from libas.measure import cbl
from libas.measure.snm import MeasureError

CASES = Path(__file__).parent / "cases" / "cbl"


def test_wiring_counts_cards_to_other_nets_only() -> None:
    netlist = cbl.read(CASES / "column.spice")
    # 1 fF to VSS + 0.5 fF to BLB + 0.25 fF to WL; the 7 fF card between two pieces of BL is inside.
    assert cbl.wiring_cap(netlist, "BL") == pytest.approx(1.75e-15, rel=1e-9)
    assert cbl.wiring_cap(netlist, "BLB") == pytest.approx(3.5e-15, rel=1e-9)


def test_junctions_at_zero_bias_by_hand() -> None:
    netlist = cbl.read(CASES / "column.spice")
    n, p = cbl.JUNCAP["sg13_lv_nmos"], cbl.JUNCAP["sg13_lv_pmos"]
    # X0 drain and X1 source: 0.1 pm2 bottom, 1.0 um of STI edge, 0.2 um of gate edge each;
    # X2 drain: 0.2 pm2, 1.1 um, 0.5 um.
    by_hand = 2 * (0.1e-12 * n.cjorbot + 1.0e-6 * n.cjorsti + 0.2e-6 * n.cjorgat) \
        + (0.2e-12 * p.cjorbot + 1.1e-6 * p.cjorsti + 0.5e-6 * p.cjorgat)
    assert cbl.junction_cap(netlist, "BL") == pytest.approx(by_hand, rel=1e-9)
    # 0.2 fF per nmos drain of this size: the figure is in fF, not aF or pF.
    assert 0.1e-15 < cbl.junction_cap(netlist, "BL") / 3 < 0.4e-15


def test_reverse_bias_shrinks_the_junctions() -> None:
    netlist = cbl.read(CASES / "column.spice")
    assert cbl.junction_cap(netlist, "BL", 1.2) < 0.8 * cbl.junction_cap(netlist, "BL", 0.0)


def test_nbl_hand_equation() -> None:
    assert cbl.nbl_hand(1.2, 3e-15, 9e-15) == pytest.approx(-0.3)
    # The larger capacitor on the boost side gives the deeper level, whichever is given first.
    assert cbl.nbl_hand(1.2, 9e-15, 3e-15) == pytest.approx(-0.9)


@pytest.mark.parametrize("cboost, cbl_f", [(0.0, 1e-15), (-1e-15, 1e-15), (1e-15, -1e-15)])
def test_nbl_hand_refuses_bad_capacitances(cboost: float, cbl_f: float) -> None:
    with pytest.raises(MeasureError):
        cbl.nbl_hand(1.2, cboost, cbl_f)


def test_garbled_card_fails() -> None:
    with pytest.raises(MeasureError, match="line 3"):
        cbl.read(CASES / "garbled.spice")


def test_missing_netlist_fails(tmp_path: Path) -> None:
    with pytest.raises(MeasureError, match="no such file"):
        cbl.read(tmp_path / "none.spice")


def test_device_without_areas_fails(tmp_path: Path) -> None:
    path = tmp_path / "x.spice"
    path.write_text("X0 BL WL Q VSS sg13_lv_nmos w=0.2u l=0.13u\n")
    with pytest.raises(MeasureError, match="no ad, pd"):
        cbl.junction_cap(cbl.read(path), "BL")


def test_cmim_by_hand_and_by_corner() -> None:
    # 4 x 4 um: 24 fF of area and 16 um x 40 aF = 0.64 fF of edge at cap_typ.
    assert cbl.cmim(4.0, 4.0) == pytest.approx(24.64e-15, rel=1e-9)
    assert cbl.cmim(4.0, 4.0, "bcs") < cbl.cmim(4.0, 4.0) < cbl.cmim(4.0, 4.0, "wcs")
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
    assert cbl.junction_cap(netlist, "NBL") == pytest.approx(0.1e-12 * n.cjorbot + 1.0e-6 * n.cjorsti + 0.2e-6 * n.cjorgat)


def test_unknown_device_on_the_net_fails(tmp_path: Path) -> None:
    path = tmp_path / "x.spice"
    path.write_text("X0 BL VSS rppd w=1u l=2u\n")
    with pytest.raises(MeasureError, match="rppd"):
        cbl.junction_cap(cbl.read(path), "BL")
