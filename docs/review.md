# Review table

One row per finding of the design review of the Libas plan (DR-1 to DR-12): what in the project
covers it, named so that anyone can run it, or "not yet covered" with its row in `signoff/pending`.
"Covered" means the named test, bench, signoff item or run exists and was run on 2026-12-23; it does
not mean the finding's whole fix is built where the row says otherwise.

| # | finding | covered by | state |
|---|---|---|---|
| DR-1 | write margin taken against the boost node, not the bitline | not yet covered: the write half of the static bench needs the negative bitline and the block's BLMON label | pending `sram16x16:spec:write_margin`, `brief:cell:libas_nbl_drv`, `brief:block:libas_sram16x16` |
| DR-2 | the first read after wake ran with the word line at full VDDP | partly: the lwl bench (`make vwl`) measures how long VWL takes to come back from the bypass level after REN rises. With the bleeder gated off it is 25.7 us at fs_hot and more than the 200 us window at tt, fs_cold and ss_cold, so the plan's rule (REN = 1 through sleep and wake) is needed more than before. The wake bench is not built | pending `sram16x16:spec:wake_to_read`, `sram16x16:spec:wake_flips`, `brief:bench:wake`, `brief:lwl:ren_settle` |
| DR-3 | planted faults would void their runs instead of failing rows | not yet covered: no monitor labels and no planted fault exist; the block is not built (the cells are) | pending `brief:block:libas_sram16x16`, `brief:fault:*` |
| DR-4 | cells without their own well ties fail DRC and LVS alone | `signoff run signoff/sram16x16.toml` (run by `make test`): drc and lvs of each of the nine drawn cells alone (libas_bitcell, libas_lwl_gen, libas_precharge, libas_colmux4, libas_write_drv, libas_sense_amp, libas_nbl_drv, libas_wl_drv, libas_header) pass; each carries its own ptap and ntap where it has NMOS and NWell (libas_precharge and libas_header have no NMOS and no ptap); the bit cell's ties sit on its edge and its area figure (11.424 um2) includes them | covered for the nine cells; the block's abutment is not built (`brief:block:libas_sram16x16`) |
| DR-5 | sign-off could not finish on 2 cores | `make test` prints the signoff run's wall time; on a clean clone on this 2-core machine it was 8 s and 11 s in two `.ci/run` runs on clean clones on 2026-12-23, after the periphery cells landed, for the nine cells and the static bench (no block transient exists yet, so this says nothing of the block's budget) | not yet covered for the block: pending `brief:block:libas_sram16x16`, `brief:bench:rw` |
| DR-6 | the diode stack too deep for SG13G2; the level moves against the cell | `docs/studies/lwl_sizing/` (schematic sweep, its output committed) and `make vwl` on the extracted cell at all eleven corners of the lock: VWL 871.5 mV tt, 843.0 fs_cold, 820.5 fs_hot, 1192.0 sf_cold, 1185.5 sf_hot, the *_cw copies equal to their pairs, 851.1 ss_cold, 861.8 ff_hot. k = 1 as the specification keeps; the bleeder is gated off so that the level is lowest at mos_fs and near VDDP at mos_sf; the static bench reads 25 to 48 uA of read current at the five acceptance corners | covered for the level; its settling is pending (`brief:lwl:ren_settle`); the k = 0 rival was not run |
| DR-7 | CBL from the extraction misses device capacitance | `libas/measure/cbl.py` adds the junctions from the extracted AD, AS, PD and PS with the kit's JUNCAP2 parameters (tests/test_cbl.py, a hand case); tests/test_periphery_char.py compares it with the charge that a ramp draws from 16 extracted cells (11.10 fF by the reader, 12.70 fF simulated at tt; the reader leaves out the pass gates' overlap) and the NBL hand equation with a boost of libas_nbl_drv into that bitline (-286.1 mV by hand, -277.9 mV simulated at tt; -265.2 and -271.0 mV at sf_cold) | covered on one bitline of cells; the block's CBL (mux, data lines, write driver) comes with the block (`brief:study:hand_equations`) |
| DR-8 | probes on split nets of an rc extraction | not yet covered: the static bench probes the bit cell's ports and the generator's VWL port only; the WLMON, BLMON and BLBMON labels come with the block | pending `brief:block:libas_sram16x16` |
| DR-9 | the sizer would take 40 min or more | not yet covered: the sizer is not built. The study sweep and this project's own ngspice runs write `set num_threads=1` in the run folder's .spiceinit | pending `brief:sizer` |
| DR-10 | the Liberty check had no budget | not yet covered: no Liberty view | pending `brief:view:liberty` |
| DR-11 | standby leakage and the sizer's objective | not yet covered: no leak bench, no sizer | pending `brief:stretch:standby_leakage`, `brief:bench:leak`, `brief:sizer` |
| DR-12 | the MIM corner paired the easy way round for write | the lock's corners are used as locked: `signoff/sram16x16.toml` includes the equal copy of the locked limits (signoff's lock check passes), and the acceptance corners at fs and sf carry cap_bcs, the *_cw copies cap_wcs; `make vwl` runs all eleven | covered for the corners in use; no row yet reads the MIM (no libas_nbl_drv) |

Also left to the designers by the review and not yet covered: the sense amplifier's offset under
mismatch (no sense amplifier), the header's in-rush on wake (no header), and whether the bleeder-set
VWL holds over a 3 ns read window. For the last, the static bench takes the highest VWL in a 3 ns
window with 16 word lines held on the generator, which does not switch a word line; the wake and rw
benches, not built, will.
