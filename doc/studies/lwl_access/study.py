"""Sizing study of the lowered-wordline generator under back-to-back accesses.

    .venv/bin/python doc/studies/lwl_access/study.py

Run from a worktree whose build/ is current (`.venv/bin/python -m libas build`); it writes study.txt
beside itself and keeps its run folders under build/study/lwl_access.
"""

from __future__ import annotations

import dataclasses
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from libas import design as design_file  # noqa: E402
from libas import sim  # noqa: E402
from libas.cells.lwl_gen import LwlGen  # noqa: E402
from libas.measure import cbl, wave  # noqa: E402

OUT = ROOT / "build" / "study" / "lwl_access"
REPORT = Path(__file__).resolve().parent / "study.txt"
WORKERS = 3

CORNERS = ("tt", "fs_cold", "fs_hot", "sf_cold", "sf_hot", "ss_cold")
FS_CORNERS = ("fs_cold", "fs_hot")

# Targets and limits
TARGET_V = 0.850
FS_CEILING_V = 1.025
FIRST_STEADY_V = 0.005
WAKE_LIMIT_NS = 5.0
WAKE_TOL_V = 0.010
CBL_F = 12.7e-15
FLOOR_A = CBL_F * 0.100 / 3e-9

# Access cycle: REN rises at the cycle's start, RSEL 0.5 ns later for 4.0 ns, REN falls 0.5 ns after RSEL.
ACCESSES = 16
CYCLE_NS = 10.0
START_NS = 1.0
EDGE_NS = 0.1
RSEL_DELAY_NS = 0.5
RSEL_WIDTH_NS = 4.0
REN_HOLD_NS = 0.5

# Wake: SLEEP falls at 1 ns from VDDP = VWL = 0.
SLEEP_FALL_NS = 1.0
WAKE_WINDOW_NS = 100.0

# Rail wiring outside the row drivers, which the block does not have yet: about 30 um of Metal2 from
# the generator at the bottom-left corner, past the column periphery (precharge, mux, sense amplifier,
# write and NBL drivers, 22 um tall by the cells' LEF), to row 0's driver. At 0.21 um wide and the
# kit's Magic extraction rules for Metal2 (18.2 aF/um2 and 34.8 aF/um per edge to substrate, 41 aF/um
# to one neighbour at minimum space, 88 mohm/sq) that is 3.4 fF and 12.6 ohm, placed as a pi.
RAIL_WIRE_F = 3.4e-15
RAIL_WIRE_OHM = 12.6
# Metal3 word line across one bit cell: 3.36 um at 0.20 um and 88 mohm/sq.
WL_SEGMENT_OHM = 1.5

# cap_cmim at typical; side limits of the kit's cmim device and MIM.f.
MIM_F_UM2 = 1.5e-15
MIM_F_UM = 40e-18
MIM_MIN_SIDE = 1.14
MIM_MIN_AREA = 1.30
GRID = 0.005


# Netlists --------------------------------------------------------------------------------------

def nwell_on_vwl(text: str) -> str:
    """The extracted row driver with drv_p's body moved from VDDP to VWL (the driver's PMOS is the
    one PMOS whose source or drain is on VWL)."""
    lines, moved = [], 0
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Xx" and "sg13_lv_pmos" in fields:
            nets = fields[1:5]
            vwl = [n for n in (nets[0], nets[2]) if n.split("__")[0] == "VWL"]
            if vwl:
                fields[4] = vwl[0]
                line = " ".join(fields)
                moved += 1
        lines.append(line)
    if moved != 1:
        raise sim.SimError(f"expected one PMOS on VWL in the extracted row driver, found {moved}")
    return "\n".join(lines) + "\n"


def no_diode(text: str) -> str:
    """The generator with its one diode removed, N2's drain on N1's source (k = 0)."""
    lines = [line for line in text.splitlines() if not line.startswith("Xdiode")]
    if len(lines) != len(text.splitlines()) - 1:
        raise sim.SimError("k = 0 needs a generator with exactly one diode")
    return "\n".join(line.replace("Xn2 a1 ", "Xn2 a0 ") for line in lines) + "\n"


def generator(fields: dict, k0: bool = False) -> str:
    gen = dataclasses.replace(design_file.load(ROOT / "design" / "sram16x16.toml").lwl_gen, **fields)
    # The reservoir is placed in the deck, so that its size can be swept without touching the cell.
    text = "\n".join(line for line in gen.spice().splitlines() if "cap_cmim" not in line) + "\n"
    return no_diode(text) if k0 else text


