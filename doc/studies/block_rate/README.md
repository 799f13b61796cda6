# Simulation rate of the extracted block

Every bench on libas_sram16x16 is a transient on the flat netlist that `signoff extract` writes.
In this build it has 38,174 lines, 1902 devices, 23,965 C and 12,304 R. The CI budget of the
budget (Libas architecture, section 9) holds on 2 cores only if the block runs at about 2 CPU-s per
simulated ns. Here we measure what one read and one boosted write of the corner word cost at tt,
and try the budget's levers one at a time. Each lever is judged by whether it leaves the bench's
figures where the reference run puts them.

## Testbench

`rw.sp` is the deck, rendered by `run.py` for each variant into its own folder under
`build/sim/block_rate/`. It has the shape of the rw bench. The data are set by `.ic` on q and qb
of all 256 cells. Rows 0 to 14 hold 1. In row 15 the corner word (columns 3, 7, 11 and 15) holds
1 and the twelve half-selected cells hold 0. The `.nodeset` lines repeat the `.ic` values. The
read of the corner word (row 15, CSEL3) is followed one 10 ns cycle later by a boosted write of
its inverse (DIN = 0). The header is the one signoff writes: the kit's corner libraries at tt,
`.option seed=1`, 27 C, and a `.spiceinit` with one thread, the same `set` lines and the four
osdi models.

The controls follow the operation table. Edges take 100 ps and the times are at the 50 % points.

| control | read (ns) | write (ns) |
|---|---|---|
| PRE_N, REN | 4.0 to 9.0 | 14.0 to 19.0 |
| RSEL[15], CSEL[3] | 4.5 to 8.5 | 14.5 to 18.5 |
| SEN | 7.75 to 9.0 | low |
| WE | low | 14.0 to 19.0 |
| BOOST_EN | low | 16.5 to 19.0 |

The run stops at 20 ns. Every variant prints the same figures.

| figure | definition |
|---|---|
| wl_read_mv | highest WLMON from the read's PRE_N rise to 1 ns after its REN fall |
| bl_write_mv | lowest BLMON from the write's PRE_N rise to the end |
| bl_diff_mv | BLMON - BLBMON 3 ns after WLMON first rises through half of wl_read_mv |
| dout_ns | DOUT[3]'s first rise through VDD/2, less SEN's rise through VDD/2 |
| q_end_v, qb_end_v | q_15_15 and qb_15_15 at the last point |
| row_wrong | the other 15 cells of row 15 that do not end where a correct write leaves them (Q = 0 in every one) |
| ic_wrong | cells of row 15 whose q and qb at t = 0 disagree with `.ic` |
| ic_dev_mv | the largest \|dq\| + \|dqb\| from the `.ic` values at t = 0, over row 15 |

A lever holds if the levels and the differential are within 1 mV of the reference, dout_ns is
within 5 ps, ic_wrong is 0, and row_wrong and the corner cell's state equal the reference's.
The end voltages are shown but judged only as states.

CPU times are ngspice's own (`rusage all`). The operating point is the total analysis time less
the transient analysis time, and CPU-s per ns is the transient time over the simulated ns. The
total is the user and system time of the ngspice process, so it includes about 4 s of netlist
loading. The machine was shared with other work during these runs, and the same operating point
took 59.5 to 66.9 CPU-s in different runs, so differences under about 10 % are noise.

## Reference

The reference uses `.options klu`, default tolerances, a 10 ps step and tmax, every vector kept,
and `.ic` with `.nodeset`. The default sparse solver is not the reference, because earlier
scratch runs of a read had not finished its operating point in 15 CPU-min. In this study the
`sparse` run of the same deck without klu did finish its operating point, about 8.5 min after it
started (from the time stamps of its folder and log), but its transient had not finished after
105 CPU-min in all (6317 CPU-s), when the run was stopped. It gave no figures.

## Results

From `results.txt` (`run.py --table`), CPU in seconds:

| variant | lever | wl_read_mv | bl_write_mv | bl_diff_mv | dout_ns | op | per ns | total | holds |
|---|---|---|---|---|---|---|---|---|---|
| reference | | 808.25 | -25.36 | 940.12 | -0.8697 | 59.5 | 21.38 | 491 | |
| step20 | 20 ps step and tmax | 808.29 | -26.14 | 940.28 | -0.8702 | 65.4 | 11.70 | 304 | yes |
| step50 | 50 ps step and tmax | 808.65 | -27.67 | 941.25 | -0.8742 | 59.7 | 5.45 | 173 | no |
| window | read precharge 4 ns cut to 1 ns (17 ns run) | 808.25 | -25.36 | 940.12 | -0.8697 | 63.0 | 22.76 | 454 | yes |
| window_tail | as window, stop 0.5 ns after the write (16.5 ns) | 808.25 | -25.36 | 940.12 | -0.8697 | 66.9 | 22.88 | 449 | yes |
| save | `.save` of the probed nets only | 808.25 | -25.36 | 940.12 | -0.8697 | 66.4 | 21.91 | 508 | yes |
| op_ic | plain `.ic` | 808.25 | -25.36 | 939.68 | -0.8694 | 50.4 | 22.00 | 494 | yes |
| op_noopiter | `.options noopiter` | 808.25 | -25.36 | 940.12 | -0.8697 | 29.8 | 21.91 | 472 | yes |
| op_optran | `optran 0 0 0 100n 10u 0` | - | - | - | - | failed | - | 5 | no |
| op_optran_short | `optran 0 0 0 10p 2n 0` | 798.09 | -90.02 | -1117.44 | - | 51.5 | 22.66 | 509 | no |
| op_uic | `tran ... uic` | 797.12 | -90.02 | -1094.21 | - | 0.3 | 22.61 | 456 | no |
| merge1 | R under 1 ohm merged | 808.25 | -25.37 | 940.16 | -0.8699 | 20.7 | 19.14 | 408 | yes |
| merge5 | R under 5 ohm merged | 808.38 | -25.57 | 940.66 | -0.8724 | 20.5 | 10.54 | 235 | yes |
| merge10 | R under 10 ohm merged | 808.84 | -26.61 | 941.63 | -0.8763 | 31.0 | 6.85 | 172 | no |
| merge20 | R under 20 ohm merged | 808.88 | -29.88 | 947.92 | -0.9011 | 28.1 | 3.70 | 106 | no |
| merge_supply | every R of VDD, VSS and vddp, others under 5 ohm | 809.40 | -38.38 | 949.94 | -0.9056 | 24.2 | 5.68 | 142 | no |
| best | step20, window_tail, save and op_noopiter | 808.29 | -26.14 | 940.28 | -0.8702 | 27.5 | 12.34 | 235 | yes |
| best_merged | best on the merge5 copy | 808.42 | -26.37 | 940.82 | -0.8729 | 17.2 | 6.00 | 120 | no |

