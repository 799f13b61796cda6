"""Simulation rate of the extracted libas_sram16x16, one lever at a time.

    .venv/bin/python -m libas build
    signoff extract signoff/sram16x16.toml libas_sram16x16 --to build/extracted
    .venv/bin/python doc/studies/block_rate/run.py [-j 2] VARIANT ...
    .venv/bin/python doc/studies/block_rate/run.py --table
"""

from __future__ import annotations

import argparse
import dataclasses
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from libas import sim  # noqa: E402
from libas.block import Block  # noqa: E402

import merge  # noqa: E402

HERE = Path(__file__).resolve().parent
OUT = ROOT / "build" / "sim" / "block_rate"
NETLIST = ROOT / "build" / "extracted" / "libas_sram16x16.spice"
VDD = 1.2
EDGE = 0.1

# Agreement with the reference
LEVEL_MV = 1.0
TIME_NS = 0.005


@dataclasses.dataclass(frozen=True)
class Variant:
    name: str
    about: str
    klu: bool = True
    step: str = "10p"
    read_start: float = 0.0
    tail: float = 1.0
    save_probes: bool = False
    nodeset: bool = True
    options: str = ""
    optran: str = ""
    uic: bool = False
    merge_ohm: float = 0.0
    merge_nets: tuple[str, ...] = ()


VARIANTS = {v.name: v for v in [
    Variant("reference", "klu, 10 ps, full read precharge, every vector, .ic and .nodeset"),
    Variant("sparse", "as the reference without klu (ngspice's default solver)", klu=False),
    Variant("step20", "20 ps step and tmax", step="20p"),
    Variant("step50", "50 ps step and tmax", step="50p"),
    Variant("window", "read precharge cut from 4 ns to 1 ns", read_start=-3.0),
    Variant("window_tail", "read precharge cut to 1 ns, stop 0.5 ns after the write", read_start=-3.0, tail=0.5),
    Variant("save", ".save of the probed nets only", save_probes=True),
    Variant("op_ic", "plain .ic, no .nodeset", nodeset=False),
    Variant("op_noopiter", ".options noopiter", options="noopiter"),
    Variant("op_optran", "optran 0 0 0 100n 10u 0 (transient op only)", optran="0 0 0 100n 10u 0"),
    Variant("op_optran_short", "optran 0 0 0 10p 2n 0 (transient op only, ps steps)", optran="0 0 0 10p 2n 0"),
    Variant("op_uic", "tran ... uic (no op; .ic as initial state)", uic=True),
    Variant("op_noopiter_ic", "plain .ic with .options noopiter", nodeset=False, options="noopiter"),
    Variant("best", "step20, window_tail, save and op_noopiter together", step="20p", read_start=-3.0, tail=0.5,
            save_probes=True, options="noopiter"),
    Variant("best_merged", "best on the merge5 copy", step="20p", read_start=-3.0, tail=0.5, save_probes=True,
            options="noopiter", merge_ohm=5.0),
    Variant("merge1", "resistors under 1 ohm merged", merge_ohm=1.0),
    Variant("merge5", "resistors under 5 ohm merged", merge_ohm=5.0),
    Variant("merge10", "resistors under 10 ohm merged", merge_ohm=10.0),
    Variant("merge20", "resistors under 20 ohm merged", merge_ohm=20.0),
    Variant("merge_supply", "every resistor of VDD, VSS and vddp merged, others under 5 ohm", merge_ohm=5.0,
            merge_nets=("VDD", "VSS", "vddp")),
]}


@dataclasses.dataclass(frozen=True)
class Cycle:
    start: float

    @property
    def access(self) -> float:
        return self.start + 4.0

    @property
    def rsel_rise(self) -> float:
        return self.start + 4.5

    @property
    def rsel_fall(self) -> float:
        return self.start + 8.5

    @property
    def sen_rise(self) -> float:
        return self.start + 7.75

    @property
    def boost_rise(self) -> float:
        return self.start + 6.5

    @property
    def end(self) -> float:
        return self.start + 9.0


