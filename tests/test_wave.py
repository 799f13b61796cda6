"""Tests of the waveform figures (libas.measure.wave) on hand-made wrdata cases."""

from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

from libas.measure import wave
from libas.measure.snm import MeasureError

CASES = Path(__file__).parent / "cases" / "wave"


def ramp() -> tuple[np.ndarray, list[np.ndarray]]:
    return wave.read_wrdata(CASES / "ramp.txt", 2)


def test_settle_time_of_a_ramp_by_hand() -> None:
    t, (up, down) = ramp()
    # Within 10 mV of 1.2 V from 1.19 V, reached at 1.19 / 1.2 ns.
    assert wave.settle_time(t, up, 1.2, 0.010, 0.0) == pytest.approx(1.19 / 1.2 * 1e-9, rel=1e-6)
    # The falling copy reaches 0 V +- 10 mV at the same time: the sense of the edge does not matter.
    assert wave.settle_time(t, down, 0.0, 0.010, 0.0) == pytest.approx(1.19 / 1.2 * 1e-9, rel=1e-6)


def test_settle_just_past_the_tolerance() -> None:
    t, (up, _) = ramp()
    # The target 1.2105 V is 10.5 mV above the final 1.2 V: outside a 10 mV band, inside an 11 mV band.
    with pytest.raises(MeasureError, match="not settled"):
        wave.settle_time(t, up, 1.2105, 0.010, 0.0)
    assert wave.settle_time(t, up, 1.2105, 0.011, 0.0) > 0.9e-9


def test_lowest_picks_the_least_in_either_order() -> None:
    t, (up, down) = ramp()
    assert wave.lowest(t, up, 0.0, 2e-9) == 0.0
    assert wave.lowest(t, down, 0.0, 2e-9) == pytest.approx(0.0, abs=1e-9)
    assert wave.lowest(t, down, 0.0, 0.5e-9) == pytest.approx(0.6, rel=1e-6)
    assert wave.lowest(t[::-1].copy()[::-1], up, 0.5e-9, 2e-9) == pytest.approx(0.6, rel=1e-6)


def test_level_at_interpolates_and_refuses_outside() -> None:
    t, (up, _) = ramp()
    assert wave.level_at(t, up, 0.25e-9) == pytest.approx(0.3)
    with pytest.raises(MeasureError, match="outside"):
        wave.level_at(t, up, 3e-9)


@pytest.mark.parametrize("name, match", [("time_back.txt", "line 3: time does not increase"),
                                         ("garbled.txt", "line 2: not a number"),
                                         ("none.txt", "no such file")])
def test_bad_files_fail(name: str, match: str) -> None:
    with pytest.raises(MeasureError, match=match):
        wave.read_wrdata(CASES / name, 2)


def test_wrong_column_count_fails() -> None:
    with pytest.raises(MeasureError, match="4 fields, expected 6"):
        wave.read_wrdata(CASES / "ramp.txt", 3)


def test_slowest_in_both_orders() -> None:
    assert wave.slowest({"BL": 1e-9, "BLB": 2e-9}) == ("BLB", 2e-9)
    assert wave.slowest({"BLB": 2e-9, "BL": 1e-9}) == ("BLB", 2e-9)
    assert wave.slowest({"BL": 3e-9, "BLB": 2e-9}) == ("BL", 3e-9)
    with pytest.raises(MeasureError):
        wave.slowest({})


def test_within_just_past_the_band_on_both_sides() -> None:
    assert wave.within(-0.3245, -0.26, 0.25)      # 24.8 % deeper
    assert not wave.within(-0.3255, -0.26, 0.25)  # 25.2 % deeper
    assert wave.within(-0.1955, -0.26, 0.25)      # 24.8 % shallower
    assert not wave.within(-0.1945, -0.26, 0.25)  # 25.2 % shallower
    # A swapped sign is far outside.
    assert not wave.within(0.26, -0.26, 0.25)
    with pytest.raises(MeasureError):
        wave.within(0.1, 0.0, 0.25)


def test_logic_level_just_past_each_threshold() -> None:
    assert wave.logic_level(1.081, 1.2) == 1
    assert wave.logic_level(0.119, 1.2) == 0
    for v in (1.079, 0.121, 0.6):
        with pytest.raises(MeasureError, match="neither"):
            wave.logic_level(v, 1.2)