Every variant with figures ends with the corner cell at Q = 1.20 V, QB = 0.00 V and row_wrong
= 3, except op_optran_short and op_uic (below). Every variant that keeps the operating point has
ic_wrong = 0 and ic_dev_mv under 1e-12, because `.ic` holds those nodes during the operating
point.

What failed, and by how much:

- step50 moves bl_write_mv by -2.31 mV and bl_diff_mv by +1.13 mV. The lowest BLMON is a dip of
  about 30 ps at BOOST_EN's rise, which a 50 ps step does not resolve.
- merge10 moves bl_write_mv by -1.25 mV, bl_diff_mv by +1.51 mV and dout_ns by -6.6 ps. merge20
  and merge_supply move them further (up to -13 mV on bl_write_mv). Every one of the 1536
  resistors on the q and qb nets lies between 5 and 20 ohm, and the supply nets' resistance is
  visible in the write, so neither can be shorted without moving the figures.
- op_optran with the default 100 ns step stops after 1.4 CPU-s with "Transient op failed,
  timestep too small". With 10 ps steps over 2 ns it finishes, but it starts from zero on every
  node (it uses UIC), so the four cells of the corner word lose their 1 (ic_wrong = 4), the read
  returns 0 and DOUT[3] never rises.
- op_uic keeps the `.ic` values at t = 0, but every other node starts at 0 V and the corner word
  loses its data while the supplies charge. The read again returns 0 (BLMON 32 mV, BLBMON
  1127 mV at the strobe) and DOUT[3] never rises. Its figures are read from the log's meas lines,
  because its deck, written before the figures were printed one at a time, printed none.

## Where the time goes

With klu, the transient's time is almost all LU factorisation. The matrix has 11,321 equations
(5638 nodes and the PSP models' inner nodes) and 123,697 entries, which KLU's ordering fills to
940,581. In the reference, 364 of the 428 transient CPU-s are factoring and 52 are device
evaluation, over 5098 Newton iterations at 2068 time points. The coupling capacitors of the split
supply and signal nets cause the fill-in. Merging resistors shrinks it (816,884 fill-in entries at
no merge, 445,959 at 5 ohm, 81,490 at 20 ohm), and the factor time falls with it (148 CPU-s at
5 ohm, 20 CPU-s at 20 ohm). Device evaluation alone is about 2.5 CPU-s per ns at a 10 ps step and
1.4 CPU-s per ns at 20 ps.

The 10 ps tmax sets the number of time points (2068 in 20 ns, none rejected), so the idle
precharge costs as much per ns as the access. That is why the window lever buys only what it cuts.
Saving only the probed nets halves the memory (409 MB to 228 MB) but buys no CPU.

`noopiter` halves the operating point. Every operating point of the block ends in dynamic gmin
stepping after the first Newton attempt fails, so skipping that attempt (about 100 iterations)
loses nothing. The operating point then takes 127 iterations instead of 228.

## Consequences

The best combination that a bench can use on signoff's own netlist (best) takes a 20 ps
step, cuts the read's precharge to 1 ns and the tail to 0.5 ns, saves only the probed nets and
sets `noopiter`. It holds, and runs 16.5 ns in 235 CPU-s against the reference's 491 CPU-s for
20 ns: 27.5 CPU-s of operating point and 12.34 CPU-s per ns after it. That is about six times the
budget's line of 2 CPU-s per ns, so the levers of section 9 do not bring the block within the CI
budget. At 12.3 CPU-s per ns the budget's 2250 block-ns cost about 460 CPU-min, and every run adds
about half a minute of operating point.

The same combination on the 5 ohm copy (best_merged) misses by 0.01 mV: bl_write_mv moves by
-1.01 mV, the sum of what the 20 ps step and the merge move it by alone.

The resistor merging cannot be used by a bench today, because signoff's extraction has no
threshold setting and the sign-off netlist is signoff's. Even where it held (5 ohm) it leaves the
rate at about 10 CPU-s per ns at a 10 ps step.

## Findings on the design

These are the same in every variant that held, so they do not affect the comparisons.

- The write fails at tt. The write driver pulls BLMON to about 50 mV. BOOST_EN then gives a dip
  to -25 mV for about 30 ps, after which BLMON rises to +217 mV by the word line's fall. The four
  cells of the corner word keep their 1 (row_wrong = 3 and q_15_15 = 1.20 V).
- DOUT[3] rises 0.87 ns before SEN. While SEN is low the isolation PMOS devices pass the data
  lines to the latch, so SB follows DLB down and the DOUT buffer switches before the amplifier
  fires. The differential at the strobe is 940 mV, nearly the full supply.
