# Write trip point of the bit cell

libas_bitcell is written with the word line at the lowered level (about 0.84 V at WLMON during a
boosted write) and relies on the negative bitline. The write-margin row takes V_flip, the BL voltage
at which Q falls through QB with BLB at VDD and the cell holding Q = 1, and asks for
V_flip - V_NBL >= 150 mV. The undershoot row keeps V_NBL at -250 mV or above, so V_flip must not be
below -100 mV at any acceptance corner. We call a point good when its V_flip at 0.84 V is -40 mV or
better at every corner, which leaves the boost some room, and its read SNM is at least 180 mV.
With the hand first cut (pd 0.4/0.13, pg 0.2/0.13, pu 0.15/0.13 um) V_flip at 0.84 V is -101 mV at
sf_cold, so the cell needs a stronger pass gate or a weaker pull-up. Read SNM has plenty of room
(313 mV or more), and that is what we trade.

We swept pg_w over 0.2, 0.25, 0.3 and 0.4 um and pu_l over 0.13, 0.18, 0.25 and 0.35 um, with
pu_w at its minimum of 0.15 um and pd and every NMOS length as in the design file.

## Testbench

`trip.sp` holds one cell for each measurement:

| part | set-up | figure |
|---|---|---|
| bitline sweep | WL at 0.80, 0.84 and 0.88 V, BLB at VDD, BL from VDD down to -0.6 V in 1 mV steps, .nodeset Q = 1 | V_flip, linear between the two points around the crossing |
| read butterfly | WL at 0.86 V, BL = BLB = VDD, 5 mV steps | read SNM (smaller lobe, libas.measure.snm) |
| hold butterfly | WL at 0 | hold SNM |
| unassisted butterfly | WL at VDD | unassisted SNM |
| word-line charge | Q = 0, BL = BLB = VDD, WL ramped 0 to 0.85 V over 8 ns | charge over 0.85 V, the cell's share of C_WL |

The word-line source drives only the pass gates' gates, so its charge stays clean of the read current
that the Q = 0 side draws from BL. The sweep is refused if the cell does not start at Q = 1 or if Q
crosses QB more than once, and a run with any ngspice error line is refused.

Each run folder gets the model lines that signoff writes at the top of its own static deck for that
corner (`signoff sim ... static --corner C --schematic`, run once per corner) and the cell's netlist.
For the schematic points the netlist is `Bitcell.spice()` of the variant. For the extracted points
the script writes a copy of the design file with the variant's fields, builds it into `build/` with
`libas build --design`, runs `signoff extract` on libas_bitcell, and builds the design file again.
The cell's area is the bounding box that `Bitcell.drawing()` gives.

## Running it

    .venv/bin/python -m libas build
    .venv/bin/python doc/studies/write_trip/sweep.py

The script writes `sweep.txt` beside itself and keeps its run folders under `build/sim/write_trip`.
The committed `sweep.txt` came from 105 ngspice runs, two at once with one thread each, and four
extractions, in 1.8 min. Every figure below is from that run.

## Schematic results

V_flip at WL = 0.84 V (mV):

| pg_w | pu_l | tt | fs_cold | fs_hot | sf_cold | sf_hot |
|---|---|---|---|---|---|---|
| 0.2 | 0.13 | -22.3 | 12.6 | 72.7 | -100.4 | -50.3 |
| 0.2 | 0.18 | 46.6 | 61.6 | 139.7 | -32.4 | 38.7 |
| 0.2 | 0.25 | 89.7 | 94.6 | 183.7 | 8.6 | 91.7 |
| 0.2 | 0.35 | 125.6 | 125.6 | 219.7 | 43.6 | 132.7 |
| 0.25 | 0.13 | -3.4 | 23.6 | 90.7 | -80.4 | -24.3 |
| 0.25 | 0.18 | 60.6 | 69.6 | 152.7 | -17.4 | 57.7 |
| 0.25 | 0.25 | 101.6 | 101.6 | 194.7 | 21.6 | 107.7 |
| 0.25 | 0.35 | 134.7 | 131.6 | 229.7 | 53.6 | 146.7 |
| 0.3 | 0.13 | 20.6 | 42.6 | 114.7 | -55.4 | 6.7 |
| 0.3 | 0.18 | 80.6 | 86.6 | 172.7 | 3.6 | 82.7 |
| 0.3 | 0.25 | 118.6 | 116.6 | 212.7 | 39.6 | 128.7 |
| 0.3 | 0.35 | 150.6 | 144.6 | 245.7 | 70.6 | 165.7 |
| 0.4 | 0.13 | 64.6 | 80.6 | 159.7 | -10.4 | 59.7 |
| 0.4 | 0.18 | 117.6 | 119.6 | 210.7 | 41.6 | 125.7 |
| 0.4 | 0.25 | 152.6 | 146.6 | 246.7 | 73.6 | 167.7 |
| 0.4 | 0.35 | 180.6 | 171.6 | 276.7 | 101.6 | 200.7 |
| 0.4 | 0.19 | 124.6 | 123.6 | 217.7 | 47.6 | 133.7 |

