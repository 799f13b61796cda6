# Listed misses

A listed miss is a fault that the tests do not catch. It stays open here with its reason.

## Mutants of the measurement code

At review, a mutation score of `libas/measure` was run (seed 20261223, 40 single-point mutants:
a comparison or arithmetic operator swapped, min and max swapped, or a number doubled), with
`test_snm.py`, `test_wave.py`, `test_cbl.py` and `test_oplog.py` as the tests. Every mutant of
that kind on the lines of its survivors was then tried, one at a time, on a scratch copy of the
checkout. The mutants below still survive those four files. Each change of figure in the table
is the largest change of `lobe_sides` over every butterfly in `tests/cases/snm` and the two
short sweeps of `test_lobes_closed_past_the_ends_of_a_short_sweep`, measured on that copy.

Most of them touch the ends of the grid of lines in `lobe_sides`. On curve 1, QB stays between
`f[-1]` and `f[0]`, and on curve 2, Q stays between `g[-1]` and `g[0]`, flat extensions included.
Every crossing of the curves therefore lies on a line y = x + c with
`f[-1] - g[0] <= c <= f[0] - g[-1]`. These bounds are the third terms of `c_lo` and `c_hi`. A
mutant that pulls one of them inward can cut off a crossing, and the short-sweep test kills each
such mutant. A mutant of the first two terms, or one that pushes a third term outward, moves an
end of the grid but never inside that range. The crossings stay covered and only the grid step
changes, by far less than the 10 µV that `static_post` prints.

| Place | Mutation | Why it survives | Slower test that catches it |
| --- | --- | --- | --- |
| `snm.py:29` | `ROTATION_LINES` 2001 to 4002 | Finer grid. The largest change is 0.007 µV | None. Only the run time changes |
| `snm.py:205` | `f[-1]` to `f[+1]` in the first term | Grid end only, no change | None |
| `snm.py:205` | `f[-1]` to `f[-2]` in the first term | Grid end only, no change | None |
| `snm.py:205` | `f[-1] - s[-1]` to `f[-1] + s[-1]` | Grid end only, no change | None |
| `snm.py:205` | `s[-1]` to `s[+1]` in the first term | Grid end only, no change | None |
| `snm.py:205` | `s[-1]` to `s[-2]` in the first term | Grid end only, no change | None |
| `snm.py:205` | `s[0] - g[0]` to `s[0] + g[0]` | Grid end only. The largest change is 0.006 µV | None |
| `snm.py:206` | `f[0] - s[0]` to `f[0] + s[0]` | Grid end only. The largest change is 0.002 µV | None |
| `snm.py:206` | `s[-1]` to `s[+1]` in the second term | Grid end only, no change | None |
| `snm.py:206` | `s[-1]` to `s[-2]` in the second term | Grid end only, no change | None |
| `snm.py:206` | `s[-1] - g[-1]` to `s[-1] + g[-1]` | Grid end only. The largest change is 0.004 µV | None |
| `snm.py:206` | `g[-1]` to `g[+1]` in the second term | Grid end only, no change | None |
| `snm.py:206` | `g[-1]` to `g[-2]` in the second term | Grid end only, no change | None |
| `snm.py:206` | `f[0] - g[-1]` to `f[0] + g[-1]` | Moves the upper end outward. The largest change is 0.008 µV | None |
| `snm.py:216` | start index of the right lobe -1 to -2 | The index is only compared by `j > 0`, which both fail. Equivalent | None |
| `snm.py:216` | start index of the left lobe -1 to -2 | As above. Equivalent | None |

### Second score (seed 20261224)

A second score (seed 20261224, 40 mutants, the fast unit tests only) left 11 survivors. Each was
written again as a single-line edit of a copy of `libas/measure` (the score's own edit was not
kept, so the edit in the table is the one tried here) and run against that module's fast test
file, first with the tests of commit 1f7f30c, where every edit below survived, then with this
tree's. Killed by a test added for it:

| Place | Mutation tried | Test that kills it |
| --- | --- | --- |
| `wave.py:91` | last sample outside the band `[-1]` to `[-2]` | `test_settle_time_of_an_rc_edge_by_hand` (a ramp gives the same answer either way) |
| `wave.py:55` | `len(t) < 2` to `< 4` | `test_crossing_of_two_and_three_samples` |
| `wave.py:88` | the "not settled" message changed | `test_settled_by_fails_when_never_settled` (matches the whole message) |
| `wave.py:118` | the run's start in the "outside the run" message from `t[0]` to `t[1]` | `test_level_at_interpolates_and_refuses_outside` (whole message, both ends) |
| `ren_timing.py:61` | RSEL's fall at `vdd / 4` in place of `vdd / 2` | `test_fall_high_counts_from_rsel_half_supply` |
| `ren_timing.py:17` | `FALL_END` 0.10 to 0.20 | `test_fall_ends_at_a_tenth_of_the_supply` |
| `ren_timing.py:116` | the "not a sequence" raise dropped (an UnboundLocalError escapes) | `test_pick_fails_on_missing_or_garbled_input` (its "not a sequence" case) |
| `cbl.py:106` | the re-raise for a C card with a bad value dropped (the card was left out) | `test_c_card_with_a_bad_value_fails` |
| `cbl.py:129` | the raise for a MOS card without four nets dropped (a ValueError escapes) | `test_mos_card_with_three_nets_fails` |
| `snm.py:256` | the square search's grid from `0.0` in place of `s[0]` | `test_hand_case_moved_off_ground_both_methods` |