def pulse(edges: list[float]) -> str:
    """A pwl that toggles between 0 and vdd at each edge (ns, 50 % points), starting low."""
    points = ["0 0"]
    level = "0"
    for edge in edges:
        new = "{vdd}" if level == "0" else "0"
        points.append(f"{edge - EDGE / 2:.3f}n {level} {edge + EDGE / 2:.3f}n {new}")
        level = new
    return "pwl(" + " ".join(points) + ")"


def header() -> list[str]:
    models = sim.pdk_models() / "models"
    return [
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerMOShv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".lib {models}/cornerDIO.lib dio_tt",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1",
        ".temp 27",
        f".param vdd={VDD}",
    ]


def spiceinit() -> str:
    osdi = sim.pdk_models() / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi}/{name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    return "\n".join(lines) + "\n"


def port_node(port: str) -> str:
    fixed = {"VDD": "vdd", "VSS": "0", "SLEEP": "0", "RSEL[15]": "rsel15", "CSEL[3]": "csel3"}
    if port in fixed:
        return fixed[port]
    if port.startswith(("RSEL[", "CSEL[")):
        return "0"
    if port.startswith("DIN["):
        return "din"
    return port.lower().replace("[", "").replace("]", "")


def word_column(col: int) -> bool:
    return col % 4 == 3


def render(variant: Variant, netlist: Path) -> tuple[str, float]:
    read = Cycle(variant.read_start)
    write = Cycle(variant.read_start + 10.0)
    stop = write.end + variant.tail
    cells = [(row, col, 1 if row < 15 or word_column(col) else 0) for row in range(16) for col in range(16)]
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(HERE), undefined=jinja2.StrictUndefined,
                             trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    deck = env.get_template("rw.sp").render(
        variant=variant, header=header(), netlist=netlist, read=read, write=write, stop=f"{stop:g}",
        pulse=pulse, ports=[port_node(port) for port in Block(16, 16, 4).ports()], cells=cells,
        start=[1 if word_column(col) else 0 for col in range(16)], end=[0] * 16, vdd=VDD, half=VDD / 2)
    return deck, stop


FIGURES = ("wl_read_mv", "bl_write_mv", "bl_diff_mv", "dout_ns", "q_end_v", "qb_end_v", "row_wrong", "ic_wrong",
           "ic_dev_mv")
USAGE = {"analysis_s": "Total analysis time (seconds)", "tran_s": "Transient analysis time",
         "load_s": "Transient load time", "factor_s": "Transient factor time", "solve_s": "Transient solve time",
         "iterations": "Total iterations", "tran_iterations": "Transient iterations",
         "timepoints": "Transient timepoints", "rejected": "Rejected timepoints",
         "equations": "Circuit Equations"}


def parse(folder: Path, stop: float) -> dict:
    """Figures and ngspice's own CPU times from a run's log; a figure not printed once is None."""
    text = (folder / "run.log").read_text(errors="replace")
    result: dict = {}
    for name in FIGURES:
        # Runs before the rename printed row_wrong as row_flips.
        label = "row_(?:wrong|flips)" if name == "row_wrong" else name
        found = re.findall(rf"^{label}\s*=\s*(\S+)\s*$", text, re.M)
        result[name] = float(found[0]) if len(found) == 1 else None
    for key, label in USAGE.items():
        found = re.findall(rf"^{re.escape(label)}\s*=\s*(\S+)", text, re.M)
        result[key] = float(found[-1]) if found else None
    if result["analysis_s"] is not None and result["tran_s"] is not None:
        result["op_s"] = round(result["analysis_s"] - result["tran_s"], 1)
        result["per_ns"] = round(result["tran_s"] / stop, 2)
    result["op_iterations"] = (None if result["iterations"] is None or result["tran_iterations"] is None
                               else result["iterations"] - result["tran_iterations"])
    return result


def simulate(variant: Variant) -> dict:
    folder = OUT / variant.name
    folder.mkdir(parents=True, exist_ok=True)
    netlist = NETLIST
    result: dict = {"variant": variant.name}

    if variant.merge_ohm:
        merged = merge.merge(NETLIST.read_text(), variant.merge_ohm, variant.merge_nets)
        netlist = folder / "merged.spice"
        netlist.write_text(merged.text)
        result.update(merged.counts())

    deck, stop = render(variant, netlist)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(deck)
    began = time.time()
    with open(folder / "run.log", "w") as log:
        child = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(child.pid, 0)
    result.update(stop_ns=stop, wall_s=round(time.time() - began, 1),
                  cpu_s=round(usage.ru_utime + usage.ru_stime, 1), status=os.waitstatus_to_exitcode(status))
    (folder / "usage.json").write_text(json.dumps(result, indent=1) + "\n")
    result.update(parse(folder, stop))
    return result


def verdict(row: dict, reference: dict) -> list[str]:
    """Every way in which a variant's figures disagree with the reference's; empty if it holds."""
    if any(row.get(name) is None for name in FIGURES):
        return ["figures missing"]
    misses = []
    for name in ("wl_read_mv", "bl_write_mv", "bl_diff_mv"):
        if abs(row[name] - reference[name]) > LEVEL_MV:
            misses.append(f"{name} {row[name] - reference[name]:+.2f} mV")
    if abs(row["dout_ns"] - reference["dout_ns"]) > TIME_NS:
        misses.append(f"dout_ns {1000 * (row['dout_ns'] - reference['dout_ns']):+.1f} ps")
    if row["ic_wrong"] != 0:
        misses.append(f"{row['ic_wrong']:.0f} cells of row 15 not as .ic set them")
    if row["row_wrong"] != reference["row_wrong"]:
        misses.append("row 15 ends in another state")
    if (row["q_end_v"] > row["qb_end_v"]) != (reference["q_end_v"] > reference["qb_end_v"]):
        misses.append("the corner cell ends in another state")
    return misses


def table() -> str:
    rows = {}
    for folder in sorted(path for path in OUT.iterdir() if path.is_dir()):
        usage = folder / "usage.json"
        if not usage.is_file():
            continue
        row = json.loads(usage.read_text())
        row.update(parse(folder, row["stop_ns"]))
        rows[row["variant"]] = row
    reference = rows.get("reference")
    if reference is None:
        raise SystemExit("no reference run under build/sim/block_rate")
    lines = ["* generated by doc/studies/block_rate/run.py (.venv/bin/python doc/studies/block_rate/run.py --table)",
             "variant | wl_read_mv | bl_write_mv | bl_diff_mv | dout_ns | q_end_v | qb_end_v | row_wrong | "
             "ic_wrong | ic_dev_mv | op_s | tran_s | per_ns | cpu_s | holds"]
    for name in VARIANTS:
        row = rows.get(name)
        if row is None:
            continue
        misses = verdict(row, reference)
        cells = [name]
        for key in FIGURES:
            value = row.get(key)
            cells.append("-" if value is None else f"{value:.4f}" if key == "dout_ns" else f"{value:.2f}")
        for key in ("op_s", "tran_s", "per_ns", "cpu_s"):
            value = row.get(key)
            cells.append("-" if value is None else f"{value:.1f}" if key != "per_ns" else f"{value:.2f}")
        cells.append("no: " + ", ".join(misses) if misses else "yes")
        lines.append(" | ".join(cells))
        if row.get("resistors_before") is not None:
            lines.append(f"  {name}: R {row['resistors_before']} -> {row['resistors_after']}, "
                         f"nodes {row['nodes_before']} -> {row['nodes_after']}, C {row['capacitors_before']} -> "
                         f"{row['capacitors_after']}")
    return "\n".join(lines) + "\n"


def main() -> None:
    parser = argparse.ArgumentParser()
    parser.add_argument("variants", nargs="*")
    parser.add_argument("-j", "--jobs", type=int, default=1)
    parser.add_argument("--table", action="store_true")
    args = parser.parse_args()
    if args.table:
        text = table()
        (HERE / "results.txt").write_text(text)
        print(text, end="")
        return
    unknown = [name for name in args.variants if name not in VARIANTS]
    if unknown or not args.variants:
        raise SystemExit(f"variants: {' '.join(VARIANTS)} (unknown: {' '.join(unknown)})")
    if not NETLIST.is_file():
        raise SystemExit(f"{NETLIST}: run signoff extract first")
    with ThreadPoolExecutor(max_workers=min(args.jobs, 2)) as pool:
        for result in pool.map(simulate, [VARIANTS[name] for name in args.variants]):
            print(json.dumps(result), flush=True)


if __name__ == "__main__":
    main()