def mim_side(farads: float) -> float:
    """Side of the square cap_cmim of that capacitance at typical, on the 5 nm grid."""
    side = (-4 * MIM_F_UM + math.sqrt(16 * MIM_F_UM ** 2 + 4 * MIM_F_UM2 * farads)) / (2 * MIM_F_UM2)
    side = round(side / GRID) * GRID
    return max(side, MIM_MIN_SIDE, math.ceil(math.sqrt(MIM_MIN_AREA) / GRID) * GRID)


def mim_farads(side: float, cap: str = "typ") -> float:
    scale = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}[cap]
    return scale * MIM_F_UM2 * side * side + MIM_F_UM * 4 * side


@dataclasses.dataclass(frozen=True)
class Case:
    option: str
    label: str
    gen: str
    cres: float | None = None          # side of the square reservoir, um; None is no reservoir
    ren_pulsed: bool = True
    nwell_vwl: bool = False
    cap: str | None = None             # MIM corner other than the corner's own


def pulses() -> tuple[str, str]:
    """PWL points of REN and RSEL[15] for the access cycles (50 % points as agreed)."""
    half = EDGE_NS / 2
    ren, rsel = ["0 0"], ["0 0"]
    for i in range(ACCESSES):
        t0 = START_NS + i * CYCLE_NS
        rise, up, down = t0, t0 + RSEL_DELAY_NS, t0 + RSEL_DELAY_NS + RSEL_WIDTH_NS
        fall = down + REN_HOLD_NS
        ren += [f"{rise - half:.3f}n 0", f"{rise + half:.3f}n {{vdd}}", f"{fall - half:.3f}n {{vdd}}", f"{fall + half:.3f}n 0"]
        rsel += [f"{up - half:.3f}n 0", f"{up + half:.3f}n {{vdd}}", f"{down - half:.3f}n {{vdd}}", f"{down + half:.3f}n 0"]
    return " ".join(ren), " ".join(rsel)


def array(case: Case, corner: sim.Corner, netlists: dict) -> str:
    """Header, generator with its reservoir and the rail's wiring, 16 row drivers, row 15's word line of
    16 cells with alternating data, bitlines held at VDD."""
    wl_drv = netlists["libas_wl_drv_nwell_vwl" if case.nwell_vwl else "libas_wl_drv"]
    lines = [
        corner.header(),
        f".include {netlists['libas_bitcell']}",
        f".include {wl_drv}",
        f".include {netlists['libas_header']}",
        case.gen,
        "vdd vdd 0 {vdd}",
        "vbl bl 0 {vdd}",
        "vblb blb 0 {vdd}",
        "xhead vdd vddp sleep libas_header",
        "xgen vddp 0 ren vwl_gen libas_lwl_gen",
        f"cwire_gen vwl_gen 0 {RAIL_WIRE_F / 2:.4g}",
        f"rwire vwl_gen vwl {RAIL_WIRE_OHM}",
        f"cwire_rows vwl 0 {RAIL_WIRE_F / 2:.4g}",
    ]
    if case.cres is not None:
        lines.append(f"xcres vwl_gen 0 cap_cmim w={case.cres:.3f}u l={case.cres:.3f}u")
    for row in range(15):
        lines.append(f"xdrv{row} 0 sleep wl{row} vddp vwl 0 libas_wl_drv")
    lines.append("xdrv15 rsel15 sleep wl15_0 vddp vwl 0 libas_wl_drv")
    for col in range(16):
        lines.append(f"xcell{col} bl blb wl15_{col + 1} vdd 0 q{col} qb{col} libas_bitcell")
        lines.append(f"rwl{col} wl15_{col} wl15_{col + 1} {WL_SEGMENT_OHM}")
    data = " ".join(f"v(q{col})={'{vdd}' if col % 2 else '0'} v(qb{col})={'0' if col % 2 else '{vdd}'}"
                    for col in range(16))
    lines.append(f".ic {data}")
    return "\n".join(lines)


def corner_of(case: Case, name: str) -> sim.Corner:
    corner = sim.corner(name)
    return dataclasses.replace(corner, cap=case.cap) if case.cap else corner


