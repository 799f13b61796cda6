"""Generates the butterfly and bitline-sweep files in tests/cases/snm/ that tests/test_snm.py reads.

    python tests/cases/snm/make_cases.py [OUT_DIR]

OUT_DIR defaults to this file's folder. The files are in the layout ngspice-45 `wrdata` writes
with wr_singlescale off: per line ` s  QB(Q=s)  s  Q(QB=s) `, each value `% .8e` and one space,
no header. None of them comes from a simulation; the curves are made here from the parameters
below. Nothing here imports libas, so the cases do not depend on the code they test.
"""

from __future__ import annotations

import sys
from pathlib import Path

import numpy as np
from numpy.typing import NDArray

FloatArray = NDArray[np.float64]

VDD = 1.2
# 241 points, 0 V to 1.2 V in 5 mV steps; i / 200 keeps every step point exact in binary.
POINTS = 241
S = np.arange(POINTS, dtype=np.float64) / 200.0
STEP = 0.005


def wrdata_text(s: FloatArray, qb_of_q: FloatArray, q_of_qb: FloatArray) -> str:
    rows = []
    for a, b, c in zip(s, qb_of_q, q_of_qb):
        rows.append("".join(f"{v: .8e} " for v in (a, b, a, c)))
    return "\n".join(rows) + "\n"


# The write sweep: BL from 1.2 V down to -0.6 V in 5 mV steps, with Q and QB in the same layout.
BL = (240 - np.arange(361, dtype=np.float64)) / 200.0
FLIP_AFTER = 0.105


def bitline_sweep() -> tuple[FloatArray, FloatArray]:
    """Q and QB of a cell holding Q = 1 that flips between BL = 0.105 V and 0.100 V.

    Above the flip Q droops with BL (0.6 + 0.5 BL) and QB rises (0.05 + 0.1 (1.2 - BL)); below it
    Q sits at 0.01 V and QB at 1.19 V.
    """
    held = BL >= FLIP_AFTER - 1e-12
    q = np.where(held, 0.6 + 0.5 * BL, 0.01)
    qb = np.where(held, 0.05 + 0.1 * (VDD - BL), 1.19)
    return q, qb


def step_vtc(switch: float, high: float, low: float) -> FloatArray:
    """Output `high` for inputs up to `switch`, `low` from the next sweep point on.

    Linear interpolation between the two points makes a ramp one sweep step wide; the hand
    derivations in tests/test_snm.py include that ramp.
    """
    i_switch = int(round(switch / STEP))
    if abs(i_switch * STEP - switch) > 1e-12:
        raise ValueError(f"switch = {switch} V is not on the 5 mV sweep")
    return np.where(np.arange(POINTS) <= i_switch, high, low).astype(np.float64)


def tanh_vtc(switch: float, gain: float, high: float, low: float) -> FloatArray:
    """Smooth inverter: falls from `high` to `low`, slope -gain (V/V) at `switch`."""
    half = 0.5 * (high - low)
    return low + half * (1.0 - np.tanh(gain * (S - switch) / half))


def limit_case_left_low_rail(side: float) -> float:
    """Low rail of curve 2 that makes the left lobe of the limit cases `side` volts.

    Curve 1 steps at m1 = 0.500 V from VDD to 0.150 V, curve 2 at m2 = 0.600 V from VDD to the
    rail returned. The left lobe's side is w + (H - w) / (1 + K1) (derivation in
    tests/test_snm.py) with w = m1 - rail, H = VDD - m2 - STEP, K1 = (VDD - 0.150) / STEP.
    Solved for w: w = (side * (1 + K1) - H) / K1.
    """
    m1, m2, low1 = 0.500, 0.600, 0.150
    h = VDD - m2 - STEP
    k1 = (VDD - low1) / STEP
    w = (side * (1.0 + k1) - h) / k1
    return m1 - w


