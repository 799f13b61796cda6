"""Tests of the waveform figures (libas.measure.wave) on hand-made wrdata cases."""

from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pytest

from libas.measure import wave
from libas.measure.snm import MeasureError

CASES = Path(__file__).parent / "cases" / "wave"


def ramp() -> tuple[np.ndarray, list[np.ndarray]]:
    return wave.read_wrdata(CASES / "ramp.txt", 2)


def bench_like(begin: float, target: float, delay: float) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """A control edge from 0 to 1.2 V between 0.1 and 0.15 ns (50 % at 0.125 ns), and a line that
    ramps from begin at 0.125 ns to target, entering target +- 10 mV delay seconds after."""
    t = np.arange(3001) * 1e-12
    control = np.interp(t, [0.1e-9, 0.15e-9], [0.0, 1.2])
    reach = target - np.copysign(0.010, target - begin)
    end = 0.125e-9 + delay * (target - begin) / (reach - begin)
    line = np.interp(t, [0.125e-9, end], [begin, target])
    return t, control, line


def test_settle_time_of_a_ramp_by_hand() -> None:
    t, (up, down) = ramp()
    # Within 10 mV of 1.2 V from 1.19 V, reached at 1.19 / 1.2 ns.
    assert wave.settle_time(t, up, 1.2, 0.010, 0.0) == pytest.approx(1.19 / 1.2 * 1e-9, rel=1e-6, abs=0)
    # The falling copy reaches 0 V +- 10 mV at the same time: the sense of the edge does not matter.
    assert wave.settle_time(t, down, 0.0, 0.010, 0.0) == pytest.approx(1.19 / 1.2 * 1e-9, rel=1e-6, abs=0)


def test_settle_time_of_an_rc_edge_by_hand() -> None:
    # 1.2 V * (1 - exp(-t / 100 ps)) sampled every 50 ps: the last sample outside 1.2 V +- 10 mV is
    # at 450 ps (13.33 mV off), the next at 500 ps (8.09 mV off); the band is entered on the
    # straight line between those two samples. An edge that is not straight tells that pair from
    # the two samples before it, which a ramp does not.
    tau, dt = 100e-12, 50e-12
    t = np.arange(41) * dt
    up = 1.2 * (1.0 - np.exp(-t / tau))
    off_450, off_500 = 1.2 * math.exp(-4.5) - 0.010, 1.2 * math.exp(-5.0) - 0.010
    by_hand = 450e-12 + dt * off_450 / (off_450 - off_500)
    assert wave.settle_time(t, up, 1.2, 0.010, 0.0) == pytest.approx(by_hand, rel=1e-9, abs=0)
    # Within 5 ps of the continuous edge's entry, tau * ln(120) = 478.8 ps.
    assert wave.settle_time(t, up, 1.2, 0.010, 0.0) == pytest.approx(tau * math.log(120.0), abs=5e-12)


def test_settle_time_after_a_ring_is_the_last_entry() -> None:
    # Inside 1.2 V +- 10 mV from 1.19 ns, out again (1.25 V at 1.5 ns), back in for good at
    # 1.8 ns: the line 1.25 V to 1.2 V over 1.5 to 2.0 ns crosses 1.21 V at 1.9 ns.
    t = np.arange(3001) * 1e-12
    ring = np.interp(t, [0.0, 1.0e-9, 1.5e-9, 2.0e-9], [0.0, 1.2, 1.25, 1.2])
    assert wave.settle_time(t, ring, 1.2, 0.010, 0.0) == pytest.approx(1.9e-9, rel=1e-6, abs=0)


def test_settle_time_of_a_line_inside_throughout_is_zero() -> None:
    t = np.arange(11) * 1e-10
    assert wave.settle_time(t, np.full(11, 1.195), 1.2, 0.010, 0.0) == 0.0