def access_deck(case: Case, name: str, netlists: dict, step_ps: int = 100) -> str:
    corner = corner_of(case, name)
    ren, rsel = pulses()
    stop = START_NS + ACCESSES * CYCLE_NS
    return "\n".join([
        f"* lwl access study: {case.option} {case.label} at {name} (cap_{corner.cap})",
        array(case, corner, netlists),
        "vsleep sleep 0 0",
        f"vren ren 0 pwl({ren})" if case.ren_pulsed else "vren ren 0 {vdd}",
        f"vrsel rsel15 0 pwl({rsel})",
        ".options klu",
        ".control",
        "save v(wl15_16) v(vwl)",
        f"tran {step_ps}p {stop:.0f}n",
        "wrdata access.txt v(wl15_16) v(vwl)",
        "let done = 1",
        "print done",
        ".endc",
        ".end",
    ])


def wake_deck(case: Case, name: str, netlists: dict, step_ps: int = 100) -> str:
    corner = corner_of(case, name)
    half = EDGE_NS / 2
    return "\n".join([
        f"* lwl wake study: {case.option} {case.label} at {name} (cap_{corner.cap})",
        array(case, corner, netlists),
        f"vsleep sleep 0 pwl(0 {{vdd}} {SLEEP_FALL_NS - half:.3f}n {{vdd}} {SLEEP_FALL_NS + half:.3f}n 0)",
        "vren ren 0 0" if case.ren_pulsed else "vren ren 0 {vdd}",
        "vrsel rsel15 0 0",
        ".ic v(vddp)=0 v(vwl)=0 v(vwl_gen)=0",
        ".options klu",
        ".control",
        "save v(vwl) v(vddp)",
        f"tran {step_ps}p {SLEEP_FALL_NS + WAKE_WINDOW_NS:.0f}n",
        "wrdata wake.txt v(vwl) v(vddp)",
        "let done = 1",
        "print done",
        ".endc",
        ".end",
    ])


def dc_deck(case: Case, name: str, netlists: dict) -> str:
    """The chain's DC level with REN held at 1: with row 15's word line up, then with every row down
    (the level a wake with REN held at 1 settles to)."""
    corner = corner_of(case, name)
    return "\n".join([
        f"* lwl dc study: {case.option} {case.label} at {name}",
        array(dataclasses.replace(case, cres=None), corner, netlists),
        "vsleep sleep 0 0",
        "vren ren 0 {vdd}",
        "vrsel rsel15 0 {vdd}",
        ".control",
        "op",
        "let vwl_dc_mv = v(vwl) * 1000",
        "let wl_dc_mv = v(wl15_16) * 1000",
        "print vwl_dc_mv wl_dc_mv",
        "alter vrsel dc = 0",
        "op",
        "let vwl_idle_mv = v(vwl) * 1000",
        "print vwl_idle_mv",
        ".endc",
        ".end",
    ])


def floor_deck(name: str, netlists: dict) -> str:
    corner = sim.corner(name)
    return "\n".join([
        f"* read current of the extracted cell against its word-line level at {name}",
        corner.header(),
        f".include {netlists['libas_bitcell']}",
        "vdd vdd 0 {vdd}",
        "vbl bl 0 {vdd}",
        "vwl wl 0 0",
        "xcell bl vdd wl vdd 0 q qb libas_bitcell",
        ".nodeset v(q)=0 v(qb)={vdd}",
        ".control",
        "dc vwl 0 1.2 0.002",
        "wrdata floor.txt -i(vbl)",
        "let done = 1",
        "print done",
        ".endc",
        ".end",
    ])


def ramp_deck(name: str, netlists: dict, what: str) -> str:
    """Charge drawn by a slow ramp: of the word line of 16 cells from 0 V to the target level, or
    of the rail of 16 unselected drivers and its Metal2 from VDD down to the target level."""
    corner = sim.corner(name)
    if what == "wl":
        body = [f"vramp wl15_0 0 pwl(0 0 1n 0 9n {TARGET_V} 10n {TARGET_V})"]
        for col in range(16):
            body.append(f"xcell{col} bl blb wl15_{col + 1} vdd 0 q{col} qb{col} libas_bitcell")
            body.append(f"rwl{col} wl15_{col} wl15_{col + 1} {WL_SEGMENT_OHM}")
        body.append(".ic " + " ".join(f"v(q{col})={'{vdd}' if col % 2 else '0'} v(qb{col})={'0' if col % 2 else '{vdd}'}"
                                      for col in range(16)))
        swing = TARGET_V
    else:
        body = [f"vramp vwl_gen 0 pwl(0 {{vdd}} 1n {{vdd}} 9n {TARGET_V} 10n {TARGET_V})",
                f"cwire_gen vwl_gen 0 {RAIL_WIRE_F / 2:.4g}", f"rwire vwl_gen vwl {RAIL_WIRE_OHM}",
                f"cwire_rows vwl 0 {RAIL_WIRE_F / 2:.4g}"]
        body += [f"xdrv{row} 0 0 wl{row} vdd vwl 0 libas_wl_drv" for row in range(16)]
        swing = -(corner.vdd - TARGET_V)
    return "\n".join([
        f"* capacitance by charge: {what} at {name}",
        corner.header(),
        f".include {netlists['libas_bitcell']}",
        f".include {netlists['libas_wl_drv']}",
        "vdd vdd 0 {vdd}",
        "vbl bl 0 {vdd}",
        "vblb blb 0 {vdd}",
        *body,
        ".options klu",
        ".control",
        "tran 5p 10n",
        # A current out of the source's + node is negative in ngspice.
        "meas tran q_ramp integ i(vramp) from=0.5n to=9.5n",
        f"let c_ff = -q_ramp / ({swing}) * 1e15",
        "print c_ff",
        ".endc",
        ".end",
    ])


