"""REN set-up and hold per corner on the extracted generator, row drivers and row 15.

    .venv/bin/python -m libas build && .venv/bin/python doc/studies/ren_timing/run.py
"""

from __future__ import annotations

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from libas import sim  # noqa: E402
from libas.measure import ren_timing  # noqa: E402
from libas.measure.snm import MeasureError  # noqa: E402

HERE = Path(__file__).resolve().parent
OUT = ROOT / "build" / "ren_timing"
CELLS = ["libas_header", "libas_lwl_gen", "libas_wl_drv", "libas_bitcell"]
CORNERS = ["tt", "fs_cold", "fs_hot", "sf_cold", "sf_hot", "ss_cold"]

# Access cycle
RSEL_RISE = 8.0e-9
RSEL_HIGH = 4.0e-9
EDGE = 100e-12
STOP = 15.0e-9
STEP = "10p"

# Grid: 41 points from -1.0 to +1.0 ns, 50 ps apart; the reference is a long set-up and hold
GRID_NS = [round(-1.0 + 0.05 * k, 3) for k in range(41)]
LONG_NS = 2.0
NOMINAL_NS = 0.5

# The deck's own meas readings must agree with the ones read from its waveform.
AGREE_V = 0.001
AGREE_NS = 0.002

WORKERS = 4


def pulse(rise: float, fall: float) -> str:
    """A 0 to vdd pulse whose edges take EDGE and pass 50 % at rise and fall (seconds)."""
    points = [(0.0, "0"), (rise - EDGE / 2, "0"), (rise + EDGE / 2, "{vdd}"), (fall - EDGE / 2, "{vdd}"),
              (fall + EDGE / 2, "0")]
    return "pwl(" + " ".join(f"{when * 1e9:.4f}n {level}" for when, level in points) + ")"


def render(corner: sim.Corner, netlists: dict[str, Path], setup_ns: float, hold_ns: float) -> str:
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(HERE), undefined=jinja2.StrictUndefined,
                             trim_blocks=True, lstrip_blocks=True)
    rsel_fall = RSEL_RISE + RSEL_HIGH
    return env.get_template("access.sp").render(
        corner=corner, netlists=netlists, setup_ns=setup_ns, hold_ns=hold_ns, step=STEP, stop=STOP,
        half=corner.vdd / 2, pulse=pulse, rsel_rise=RSEL_RISE, rsel_fall=rsel_fall,
        ren_rise=RSEL_RISE - setup_ns * 1e-9, ren_fall=rsel_fall + hold_ns * 1e-9)


def simulate(job: tuple) -> tuple:
    corner, netlists, sweep, setup_ns, hold_ns = job
    folder = OUT / corner.name / f"{sweep}_{setup_ns:+.3f}_{hold_ns:+.3f}"
    printed = sim.run(folder, render(corner, netlists, setup_ns, hold_ns), ("wl_peak_v", "setup_ns", "hold_ns"))
    result = ren_timing.read(folder / "access.txt", corner.vdd)
    if abs(result.peak - printed["wl_peak_v"]) > AGREE_V:
        raise MeasureError(f"{folder}: peak {result.peak:.4f} V from the waveform, {printed['wl_peak_v']:.4f} V by meas")
    for name, value in (("setup_ns", result.setup), ("hold_ns", result.hold)):
        if abs(value * 1e9 - printed[name]) > AGREE_NS:
            raise MeasureError(f"{folder}: {name} {value * 1e9:.4f} from the waveform, {printed[name]:.4f} by meas")
    return corner.name, sweep, setup_ns, hold_ns, result


def main() -> None:
    began = time.time()
    netlists = sim.extract(CELLS, OUT / "extracted")
    corners = [sim.corner(name) for name in CORNERS]
    jobs = []
    for corner in corners:
        jobs.append((corner, netlists, "reference", LONG_NS, LONG_NS))
        jobs += [(corner, netlists, "setup", value, LONG_NS) for value in GRID_NS]
        jobs += [(corner, netlists, "hold", LONG_NS, value) for value in GRID_NS]
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(simulate, jobs))

    lines = [f"REN set-up and hold, {len(jobs)} single accesses on extracted {', '.join(CELLS)}; "
             f"tran {STEP} to {STOP * 1e9:g} ns, {WORKERS} ngspice runs at once, one thread each",
             f"grid {GRID_NS[0]:+.2f} to {GRID_NS[-1]:+.2f} ns in {len(GRID_NS)} points; reference at {LONG_NS:g} ns "
             f"set-up and hold; tolerance {ren_timing.TOLERANCE * 1e3:g} mV (strictly less)", ""]
    summary = []
    for corner in corners:
        mine = [r for r in results if r[0] == corner.name]
        reference = next(r[4] for r in mine if r[1] == "reference")
        setups = sorted((r[2], r[4]) for r in mine if r[1] == "setup")
        holds = sorted((r[3], r[4]) for r in mine if r[1] == "hold")
        setup = ren_timing.pick([v for v, _ in setups], [a.peak for _, a in setups], reference.peak)
        hold = ren_timing.pick([v for v, _ in holds], [(a.peak, a.fall_high) for _, a in holds],
                               (reference.peak, reference.fall_high))
        lines.append(f"== {corner.name}: reference peak {reference.peak * 1e3:.1f} mV, highest after RSEL's fall "
                     f"{reference.fall_high * 1e3:.1f} mV (set-up {reference.setup * 1e9:.3f}, hold "
                     f"{reference.hold * 1e9:.3f} ns as measured)")
        lines.append("  grid ns | set-up: peak mV  dev | hold: peak mV  dev  fall_high mV  dev")
        for (value, a), (_, b) in zip(setups, holds):
            lines.append(f"  {value:+7.2f} | {a.peak * 1e3:8.1f} {(a.peak - reference.peak) * 1e3:+6.1f} | "
                         f"{b.peak * 1e3:8.1f} {(b.peak - reference.peak) * 1e3:+6.1f} "
                         f"{b.fall_high * 1e3:8.1f} {(b.fall_high - reference.fall_high) * 1e3:+6.1f}")
        lines.append(f"  t_su = {setup:+.2f} ns, t_h = {hold:+.2f} ns")
        lines.append("")
        summary.append((corner.name, setup, hold))

    lines.append("corner   t_su ns  t_h ns  margin at 0.5/0.5 ns (set-up, hold)  nominal meets both")
    for name, setup, hold in summary:
        meets = setup <= NOMINAL_NS and hold <= NOMINAL_NS
        lines.append(f"{name:8} {setup:+7.2f} {hold:+7.2f}  {NOMINAL_NS - setup:+.2f} {NOMINAL_NS - hold:+.2f}"
                     f"{'':26}{'yes' if meets else 'no'}")
    lines.append(f"wall time {time.time() - began:.0f} s on {os.cpu_count()} cores")
    (HERE / "run.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
