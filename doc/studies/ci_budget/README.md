# CI budget: step control, the reduced block, and the rates

The budget of Libas architecture, section 9, needs every block bench at about 2 CPU-s per simulated
ns, and CI within 60 minutes on 2 cores. This study checks the two levers that the benches now use
against their references, and measures what each bench costs. `run.py` makes every run and
`run.py --table` writes `results.txt`; `crossings.txt` is the static bench at the crossings. All
runs were made on this design, on an 8-core machine, with other runs sharing the cores; a CPU time
differs by up to about 30 % between runs of the same deck under different load (static at fs_hot:
111.3 CPU-s in the first round, 147.5 in the second, which ran beside a 2-core CI).

    make build
    .venv/bin/python doc/studies/ci_budget/run.py -j 7            # every run, 7 at a time
    .venv/bin/python doc/studies/ci_budget/run.py --rates -j 3    # the lwl, trim and block rates
    .venv/bin/python doc/studies/ci_budget/run.py --table         # results.txt

## What is compared

- **Step control.** The benches let ngspice's truncation-error control set the step: `tran 10p T 0
  50p` with `.options trtol=1`. The reference is a copy of each deck with `tran 10p T 0 10p` and
  the default trtol (`build/ci_budget/decks/`, run through a copy of the configuration that points
  at them). Runs: static at tt and fs_hot on the reduced block, static at fs_hot on Magic's
  netlist, lwl at tt.
- **The reduced block.** The same deck on the reduced netlist (`libas reduce`, resistors under
  5 ohm merged) and on Magic's full one (`-D block_netlist= -D trim_netlist=`, so that signoff
  extracts the block itself): static at tt, sf_cold and fs_hot, and at fs_hot also both at the
  forced 10 ps step.

Every figure in mV or ns that the bench prints is compared (a `t_` figure, printed in seconds, in
ns; the figures printed in volts repeat the mV ones). A lever holds if none moves by more than
2 mV or 10 ps.

## Results (results.txt)

| comparison | largest change | holds |
|---|---|---|
| static, tt: step control against forced 10 ps (reduced) | NBL[3] pin -1.60 mV; t_wl_fall -1 ps | yes |
| static, fs_hot: step control against forced 10 ps (reduced) | WLMON read level, all 1, -1.44 mV | yes |
| lwl, tt: step control against forced 10 ps | word-line peaks -0.82 mV; wake -0.9 ps | yes |
| static, tt: reduced against Magic's full netlist | NBL[3] pin +0.92 mV | yes |
| static, sf_cold: reduced against Magic's full netlist | BLBMON +0.80 mV | yes |
| static, fs_hot: reduced against Magic's full netlist (both with step control) | NBL[3] pin +3.11 mV | no |
| static, fs_hot: step control against forced 10 ps on Magic's full netlist | NBL[3] pin -4.03 mV | no |
| static, fs_hot: reduced against Magic's full netlist, both at forced 10 ps | WLMON read level, alternating, +1.49 mV | yes |

So what the benches run, the reduced netlist with step control, stays within 2 mV and 10 ps of
the forced 10 ps step on the same netlist at tt and fs_hot, and the reduction stays within 2 mV of
Magic's netlist at the forced step. The one figure that moves further is the NBL[3] pin's lowest
point at fs_hot, which the static bench prints for information (V_NBL is read at BLMON, DR-1): on
Magic's full netlist step control lifts that narrow dip by 4.0 mV, and the reduced netlist with
step control sits 3.1 mV above Magic's with step control. BLMON's figure, which the write-margin row
reads, moves by at most 0.17 mV in every pair.

Magic's extraction is not repeatable, and at the fs corners that moves the read level by more than
either lever. The same configuration and deck on the reduced netlists of four builds of this design
gave, at fs_hot, a WLMON read level (the highest of the three patterns) of 761.62 and 761.41 mV
(this study, two builds), 757.46 mV (the clean-clone `.ci/run` on 8 cores) and 759.94 mV (the
clean-clone `.ci/run` on 2 cores), and read SNMs of 300.65, 300.73, 302.23 and 301.29 mV; at
fs_cold 761.75, 762.95 and 759.87 mV. At tt, sf_cold and sf_hot the same runs agree within 0.05 mV.
Those builds' blocks had 12,084 to 12,225 R before reduction (10,680 to 10,742 after) and 21,367 to
21,381 C, 1171.8 fF in each. Which pattern gives the highest peak at fs_hot changes between builds
(all 1 or alternating), and the all-0 peak moved from 748.73 to 752.01 mV between this study's two
builds. A figure at the fs corners is therefore known to about 4 mV from one build, and the
read-SNM rows keep 180 mV or more over their limit there.

## CPU per run and rates

CPU per `signoff sim` of one bench at one corner (results.txt, first table; extraction, ngspice and
post script together, one ngspice thread): static on the reduced block 103.0 to 147.5 CPU-s at tt,
fs_cold, fs_hot and sf_hot and 268.7 at sf_cold, whose three operating points end in source
stepping; on Magic's full netlist 203.8 (tt), 258.9 (fs_hot) and 453.8 (sf_cold); at the forced
10 ps step 264.5 (tt) and 309.2 (fs_hot). lwl 21.9 to 24.2 CPU-s at each of its six corners, 74.9 at
the forced step. The six crossings took 928 CPU-s together.

Rates from ngspice's own `rusage all` (results.txt, "Rates"), each a deck that `run.py --rates`
writes under build/ci_budget/rate_NAME: the lwl run at tt as signoff wrote it, and a 20 ns access
(read of the word of row 15 under CSEL[3], then a boosted write of its inverse, the controls of the
study "Simulation rate of the extracted block") on the reduced trim and block at tt.

| netlist | equations | operating point, CPU-s | CPU-s per simulated ns |
|---|---|---|---|
| lwl bench (generator, 16 row drivers, one row) | 2,719 | 0.5 | 0.09 |
| libas_sram16x4, reduced | 3,232 | 0.9 | 0.34 |
| libas_sram16x16, reduced | 10,637 | 17.8 | 1.55 |

Second measurement of the lwl rate: 0.09 x 181 ns + 0.5 s = 16.8 CPU-s of analysis against 24.2
CPU-s for the whole `signoff sim` of lwl at tt, which adds the extraction of the small cells, the
netlist load and the post script.

The trim's word line in this access peaks at 1062.2 mV against 786.6 mV on the block: its four
columns give the generator's reservoir a quarter of the block's word-line load, so the trim reads
its cells at a level 275 mV higher than the block's. A march on the trim does not see the block's
read level (pending `brief:bench:march`).

## Not run

The periphery characterisation decks (`benches/periphery/`, run by pytest on single cells) keep
their forced 5 and 10 ps steps; they are not block benches and take seconds. No bench was compared
at a corner other than those above. The rw, wake and march benches do not exist yet, so their cost
is projected from these rates (`signoff/pending`, `brief:budget:block_rate`), not measured.