# Figures ---------------------------------------------------------------------------------------

def peaks(folder: Path) -> list[float]:
    t, (wl, _vwl) = wave.read_wrdata(folder / "access.txt", 2)
    found = []
    for i in range(ACCESSES):
        t0 = (START_NS + i * CYCLE_NS) * 1e-9
        window = (t >= t0) & (t <= t0 + (RSEL_DELAY_NS + RSEL_WIDTH_NS + REN_HOLD_NS) * 1e-9)
        found.append(float(np.max(wl[window])))
    return found


def to_steady(levels: list[float]) -> int | None:
    """First access after which every later peak moves by under 5 mV per access; None if the last
    step still moves 5 mV or more."""
    steps = [abs(b - a) for a, b in zip(levels, levels[1:])]
    if steps[-1] >= FIRST_STEADY_V:
        return None
    n = len(steps)
    while n > 0 and steps[n - 1] < FIRST_STEADY_V:
        n -= 1
    return n + 1


def wake_ns(folder: Path, target: float) -> float | None:
    """From SLEEP's 50 % fall to the last time VWL is more than 10 mV below target; None if it is
    still below at the end of the window."""
    t, (vwl, _vddp) = wave.read_wrdata(folder / "wake.txt", 2)
    below = vwl < target - WAKE_TOL_V
    if below[-1]:
        return None
    if not np.any(below):
        return 0.0
    last = int(np.nonzero(below)[0][-1])
    level = target - WAKE_TOL_V
    crossing = t[last] + (t[last + 1] - t[last]) * (level - vwl[last]) / (vwl[last + 1] - vwl[last])
    return (crossing - SLEEP_FALL_NS * 1e-9) * 1e9


def vddp_settled(folder: Path) -> float:
    t, (_vwl, vddp) = wave.read_wrdata(folder / "wake.txt", 2)
    return float(vddp[-1])


def floor_level(folder: Path) -> float:
    level, (current,) = wave.read_wrdata(folder / "floor.txt", 1)
    return wave.crossing(level, current, FLOOR_A, "rise")


# Runs ------------------------------------------------------------------------------------------

def run(job: tuple) -> tuple:
    key, folder, deck, names = job
    try:
        return key, folder, sim.run(folder, deck, names), None
    except sim.SimError as error:
        return key, folder, None, str(error).splitlines()[0]


def batch(jobs: list[tuple]) -> dict:
    with ThreadPoolExecutor(WORKERS) as pool:
        return {key: (folder, values, error) for key, folder, values, error in pool.map(run, jobs)}


def folder_of(*parts: str) -> Path:
    return OUT / re.sub(r"[^A-Za-z0-9]+", "_", "_".join(parts).replace(".", "p")).strip("_")


def case_jobs(case: Case, corners: tuple[str, ...], netlists: dict, dc: bool, wake: bool) -> list[tuple]:
    jobs = []
    for name in corners:
        tag = (case.option, case.label, name)
        jobs.append((("access",) + tag, folder_of("access", *tag), access_deck(case, name, netlists), ("done",)))
        if wake:
            jobs.append((("wake",) + tag, folder_of("wake", *tag), wake_deck(case, name, netlists), ("done",)))
        if dc:
            jobs.append((("dc",) + tag, folder_of("dc", *tag), dc_deck(case, name, netlists),
                         ("vwl_dc_mv", "wl_dc_mv", "vwl_idle_mv")))
    return jobs


@dataclasses.dataclass
class Row:
    case: Case
    corner: str
    first: float | None = None
    steady: float | None = None
    steps: int | None = None
    wake: float | None = None
    wake_chain: float | None = None
    dc: float | None = None
    error: str = ""