def test_crossing_of_two_and_three_samples() -> None:
    # Two samples are the fewest that make an edge.
    assert wave.crossing(np.array([0.0, 1e-9]), np.array([0.0, 1.2]), 0.6, "rise") == pytest.approx(0.5e-9, rel=1e-12, abs=0)
    assert wave.crossing(np.array([0.0, 1e-9, 2e-9]), np.array([1.2, 1.2, 0.0]), 0.3, "fall") == pytest.approx(1.75e-9, rel=1e-12, abs=0)


def test_settle_time_counts_from_start() -> None:
    t, (up, _) = ramp()
    assert wave.settle_time(t, up, 1.2, 0.010, 0.5e-9) == pytest.approx((1.19 / 1.2 - 0.5) * 1e-9, rel=1e-6, abs=0)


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
    assert wave.lowest(t, down, 0.0, 0.5e-9) == pytest.approx(0.6, rel=1e-6, abs=0)
    # The least at the window's start, then at its end.
    assert wave.lowest(t, up, 0.5e-9, 2e-9) == pytest.approx(0.6, rel=1e-6, abs=0)
    assert wave.lowest(t, up[::-1].copy(), 0.0, 1.5e-9) == pytest.approx(0.6, rel=1e-6, abs=0)


def test_trough_of_two_unequal_dips_in_both_orders() -> None:
    t, (deeper_last, deeper_first) = wave.read_wrdata(CASES / "dips.txt", 2)
    assert wave.trough(t, deeper_last, 0.0, 2e-9) == pytest.approx((1.6e-9, -0.25), abs=0)
    assert wave.trough(t, deeper_first, 0.0, 2e-9) == pytest.approx((0.4e-9, -0.25), abs=0)
    assert wave.trough(t, deeper_last, 0.0, 1e-9) == pytest.approx((0.4e-9, -0.20), abs=0)
    assert wave.lowest(t, deeper_first, 1e-9, 2e-9) == pytest.approx(-0.20, abs=0)
    with pytest.raises(MeasureError, match="no sample"):
        wave.trough(t, deeper_last, 2.5e-9, 3e-9)


def test_crossing_of_both_edges_by_hand() -> None:
    t, (up, down) = ramp()
    assert wave.crossing(t, up, 0.6, "rise") == pytest.approx(0.5e-9, rel=1e-9, abs=0)
    assert wave.crossing(t, up, 0.27, "rise") == pytest.approx(0.225e-9, rel=1e-9, abs=0)
    assert wave.crossing(t, down, 0.6, "fall") == pytest.approx(0.5e-9, rel=1e-9, abs=0)
    assert wave.crossing(t, down, 0.27, "fall") == pytest.approx(0.775e-9, rel=1e-9, abs=0)


def test_crossing_takes_the_first_of_two() -> None:
    t, (deeper_last, deeper_first) = wave.read_wrdata(CASES / "dips.txt", 2)
    assert wave.crossing(t, deeper_last, -0.1, "fall") == pytest.approx(0.3e-9, abs=0)
    assert wave.crossing(t, deeper_last, -0.1, "rise") == pytest.approx(0.5e-9, abs=0)
    # Only the second dip of deeper_last reaches -0.22 V.
    assert wave.crossing(t, deeper_last, -0.22, "fall") == pytest.approx(1.576e-9, abs=0)
    assert wave.crossing(t, deeper_first, -0.22, "fall") == pytest.approx(0.376e-9, abs=0)


@pytest.mark.parametrize("level, edge", [(1.3, "rise"), (-0.1, "fall"), (0.6, "fall")])
def test_crossing_of_a_level_never_crossed_fails(level: float, edge: str) -> None:
    t, (up, _) = ramp()
    with pytest.raises(MeasureError, match=f"no {edge} through"):
        wave.crossing(t, up, level, edge)


