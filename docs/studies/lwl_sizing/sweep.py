"""Schematic sweep of the lowered-wordline generator's sizes over the lock's acceptance corners.

For each candidate (n1_w, diode_w, bleed_w, bleed_l; k = 1 diode, DR-6) it runs, at each corner, one
ngspice operating point of the schematic generator (REN = 1) holding the word lines of 16 schematic bit
cells, and prints VWL and the read current of a cell at that level (BL = BLB = VDD, Q = 0). It is a
pre-layout study that picks the hand first cut; the figures that count come from `signoff run` on the
extracted netlists. Two ngspice processes at once, one thread each.

    .venv/bin/python docs/studies/lwl_sizing/sweep.py > docs/studies/lwl_sizing/sweep.txt
"""

from __future__ import annotations

import dataclasses
import itertools
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from libas import design as design_file  # noqa: E402
from libas.cells.lwl_gen import LwlGen  # noqa: E402
from libas.measure.snm import read_butterfly, snm  # noqa: E402

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
CORNERS = {"tt": ("mos_tt", 27), "fs_cold": ("mos_fs", -40), "fs_hot": ("mos_fs", 120),
           "sf_cold": ("mos_sf", -40), "sf_hot": ("mos_sf", 120)}

N1_W = (2.0, 4.0)
DIODE_W = (2.0, 4.0)
BLEED = ((0.15, 8.0), (0.15, 16.0), (0.15, 32.0))
PG_W = (0.2, 0.3)


def deck(gen: LwlGen, bitcell_spice: str, lib: str, temp: int) -> str:
    rows = "\n".join(f"xrow{i} vdd vdd vwl vdd 0 q{i} qb{i} libas_bitcell" for i in range(16))
    sets = " ".join(f"v(q{i})={'0' if i % 2 == 0 else '1.2'}" for i in range(16))
    return f"""* sweep point: generator (REN = 1) on 16 word lines, then the read current of a cell at VWL
.lib {MODELS}/cornerMOSlv.lib {lib}
.temp {temp}
{bitcell_spice}
{gen.spice()}
vdd vdd 0 1.2
vren ren 0 1.2
xgen vdd 0 ren vwl libas_lwl_gen
{rows}
.nodeset {sets}
vbl blr 0 1.2
vwlr wlr 0 0
xread blr vdd wlr vdd 0 qr qbr libas_bitcell
.nodeset v(qr)=0 v(qbr)=1.2
vs s 0 0
xqforced vdd vdd wlr vdd 0 s qbfree libas_bitcell
xqbforced vdd vdd wlr vdd 0 qfree s libas_bitcell
.control
op
let vwl_v = v(vwl)
set lvl = "$&vwl_v"
print vwl_v
alter vwlr dc = $lvl
op
let iread_ua = -i(vbl) * 1e6
print iread_ua
* butterfly at the same level (format of libas.measure.snm): Q forced, then QB forced
alter vbl dc = 1.2
dc vs 0 1.2 0.005
wrdata butterfly.txt v(qbfree) v(qfree)
.endc
.end
"""


def run(args: tuple) -> tuple:
    key, corner, text = args
    with tempfile.TemporaryDirectory() as d:
        (Path(d) / "run.sp").write_text(text)
        # DR-9: this ngspice ignores OMP_NUM_THREADS; the run folder's .spiceinit sets one thread.
        (Path(d) / ".spiceinit").write_text(f"set num_threads=1\nosdi {MODELS.parent}/osdi/psp103.osdi\n")
        out = subprocess.run(["ngspice", "-b", "run.sp"], cwd=d, capture_output=True, text=True,
                             timeout=300).stdout
        vals = {}
        for name in ("vwl_v", "iread_ua"):
            m = re.search(rf"^{name} = (\S+)", out, re.M)
            if not m:
                raise RuntimeError(f"{key} {corner}: no {name} in ngspice output")
            vals[name] = float(m.group(1))
        vals["snm_mv"] = snm(read_butterfly(Path(d) / "butterfly.txt")) * 1000
    return key, corner, vals


def main() -> None:
    design = design_file.load(ROOT / "design/sram16x16.toml")
    jobs = []
    for pg_w, n1_w, diode_w, (bw, bl) in itertools.product(PG_W, N1_W, DIODE_W, BLEED):
        cell_spice = dataclasses.replace(design.bitcell, pg_w=pg_w).spice()
        gen = LwlGen(p1_w=1.0, n1_w=n1_w, n_diodes=1, diode_w=diode_w, n2_w=n1_w, bleed_w=bw, bleed_l=bl)
        key = (pg_w, n1_w, diode_w, bw, bl)
        for corner, (lib, temp) in CORNERS.items():
            jobs.append((key, corner, deck(gen, cell_spice, lib, temp)))
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(run, jobs))
    table: dict = {}
    for key, corner, vals in results:
        table.setdefault(key, {})[corner] = vals
    names = " ".join(f"{c:>7}" for c in CORNERS)
    print(f"pg_w n1_w diode_w bleed | VWL mV at {names} | read uA at {names} | read SNM mV at {names}")
    for key, row in table.items():
        print(f"{key[0]:.2f} {key[1]:4.2f} {key[2]:4.2f} {key[3]:.2f}/{key[4]:4.1f} | "
              + " ".join(f"{row[c]['vwl_v'] * 1000:7.0f}" for c in CORNERS) + " | "
              + " ".join(f"{row[c]['iread_ua']:7.2f}" for c in CORNERS) + " | "
              + " ".join(f"{row[c]['snm_mv']:7.0f}" for c in CORNERS))


if __name__ == "__main__":
    main()