def collect(case: Case, corners: tuple[str, ...], results: dict, dc_from: tuple | None) -> list[Row]:
    rows = []
    for name in corners:
        row = Row(case, name)
        folder, values, error = results[("access", case.option, case.label, name)]
        if error:
            row.error = f"access: {error}"
        else:
            levels = peaks(folder)
            row.first, row.steady, row.steps = levels[0] * 1e3, levels[-1] * 1e3, to_steady(levels)
        dc_key = ("dc",) + (dc_from or (case.option, case.label)) + (name,)
        dc = results.get(dc_key)
        if dc and dc[1]:
            row.dc = dc[1]["vwl_dc_mv"]
        elif dc:
            row.error += f" dc: {dc[2]}"
        wake = results.get(("wake", case.option, case.label, name))
        if wake and wake[1]:
            row.wake = wake_ns(wake[0], vddp_settled(wake[0]))
            if not case.ren_pulsed and dc and dc[1]:
                row.wake_chain = wake_ns(wake[0], dc[1]["vwl_idle_mv"] / 1e3)
        elif wake:
            row.error += f" wake: {wake[2]}"
        rows.append(row)
    return rows


def verdict(row: Row, floors: dict) -> str:
    """'meets' or the failed criteria."""
    missed = []
    floor = floors[row.corner] * 1e3
    if row.first is None:
        return "no figure"
    if min(row.first, row.steady) < floor:
        missed.append("floor")
    if row.corner in FS_CORNERS and max(row.first, row.steady) > FS_CEILING_V * 1e3:
        missed.append("ceiling")
    if abs(row.first - row.steady) > FIRST_STEADY_V * 1e3:
        missed.append("first/steady")
    # With REN held at 1 the rail never reaches VDDP; its wake is judged at the chain's own level.
    wake = row.wake if row.case.ren_pulsed else row.wake_chain
    if wake is None or wake > WAKE_LIMIT_NS:
        missed.append("wake")
    return "meets" if not missed else "misses " + ", ".join(missed)


def fmt(value: float | None, spec: str = ".0f", none: str = "-") -> str:
    return none if value is None else format(value, spec)


def table(rows: list[Row], floors: dict) -> list[str]:
    out = [f"{'option':8} {'case':22} {'corner':8} {'cap':4} {'floor':>6} {'first':>6} {'steady':>6} {'to_st':>5} "
           f"{'wake_ns':>8} {'chain_ns':>8} {'dc_mV':>6}  verdict"]
    for row in rows:
        cap = row.case.cap or sim.corner(row.corner).cap
        wake = fmt(row.wake, ".2f", f">{WAKE_WINDOW_NS:.0f}")
        chain = fmt(row.wake_chain, ".2f", f">{WAKE_WINDOW_NS:.0f}" if not row.case.ren_pulsed else "-")
        steps = fmt(row.steps, "d", ">16")
        line = (f"{row.case.option:8} {row.case.label:22} {row.corner:8} {cap:4} {floors[row.corner] * 1e3:6.0f} "
                f"{fmt(row.first):>6} {fmt(row.steady):>6} {steps:>5} {wake:>8} {chain:>8} {fmt(row.dc):>6}  "
                f"{verdict(row, floors)}")
        if row.error:
            line += f"  [{row.error.strip()}]"
        out.append(line)
    return out


def generator_junctions(gen: LwlGen) -> float:
    """Farads of the generator's junctions on VWL at 0 V, at the kit's default diffusion geometry
    for a schematic card (one finger: z1 = 0.34 um of diffusion, perimeter 2 (w + z1))."""
    z1 = 0.34e-6
    devices = []
    for mos in gen.devices():
        w = max(mos.w * 1e-6, 0.15e-6)
        geometry = {"w": w, "ad": w * z1, "as": w * z1, "pd": 2 * (w + z1), "ps": 2 * (w + z1)}
        devices.append(cbl.Device(mos.name, (mos.d, mos.g, mos.s, mos.b), mos.model, geometry))
    return cbl.junction_cap(cbl.Netlist(tuple(devices), ()), "VWL")


def hand_level(vddp: float, c_res: float, c_wl: float) -> float:
    return vddp * c_res / (c_res + c_wl)


