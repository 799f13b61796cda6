# The lowered word line under access: sizing the reservoir

In the scheme of the Libas architecture, section 2a, P1 of libas_lwl_gen recharges the VWL rail to
VDDP while every word line is down (REN = 0). An access with REN = 1 then shares that charge with
the word line and lands at

    V_WL = VDDP x C_res / (C_res + C_WL)

where C_res is the reservoir MIM plus the rail's own wiring and junctions. This study sizes the
reservoir and compares the scheme with the alternatives before the generator is drawn. Its figures
come from a mixed netlist (schematic generator, extracted drivers, cells and header) and a lumped
rail. Only the figures that `signoff run` gives on the extracted netlists count later.

## Question

Which scheme, and which square `cap_cmim` (cres_w = cres_l), gives a word-line level that meets
all of the following at tt, fs_cold, fs_hot, sf_cold, sf_hot and ss_cold?

| criterion | limit |
|---|---|
| first and steady (16th) peak at the word line's far end | at least the read-current floor of the corner |
| same, at fs_cold and fs_hot | at most 1025 mV |
| first against steady peak | within 5 mV |
| vwl_wake_ns | at most 5 ns |

The floor is the word-line level at which the extracted cell (BL at VDD, Q = 0) reads
CBL x 100 mV / 3 ns, which is 0.423 uA for CBL = 12.7 fF.

## Testbench

Each case holds the extracted libas_header (VDD to VDDP), 16 extracted libas_wl_drv on one VWL rail
and 16 extracted libas_bitcell on row 15's word line, with alternating data set by .ic. BL and BLB
are held at VDD by sources. The generator is the schematic that `LwlGen(...).spice()` writes from the
design file's [lwl_gen] fields (or the variant's). The reservoir is a kit `cap_cmim` instance from
VWL (PLUS) to VSS at the generator, so it takes the MIM corner of the corner's header.