The worst corner of each figure, with the area that the generator draws (SNM in mV). The last two
columns are explained under "Word-line load" below.

| pg_w | pu_l | area (um2) | V_flip at 0.80 V | at 0.84 V | at 0.88 V | read SNM | hold SNM | unassisted SNM | own level (mV) | V_flip there |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.2 | 0.13 | 11.424 | -141.4 | -100.4 | -59.4 | 312.0 | 431.9 | 195.7 | 840.0 | -100.4 |
| 0.2 | 0.18 | 11.764 | -72.4 | -32.4 | 8.6 | 294.1 | 419.4 | 178.8 | 840.0 | -32.4 |
| 0.2 | 0.25 | 12.240 | -30.4 | 8.6 | 48.6 | 279.1 | 407.6 | 164.7 | 840.0 | 8.6 |
| 0.2 | 0.35 | 12.920 | 4.6 | 43.6 | 82.6 | 264.6 | 395.2 | 151.1 | 840.0 | 43.6 |
| 0.25 | 0.13 | 11.424 | -121.4 | -80.4 | -39.4 | 306.8 | 431.9 | 183.1 | 822.1 | -98.8 |
| 0.25 | 0.18 | 11.764 | -57.4 | -17.4 | 23.6 | 289.0 | 419.4 | 166.2 | 822.1 | -35.3 |
| 0.25 | 0.25 | 12.240 | -18.4 | 21.6 | 61.6 | 273.9 | 407.6 | 151.9 | 822.1 | 3.7 |
| 0.25 | 0.35 | 12.920 | 14.6 | 53.6 | 93.6 | 259.3 | 395.2 | 138.3 | 822.1 | 36.1 |
| 0.3 | 0.13 | 11.220 | -96.4 | -55.4 | -14.4 | 298.8 | 431.9 | 167.9 | 805.0 | -91.2 |
| 0.3 | 0.18 | 11.560 | -36.4 | 3.6 | 43.6 | 280.9 | 419.4 | 150.8 | 805.0 | -31.4 |
| 0.3 | 0.25 | 12.036 | -0.4 | 39.6 | 79.6 | 265.8 | 407.6 | 136.5 | 805.0 | 4.6 |
| 0.3 | 0.35 | 12.716 | 30.6 | 70.6 | 109.6 | 251.2 | 395.2 | 122.8 | 805.0 | 35.6 |
| 0.4 | 0.13 | 11.016 | -51.4 | -10.4 | 31.6 | 281.6 | 431.9 | 138.3 | 773.3 | -78.8 |
| 0.4 | 0.18 | 11.356 | 1.6 | 41.6 | 82.6 | 263.6 | 419.4 | 120.9 | 773.3 | -25.1 |
| 0.4 | 0.25 | 11.832 | 33.6 | 73.6 | 114.6 | 248.5 | 407.6 | 106.5 | 773.3 | 6.9 |
| 0.4 | 0.35 | 12.512 | 61.7 | 101.6 | 141.6 | 233.9 | 395.2 | 92.6 | 773.3 | 34.9 |
| 0.4 | 0.19 | 11.424 | 7.6 | 47.6 | 88.6 | 261.0 | 417.5 | 118.5 | 773.3 | -19.1 |

A few things stand out:

- sf_cold is the worst write corner at every point and fs_hot the worst read corner.
- V_flip follows the word line almost volt for volt. Every 40 mV step of WL moves it by 38 to 42 mV,
  so any word-line level we lose during a write comes straight off the write margin.
- Both levers work. Going from pu_l = 0.13 to 0.18 um lifts the worst V_flip by 52 to 68 mV, and
  doubling pg_w lifts it by 58 to 90 mV.
- A wider pass gate does not cost area here. From pg_w = 0.3 um the Activ no longer widens for the BL
  and Q contacts, so the contacts sit closer to the gate and the cell gets narrower (3.24 um at
  pg_w = 0.4 against 3.36 um today). Each 0.01 um of pu_l adds 0.02 um of width because both
  pull-ups are in the row.
