"""Tests of the rw bench's own measurements (benches/rw.sp): its control section run by ngspice on a
stand-in for libas_sram16x16 whose monitors, DOUT pins and row-15 cells are voltage sources with
hand-made waveforms."""

from __future__ import annotations

from pathlib import Path

import pytest

from tests import block_stand_in
from tests.block_stand_in import PORTS

ROOT = Path(__file__).resolve().parents[1]
DECK = (ROOT / "benches" / "rw.sp").read_text()

# The word line: 0.8 V in the read (half at 1.55 ns, so the differential is taken at 4.55 ns),
# VDDP in the write.
WLMON = "pwl(0 0 1.5n 0 1.6n 0.8 5.5n 0.8 5.6n 0 11.5n 0 11.6n 1.2 15.5n 1.2 15.6n 0)"
# BLB falls to 0.3 V by 4.55 ns: a differential of 900 mV
BLBMON = "pwl(0 1.2 1.55n 1.2 4.55n 0.3 6n 1.2)"
CORNER_WORD = (3, 7, 11, 15)


def blmon(levels: tuple[float, ...]) -> str:
    """BLMON at 1.2 V in the read, then dips to the given levels in the write, 0.5 ns apart."""
    return block_stand_in.dips(["0 1.2", "11.5n 1.2", "11.6n 0"], 13.5, levels)


def dout(level: float | None) -> str:
    """A DOUT pin that rises 0.1 ns after SEN's 50 % point (4.5 ns) to level, or stays at 0."""
    if level is None:
        return "0"
    return f"pwl(0 0 4.55n 0 4.65n {level} 6n {level} 6.1n 0)"


def cell(start: int, after_read: int, end: int) -> tuple[str, str]:
    """Q and QB sources of a cell that holds start, then after_read from 8 ns, then end from 17 ns."""
    def level(bit: int) -> float:
        return 1.2 * bit
    q = f"pwl(0 {level(start)} 8n {level(start)} 8.1n {level(after_read)} 17n {level(after_read)} 17.1n {level(end)})"
    qb = f"pwl(0 {level(1 - start)} 8n {level(1 - start)} 8.1n {level(1 - after_read)} 17n {level(1 - after_read)} 17.1n {level(1 - end)})"
    return q, qb


def stand_in(dips=(-0.15,), douts=(1.2, 1.2, 1.2, 1.2), flips=(), written=CORNER_WORD) -> str:
    """The block's stand-in. flips maps a half-selected column to (after the read, at the end) data;
    written lists the corner-word columns that end at 0 (written)."""
    flipped = dict(flips)
    lines = [f".subckt libas_sram16x16 {PORTS}", *block_stand_in.quiet_rows()]
    for col in range(16):
        if col in CORNER_WORD:
            q, qb = cell(1, 1, 0 if col in written else 1)
        else:
            after_read, end = flipped.get(col, (0, 0))
            q, qb = cell(0, after_read, end)
        lines.append(f"vq_{col} q_15_{col} 0 {q}")
        lines.append(f"vqb_{col} qb_15_{col} 0 {qb}")
    lines += [f"vwlmon WLMON 0 {WLMON}", f"vblmon BLMON 0 {blmon(dips)}", f"vblbmon BLBMON 0 {BLBMON}"]
    for bit, level in zip((3, 2, 1, 0), douts):
        lines.append(f"vdout{bit} DOUT{bit} 0 {dout(level)}")
    lines.append(".ends libas_sram16x16")
    return "\n".join(lines) + "\n"


def run(tmp_path: Path, **kwargs) -> tuple[dict[str, float], str]:
    figures, text, code = block_stand_in.run(tmp_path, DECK, stand_in(**kwargs))
    assert code == 0, text
    return figures, text


def test_clean_access_by_hand(tmp_path: Path) -> None:
    figures, text = run(tmp_path)
    assert figures["nbl_mv"] == pytest.approx(-150.0, abs=0.5)
    assert figures["bl_diff_mv"] == pytest.approx(900.0, abs=2.0)
    assert figures["wl_read_mv"] == pytest.approx(800.0, abs=0.5)
    assert (figures["half_select_flips"], figures["write_fails"], figures["read_fails"]) == (0, 0, 0)
    # RSEL crosses 0.6 V at 1.5 ns, SEN at 4.5 ns, DOUT[3] at 4.6 ns
    assert figures["access_ns"] == pytest.approx(3.1, abs=0.005)
    assert figures["dout_after_sen_ns"] == pytest.approx(0.1, abs=0.005)
    assert "Error" not in text


@pytest.mark.parametrize("dips, least", [((-0.15, -0.10), -150.0), ((-0.10, -0.15), -150.0)])
def test_undershoot_takes_the_lower_of_two_dips_in_either_order(tmp_path: Path, dips, least: float) -> None:
    figures, _ = run(tmp_path, dips=dips)
    assert figures["nbl_mv"] == pytest.approx(least, abs=0.5)


def test_flips_counted_once_per_cell_and_write_fails(tmp_path: Path) -> None:
    # Column 0 flips in the read and is back at the end, column 5 flips only at the end, column 9
    # stays flipped: three cells. Column 7 of the corner word is not written.
    figures, _ = run(tmp_path, flips={0: (1, 0), 5: (0, 1), 9: (1, 1)}.items(), written=(3, 11, 15))
    assert figures["half_select_flips"] == 3
    assert figures["write_fails"] == 1


@pytest.mark.parametrize("level, fails", [(0.59, 1), (0.61, 0)])
def test_read_strobe_just_either_side_of_half_the_supply(tmp_path: Path, level: float, fails: int) -> None:
    figures, _ = run(tmp_path, douts=(1.2, 1.2, 1.2, level))
    assert figures["read_fails"] == fails


def test_dout_that_never_rises_is_a_failed_read_and_no_access_time(tmp_path: Path) -> None:
    figures, text = run(tmp_path, douts=(None, 1.2, 1.2, 1.2))
    assert figures["read_fails"] == 1
    assert "access_ns" not in figures and "dout_after_sen_ns" not in figures
    assert "DOUT[3] does not rise in the read" in text
    # Only the measure itself reports the missing rise; nothing that rests on it fails.
    assert [line for line in text.splitlines() if line.startswith("Error")] == [
        "Error: measure  t_dout  when(WHEN) : out of interval"]
