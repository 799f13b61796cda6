"""Tests of the characterisation runner's parts that need no simulator: the corner header and the
reading of printed figures."""

from __future__ import annotations

import pytest

from libas import sim


def test_corner_header_follows_the_lock() -> None:
    head = sim.corner("sf_cold").header()
    assert "cornerMOSlv.lib mos_sf" in head and "cornerCAP.lib cap_bcs" in head and ".temp -40.0" in head
    assert "cap_typ" in sim.corner("tt").header()


def test_unknown_corner_fails() -> None:
    with pytest.raises(sim.SimError, match="nocorner"):
        sim.corner("nocorner")


def test_printed_reads_each_name_once() -> None:
    text = "t_pre_ns = 1.25e+00\nbl_mv = -2.4e+02\n"
    assert sim.printed(text, ("t_pre_ns", "bl_mv")) == {"t_pre_ns": 1.25, "bl_mv": -240.0}


@pytest.mark.parametrize("text, match", [("a = 1\na = 2\n", "2 times"), ("b = 1\n", "0 times"), ("a = x1\n", "not a number")])
def test_printed_refuses_twice_missing_or_garbled(text: str, match: str) -> None:
    with pytest.raises(sim.SimError, match=match):
        sim.printed(text, ("a",))
