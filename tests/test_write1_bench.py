"""Tests of the write1 bench's own measurements (benches/write1.sp): its control section run by
ngspice on a stand-in for libas_sram16x16 whose monitors and row-15 cells are voltage sources with
hand-made waveforms."""

from __future__ import annotations

from pathlib import Path

import pytest

from tests import block_stand_in
from tests.block_stand_in import PORTS

ROOT = Path(__file__).resolve().parents[1]
DECK = (ROOT / "benches" / "write1.sp").read_text()

CORNER_WORD = (3, 7, 11, 15)


def blbmon(levels: tuple[float, ...]) -> str:
    """BLBMON pulled to 0 at 1.6 ns, then dips to the given levels from 3.5 ns, 0.5 ns apart."""
    return block_stand_in.dips(["0 1.2", "1.5n 1.2", "1.6n 0"], 3.5, levels)


def cell(q_end: float, qb_end: float, q_start: float) -> tuple[str, str]:
    """Q and QB sources of a cell that holds q_start (QB its inverse) and moves to the end levels at 4 ns."""
    q = f"pwl(0 {q_start} 4n {q_start} 4.1n {q_end})"
    qb = f"pwl(0 {1.2 - q_start} 4n {1.2 - q_start} 4.1n {qb_end})"
    return q, qb


def stand_in(dips=(-0.15,), ends=None, missing=()) -> str:
    """The block's stand-in. The corner word starts at 0 and ends at 1, the half-selected cells
    hold 1; ends maps a column to its (Q, QB) levels at the end. A column in missing has no cell."""
    ends = dict(ends or {})
    lines = [f".subckt libas_sram16x16 {PORTS}", *block_stand_in.quiet_rows()]
    for col in range(16):
        if col in missing:
            continue
        start = 0.0 if col in CORNER_WORD else 1.2
        q, qb = cell(*ends.get(col, (1.2, 0.0)), q_start=start)
        lines.append(f"vq_{col} q_15_{col} 0 {q}")
        lines.append(f"vqb_{col} qb_15_{col} 0 {qb}")
    lines += ["vwlmon WLMON 0 0", "vblmon BLMON 0 1.2", f"vblbmon BLBMON 0 {blbmon(dips)}"]
    lines.append(".ends libas_sram16x16")
    return "\n".join(lines) + "\n"


def run(tmp_path: Path, **kwargs) -> tuple[dict[str, float], str, int]:
    return block_stand_in.run(tmp_path, DECK, stand_in(**kwargs))


def test_clean_write_by_hand(tmp_path: Path) -> None:
    figures, text, code = run(tmp_path)
    assert code == 0, text
    assert figures["nbl_mv"] == pytest.approx(-150.0, abs=0.5)
    assert (figures["half_select_flips"], figures["write_fails"]) == (0, 0)
    assert "Error" not in text


@pytest.mark.parametrize("dips", [(-0.15, -0.10), (-0.10, -0.15)])
def test_undershoot_takes_the_lower_of_two_dips_in_either_order(tmp_path: Path, dips) -> None:
    figures, text, code = run(tmp_path, dips=dips)
    assert code == 0, text
    assert figures["nbl_mv"] == pytest.approx(-150.0, abs=0.5)


def test_flips_and_failed_writes_are_counted_per_cell(tmp_path: Path) -> None:
    # Half-selected columns 0 and 9 end at 0, corner-word column 7 keeps its 0.
    figures, text, code = run(tmp_path, ends={0: (0.0, 1.2), 9: (0.0, 1.2), 7: (0.0, 1.2)})
    assert code == 0, text
    assert (figures["half_select_flips"], figures["write_fails"]) == (2, 1)


@pytest.mark.parametrize("q, qb, wrong", [(0.61, 0.59, 0), (0.59, 0.61, 1)])
def test_a_cell_just_either_side_of_balance(tmp_path: Path, q: float, qb: float, wrong: int) -> None:
    figures, text, code = run(tmp_path, ends={15: (q, qb), 14: (q, qb)})
    assert code == 0, text
    assert (figures["half_select_flips"], figures["write_fails"]) == (wrong, wrong)


def test_a_missing_cell_gives_no_figure(tmp_path: Path) -> None:
    # ngspice refuses the deck's .ic on the missing cell and runs nothing.
    figures, text, _ = run(tmp_path, missing=(15,))
    assert figures == {}
    assert "Error" in text