- Read SNM stays above 230 mV everywhere, so the 120 mV row is never close. The unassisted SNM
  (WL at VDD) drops from 196 mV today to as low as 93 mV.

The row of pg_w = 0.4, pu_l = 0.19 um is off the grid. It is the point of pg_w = 0.4 um whose cell is
exactly 3.36 um wide (see "Drawn check").

## Extracted results

We ran today's cell, the two smallest points that meet at 0.84 V (pg_w 0.4 with pu_l 0.13 and 0.18),
and the point at the periphery's pitch. Each was drawn and extracted by signoff.

| pg_w | pu_l | corner | V_flip at 0.80 V | at 0.84 V | at 0.88 V | read SNM | hold SNM | unassisted SNM | cell C_WL (fF) |
|---|---|---|---|---|---|---|---|---|---|
| 0.2 | 0.13 | tt | -63.3 | -22.4 | 19.6 | 378.7 | 482.6 | 252.5 | 1.507 |
| 0.2 | 0.13 | fs_cold | -28.4 | 12.6 | 53.6 | 371.9 | 490.0 | 244.3 | 1.513 |
| 0.2 | 0.13 | fs_hot | 32.7 | 72.7 | 113.7 | 312.7 | 433.0 | 196.1 | 1.510 |
| 0.2 | 0.13 | sf_cold | -141.4 | -101.4 | -59.4 | 423.7 | 504.4 | 291.0 | 1.505 |
| 0.2 | 0.13 | sf_hot | -90.3 | -50.3 | -9.3 | 369.2 | 457.5 | 251.7 | 1.502 |
| 0.4 | 0.13 | tt | 22.7 | 64.6 | 106.6 | 354.2 | 482.6 | 205.3 | 1.896 |
| 0.4 | 0.13 | fs_cold | 38.6 | 79.6 | 121.6 | 351.2 | 490.0 | 202.1 | 1.909 |
| 0.4 | 0.13 | fs_hot | 117.7 | 158.7 | 200.7 | 282.4 | 433.0 | 138.8 | 1.897 |
| 0.4 | 0.13 | sf_cold | -51.4 | -10.4 | 30.6 | 404.1 | 504.4 | 252.6 | 1.893 |
| 0.4 | 0.13 | sf_hot | 18.7 | 58.7 | 100.6 | 341.7 | 457.5 | 198.6 | 1.884 |
| 0.4 | 0.18 | tt | 76.7 | 117.6 | 158.6 | 341.4 | 477.8 | 192.9 | 1.914 |
| 0.4 | 0.18 | fs_cold | 78.6 | 118.6 | 159.6 | 344.6 | 486.1 | 195.6 | 1.927 |
| 0.4 | 0.18 | fs_hot | 170.7 | 210.7 | 251.7 | 264.4 | 420.4 | 121.5 | 1.915 |
| 0.4 | 0.18 | sf_cold | 0.6 | 41.6 | 82.6 | 394.9 | 509.3 | 242.5 | 1.912 |
| 0.4 | 0.18 | sf_hot | 85.7 | 125.7 | 165.7 | 323.5 | 454.5 | 178.6 | 1.902 |
| 0.4 | 0.19 | tt | 83.6 | 123.6 | 164.6 | 339.8 | 476.9 | 191.3 | 1.918 |
| 0.4 | 0.19 | fs_cold | 82.6 | 123.6 | 164.6 | 343.7 | 485.5 | 194.7 | 1.931 |
| 0.4 | 0.19 | fs_hot | 177.7 | 217.7 | 257.7 | 261.8 | 418.6 | 119.0 | 1.919 |
| 0.4 | 0.19 | sf_cold | 6.6 | 47.6 | 87.6 | 393.8 | 509.2 | 241.3 | 1.915 |
| 0.4 | 0.19 | sf_hot | 93.7 | 133.7 | 173.7 | 321.0 | 453.6 | 176.0 | 1.906 |

The extracted V_flip and SNM agree with the schematic within 1.3 mV, because the extraction adds
little more than wiring and DC figures barely see it. Today's cell gives -101.4 mV at sf_cold and 0.84 V, which is
within the -7 to -122 mV that the block trial found at its own write levels.

## Word-line load