def cases() -> dict[str, str]:
    out: dict[str, str] = {}

    hand_1 = step_vtc(0.500, VDD, 0.150)
    hand_2 = step_vtc(0.600, VDD, 0.100)
    out["hand_steps.txt"] = wrdata_text(S, hand_1, hand_2)
    out["hand_steps_swapped.txt"] = wrdata_text(S, hand_2, hand_1)

    for name, side in (("limit_121mv.txt", 0.121), ("limit_119mv.txt", 0.119)):
        out[name] = wrdata_text(S, hand_1, step_vtc(0.600, VDD, limit_case_left_low_rail(side)))

    # Curve 2's low rail (0.550 V) lies right of curve 1's switching point (0.500 V): the
    # Q-low state is gone and the curves cross once, at (1.2 V, 0.150 V).
    out["monostable.txt"] = wrdata_text(S, hand_1, step_vtc(0.600, VDD, 0.550))

    # Read-like pair: low rails lifted by the access device, one inverter weaker and lower.
    tanh_1 = tanh_vtc(0.520, 6.0, VDD, 0.120)
    tanh_2 = tanh_vtc(0.600, 12.0, VDD, 0.180)
    out["tanh_unequal.txt"] = wrdata_text(S, tanh_1, tanh_2)
    out["tanh_unequal_swapped.txt"] = wrdata_text(S, tanh_2, tanh_1)

    # A run folder for static_post: read, hold (rails at 0 V) and unassisted (WL = VDD, rails
    # lifted further).
    out["static/butterfly_read.txt"] = out["tanh_unequal.txt"]
    out["static/butterfly_hold.txt"] = wrdata_text(
        S, tanh_vtc(0.580, 10.0, VDD, 0.0), tanh_vtc(0.620, 14.0, VDD, 0.0)
    )
    out["static/butterfly_unassisted.txt"] = wrdata_text(
        S, tanh_vtc(0.500, 6.0, VDD, 0.260), tanh_vtc(0.580, 12.0, VDD, 0.320)
    )

    q, qb = bitline_sweep()
    out["static/bitline_sweep.txt"] = wrdata_text(BL, q, qb)

    # Faults, one per file, most of them cut from the good read-like case.
    good = out["tanh_unequal.txt"].splitlines(keepends=True)
    out["bad/empty.txt"] = ""
    out["bad/blank_lines.txt"] = "\n\n\n"
    garbled = list(good)
    garbled[57] = garbled[57][:30] + "\n"  # a line cut off mid-number, as a killed run leaves it
    out["bad/truncated_line.txt"] = "".join(garbled)
    garbled = list(good)
    garbled[80] = garbled[80].replace("e-01", "e-O1", 1)
    out["bad/garbled_field.txt"] = "".join(garbled)
    # wr_singlescale set: three columns, s QB Q.
    out["bad/three_columns.txt"] = "".join(
        "".join(f"{v: .8e} " for v in (a, b, c)) + "\n" for a, b, c in zip(S, tanh_1, tanh_2)
    )
    # wr_vecnames set: a header line.
    out["bad/header.txt"] = (
        " v-sweep         v(qb_a)         v-sweep         v(q_b)          \n" + "".join(good)
    )
    repeated = list(good)
    repeated[101] = repeated[100]  # one sweep point written twice
    out["bad/repeated_point.txt"] = "".join(repeated)
    out["bad/descending.txt"] = "".join(reversed(good))
    nan_line = list(good)
    nan_line[40] = "".join(f"{v: .8e} " for v in (S[40], tanh_1[40], S[40])) + "nan \n"
    out["bad/nan.txt"] = "".join(nan_line)
    shifted = list(good)
    shifted[120] = "".join(f"{v: .8e} " for v in (S[120], tanh_1[120], S[121], tanh_2[120])) + "\n"
    out["bad/sweep_columns_differ.txt"] = "".join(shifted)
    out["bad/nine_points.txt"] = wrdata_text(S[:9], tanh_1[:9], tanh_2[:9])
    # A buffer in place of curve 2: Q follows QB, so it is no inverter.
    out["bad/rising_curve.txt"] = wrdata_text(S, tanh_1, S.copy())
    return out


def write_cases(out_dir: Path) -> list[Path]:
    written = []
    for name, text in cases().items():
        path = out_dir / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text, encoding="ascii")
        written.append(path)
    return written


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent
    for p in write_cases(target):
        print(p)
