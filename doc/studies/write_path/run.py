"""One boosted write of the corner word on the extracted block, probed along the write path.

    .venv/bin/python -m libas build
    signoff extract signoff/sram16x16.toml libas_sram16x16 --to build/extracted
    .venv/bin/python doc/studies/write_path/run.py tt fs_hot --case write --case no_wl
"""

from __future__ import annotations

import argparse
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from libas import sim  # noqa: E402
from libas.block import Block  # noqa: E402

HERE = Path(__file__).resolve().parent
NETLIST = ROOT / "build" / "extracted" / "libas_sram16x16.spice"
CELL_NETLIST = ROOT / "build" / "extracted" / "libas_bitcell.spice"
OUT = ROOT / "build" / "write_path"

STEP = "20p"
STOP = "7n"
BOOST_RISE = 3.5
WORKERS = 2

CASES = {"write": True, "no_wl": False}


def header(corner: sim.Corner) -> str:
    """The model lines that signoff writes at the head of its runs."""
    models = f"{sim.pdk_models()}/models"
    cap = "" if corner.cap == "typ" else f", cap {corner.cap}"
    return "\n".join([
        f"* run at {corner.process}, {corner.vdd:g} V, {corner.temp:g} C{cap}",
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {models}/cornerMOShv.lib mos_{corner.process}",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_{corner.cap}",
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".lib {models}/cornerDIO.lib dio_tt",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ])


def spiceinit() -> str:
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {sim.pdk_models()}/osdi/{name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    return "\n".join(lines) + "\n"


def pins() -> str:
    """Deck nodes for the block's ports: row 15 and CSEL3 driven, every other select at VSS."""
    fixed = {"VDD": "vdd", "VSS": "0", "SLEEP": "0", "RSEL[15]": "rsel15", "CSEL[3]": "csel3", "PRE_N": "pre_n",
             "REN": "ren", "WE": "we", "BOOST_EN": "boost_en", "SEN": "0", "VWL": "vwl", "WLMON": "wlmon",
             "BLMON": "blmon", "BLBMON": "blbmon"}
    nodes = []
    for port in Block(16, 16, 4).ports():
        if port in fixed:
            nodes.append(fixed[port])
        elif port.startswith(("RSEL[", "CSEL[")):
            nodes.append("0")
        elif port.startswith("DIN["):
            nodes.append("din")
        else:
            nodes.append(port.lower().replace("[", "").replace("]", ""))
    return " ".join(nodes)


def devices(netlist: Path) -> list[tuple[str, list[str], str]]:
    """(name, terminals, model) of every X card."""
    found = []
    for line in netlist.read_text().splitlines():
        if line.startswith("X"):
            words = line.split()
            model = next(w for w in words[1:] if w.startswith(("sg13_", "cap_")))
            found.append((words[0], words[1:words.index(model)], model))
    return found


def base(node: str) -> str:
    return node.split("__")[0]


def probes(netlist: Path) -> list[tuple[str, str]]:
    """Deck names and extracted nodes along bit 3's write path. Inner nodes are found by the devices
    they touch, so the names follow the extraction."""
    cards = devices(netlist)

    def terminal(model: str, gate: str, net: str, other: str | None = None) -> str:
        hits = []
        for _, nets, kind in cards:
            if kind != model or base(nets[1]) != gate:
                continue
            sides = [nets[0], nets[2]]
            for side, opposite in (sides, sides[::-1]):
                if base(side) == net and (other is None or base(opposite) == other):
                    hits.append(side)
        if len(hits) != 1:
            raise SystemExit(f"{netlist}: {len(hits)} {model} with gate {gate} on {net}, expected 1")
        return hits[0]

    caps = [nets for _, nets, kind in cards if kind == "cap_cmim" and any(base(n) == "NBL[3]" for n in nets)]
    if len(caps) != 1:
        raise SystemExit(f"{netlist}: {len(caps)} cap_cmim on NBL[3], expected 1")
    k_cap = next(n for n in caps[0] if base(n) != "NBL[3]")
    inner = {
        "dl_pull": "xwrite_drv_3_dl_pull",
        "dl_drv": terminal("sg13_lv_nmos", "xwrite_drv_3_dl_pull", "dl_3", "NBL[3]"),
        "dlb_drv": terminal("sg13_lv_nmos", "xwrite_drv_3_dlb_pull", "dlb_3", "NBL[3]"),
        "dl_mux": terminal("sg13_lv_nmos", "CSEL[3]", "dl_3", "BLMON"),
        "dlb_mux": terminal("sg13_lv_nmos", "CSEL[3]", "dlb_3", "BLBMON"),
        "bl_mux": terminal("sg13_lv_nmos", "CSEL[3]", "BLMON", "dl_3"),
        "blb_mux": terminal("sg13_lv_nmos", "CSEL[3]", "BLBMON", "dlb_3"),
        "k": "k_3",
        "k_cap": k_cap,
        "q": "q_15_15",
        "qb": "qb_15_15",
    }
    ports = {"din": "din", "we": "we", "blmon": "blmon", "blbmon": "blbmon", "nbl": "nbl3", "wlmon": "wlmon",
             "vwl": "vwl", "boost_en": "boost_en"}
    listed = [(name, node) for name, node in ports.items()]
    listed += [(name, f"xdut.{node}".lower()) for name, node in inner.items()]
    return listed


def state() -> str:
    """Every cell at Q = 1, as .ic and .nodeset."""
    lines = []
    for card in (".ic", ".nodeset"):
        for row in range(16):
            cells = " ".join(f"v(xdut.q_{row}_{col})={{vdd}} v(xdut.qb_{row}_{col})=0" for col in range(16))
            lines.append(f"{card} {cells}")
    return "\n".join(lines)


def render(corner: sim.Corner, case: str, listed: list[tuple[str, str]], netlist: Path) -> str:
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(HERE), undefined=jinja2.StrictUndefined,
                             trim_blocks=True, lstrip_blocks=True)
    raised = CASES[case]
    return env.get_template("write.sp").render(
        case=f"{case} at {corner.name}", header=header(corner), netlist=netlist, pins=pins(), state=state(),
        saved=" ".join(f"v({node})" for _, node in listed), probes=listed, raised=raised,
        rsel_level="{vdd}" if raised else "0", boost_rise=BOOST_RISE, step=STEP, stop=STOP)


