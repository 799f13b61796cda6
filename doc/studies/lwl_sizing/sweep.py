"""Schematic sweep of the lowered-wordline generator's sizes over the lock's acceptance corners.

For each candidate (bleeder gate, n1_w = n2_w, diode_w, bleed_w, bleed_l; k = 1 diode, DR-6; the bit
cell of design/sram16x16.toml) it runs, at each corner, one ngspice operating point of the schematic
generator (REN = 1) holding the word lines of 16 schematic bit cells, then, at that VWL, the read
current of a cell (BL = BLB = VDD, Q = 0 by .ic, 200 ps transient) and its read butterfly, whose SNM
libas.measure.snm computes. The bleeder gated by REN is the first form of the cell; the netlist is
edited for it. It is a pre-layout study that picked the hand first cut; the figures that count come
from `signoff run` on the extracted netlists. Two ngspice processes at once, one thread each.

    .venv/bin/python doc/studies/lwl_sizing/sweep.py > doc/studies/lwl_sizing/sweep.txt
"""

from __future__ import annotations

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

CANDIDATES = (
    [("REN", w, w, 0.15, l) for w in (2.0, 4.0) for l in (8.0, 32.0)]
    + [("VSS", w, w, bw, bl) for w in (0.5, 1.0, 2.0) for bw, bl in ((0.15, 0.5), (0.15, 2.0), (2.0, 0.13))]
)


def deck(gen_spice: str, bitcell_spice: str, lib: str, temp: int) -> str:
    rows = "\n".join(f"xrow{i} vdd vdd vwl vdd 0 q{i} qb{i} libas_bitcell" for i in range(16))
    sets = " ".join(f"v(q{i})={'0' if i % 2 == 0 else '1.2'}" for i in range(16))
    return f"""* sweep point: generator (REN = 1) on 16 word lines, then the read current of a cell at VWL
.lib {MODELS}/cornerMOSlv.lib {lib}
.temp {temp}
{bitcell_spice}
{gen_spice}
vdd vdd 0 1.2
vren ren 0 1.2
xgen vdd 0 ren vwl libas_lwl_gen
{rows}
.nodeset {sets}
vbl blr 0 1.2
vwlr wlr 0 0
xread blr vdd wlr vdd 0 qr qbr libas_bitcell
.ic v(qr)=0 v(qbr)=1.2
vs s 0 0
xqforced vdd vdd wlr vdd 0 s qbfree libas_bitcell
xqbforced vdd vdd wlr vdd 0 qfree s libas_bitcell
.control
op
let vwl_v = v(vwl)
set lvl = "$&vwl_v"
print vwl_v
alter vwlr dc = $lvl
tran 1p 200p
let iread_ua = -i(vbl)[length(time) - 1] * 1e6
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
    cell_spice = design.bitcell.spice()
    jobs = []
    for key in CANDIDATES:
        gate, n1_w, diode_w, bw, bl = key
        gen = LwlGen(p1_w=1.0, n1_w=n1_w, n_diodes=1, diode_w=diode_w, n2_w=n1_w, bleed_w=bw, bleed_l=bl,
                     cres_w=design.lwl_gen.cres_w, cres_l=design.lwl_gen.cres_l)
        # The reservoir is dropped: a capacitor sets no DC level, and these decks load no MIM corner.
        text = "\n".join(line for line in gen.spice().splitlines() if not line.startswith("Xcres"))
        text = text.replace("Xbleed VWL VSS VSS", f"Xbleed VWL {gate} VSS")
        for corner, (lib, temp) in CORNERS.items():
            jobs.append((key, corner, deck(text, cell_spice, lib, temp)))
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(run, jobs))
    table: dict = {}
    for key, corner, vals in results:
        table.setdefault(key, {})[corner] = vals
    names = " ".join(f"{c:>7}" for c in CORNERS)
    print(f"gate n1_w diode_w bleed | VWL mV at {names} | read uA at {names} | read SNM mV at {names}")
    for key, row in table.items():
        print(f"{key[0]:4} {key[1]:4.2f} {key[2]:4.2f} {key[3]:.2f}/{key[4]:4.2f} | "
              + " ".join(f"{row[c]['vwl_v'] * 1000:7.0f}" for c in CORNERS) + " | "
              + " ".join(f"{row[c]['iread_ua']:7.2f}" for c in CORNERS) + " | "
              + " ".join(f"{row[c]['snm_mv']:7.0f}" for c in CORNERS))


if __name__ == "__main__":
    main()
