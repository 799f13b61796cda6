Design review table
==================

Each row is a finding against the design set out in Libas architecture, or against the built cells: the case that fails, how much it
matters, the fix (or why there is none) and the test or run that covers it now. DR-1 to DR-12 come
from the first review of Libas architecture, DR-13 to DR-20 from the second (the word line under access);
DR-19 and DR-20 are the two cases of a second reading of it; DR-21 to DR-27 are from the
third review (the write and the CI budget on the extracted block). P-1 onwards are findings of the
work on the drawn cells. A row that is not yet covered names its line in ``signoff/pending``.

Severity: *high* loses data or voids a sign-off figure, *medium* gives a figure that is wrong but
not on the safe side, *low* costs time or margin.

Runs named below: ``make test`` is the README's test command (pytest, then ``signoff run
signoff/sram16x16.toml``); ``make vwl`` runs the lwl bench through ``signoff sim`` on the extracted
generator.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - The write margin is taken against the boost node. The NBL pin swings 18 to 32 % further than
       the bitline at the cell, so a cell that cannot write passes the 150 mV row.
     - high
     - V_NBL is the written bitline at the farthest cell (BLMON) when the word line falls. The NBL
       pin is printed for information only.
     - The static bench reads V_NBL at BLMON on the extracted block when WLMON falls through half
       its level, and prints NBL[3] apart (``signoff run``). It shows the pin and the bitline far
       apart: NBL[3] reaches -190 to -215 mV while BLMON is back at about -7 mV when the word line
       falls (the static bench at the five corners and the crossings), because the written cell
       drains the boost (P-5). With writes through the bypass
       (DR-21) the write-margin row is met at the five corners, 375.1 to 460.6 mV
       (``doc/studies/rw/static.txt``, commit 92affa1; 380.2 to 495.8 mV in the CI of commit d1f6275).
   * - DR-2
     - The first read after wake ran with the word line at full VDDP, because P1 charged VWL in
       sleep and only the bleeder pulled it down.
     - high
     - Superseded by DR-14: the design now recharges the rail through P1 while every word line is
       down, and an access lands at the charge-shared level. The wake bench prints the first
       read's word-line level and the half-selected flips.
     - Partly: the lwl bench wakes the rail with REN = 0 and lands every access, the first
       included, at the charge-shared level (row ``vwl_wake`` and ``wl_first``, ``make test``). No
       wake bench reads a cell after wake. Pending ``sram16x16:spec:wake_to_read``,
       ``sram16x16:spec:wake_flips``, ``brief:bench:wake``.
   * - DR-3
     - Planted faults void their runs instead of failing rows, because signoff probes only labelled
       nets under a layout fault.
     - high
     - Monitor labels WLMON, BLMON, BLBMON, VWL and NBL[3:0] in the top cell. Layout faults are
       judged on figures read from them. DOUT is strobed at fixed times and access_ns is in
       may_fail.
     - Partly: libas_sram16x16 and libas_sram16x4 label every pin and the monitors in the top cell
       (drc, lvs, pex and lef of ``signoff run``). The static bench reads WLMON, BLMON, BLBMON and
       NBL[3] of the extracted block, and the pass-gate fault's read_snm entry runs on it: the
       faulted block extracts with size mismatches only, because the patch keeps the cell's width
       and the block carries the row drivers' lines to a taller cell's pitch. The bench's ``.ic``
       reaches the cells' q_R_C nets under that fault too. The diode short runs through the lwl
       bench's ports. No rw, wake or march bench exists yet.
   * - DR-4
     - A cell without its own well ties fails DRC (LU.b) and LVS alone.
     - high
     - Every cell ties its own wells. The bit cell's ties sit on its edge and its area includes them.
     - ``make test``: drc and lvs of all nine cells alone and of both blocks pass. Tiling needed the
       bit cell's single word-line stack, libas_colmux4's inset data lines and tie, and a 0.05 um
       filled gap between rows mirrored about a shared tie (doc/cells/libas_sram16x16.md). A bit
       cell taller than the row driver now gets the driver's Metal2 lines carried to its pitch
       (tests/test_block.py). A cell of another width still breaks the block, because the column
       periphery is drawn at 3.36 um (``libas/colgroup.py``).
   * - DR-5
     - Sign-off cannot finish on 2 cores (113 block transients at 2 to 5 CPU-s per ns).
     - high
     - Budget of runs x ns x rate in Libas architecture, section 9. The benches let ngspice's truncation-error control
       set the step (at most 50 ps, trtol 1); the blocks are simulated on their reduced netlists
       (``libas reduce``: Magic's wire resistors under 5 ohm merged, every device and capacitor
       kept); the static bench's DC analyses run on the bit cell alone; fault entries run at their
       judging corners only. Short ``.ic`` starts and the 16x4 trim for the march.
     - Partly. A clean clone's ``.ci/run`` with an empty HOME took 282 s on 8 cores shared with
       other runs and 561 s under ``taskset -c 0,1`` (``signoff run`` 448 s, pytest 81 s), on the
       commit that adds the study ``doc/studies/ci_budget``. That study measures each bench per
       corner (static 103 to 148 CPU-s, 269 at sf_cold; lwl 22 to 24 CPU-s) and the rates: the
       reduced block 1.55 CPU-s per ns after a 17.8 CPU-s operating point, the 16x4 trim 0.34
       after 0.9 s, the lwl netlist 0.09 after 0.5 s. At those rates the benches still to come
       (rw at 10 corners and 40 samples, wake at 2, march at 5 on the trim, and the faults at
       their judging corners) add about 4,000 to 4,600 CPU-s, about 34 to 39 min on 2 cores, for a
       projected CI of 43 to 49 min. With the rw bench (10 corners and 40 samples, steps up to
       200 ps), the write1 bench (9 corners) and the four new fault entries, a clean clone's
       ``.ci/run`` of commit 2cb8316 took 3067 s (51.1 min) under ``taskset -c 0,1`` with the rest
       of the machine idle (``signoff run`` 2907 s: spec 2611 s, faults 294 s; pytest 118 s). The
       rw runs took 53 to 84 s each at the ten corners and 59 to 107 s over the 40 samples, about
       3,640 s in all. Wake, march, leak and drv are still to come, so the margin under 60 min is
       small (``brief:budget:block_rate``).
   * - DR-6
     - The diode stack is too deep for SG13G2, and the word-line level moves against the cell.
     - medium
     - Level computed at every corner from device sweeps. k = 1 kept, bleeder gated off, k = 0 as
       a reported rival only.
     - ``doc/studies/lwl_sizing`` (schematic sweep of the chain) and ``doc/studies/lwl_access``
       (the access, with k = 0 as a rival: 836 to 851 mV with the reservoir, collapsing with REN
       held at 1); ``make vwl`` on the extracted cells at all eleven corners.
   * - DR-7
     - CBL read from the extraction misses the device capacitance, so Cboost comes out half size.
     - high
     - CBL is the wiring plus the junctions from the extracted AD, AS, PD and PS, checked once
       against a simulated boost.
     - ``libas/measure/cbl.py`` with tests/test_cbl.py; tests/test_periphery_char.py compares the
       reader with a ramp's charge on 16 extracted cells and the NBL hand equation with a boost.
       The block's CBL comes with the block (``brief:study:hand_equations``).
   * - DR-8
     - Probes on split nets of an rc extraction land on NET__n pieces that change between builds.
     - medium
     - Labels WLMON, BLMON and BLBMON fix the probe points (with DR-3).
     - The static bench probes WLMON, BLMON, BLBMON and NBL[3] on the extracted block
       (``signoff run``). The rw, wake and march benches will probe the same labels.
   * - DR-9
     - The sizer would take 40 min or more, and this ngspice ignores OMP_NUM_THREADS.
     - low
     - Inner loop on the bit cell's DC and one column with lumped wiring, ask/tell in fixed batches
       of 8, ``set num_threads=1`` in every run folder's ``.spiceinit``.
     - Partly: ``libas/sim.py`` and the study sweep write ``set num_threads=1``. The sizer is not
       built (``brief:sizer``).
   * - DR-10
     - The Liberty check had no budget (at least 360 block runs).
     - low
     - Run count written down before the characteriser is built, vectors limited to the operation
       table.
     - Not yet: no Liberty view (``brief:view:liberty``).
   * - DR-11
     - The sizer's leakage objective drove the array over the stretch row, with nothing left for
       the header.
     - medium
     - Objective is standby leakage with the 8 um2 area as a constraint. NMOS at the shortest L.
     - Not yet: no leak bench and no sizer (``brief:bench:leak``, ``brief:sizer``,
       ``brief:stretch:standby_leakage``).
   * - DR-12
     - The MIM corner was paired the easy way round for write.
     - medium
     - fs and sf acceptance corners carry cap_bcs, the ``*_cw`` copies cap_wcs.
     - The lock's corners are used as locked (signoff's lock check, ``make test``). The periphery
       boost cases run at fs_hot and tt, so at cap_bcs and cap_typ.
   * - DR-13
     - The static level of VWL is not what an access sees: the word line's peak falls from 875 mV at
       rest to 556, 111 and -38 mV at the 1st, 2nd and 5th access at tt.
     - high
     - P1 recharges the rail while every word line is down, and an access lands at
       VDDP C_res / (C_res + C_WL). The lwl bench measures the first and the steady access.
     - The lwl bench on the extracted cells with the drawn 5.4 um reservoir, rows ``wl_first``
       and ``wl_steady`` (at least 560 mV) at six corners: first peaks 828.3 to 844.6 mV, 16th
       peaks 830.9 to 847.6 mV, steady from the first access (``signoff sim`` of the lwl bench,
       this design, ``doc/studies/ci_budget/results.txt``; ``make test`` prints the same rows). The
       access study (``doc/studies/lwl_access``) shows the schemes with REN held at 1 collapsing.
       The hand equation of the access level reads 0.953 to 0.955 of the bench at every corner
       (``make test`` prints each).
   * - DR-14
     - Wake at ss_cold cannot meet 10 ns with REN held at 1: the ramp couples VWL to 595 mV and the
       chain sources under 1 nA above 400 mV.
     - high
     - Wake with REN = 0 and every RSEL = 0, so P1 charges the rail as VDDP rises.
     - Partly: row ``vwl_wake`` (at most 5 ns, from SLEEP falling with the rail at 0 V) is met at
       six corners, 0.75 to 1.04 ns, ss_cold 0.99 ns (``signoff sim`` of the lwl bench, this design,
       ``doc/studies/ci_budget/results.txt``). The read after wake waits for
       the wake bench (``brief:bench:wake``).
   * - DR-15
     - The budget ignored the cycle time and the steady access (about 800 CPU-min).
     - high
     - Every access starts from the same state, so rows run single accesses at a 10 ns cycle.
     - Partly: the static bench runs single accesses (three reads and one write, 40 ns). The block
       still runs at six times the budget's rate (DR-5). Pending ``brief:budget:block_rate``,
       ``brief:bench:rw``.
   * - DR-16
     - Two planted faults cannot fail their rows: the pass-gate fault leaves 306.6 mV of read SNM,
       and a full word line flips no half-selected cell of today's cell at nominal.
     - medium
     - Expected misses are listed with their figures. The diode short also meets a row bounding
       the read level from above at the fs corners. Nothing is weakened.
     - Partly: the diode short is planted (``tests/faults/diode_stack_shorted.patch``, an rsil of
       half a square from VDDP to VWL in both views, because extraction refuses two merged ports) and
       caught by ``wl_first_fs``: 1205.8 to 1207.5 mV against at most 1025 mV at fs_cold and fs_hot
       (``signoff run``, faults, of the clean-clone ``.ci/run`` of commit d1f6275). Its entries on
       read_snm_fs_hot and half_select_flips_fs_hot are under DR-27. The pass-gate
       fault is planted (``tests/faults/pass_gate_doubled.patch``): caught by lvs, and a listed miss
       on read_snm at fs_hot (the project row ``read_snm_fs_hot``), 306.6 mV against 300.7 mV clean
       (``signoff sim`` of the static bench at fs_hot on a patched copy with Magic's netlist,
       outside CI). In CI the entry stops at its build, because ``signoff extract`` refuses the
       faulted layout and so no reduced netlist can be written (a 'tool:' row,
       ``sram16x16:faults:pass_gate_doubled_snm``; tests/listed_misses.md).
   * - DR-17
     - bl_diff was measured on an undefined access with an undefined sign.
     - medium
     - Taken on the first read, of a word the bench set, before any write, signed by the expected
       data and timed from half of that access's own peak.
     - The rw bench (``signoff run``): bl_diff_mv on the first read of the corner word, which the
       bench set to 1, signed BL - BLB, 3 ns after WLMON crosses half of that read's peak; 671.0 to
       1123.5 mV at its corners (``doc/studies/rw/corners.txt``, this design) and at least
       1057.5 mV over the 40 fs_hot samples (the clean-clone CI of commit d1f6275).
   * - DR-18
     - Halving Cboost can leave the undershoot inside -80 to -250 mV, so the fault is not caught.
     - medium
     - Its entries run where the undershoot is shallowest (cap_bcs). The sizer prints each entry's
       catch condition, and a miss is listed.
     - The fault ``cboost_halved`` (tests/faults/cboost_halved.patch) has two entries: on
       ``nbl_undershoot_fs_hot``, the row at fs_hot, where the clean undershoot is shallowest
       (-99.7 mV, cap_bcs), and on ``write_ss_cold``. In the clean-clone CI the first is caught
       (-61.3 mV against at most -80, CI of commit d1f6275) and the second misses as expected before the run (0 failed
       writes at ss_cold, DR-22, ``sram16x16:faults:cboost_halved_write``). The sizer is not built,
       so it prints no catch condition.
   * - DR-19
     - Read SNM taken at a sagged word-line level and write margin at a rested one: after a write
       the rail is still low when the read is measured, and back-to-back writes see a lower level
       than the one measured.
     - high
     - The read level is the highest word-line level over the row's data (all 0, all 1,
       alternating), the write level the lowest during a boosted write, and the lwl bench shows the
       first and the steady access.
     - Partly: the static bench reads one access of each of three rows (all 0, all 1, alternating)
       after a precharge on the block and takes the highest peak, 761.4 to 791.1 mV at the acceptance
       corners; the patterns differ by 3.1 to 9.4 mV, all 0 the lowest. The write level is the
       lowest WLMON in the boosted write, 737.1 to 760.0 mV (``signoff sim`` of the static bench,
       this design, ``doc/studies/ci_budget/results.txt``). The lwl bench shows the first and the
       16th access within 3.6 mV. Writes now bypass the lowered level (DR-21), and the write level,
       the lowest WLMON in the boosted write, is 1066.6 to 1146.6 mV over the acceptance corners and
       the crossings (``doc/studies/rw``).
   * - DR-20
     - REN = 0 before or during a write lets P1 charge VWL to VDDP, so the next access runs near
       full VDD and can flip half-selected cells, and the Verilog model stays clean.
     - high
     - Every phase of the operation table states REN. REN changes only while every word line is
       down. The Verilog model gives X on the row for an access with REN = 0 or a REN edge while a
       word line is up.
     - The operation table with REN in every phase is in the README. REN set-up and hold per corner
       (``doc/studies/ren_timing``): REN may rise up to 0.10 ns after RSEL and fall as soon as RSEL
       falls at all six corners; REN 1.0 ns late or early puts the word line at 1.19 to 1.22 V.
       The benches keep 0.5 ns on both sides. No Verilog model yet (``brief:view:verilog``).
   * - DR-21
     - The write at the lowered level does not write at sf_cold, and elsewhere the row reads V_flip
       plus about 10 mV, because V_flip follows the word line down.
     - high
     - Writes bypass the lowered level: REN stays 0 through a write, so P1 holds the rail and the
       word line rises to VDDP (the reference's PMOS bypass on write), and CSEL falls after RSEL,
       once the word line is down. The README's operation table and the static and rw benches
       follow it. The lowered-level write is kept as the rival in ``doc/studies/rw``, with its
       figures from ``doc/studies/ci_budget/results.txt``.
     - The static bench (``signoff run``): write margin 380.2 to 495.8 mV at the five corners (CI of
       commit d1f6275), 299.7 to 540.6 mV at the crossings (``doc/studies/rw/crossings.txt``, commit
       92affa1). The rw bench at ten corners and 40 fs_hot samples: no failed write, no
       half-selected cell changed (``doc/studies/rw/corners.txt``, this design, and the CI of commit
       d1f6275).
   * - DR-22
     - The boost node floats after BOOST_EN, so a cell that does not flip drives NBL positive.
     - medium
     - No circuit change. The bypassed write flips the cell within about 0.3 ns of the word line's
       rise, before the boost fires. A holding boost stays a rival for a denser cell that needs the
       lowered write level.
     - The rw bench: no failed write at any corner or sample, and at ss_cold (``write_ss_cold``).
       The Cboost-halved fault's ``write_ss_cold`` entry is the expected miss that shows the boost
       is not needed for the write here (``sram16x16:faults:cboost_halved_write``).
   * - DR-23
     - CI ran 81 minutes on 8 cores and a fault entry (the pass gate on read SNM) stopped at
       signoff's 60-minute time-out.
     - high
     - Step control, the reduced netlist, the static bench's DC on the bit cell alone, and fault
       entries at their judging corners (DR-5).
     - The clean-clone ``.ci/run``: 282 s on 8 cores, 561 s on 2 (DR-5); no signoff item timed out
       and no ngspice run was left after either. A time-out forced with ``minutes = 1`` on the
       static bench in a scratch copy (``signoff sim`` at sf_cold) ended its ngspice with it.
       Step control against a forced 10 ps step: within 1.6 mV and 1 ps on the static bench at tt
       and fs_hot and the lwl bench at tt (``doc/studies/ci_budget``).
   * - DR-24
     - Magic's rc extraction of the block is not repeatable to the resistor.
     - low
     - Figures are compared, not files. The reduced netlist is written again in every build.
     - This session's builds: 12,084 to 12,225 R before reduction, 10,680 to 10,742 after, 21,367
       to 21,381 C (1171.8 fF in each). At tt, sf_cold and sf_hot the static bench's figures agree
       within 0.05 mV between builds; at the fs corners the read level differs by up to 4.2 mV
       (fs_hot 757.5 to 761.6 mV, read SNM 300.7 to 302.2 mV), more than the reduction moves it
       (``doc/studies/ci_budget``, "Results"). The reduced block against Magic's full netlist:
       within 0.92 mV at tt and sf_cold, within 1.49 mV at fs_hot at a forced step, 3.1 mV on the
       NBL[3] pin (an information figure) at fs_hot with step control.
   * - DR-25
     - The budget of Libas architecture, section 9, did not fit 60 minutes on 2 cores.
     - high
     - Fault entries run only at their judging corners through project rows restricted to them;
       lwl and march are priced at their own netlists' rates; the static DC runs on the bit cell
       alone; a whole 2-core CI is timed before each new bench.
     - ``read_snm_fs_hot`` (the read_snm row at fs_hot) for the pass-gate fault; ``wl_first_fs``
       already holds the diode short to the fs corners. lwl 0.09 and the trim 0.34 CPU-s per ns
       (``doc/studies/ci_budget``). The static bench's DC takes 0.5 s a corner
       (``tests/test_cell_dc.py`` runs it on the built cell). 2-core CI: 561 s.
   * - DR-26
     - Faults that change the block would run on the clean reduced netlist.
     - high
     - ``libas build`` deletes the reduced netlists and every fault whose entry simulates runs
       ``libas reduce`` in its faulted copy.
     - ``test_cboost_halved_design_gives_halved_cmim`` (tests/test_reduce.py): the Cboost-halved
       design, built and reduced in a copy, carries four cap_cmim of 1.6 x 1.65 um on NBL against
       3.2 x 1.65 um in this design. The diode fault's entry rebuilds and is caught by
       ``wl_first_fs`` (``signoff run``, faults).
   * - DR-27
     - Under bypassed writes the diode short cannot flip a half-selected cell in a design that
       passes half_select_flips.
     - low
     - The half-select entry stays as a miss by construction, one run at fs_hot; an entry on read
       SNM at fs_hot is added, expected to catch by about 1 mV; ``wl_first_fs`` stays the firm
       catch.
     - ``signoff run``, faults, in the clean-clone CI: ``diode_stack_shorted`` caught by wl_first_fs
       (1207.5 mV against at most 1025), ``diode_stack_shorted_snm`` caught by ``read_snm_fs_hot``
       (117.06 mV against at least 120, CI of commit d1f6275), ``diode_stack_shorted_flips`` a miss as expected (0 flips
       at fs_hot with the read's word line at 1204.2 mV; listed as
       ``sram16x16:faults:diode_stack_shorted_flips``).
   * - P-1
     - In libas_write_drv the idle pull-down has its source on NBL and its gate at VSS, and
       libas_nbl_drv's switch is gated by K at VSS, so both conduct while NBL is boosted and bleed
       the boost before the word line falls.
     - high
     - Mended in libas_write_drv: the pull signals swing from VDDP down to NBL (a NAND2 and an
       inverter whose NMOS source is on NBL), so the idle pull-down has Vgs = 0. Scratch DC run at
       mos_fs 120 C with NBL at -0.28 V (deck not kept): 2.46 uA into NBL before, 0.81 uA after
       with the inverter NMOS at 0.15 um, 0.59 uA at 0.2 um, the width now in the design file.
       Not mended in libas_nbl_drv: a second inverter that takes the switch's gate to NBL was tried
       in a scratch deck and halved the trough (-131.5 against -257.8 mV at mos_fs 120 C), because
       the gate's charge goes into NBL. What is left is mostly the off cells' pass gates. Scratch
       runs of the boost hold case at fs_hot (ideal sources, not kept): 15.0 mV lost as built,
       6.9 mV with the word lines at -0.6 V, 10.8 mV with those word lines and the switch's gate
       also driven to -0.4 V during the boost.
     - ``test_boost_holds_until_the_word_line_falls`` (tests/test_periphery_char.py, bleed at most
       10 % of the trough): on this design, with the 8.31 fF Cboost, met at tt (6.2 mV of
       -210.0 mV, 3.0 %) and a strict listed miss at fs_hot (44.2 mV of -182.3 mV, 24.3 %), as
       ``make pytest`` prints them. With the earlier 4.1 fF Cboost the fs_hot case lost 15.0 mV of
       -125.6 mV. Pending ``brief:periphery:boost_hold``.
   * - P-2
     - A boosted write puts VDDP minus NBL across thin-oxide sg13_lv devices: the active pull-down
       and the idle pull inverter in libas_write_drv, the column mux's NMOS and the written cell's
       pass gate. That is about 1.56 V in the NBL driver's characterisation (NBL -359.1 mV at tt,
       ``make pytest``) and 1.39 to 1.42 V on the block (NBL[3] -190.0 to -215.3 mV, the static
       bench with writes through the bypass, ``doc/studies/rw``, commit 92affa1).
     - medium
     - None yet. The negative bitline brings this by its nature (the reference's section 3.3). The
       kit's limit on the voltage across an sg13_lv device was not read here (the SG13G2 Process
       Specification was not opened), and signoff does not check voltages across devices.
     - Not covered. Pending ``brief:device:boost_stress``.
   * - P-3
     - Libas architecture, section 2a, estimated C_WL at about 7.5 fF and the reservoir at about 18 fF. The
       extraction gave 30 to 33 fF of word line (22.2 fF of it the cells' wiring) and about 30 fF
       on the rail from the 16 drivers, so a 3.0 x 3.0 um reservoir landed at about 700 mV. The bit
       cell's single word-line stack (for tiling) later took C_WL to about 29 fF.
     - medium
     - The reservoir is sized from the extraction: 5.105 x 5.105 um on the first bit cell, 4.5 x
       4.5 um (31 fF at cap_typ) on the tiling one, and 5.4 um after the write trip study doubled the
       pass gates (the generator is 7.78 x 7.205 um). On the block the word line lands lower than in
       the lwl bench on the same extracted cells: WLMON reads 752 to 791 mV against 829 to 848 mV,
       and the write level is 737 to 760 mV. Sizing from the block was tried and stopped: with a
       5.8, 6.0, 6.2 or 6.5 um reservoir (and 6.6 x 5.4 um) the block's channel between the
       generator and row 0 shorts VWL to VDDP (``signoff extract``). Pending
       ``brief:lwl:reservoir_from_block``.
     - ``doc/studies/lwl_access``; the C_WL reader against a ramp's charge (tests/test_hand.py,
       1.08 of the ramp at tt); the hand equations against the lwl bench (``make test``).
   * - P-4
     - REN's rise kicks VWL about 24 mV above VDDP through P1 and N2, and RSEL's fall kicks the
       word line 10 to 14 mV above its plateau, so the peak the rows read is not the level the
       cells see for most of the access (runs on the 3.0 x 3.0 um working reservoir).
     - low
     - None: both are under 3 % of the level. The lower rows keep 270 mV to their floor, and the
       upper row reads the kick, which is the safe side.
     - ``doc/studies/ren_timing`` (its kick check); the peaks of the lwl bench.
   * - P-5
     - The boosted write misses the write-margin row on the block. A trial on the first bit cell
       left BLMON at +219 to +279 mV when the word line fell, because the cell (V_flip -7 to -122
       mV) did not flip and fed its pull-up's current into the floating NBL node
       (``doc/studies/write_path``: 13 uA into about 47 fF at tt, NBL from -106 back to +206 mV).
       With the write trip study's cell (pg 0.4 um, pu_l 0.19 um) and the 8.31 fF Cboost the cell
       flips at four corners before the boost fires, then drains the boost through its pass gate
       and pull-down, so BLMON is back at about -12 mV when the word line falls (2 ns after
       BOOST_EN) and the margin is about V_flip plus 12 mV: 29.8 to 130.0 mV. At sf_cold V_flip is
       -46.9 mV at the 744 mV write level, the cell does not flip and the margin is -209.2 mV.
     - high
     - Three attempts, recorded in the pending row: the first cell with 4.1 fF, the new cell with
       4.1 fF, the new cell with 8.31 fF. A boost 0.5 ns before RSEL falls gave 31.8 mV at fs_cold
       against 29.8 mV, so the timing is not the lever. The row needs V_flip of about 140 mV at
       every corner, which the cell reaches only with a longer pull-up than the 3.36 um column pitch
       holds (doc/studies/write_trip), or a write level at the lwl bench's, which waits for P-3. No
       limit was changed.
     - Mended by DR-21: writes bypass the lowered level. The static bench on the block
       (``signoff run``) meets the write-margin row at the five corners, 380.2 to 495.8 mV in the
       clean-clone CI of commit d1f6275 (375.1 to 460.6 mV in ``doc/studies/rw/static.txt``, commit
       92affa1). The three attempts above are kept as the record
       of the lowered-level write, now the rival.
   * - P-6
     - Two timing faults of the column periphery, seen in the block's write and read studies.
       DOUT[3] rises before SEN, because the isolation PMOS pass DLB to the latch while SEN is low:
       0.87 ns at tt in ``doc/studies/block_rate``, and up to 1.25 ns at eight of the rw bench's ten
       corners (``doc/studies/rw``). CSEL[3] fell about 0.15 ns before WLMON reached half its level
       in the write, so the bitlines were cut from the data lines while the far cell was still open
       (``doc/studies/write_path``).
     - medium
     - CSEL now falls 0.5 ns after RSEL in every write, once the word line is down (the README's
       operation table, the static and rw benches). libas_sense_amp drives DOUT through NOR(SB,
       sen_n) with a local SEN inverter, so DOUT is held at 0 while SEN = 0; the same gate is
       repeated on S so that both latch nodes carry the same load (``doc/cells/libas_sense_amp.md``).
     - The rw bench prints dout_after_sen_ns at every corner (``doc/studies/rw/corners.txt``, this
       design); ``tests/test_sense_amp.py`` checks the gate's logic and
       ``tests/test_periphery_char.py`` checks DOUT near 0 before SEN on the extracted cell.
   * - P-7
     - The data lines were not precharged. Libas architecture, section 1, has PRE_N = 0 precharge
       the bitlines and the data lines, but no device of the column periphery drove DL and DLB
       while every CSEL and WE was low, so they floated at a level set by leakage (0.23 V on DL of
       bit 0 at fs_hot, sample 22). When CSEL rose, the low data line shared its charge with the
       bitline that should stay high. In the clean-clone CI of commit 86685c3 the rw bench misread
       bit 0 of the corner word at fs_hot sample 22 (DOUT[0] 0.3 mV at the strobe), and in that of
       commit ccd295b two of the 40 samples misread a bit.
     - high
     - Data-line precharge in libas_colmux4: pre_dl and pre_dlb (0.4 um) from VDDP to DL and DLB and
       the equaliser eq_dl (0.3 um), all gated by PRE_N (``doc/cells/libas_colmux4.md``). The block
       grows by 0.80 um in height. Two fixes were weighed: these devices, or CSEL raised during the
       precharge, which changes the operation table. A reviewer given only the specification and
       Libas architecture read the second and found three high-severity gaps in it: the data line
       that a write leaves near 0 V (or that wake leaves at 0 V) needs a precharge time that the
       table does not bound, no gated bench would exercise it, and a read's CSEL left high into a
       following write writes the cell of that column. The reviewer chose the devices, which make
       the precharge row true as written. The rw bench starts from a read, so a read that follows
       a write is left to the march bench (``brief:bench:march``).
     - Project rows ``read_fails`` (acceptance corners) and ``mc_read_fails`` (the 40 fs_hot
       samples) of the rw bench (``signoff run``). On this design's sources in a build of their own,
       outside CI, the 40 samples read every bit right, sample 22 included, and the least bl_diff_mv was 1057.4 mV
       (``signoff sim`` of the rw bench at fs_hot). A scratch deck (not kept) on the extracted mux at
       ss_cold took both data lines from 0 V to within 10 mV of VDDP in 0.65 ns with 15 fF each.
   * - P-8
     - BOOST_EN's Metal3 track ran beside the write driver's DLB line, so a write of 1 missed
       nbl_undershoot.
     - high
     - A VSS Metal3 shield between them in every column group.
     - ``nbl_undershoot_w1`` (write1 bench); ``tests/test_colgroup.py``.
   * - P-9
     - BOOST_EN driven by a kit sg13g2_buf_2: the write of 1 misses nbl_undershoot at fs_hot.
     - high
     - None yet; README, Operation, requires a 100 ps edge at the pin.
     - Not covered (``brief:bench:control_drive``).

Left open by the first review and not yet covered: the sense amplifier's offset under mismatch
against the 100 mV differential (``brief:sense_amp:offset``) and the header's in-rush on wake
(``brief:header:inrush``). Whether a level set by off currents holds over a 3 ns read window is
answered by the second scheme: the access level is a capacitor ratio, and the level set by off
currents is reached only with REN held at 1.