A wider pass gate loads the word line. The extracted cell draws 1.507 fF today and 1.918 fF at
pg_w = 0.4 um, pu_l = 0.19 um (tt), so a row of 16 cells goes from 28.6 fF to 35.2 fF. With the
reservoir unchanged (C_res about 60 fF), VDDP C_res / (C_res + C_WL) falls from 812.6 mV to
756.5 mV, 56 mV lower. We applied that change to the 0.84 V write level and read V_flip there from
the sweep. The "own level" columns give the result, with the extracted load for the extracted
points and the schematic load for the others.

| pg_w | pu_l | area (um2) | V_flip at 0.84 V | read SNM | unassisted SNM | own level (mV) | V_flip there |
|---|---|---|---|---|---|---|---|
| 0.2 | 0.13 | 11.424 | -101.4 | 312.7 | 196.1 | 840.0 | -101.4 |
| 0.4 | 0.13 | 11.016 | -10.4 | 282.4 | 138.8 | 786.7 | -65.0 |
| 0.4 | 0.18 | 11.356 | 41.6 | 264.4 | 121.5 | 784.3 | -15.4 |
| 0.4 | 0.19 | 11.424 | 47.6 | 261.8 | 119.0 | 783.9 | -9.9 |

So pg_w = 0.4 um with pu_l = 0.13 um meets at a fixed 0.84 V but not once its own load has pulled
the level down. To keep today's level with pg_w = 0.4 um, C_res must grow in proportion to C_WL,
to about 73.8 fF. That is 13.8 fF more MIM, and by hand (1.5 fF/um2 and 40 aF/um of edge) the
reservoir goes from 4.5 to about 5.4 um square. We did not measure the read at the lower level. It
stays 224 mV above the wl_first floor of 560 mV, and a lower word line should only raise the read
SNM.

## Drawn check

`signoff run signoff/sram16x16.toml --only drc,lvs -v` with the variant built into `build/`:

| pg_w | pu_l | cell width (um) | libas_bitcell drc, lvs | libas_sram16x16 drc | libas_sram16x16 lvs |
|---|---|---|---|---|---|
| 0.2 | 0.13 (today) | 3.36 | pass | pass | pass |
| 0.4 | 0.18 | 3.34 | pass | fail (22 M2.a, 17 M2.b, 1 M1.b) | fail (bitlines not matched) |
| 0.4 | 0.19 | 3.36 | pass | pass | pass |

The column periphery is drawn at a fixed 3.36 um per column (`PITCH` in libas/colgroup.py), while
the array follows the cell's width. With any other width the array's bitlines no longer meet the
periphery's, and the block fails. At pu_l = 0.19 um the block stays 4689.8 um2, as today.

## Recommendation

We recommend pd_w 0.4, pd_l 0.13, pg_w 0.4, pg_l 0.13, pu_w 0.15 and pu_l 0.19 um. The cell stays
3.36 x 3.40 um (11.424 um2), so the block keeps its size. The table gives the extracted figures at
every acceptance corner. At 0.84 V the worst V_flip is +47.6 mV (sf_cold), against -101.4 mV
today. The least read SNM is 261.8 mV (fs_hot), and the least hold SNM is 418.6 mV.

The cost is 6.6 fF more C_WL per row (28.6 to 35.2 fF). With the reservoir as it is, the hand
equation takes the access level down by about 56 mV, and V_flip at that level is still -9.9 mV at
sf_cold. If the reservoir is grown to about 73.8 fF the level and the +47.6 mV return.

pg_w = 0.4 um, pu_l = 0.18 um is 0.6 % smaller (11.356 um2) with nearly the same figures. It is worth
taking only once the column periphery follows the cell's width. pg_w = 0.4 um, pu_l = 0.13 um is the
smallest point (11.016 um2) but needs the larger reservoir to meet.

## Not run

- The block's own write. The level drop above is from the hand equation. The lwl bench and the static
  bench's write half must measure it on the extracted block.
- ss_cold (the write_ss_cold row), ff_hot and the cap_wcs copies, mismatch, and standby leakage.
  The longer pull-up and wider pass gate change the leakage, which is the sizer's objective.
- pd_w, pu_w above its minimum, and NMOS lengths other than 0.13 um.
- Unassisted SNM falls to 119.0 mV at fs_hot at the recommended point. No row gates it, but it sets
  what a full-VDD word line does to half-selected cells, so the diode-stack fault's entry on
  half_select_flips and the rule that every access runs with REN = 1 both depend on it.
- The pass-gate fault's listed miss was taken with today's cell (pass gates drawn at 0.4 um). At the
  recommended point the fault draws them at 0.8 um, which was not run.