def values(text: str, names: list[str]) -> dict[str, float]:
    found = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in names:
            found[parts[0].strip()] = float(parts[1].split()[0])
    missing = [name for name in names if name not in found]
    if missing:
        raise SystemExit(f"not printed: {', '.join(missing)}")
    return found


def crossing(folder: Path, listed: list[tuple[str, str]]) -> float | None:
    """First time Q falls through QB, from the written waveform (ns), or None."""
    rows = [list(map(float, line.split())) for line in (folder / "waves.txt").read_text().splitlines()
            if line.strip() and not line.lstrip().startswith(("t", "T"))]
    names = [name for name, _ in listed]
    q, qb = 2 * names.index("q") + 1, 2 * names.index("qb") + 1
    for row in rows:
        if row[q] < row[qb]:
            return row[0] * 1e9
    return None


def flip(corner: sim.Corner, level: float, folder: Path) -> float:
    """V_flip at the word-line level: the BL voltage at which Q first falls below QB in a sweep
    downwards with BLB at VDD, as in the static bench."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(HERE), undefined=jinja2.StrictUndefined)
    (folder / "run.sp").write_text(env.get_template("flip.sp").render(
        corner=corner.name, header=header(corner), netlist=CELL_NETLIST, level=level,
        start=round(corner.vdd / 0.005) * 0.005 + 0.1))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SystemExit(f"{folder}: ngspice exited {done.returncode}")
    rows = [list(map(float, line.split())) for line in (folder / "flip.txt").read_text().splitlines()
            if line.strip() and not line.lstrip().startswith(("b", "B", "v"))]
    if not rows or rows[0][1] < rows[0][3]:
        raise SystemExit(f"{folder}: the cell does not hold Q = 1 at the start of the sweep")
    for bl, q, _, qb in rows:
        if q < qb:
            return bl
    raise SystemExit(f"{folder}: Q never fell through QB down to {rows[-1][0]:.3f} V")


def simulate(job: tuple) -> str:
    corner_name, case, listed, tag, netlist = job
    corner = sim.corner(corner_name)
    folder = OUT / tag / f"{corner_name}_{case}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(render(corner, case, listed, netlist))
    began = time.time()
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SystemExit(f"{folder}: ngspice exited {done.returncode}")
    names = ["t_fall_ns", "wl_write_mv", "q_end", "qb_end"]
    names += [f"{name}_{when}" for name, _ in listed for when in ("pre", "min", "fall")]
    figures = values(done.stdout, names)
    flipped = crossing(folder, listed)
    v_flip = flip(corner, figures["wl_write_mv"] / 1e3, folder / "flip") if CASES[case] else None
    lines = [f"== {tag} {corner_name} {case}: word line falls at {figures['t_fall_ns']:.3f} ns, write level "
             f"{figures['wl_write_mv']:.1f} mV, Q/QB at the end {figures['q_end']:.3f}/{figures['qb_end']:.3f} V, "
             f"Q below QB from {'never' if flipped is None else f'{flipped:.2f} ns'}",
             f"{'node':10} {'pre-boost mV':>13} {'trough mV':>10} {'at WL fall mV':>14}"]
    for name, _ in listed:
        lines.append(f"{name:10} {figures[name + '_pre'] * 1e3:13.1f} {figures[name + '_min'] * 1e3:10.1f} "
                     f"{figures[name + '_fall'] * 1e3:14.1f}")
    if v_flip is not None:
        margin = v_flip - figures["blmon_fall"]
        lines.append(f"V_flip at the write level {v_flip * 1e3:.0f} mV, V_flip - BLMON at the word line's fall "
                     f"{margin * 1e3:.0f} mV")
    lines.append(f"ngspice wall time {time.time() - began:.0f} s, {folder.relative_to(ROOT)}")
    return "\n".join(lines)


def main() -> None:
    parser = argparse.ArgumentParser()
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--case", action="append", choices=sorted(CASES))
    parser.add_argument("--tag", default="design", help="run group, also the output file's name")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    args = parser.parse_args()
    netlist = args.netlist.resolve()
    if not netlist.is_file():
        raise SystemExit(f"{netlist}: extract the block first")
    listed = probes(netlist)
    jobs = [(corner, case, listed, args.tag, netlist) for corner in args.corners
            for case in (args.case or ["write"])]
    began = time.time()
    with ThreadPoolExecutor(WORKERS) as pool:
        reports = list(pool.map(simulate, jobs))
    text = "\n\n".join(reports) + f"\n\n{len(jobs)} runs, wall time {time.time() - began:.0f} s, " \
                                  f"{WORKERS} at once on {os.cpu_count()} cores\n"
    command = " ".join([".venv/bin/python doc/studies/write_path/run.py", *sys.argv[1:]])
    text = f"* generated by doc/studies/write_path/run.py ({command})\n" + text
    (HERE / f"{args.tag}.txt").write_text(text)
    print(text)


if __name__ == "__main__":
    try:
        sim.pdk_models()
    except sim.SimError as error:
        sys.exit(f"{Path(__file__).name}: {error}")
    main()
