# REN set-up and hold

P1 of libas_lwl_gen recharges the VWL rail to VDDP while REN is low. When REN rises, P1 turns off
and the N path turns on, and the next word line to rise lands at the charge-shared level of the rail
and its own capacitance. REN therefore has a set-up before RSEL and a hold after it. If REN rises
after RSEL, the word line starts rising while P1 still holds the rail at VDDP. If REN falls before
the word line is down, P1 recharges the rail and lifts the word line with it. In both cases the word
line goes above the level the assist was sized for.

We define the set-up t_su from REN's 50 % rise to RSEL's 50 % rise (negative when REN rises after
RSEL) and the hold t_h from RSEL's 50 % fall to REN's 50 % fall. The figures below are the shortest
set-up and hold at which the word line moves by less than 10 mV from its level at a long set-up and
hold (2 ns).

## Testbench

The deck (`access.sp`, rendered by `run.py`) runs on the extracted netlists of libas_header,
libas_lwl_gen (with its 4.5 x 4.5 um reservoir MIM), libas_wl_drv and libas_bitcell. The header
feeds VDDP from VDD with SLEEP = 0. Sixteen row drivers hang on VWL, with rows 0 to 14 deselected
and their word lines unloaded. Row 15's word line carries 16 bit cells with alternating data (set by
.ic) and BL = BLB = VDD. Every cell's WL port is on the driver's output node, so cell 15's WL is
that node. Wiring between the cells is not modelled beyond each cell's own extraction.

The operating point is taken with REN = 0, so the rail starts recharged. Edges take 100 ps. RSEL[15]
passes 50 % at 8.0 ns and again at 12.0 ns, and the transient runs with a 10 ps step to 15 ns. REN
rises at 6.0 ns at the earliest.

Each corner gets three kinds of run:

| run | t_su (ns) | t_h (ns) | count |
|---|---|---|---|
| reference | 2.0 | 2.0 | 1 |
| set-up sweep | -1.00 to +1.00 in 50 ps | 2.0 | 41 |
| hold sweep | 2.0 | -1.00 to +1.00 in 50 ps | 41 |

Two figures are read from cell 15's word line. The peak is its highest level from RSEL's 50 % rise
to the end of its fall, where it drops through 10 % of VDD. fall_high is its highest level from
RSEL's 50 % fall to the same point. The set-up sweep is judged on the peak and the hold sweep on
both. A grid point is within when each figure is less than 10 mV from the reference. The set-up
(or hold) is the smallest grid value from which every larger grid value is within
(`libas.measure.ren_timing.pick`). If the largest grid value is not within, the pick fails and no
figure is given. The true boundary therefore lies between the picked value and 50 ps below it.

The edges and the peak are read from each run's waveform, and each deck also measures them with
`meas`. `run.py` stops if the two disagree by more than 1 mV or 2 ps.

## Results

From `run.txt`, which holds every grid point:

| corner | reference peak (mV) | t_su (ns) | t_h (ns) | set-up margin at 0.5 ns | hold margin at 0.5 ns |
|---|---|---|---|---|---|
| tt | 854.5 | -0.10 | 0.00 | 0.60 | 0.50 |
| fs_cold | 840.4 | -0.10 | 0.00 | 0.60 | 0.50 |
| fs_hot | 841.6 | -0.10 | 0.00 | 0.60 | 0.50 |
| sf_cold | 842.8 | -0.10 | 0.00 | 0.60 | 0.50 |
| sf_hot | 839.3 | -0.10 | 0.00 | 0.60 | 0.50 |
| ss_cold | 847.1 | -0.10 | 0.00 | 0.60 | 0.50 |

Over the six corners, REN may rise up to 0.10 ns after RSEL and may fall as soon as RSEL falls. The
lwl bench's nominal timing (REN 0.5 ns before RSEL rises and 0.5 ns after it falls) meets both at
every corner, with 0.60 ns of set-up margin and 0.50 ns of hold margin. For the datasheet we would
state a set-up of 0 ns and a hold of 0 ns, which keeps 50 ps to 100 ps from the picked values.

The edges are steep. At tt a REN 0.15 ns late lifts the peak by 25 mV and one 0.25 ns late by
98 mV. A REN that falls 0.05 ns before RSEL lifts it by 28 mV, and one 0.25 ns early by 211 mV.
At 1.0 ns either way the word line reaches 1.20 to 1.22 V at every corner, which is VDDP plus the
rail's kick at REN's rise (below).

Note that the peak is not the plateau. As RSEL falls, the driver's input swings up and kicks the word
line 10 to 14 mV above its plateau before it falls. In the reference runs' waveforms the plateau
(0.1 ns before RSEL's fall) was 695 to 707 mV and the peak 708 to 720 mV in the first run, with
the 3.0 x 3.0 um working reservoir (commit 447efb3); the later runs did not save it. In every
run of this study the highest level was at or after RSEL's fall, so the peak and fall_high came out
equal.

## The rail's kick at REN's rise

REN's rise couples through P1 and N2, whose gates are on REN, and lifts VWL above VDDP. A
check outside `run.py`, on the 3.0 x 3.0 um working reservoir (the same deck at sf_hot with t_su =
0.5 and 2.0 ns, t_h = 2.0 ns, plus a wrdata of VWL and VDDP), gave 1224.0 mV on VWL 0.2 ns after
REN's rise and 1216.6 mV 1.7 ns later, with VDDP at 1200 mV. It was not repeated on the drawn
reservoir. At sf_hot the kick leaks away, so the set-up sweep's peak falls from 2.9 mV to 1.3 mV
above the reference between 0 and 1 ns of set-up (`run.txt`). That is inside the tolerance, but a
REN held high much longer than 2 ns before RSEL starts the access from a lower rail. By hand, losing
a 24 mV kick lowers the access level by about 24 mV x 0.70 (the share ratio at 839 mV), about
17 mV. That case was not run.

## Run

    .venv/bin/python -m libas build
    .venv/bin/python doc/studies/ren_timing/run.py

It writes `run.txt` beside this note. The committed `run.txt` comes from one run on the design with the
4.5 x 4.5 um reservoir and the bit cell's single word-line stack: 498 ngspice runs, four at a time
with one thread each, 453 s of wall time on 8 cores shared with other jobs. Two earlier runs (the
3.0 x 3.0 um working reservoir, and 5.105 x 5.105 um on the earlier bit cell) gave the same set-up
and hold, except -0.05 ns of set-up at sf_hot in the first.

## Not run

- The cap_wcs copies of the corners, ff_hot and the other corners of the specification.
- Mismatch.
- The block. There is no word-line wiring between cells and no rail wiring beyond the generator's
  own extraction.
- Rows of all 0 or all 1.
- Short set-up and short hold in the same access, because each sweep holds the other edge at 2 ns.
- Set-ups longer than 2 ns, other edge rates, other supplies and a grid finer than 50 ps.
- Writes. BOOST_EN stays out of this testbench.