The block is not drawn yet, so the rail's Metal2 from the generator to row 0's driver is a lumped
estimate of 3.4 fF and 12.6 ohm. We took 30 um of 0.21 um Metal2 (the generator sits at the
bottom-left corner below 22 um of column periphery, by the cells' LEF) at the kit's Magic extraction
rules: 18.2 aF/um2 and 34.8 aF/um per edge to substrate, 41 aF/um to one neighbour, 88 mohm/sq.
The VWL line inside each driver is part of its extraction. The word line gets 1.5 ohm of Metal3 per
cell, so the far end (cell 15) is a node of its own.

The access cycle is 10 ns with 100 ps edges (times at the 50 % points). REN rises at the cycle's
start, RSEL[15] rises 0.5 ns later and falls 4.0 ns after that, and REN falls 0.5 ns after RSEL. We
run 16 accesses and take the far end's peak in each. accesses_to_steady is the first access after
which the peak moves by less than 5 mV per access. The wake run starts with VDDP and VWL at 0 V and
lowers SLEEP at 1 ns with every RSEL at 0. vwl_wake_ns counts from SLEEP's 50 % fall to the last time
VWL is more than 10 mV below VDDP's settled level (at the end of a 100 ns window). The chain's DC
level is an operating point with REN held at 1 and row 15 up.

With REN held at 1 (option 2, option 3 and the option 3 runs of options 4 and 5) the rail settles at
the chain's own level, far below VDDP, so vwl_wake_ns never ends. For those runs we judge wake at
the chain's idle level less 10 mV instead, and `study.txt` gives both figures.

Every run uses at most 100 ps time steps. The chosen case at tt was also run at 10 ps. Its peaks
moved by 0.9 mV and its wake by 0.01 ns.

## Running it

    .venv/bin/python -m libas build
    .venv/bin/python doc/studies/lwl_access/study.py

The script extracts the three cells with `signoff extract`, writes `study.txt` beside itself and
keeps its run folders under `build/study/lwl_access`. The committed `study.txt` came from 346
ngspice runs, 3 at once with one thread each, in 6.5 min (18.5 CPU-min).

## Loads

C_WL is the charge that 16 extracted cells draw when a source ramps their word line from 0 to
850 mV, plus 1.77 fF for the driver's WL node (its extracted wiring and junctions). C_rail is the
charge of 16 unselected drivers' VWL and the lumped Metal2 ramped from VDD down to 850 mV, plus
0.85 fF of the generator's own junctions.

| corner | C_WL (fF) | C_rail (fF) | floor (mV) |
|---|---|---|---|
| tt | 30.38 | 30.69 | 436 |
| fs_cold | 30.47 | 30.73 | 443 |
| fs_hot | 30.42 | 31.13 | 323 |
| sf_cold | 30.34 | 30.41 | 520 |
| sf_hot | 30.29 | 30.48 | 405 |
| ss_cold | 30.26 | 30.89 | 558 |

C_WL is about four times the 7.5 fF estimated in section 2a of the Libas architecture. The
extraction's C cards alone give 22.2 fF on the word line over 16 cells and 15.3 fF on the rail
inside the 16 drivers. The rail thus holds about as much capacitance as the word line, and the hand
value at tt is

    C_res = 30.38 fF x 0.850 / 0.350 - 30.69 fF = 43.08 fF

which is a square MIM of 5.305 um. The hand equation, with the loads above and the MIM at each
corner's cap_bcs, cap_typ or cap_wcs, comes within 1 to 2 % of every simulated first peak of
option 1 (ratio 1.008 to 1.020, the simulation higher).

## Results

Option 1 is the scheme above (REN pulsed, k = 1, the design file's chain of 1/0.13 um devices). We
swept the reservoir at 0.5, 0.75, 1, 1.5 and 2 times the hand value, then took the size whose tt
steady peak is 850 mV by interpolation in that sweep, which is 5.105 um. The other options run at
that size where they need one.

| option | meets at every corner | figures |
|---|---|---|
| 1, reservoir 3.735 to 7.525 um | yes | first and steady 759 to 963 mV, within 2.5 mV of each other, steady from the 1st access, wake 0.50 to 1.62 ns |
| 1, chosen 5.105 um | yes | see the table below |
| 2, chain alone, drv_p NWell on VWL | no | steady 3 to 217 mV after 3 or 4 accesses, wake over 100 ns |
| 3, reservoir 3.735 to 7.525 um, REN held at 1 | no | first 421 to 863 mV, steady 3 to 120 mV, wake over 100 ns |
| 3, reservoir of 1 pF (25.765 um), REN held at 1 | no | first 810 to 1078 mV, still falling after 16 accesses (steady 122 to 651 mV), wake over 100 ns |
| 4 under 1, chain 2/0.13 and 4/0.13 um | yes | first and steady 845 to 879 mV, within 2.4 and 4.0 mV |
| 4 under 1, chain 4/0.5 and 4/1 um | no | first to steady up to 6.3 and 5.9 mV (sf_cold, ss_cold), up to 896 mV at fs_hot |
| 4 under 3, all four chains | no | steady 4 to 653 mV, wake over 100 ns |
| 5, k = 0 under 1 (rival) | yes | 836 to 851 mV, within 2.2 mV |
| 5, k = 0 under 3 (rival) | no | steady 89 to 698 mV, wake over 100 ns |
| 6, chosen size at cap_wcs | yes | 863 to 864 mV at fs and sf, against 835 to 837 mV at cap_bcs |

Option 1 at the chosen reservoir (mV unless marked):

| corner | MIM | floor | first | steady | accesses_to_steady | vwl_wake_ns | DC level, REN at 1 |
|---|---|---|---|---|---|---|---|
| tt | typ | 436 | 850 | 851 | 1 | 0.88 | 847 |
| fs_cold | bcs | 443 | 835 | 836 | 1 | 0.84 | 826 |
| fs_hot | bcs | 323 | 837 | 835 | 1 | 0.96 | 805 |
| sf_cold | bcs | 520 | 836 | 837 | 1 | 0.69 | 799 |
| sf_hot | bcs | 405 | 835 | 836 | 1 | 0.78 | 1042 |
| ss_cold | bcs | 558 | 838 | 838 | 1 | 0.91 | 749 |

The level under option 1 hardly moves with the transistors (835 to 838 mV over five corners at
cap_bcs). It moves with the MIM corner instead, by 28 mV between cap_bcs and cap_wcs. The least
margin to the floor is 280 mV at ss_cold, and the most is 512 mV at fs_hot.

Every scheme that holds REN at 1 collapses. Each access takes about 25 fC from the rail (30 fF at
0.85 V), and the chain does not return it within a 10 ns cycle once the rail has sagged. The
driver's NWell on VWL does not help, and a 1 pF reservoir only slows the fall to 27 to 47 mV per
access (first to 16th peak over 15 cycles). Wider or longer chain devices do not change that under
option 3. Under option 1 they raise the chain's DC level (up to 1075 mV for 4/1 um), so the N path
then adds charge during the access and the first and steady peaks drift apart by up to 6.3 mV.

The DC level with REN at 1 and a word line up is lower than the access level at several corners
(749 mV at ss_cold, 805 mV at fs_hot). We did not run an access longer than 4 ns, but a word line
held up long enough would settle there, which is still above every floor.

## Choice

We recommend option 1 with cres_w = cres_l = 5.105 um: 26.06 um2 of MIM, 39.91 fF at cap_typ
(36.00 fF at cap_bcs, 43.82 fF at cap_wcs). It gives 850 mV at tt and 835 to 838 mV at the other
five corners, the first and 16th access within 1.3 mV, and wake in under 1 ns. The chain stays at
k = 1 with 1/0.13 um devices, and libas_wl_drv stays as it is (drv_p 1 um, NWell on VDDP).

Section 2a of the Libas architecture estimated 18 fF (about 12 um2) from 7.5 fF of word line. The
reservoir is about twice that area. The generator today is 7.54 x 2.84 um. The MIM lies between
Metal5 and TopMetal1, so it can be placed over the generator's devices as Cboost is in
libas_nbl_drv, but a 5.105 um square is taller than the cell, which will grow to at least the MIM's
side plus its enclosures. The 3.0 x 3.0 um working value gives about 14 fF, which the hand equation
puts at 714 mV at tt.

The choice depends on C_WL and C_rail. Both will change when the block is drawn and the real rail
replaces the 3.4 fF estimate, so the reservoir must be sized again from the block's extraction.

## The drawn design

The reservoir was drawn at 5.105 x 5.105 um into libas_lwl_gen, over its devices (7.54 x 6.91 um,
52.1 um2, clean in drc, lvs and pex of `signoff run`). The lwl bench on the extracted cells, with
libas_header, 16 libas_wl_drv and row 15 of 16 cells, gave first peaks of 830.4 to 845.8 mV and
16th peaks of 833.6 to 849.0 mV at the six corners, wake in 0.70 to 0.97 ns (`make vwl`, all eleven
corners, eight at once, 2 min 38 s), 4 to 6 mV under this study's figures.

The block then needed a bit cell with one word-line stack instead of two, so that columns tile
(doc/cells/libas_bitcell.md). That took capacitance off the word line (28.6 fF by the reader at tt)
and lifted the extracted first peak to 886.0 mV at tt. We sized the reservoir again on the drawn
cells, by the hand equation and one check with the bench, to 4.5 x 4.5 um (lwl_gen 7.54 x 6.305 um,
47.5 um2). `make vwl` at all eleven corners then gives:

| corner | first (mV) | steady (mV) | accesses_to_steady | vwl_wake_ns | DC level, REN at 1 (mV) |
|---|---|---|---|---|---|
| tt | 852.4 | 856.2 | 1 | 0.77 | 845.9 |
| fs_cold | 839.5 | 842.7 | 1 | 0.74 | 820.9 |
| fs_hot | 838.4 | 842.2 | 1 | 0.84 | 805.0 |
| sf_cold | 841.3 | 844.3 | 1 | 0.61 | 793.0 |
| sf_hot | 838.6 | 843.0 | 1 | 0.69 | 1042.1 |
| ss_cold | 844.6 | 847.4 | 1 | 0.80 | 742.1 |
| ff_hot | 858.6 | 862.0 | 1 | 0.68 | 829.8 |
| fs_cold_cw | 864.4 | 867.4 | 1 | 0.82 | 820.9 |
| fs_hot_cw | 862.6 | 866.5 | 1 | 0.94 | 805.0 |
| sf_cold_cw | 866.3 | 869.1 | 1 | 0.68 | 793.0 |
| sf_hot_cw | 863.2 | 867.7 | 1 | 0.77 | 1042.1 |

The options of this study were not run again on the new bit cell. The project rows use a stricter
floor than this study: 560 mV at every corner, from the read path of bitline and data line
(25.57 fF), derived in "Limits of the word line's access level" (doc/studies/wl_limits). The least
margin to it is 278 mV (fs_hot, first access). The block's own rail wiring will move the level
again, so the reservoir is to be sized once more from the block's extraction.

## Not run

- The drawn generator and the block. The generator is a schematic with the kit's default diffusion
  geometry, and the rail outside the drivers is the lumped estimate above.
- Mismatch, and the corners outside the six (ff_hot, and the *_cw copies except in option 6).
- Data patterns other than alternating, writes, and a REN edge while a word line is up.
- Widths of drv_p other than 1 um, the NWell on VWL under option 1, and chain sizes other than the
  four points of option 4.
- CBL was not measured here; the floor uses 12.7 fF.
