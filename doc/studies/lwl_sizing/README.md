# Sizing the lowered-wordline generator's first cut (DR-6)

Question: which bleeder and which widths of N1, N2 and the one diode (k = 1, the reference's Fig. 2
with the stack the specification keeps) give a word-line level that holds the read-SNM row
(at least 120 mV) at fs_hot and still reads at sf_cold?

Run: `.venv/bin/python doc/studies/lwl_sizing/sweep.py > doc/studies/lwl_sizing/sweep.txt`
(schematic netlists written by libas, the bit cell of `design/sram16x16.toml`: pd 0.4, pg 0.2,
pu 0.15 um, all L 0.13 um; P1 1.0 um; 16 cells on the word line; 33 s on 2 cores). Its output is
`sweep.txt`, committed beside this note.

What it shows:

- A bleeder gated by REN (the cell's first form) draws microamperes even at 0.15/32 um, so N1 and
  the diode each drop a threshold in strong inversion: VWL 179 to 286 mV at sf_cold, where the
  cell's read current is under 0.01 uA, and 459 to 620 mV at fs_hot. Widening N1 and the diode to
  4 um raises the level by about 50 mV only. No size in reach reads at sf_cold.
- A bleeder gated off (gate on VSS) bleeds its off current. The level is then set by the ratio of
  that current to the followers' subthreshold current: 752 to 881 mV at fs_hot, 1030 to 1070 mV at
  sf_cold with 16 cells on the line. It is lowest at mos_fs, where read stability is worst, and
  highest at mos_sf, where the read current is least, which is the order the reference's
  section 3.1 claims for its scheme.
- This bit cell (cell ratio 2) holds 196 mV of SNM at fs_hot even with the word line at VDD
  (static bench, `make test`), so the read-SNM row does not bind the level at nominal devices;
  the level is chosen for read current and kept under VDDP at mos_fs for margin under mismatch and
  for the half-selected cells, whose rows are not yet measured.

Chosen (the hand first cut in `design/sram16x16.toml`): n1_w = n2_w = diode_w = 1.0 um, bleeder
0.15/2.0 um gated by VSS. In this sweep: VWL 870 mV tt, 820 mV fs_hot, 1061 mV sf_cold; read
current 25.3 uA tt, 25.5 uA fs_hot, 39.9 uA sf_cold; read SNM 374 mV tt, 325 mV fs_hot.

The price, measured on the extracted cell by the lwl bench (`make vwl`): after REN rises from the
bypass, only the bleeder's off current pulls VWL down from VDDP, so it settles in 25.7 us at fs_hot
and not within the 200 us window at tt, fs_cold and ss_cold. The level at mos_sf is set by
picoampere currents of the load (sf_cold: 1065 mV in the static bench, 1192 mV in the lwl bench,
whose cells differ in data), and at reltol 1e-5 ngspice found the operating point only by its
pseudo-transient fallback; the benches run at the default tolerances and their post scripts refuse
a log that shows the fallback. The wake bench, not built, will show the level that a read right
after wake sees, which rises from below through the followers.

Since then the access level has been set by a reservoir that P1 recharges between accesses
(doc/studies/lwl_access), and this chain sets the level only when REN is held at 1. The lwl bench
was rewritten for accesses and wake, so the settling figures and the 1192 mV above come from the
bench as it was when this study was run (cells tied straight to VWL, no row drivers); with 16
drivers on the rail the chain's level at sf_cold is 793 mV.

Not run: mismatch; the k = 0 rival; pg_w and pu_l other than the design file's; any corner other
than the five acceptance corners in the sweep (the lwl bench runs all eleven).