Still surviving, with the reason:

| Place | Mutation tried | Why it survives | Slower test that catches it |
| --- | --- | --- | --- |
| `snm.py:219` | a lobe's sign from `sign[z]` in place of `sign[a + 1]` | Equivalent: `a` and `z` are consecutive sign changes, so the sign is the same from `a + 1` through `z` | None |
| `snm.py:219` | `sign[a + 2]` in place of `sign[a + 1]` | Equivalent for every lobe that spans at least two of the 2001 lines; a lobe one line wide (a cell at the edge of monostability) would be dropped and read as 0 V. No test case has such a lobe | None |
| `snm.py:256` | the square search's grid of 800 or 802 points in place of 801 | Changes the side by the grid step at most (on the hand case 451.10 mV at 801 points, 450.88 at 800, 449.78 at 802, against 451.11 by hand): within the search's stated accuracy of one step | None |

## Cases that fail

Each is marked xfail in its test, so pytest lists it in its summary (`make test`) without failing
CI, and each has its row in `signoff/pending`.

| Test | What misses | Figure (this design; `make pytest` prints it on its `boost_hold_fs_hot` line) | Pending row |
| --- | --- | --- | --- |
| `test_boost_holds_until_the_word_line_falls[fs_hot]` (tests/test_periphery_char.py) | BL0 keeps at least 90 % of its trough until the word line would fall | 44.2 mV lost of a -182.3 mV trough, 24.3 % | `brief:periphery:boost_hold` |

## Planted faults

| fault | row it should fail | what the clean design gives | under the fault | run |
|---|---|---|---|---|
| pass_gate_doubled_snm (`tests/faults/pass_gate_doubled.patch`) | read_snm_fs_hot (the read_snm row at fs_hot), at least 120 mV | 300.7 mV at fs_hot (reduced block, the study "CI budget") | 306.6 mV at fs_hot | `signoff sim signoff/sram16x16.toml static --corner fs_hot -D block_netlist= -D trim_netlist=` on a patched copy of this design (Magic's netlist of the faulted block), outside CI |
| diode_stack_shorted_flips (`tests/faults/diode_stack_shorted.patch`) | half_select_flips_fs_hot (the half_select_flips row at fs_hot), no flip | 0 flips at fs_hot | 0 flips, the read's word line at 1204.2 mV (full VDDP) | the faults check of `signoff run` in the clean-clone CI of commit d1f6275 |
| cboost_halved_write (`tests/faults/cboost_halved.patch`) | write_ss_cold, no failed write | 0 failed writes, nbl_mv (write of 0) -106.1 mV | 0 failed writes, nbl_mv -67.8 mV | the faults check of `signoff run` in the clean-clone CI of commit d1f6275 |

The diode and Cboost misses were both expected before their runs. Writes bypass the lowered level, so the clean write already
gives the half-selected cells of the row the full word line that the diode short gives them in the
read (DR-27): a design that passes half_select_flips cannot flip them under the short. The
bypassed write flips the cell within about 0.3 ns of the word line's rise, before the boost fires,
so half of Cboost still writes at ss_cold (DR-22). The same patches are caught elsewhere: the diode
short by wl_first_fs (1207.5 mV against at most 1025) and by read_snm_fs_hot (117.06 mV against at
least 120, a catch by 2.94 mV), and the halved Cboost by nbl_undershoot_fs_hot (-61.3 mV against
at most -80), in the clean-clone CI of commit d1f6275. Neither design is weakened to catch them.

For the pass-gate fault, the static bench reads the faulted block's WLMON. The doubled pass gates (0.8 um) load the word line
so much that it lands at 649 mV against 762 mV clean, and the lower read level more than makes up
for the stronger pass gates: read SNM rises. The row cannot catch this fault. The same patch is
caught by lvs (its second entry). The cell is not weakened to make the SNM entry catch it (DR-16).

In CI the entry does not reach a simulation: its build runs `libas reduce`, whose `signoff extract`
refuses a layout that does not match its schematic, so signoff reports the entry as not caught
(`signoff/pending`, a 'tool:' row). The figures above are from the run outside CI.