def test_crossing_of_garbled_input_fails() -> None:
    t, (up, _) = ramp()
    with_nan = up.copy()
    with_nan[3] = np.nan
    cases = [(t, with_nan, "rise", "not finite"), (t[:-1], up, "rise", "shape"), (t[::-1].copy(), up, "rise", "increase"),
             (t[:1], up[:1], "rise", "fewer than 2"), (t, up, "up", "expected 'rise' or 'fall'")]
    for times, v, edge, match in cases:
        with pytest.raises(MeasureError, match=match):
            wave.crossing(times, v, 0.6, edge)


@pytest.mark.parametrize("begin, target, limit", [(0.0, 1.2, 1.0e-9), (1.2, -0.25, 0.5e-9)])
def test_settled_by_just_inside_and_just_past_the_limit(begin: float, target: float, limit: float) -> None:
    # The precharge (0 V to VDDP within 1 ns) and the mux (VDDP to -250 mV within 0.5 ns), each from
    # the control's 50 % point.
    for delay, inside in ((0.99 * limit, True), (1.01 * limit, False)):
        t, control, line = bench_like(begin, target, delay)
        start = wave.crossing(t, control, 0.6, "rise")
        assert start == pytest.approx(0.125e-9, abs=0)
        assert wave.settle_time(t, line, target, 0.010, start) == pytest.approx(delay, rel=1e-6, abs=0)
        assert wave.settled_by(t, line, target, 0.010, start, limit) is inside


def test_settled_by_fails_when_never_settled() -> None:
    t, (up, _) = ramp()
    with pytest.raises(MeasureError, match=r"not settled: 1.2 V at the end, target 1.25 V \+- 0.01 V"):
        wave.settled_by(t, up, 1.25, 0.010, 0.0, 1e-9)


def test_level_at_interpolates_and_refuses_outside() -> None:
    t, (up, _) = ramp()
    assert wave.level_at(t, up, 0.25e-9) == pytest.approx(0.3, abs=0)
    with pytest.raises(MeasureError, match=r"3e-09 s is outside the run \(0.0 to 2e-09 s\)"):
        wave.level_at(t, up, 3e-9)
    with pytest.raises(MeasureError, match=r"-1e-10 s is outside the run \(0.0 to 2e-09 s\)"):
        wave.level_at(t, up, -1e-10)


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


def test_near_rail_just_past_five_percent_of_each_rail() -> None:
    # 5 % of 1.2 V is 60 mV.
    assert wave.near_rail(1.141, 1.2, 1.2, 0.05)
    assert not wave.near_rail(1.139, 1.2, 1.2, 0.05)
    assert wave.near_rail(0.059, 0.0, 1.2, 0.05)
    assert not wave.near_rail(0.061, 0.0, 1.2, 0.05)
    # The other rail is far outside.
    assert not wave.near_rail(1.2, 0.0, 1.2, 0.05)
    assert not wave.near_rail(0.0, 1.2, 1.2, 0.05)
    for rail, vdd, fraction in ((0.6, 1.2, 0.05), (0.0, 0.0, 0.05), (1.2, 1.2, 0.0)):
        with pytest.raises(MeasureError):
            wave.near_rail(0.0, rail, vdd, fraction)


def test_boost_held_just_past_the_depth_and_the_bleed() -> None:
    # Depth: the trough at -80.5 mV and at -79.5 mV, no bleed.
    assert wave.boost_held(-0.0805, -0.0805, -0.080, 0.10)
    assert not wave.boost_held(-0.0795, -0.0795, -0.080, 0.10)
    # Bleed: 10 % of a -135 mV trough is 13.5 mV.
    assert wave.boost_held(-0.135, -0.1216, -0.080, 0.10)
    assert not wave.boost_held(-0.135, -0.1214, -0.080, 0.10)
    # A later level deeper than the trough loses nothing; a trough above ground is no boost.
    assert wave.boost_held(-0.135, -0.140, -0.080, 0.10)
    assert not wave.boost_held(0.010, 0.010, -0.080, 0.10)
    for depth, fraction in ((0.080, 0.10), (-0.080, 0.0), (-0.080, 1.0)):
        with pytest.raises(MeasureError):
            wave.boost_held(-0.135, -0.130, depth, fraction)
