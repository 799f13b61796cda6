"""libas_bitcell's drawing."""

from __future__ import annotations

import dataclasses

import pytest

from libas import design, tech

CELL = design.load(design.DESIGN).bitcell


@pytest.mark.parametrize("pg_w", [0.2, 0.4, 0.8])
def test_each_storage_node_keeps_its_stub(pg_w) -> None:
    # At pg_w = 0.8 um the stub's middle falls on track A, where the mirror's own track pieces are removed.
    cell = dataclasses.replace(CELL, pg_w=pg_w)
    d = cell.drawing()
    centre = (d.bbox()[0] + d.bbox()[2]) / 2
    for net, right in (("Q", False), ("QB", True)):
        stubs = [r for r in d.rects if r.layer == tech.METAL1 and r.net == net and r.y1 - r.y0 > 1.0
                 and (r.x0 >= centre) == right]
        assert len(stubs) == 1, net