def main() -> None:
    started = time.time()
    design = design_file.load(ROOT / "design" / "sram16x16.toml")
    netlists = {cell: path.resolve() for cell, path in
                sim.extract(["libas_bitcell", "libas_wl_drv", "libas_header"], OUT / "extracted").items()}
    variant = OUT / "extracted" / "libas_wl_drv_nwell_vwl.spice"
    variant.write_text(nwell_on_vwl(netlists["libas_wl_drv"].read_text()))
    netlists["libas_wl_drv_nwell_vwl"] = variant
    report = ["* generated by doc/studies/lwl_access/study.py (.venv/bin/python doc/studies/lwl_access/study.py)"]
    runs = 0

    # Loads, floor and the as-built chain's DC level at each corner
    base = Case("1", "design chain", generator({}))
    jobs = []
    for name in CORNERS:
        jobs.append((("floor", name), folder_of("floor", name), floor_deck(name, netlists), ("done",)))
        jobs.append((("c_wl", name), folder_of("c_wl", name), ramp_deck(name, netlists, "wl"), ("c_ff",)))
        jobs.append((("c_rail", name), folder_of("c_rail", name), ramp_deck(name, netlists, "rail"), ("c_ff",)))
    jobs += [job for job in case_jobs(base, CORNERS, netlists, dc=True, wake=False) if job[0][0] == "dc"]
    loads = batch(jobs)
    runs += len(jobs)
    failed = [f"{key}: {error}" for key, (_, values, error) in loads.items() if error]
    if failed:
        raise sim.SimError("load runs failed:\n" + "\n".join(failed))
    floors = {name: floor_level(loads[("floor", name)][0]) for name in CORNERS}
    driver = cbl.read(netlists["libas_wl_drv"])
    c_driver = cbl.wiring_cap(driver, "WL") + cbl.junction_cap(driver, "WL")
    c_gen = generator_junctions(design.lwl_gen)
    c_wl = {name: loads[("c_wl", name)][1]["c_ff"] * 1e-15 + c_driver for name in CORNERS}
    c_rail = {name: loads[("c_rail", name)][1]["c_ff"] * 1e-15 + c_gen for name in CORNERS}

    report.append("Loads at each corner (fF) and the read-current floor")
    report.append(f"  floor: word-line level where the extracted cell reads CBL x 100 mV / 3 ns = "
                  f"{FLOOR_A * 1e6:.3f} uA (CBL {CBL_F * 1e15:.1f} fF, BL at VDD, Q = 0)")
    report.append(f"  C_WL: charge of 16 extracted cells ramped 0 to {TARGET_V * 1e3:.0f} mV, plus the driver's WL node "
                  f"{c_driver * 1e15:.2f} fF (extracted wiring and junctions at 0 V)")
    report.append(f"  C_rail: charge of 16 unselected extracted drivers' VWL and {RAIL_WIRE_F * 1e15:.1f} fF of Metal2 "
                  f"ramped VDD to {TARGET_V * 1e3:.0f} mV, plus the generator's junctions {c_gen * 1e15:.2f} fF")
    cell = cbl.read(netlists["libas_bitcell"])
    report.append(f"  extracted wiring alone (C cards): word line {16 * cbl.wiring_cap(cell, 'WL') * 1e15:.2f} fF over "
                  f"16 cells, rail {16 * cbl.wiring_cap(driver, 'VWL') * 1e15:.2f} fF over 16 drivers")
    report.append(f"  {'corner':8} {'C_WL':>6} {'C_rail':>6} {'floor_mV':>8} {'dc_mV':>6} {'idle_mV':>7}")
    for name in CORNERS:
        dc = loads[("dc", base.option, base.label, name)][1]
        report.append(f"  {name:8} {c_wl[name] * 1e15:6.2f} {c_rail[name] * 1e15:6.2f} {floors[name] * 1e3:8.0f} "
                      f"{dc['vwl_dc_mv']:6.0f} {dc['vwl_idle_mv']:7.0f}")

    # Hand value of the reservoir at tt
    vddp = sim.corner("tt").vdd
    c_hand = c_wl["tt"] * TARGET_V / (vddp - TARGET_V) - c_rail["tt"]
    side_hand = mim_side(c_hand)
    multiples = (0.5, 0.75, 1.0, 1.5, 2.0)
    sides = {m: mim_side(m * c_hand) for m in multiples}
    side_large = mim_side(1e-12)
    report.append("")
    report.append(f"Hand value at tt: C_res = C_WL x V / (VDDP - V) - C_rail = {c_wl['tt'] * 1e15:.2f} x {TARGET_V:.3f} / "
                  f"{vddp - TARGET_V:.3f} - {c_rail['tt'] * 1e15:.2f} = {c_hand * 1e15:.2f} fF, a square cap_cmim of "
                  f"{side_hand:.3f} um ({mim_farads(side_hand) * 1e15:.2f} fF at cap_typ)")
    report.append("Sweep: " + ", ".join(f"{m:g}x {sides[m]:.3f} um" for m in multiples)
                  + f"; large {side_large:.3f} um ({mim_farads(side_large) * 1e15:.0f} fF)")

    # Options 1, 2 and 3
    option1 = [Case("1", f"cres {sides[m]:.3f} ({m:g}x)", base.gen, cres=sides[m]) for m in multiples]
    option2 = [Case("2", "chain, NWell on VWL", base.gen, ren_pulsed=False, nwell_vwl=True)]
    option3 = [Case("3", f"cres {sides[m]:.3f} ({m:g}x)", base.gen, cres=sides[m], ren_pulsed=False)
               for m in multiples] + [Case("3", f"cres {side_large:.3f} (1 pF)", base.gen, cres=side_large,
                                           ren_pulsed=False)]
    jobs = []
    for case in option1 + option3:
        jobs += case_jobs(case, CORNERS, netlists, dc=False, wake=True)
    jobs += case_jobs(option2[0], CORNERS, netlists, dc=True, wake=True)
    results = dict(loads)
    results.update(batch(jobs))
    runs += len(jobs)
    base_dc = (base.option, base.label)
    rows1 = [row for case in option1 for row in collect(case, CORNERS, results, base_dc)]
    rows2 = collect(option2[0], CORNERS, results, None)
    rows3 = [row for case in option3 for row in collect(case, CORNERS, results, base_dc)]

    # The chosen reservoir: the tt steady peak of option 1 interpolated to the target level
    at_tt = sorted((mim_farads(row.case.cres), row.steady) for row in rows1 if row.corner == "tt" and row.steady)
    levels = [level for _, level in at_tt]
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise sim.SimError(f"the tt steady peak does not rise with the reservoir: {levels}")
    c_chosen = float(np.interp(TARGET_V * 1e3, levels, [c for c, _ in at_tt]))
    side = mim_side(c_chosen)
    chosen = Case("1", f"cres {side:.3f} (chosen)", base.gen, cres=side)

    # Options 4, 5 and 6 at the chosen reservoir
    chains = ((2.0, 0.13), (4.0, 0.13), (4.0, 0.5), (4.0, 1.0))
    option4 = []
    for w, l in chains:
        gen = generator({"n1_w": w, "diode_w": w, "n2_w": w, "n1_l": l, "diode_l": l, "n2_l": l})
        label = f"chain {w:g}/{l:g}"
        option4.append(Case("4 (1)", label, gen, cres=side))
        option4.append(Case("4 (3)", label, gen, cres=side, ren_pulsed=False))
    k0 = generator({}, k0=True)
    option5 = [Case("5 (1)", "k = 0", k0, cres=side), Case("5 (3)", "k = 0", k0, cres=side, ren_pulsed=False)]
    crossing = tuple(name for name in CORNERS if name.startswith(("fs", "sf")))
    option6 = [Case("6", f"cres {side:.3f} cap_wcs", base.gen, cres=side, cap="wcs")]
    jobs = case_jobs(chosen, CORNERS, netlists, dc=False, wake=True)
    for case in option4 + option5:
        jobs += case_jobs(case, CORNERS, netlists, dc=case.ren_pulsed is False, wake=True)
    jobs += case_jobs(option6[0], crossing, netlists, dc=False, wake=True)
    fine = dataclasses.replace(chosen, label=chosen.label + " 10 ps")
    jobs += [(("access", fine.option, fine.label, "tt"), folder_of("access", fine.option, fine.label, "tt"),
              access_deck(chosen, "tt", netlists, step_ps=10), ("done",)),
             (("wake", fine.option, fine.label, "tt"), folder_of("wake", fine.option, fine.label, "tt"),
              wake_deck(chosen, "tt", netlists, step_ps=10), ("done",))]
    results.update(batch(jobs))
    runs += len(jobs)
    rows_chosen = collect(chosen, CORNERS, results, base_dc)
    rows4 = [row for case in option4 for row in
             collect(case, CORNERS, results, ("4 (3)", case.label))]
    rows5 = [row for case in option5 for row in collect(case, CORNERS, results, ("5 (3)", case.label))]
    rows6 = collect(option6[0], crossing, results, base_dc)
    rows6 += [row for row in rows_chosen if row.corner in crossing]
    rows_fine = collect(fine, ("tt",), results, base_dc)

    # Tables
    sections = [
        ("Option 1: P1 recharge, REN pulsed, reservoir swept, k = 1, design chain 1/0.13 um", rows1),
        ("Option 1 at the chosen reservoir", rows_chosen),
        ("Option 2: chain alone, REN held at 1, no reservoir, drv_p NWell on VWL", rows2),
        ("Option 3: reservoir, REN held at 1", rows3),
        ("Option 4: chain widths and lengths (n1 = diode = n2), under option 1 and option 3, chosen reservoir",
         rows4),
        ("Option 5: k = 0 (rival only), under option 1 and option 3, chosen reservoir", rows5),
        ("Option 6: MIM corner against the transistors, option 1 at the chosen reservoir", rows6),
    ]
    report.append("")
    report.append("Columns: floor, first and steady (16th) peak at the far end of row 15's word line in mV; to_st "
                  "accesses to steady; wake_ns to VDDP's settled level less 10 mV; chain_ns to the chain's own idle "
                  "level less 10 mV (REN held at 1); dc_mV the chain's DC level with REN held at 1 and row 15 up.")
    for title, rows in sections:
        report.append("")
        report.append(title)
        report += ["  " + line for line in table(rows, floors)]

    # Time step
    coarse, detailed = rows_chosen[0], rows_fine[0]
    report.append("")
    report.append(f"Time step: the chosen case at tt with at most 10 ps steps against the 100 ps of every other run: "
                  f"first {fmt(detailed.first, '.1f')} against {fmt(coarse.first, '.1f')} mV, steady "
                  f"{fmt(detailed.steady, '.1f')} against {fmt(coarse.steady, '.1f')} mV, wake "
                  f"{fmt(detailed.wake, '.3f')} against {fmt(coarse.wake, '.3f')} ns")

    # Hand level against the simulated first peak
    report.append("")
    report.append("Hand level VDDP x C_res / (C_res + C_WL) against the simulated first peak, option 1 (mV)")
    for row in rows1 + rows_chosen:
        cap = sim.corner(row.corner).cap
        c_res = mim_farads(row.case.cres, cap) + c_rail[row.corner]
        hand = hand_level(sim.corner(row.corner).vdd, c_res, c_wl[row.corner]) * 1e3
        first = fmt(row.first)
        ratio = fmt(row.first / hand if row.first else None, ".3f")
        report.append(f"  {row.case.label:22} {row.corner:8} hand {hand:5.0f}  first {first:>5}  ratio {ratio}")

    # Summary
    report.append("")
    report.append("Every corner meets the criteria (floor, fs ceiling, first/steady, wake):")
    groups: dict[tuple[str, str], list[Row]] = {}
    for _, rows in sections:
        for row in rows:
            groups.setdefault((row.case.option, row.case.label + (f" {row.case.cap}" if row.case.cap else "")),
                              []).append(row)
    for (option, label), rows in groups.items():
        misses = [f"{row.corner}: {verdict(row, floors)}" for row in rows if verdict(row, floors) != "meets"]
        report.append(f"  {option:6} {label:30} " + ("yes" if not misses else "no (" + "; ".join(misses) + ")"))
        peaks_mv = [level for row in rows for level in (row.first, row.steady) if level is not None]
        if peaks_mv:
            spread = max(abs(row.first - row.steady) for row in rows if row.first is not None)
            margin = min(min(row.first, row.steady) - floors[row.corner] * 1e3 for row in rows if row.first is not None)
            wakes = [row.wake if row.case.ren_pulsed else row.wake_chain for row in rows]
            slowest = "open" if None in wakes else f"{max(wakes):.2f} ns"
            report.append(f"  {'':6} {'':30} peaks {min(peaks_mv):.1f} to {max(peaks_mv):.1f} mV, first to steady up "
                          f"to {spread:.1f} mV, least margin to the floor {margin:.1f} mV, slowest wake {slowest}")
    report.append("")
    report.append(f"Chosen: cres_w = cres_l = {side:.3f} um, {side * side:.2f} um2 of MIM, "
                  f"{mim_farads(side) * 1e15:.2f} fF at cap_typ ({mim_farads(side, 'bcs') * 1e15:.2f} at cap_bcs, "
                  f"{mim_farads(side, 'wcs') * 1e15:.2f} at cap_wcs)")
    elapsed = time.time() - started
    report.append(f"{runs} ngspice runs, {WORKERS} at once, one thread each: {elapsed / 60:.1f} min")
    REPORT.write_text("\n".join(report) + "\n")
    print("\n".join(report))


if __name__ == "__main__":
    main()
