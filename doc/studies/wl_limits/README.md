# Limits of the word line's access level

The lwl bench's project rows bound the word line's peak in an access from both sides. Both bounds
are derived here once and are never eased afterwards.

## Lower bound: enough read current for the bl_diff row

The bl_diff row asks for 100 mV of bitline differential 3 ns after the word line rises. The cell
that reads discharges its bitline together with everything the bitline is joined to during a read:
16 cells, the column's precharge and its side of the 4:1 mux, and the data line (the mux's DL side,
the sense amplifier's input and the write driver). The read current must therefore be at least
C_read x 100 mV / 3 ns. We take the current with the bitline already 100 mV below VDD, so it is the
least current of the window.

`derive.py` extracts the cells with `signoff extract`, sums the wiring and the junctions at 0 V on
that path with the project's CBL reader (`libas.measure.cbl`), and sweeps the word line of one
extracted bit cell holding Q = 0 at each acceptance corner of the bl_diff row. Its output is
`derive.txt`:

| corner | level for 0.852 uA (mV) |
|---|---|
| tt | 474.7 |
| fs_cold | 477.7 |
| fs_hot | 369.0 |
| sf_cold | 553.4 |
| sf_hot | 449.9 |

C_read is 25.57 fF, so the current is 0.852 uA. The highest level, at sf_cold, rounded up to
10 mV gives the rows `wl_first` and `wl_steady` their minimum of 560 mV at every corner they run,
ss_cold included. The bound ignores the word line's rise, the sense amplifier's offset and
mismatch, so it is a floor, not a design target.

## Upper bound at the fs corners: the assist must lower the word line

Read stability is worst at mos_fs, so the assist matters most there. The design's target access
level is 850 mV, a drop of 350 mV from VDDP. The row `wl_first_fs` asks that at least half of that
drop is delivered at fs_cold and fs_hot: the first access's peak must stay at or below
850 + 350 / 2 = 1025 mV. A word line at full VDDP (the diode stack shorted) fails it.

## Wake: room inside the wake_to_read row

The wake_to_read row gives 10 ns from SLEEP falling to DOUT settled. A read after wake needs the
REN set-up and the word line's rise (0.5 ns together in the lwl bench's cycle), 3 ns of bitline
development (the bl_diff row) and 1.5 ns for the sense amplifier to bring DOUT within 5 % of its
rail (the limit of the periphery characterisation). That leaves 5.0 ns for the rail, so the row
`vwl_wake` asks that VWL is within 10 mV of VDDP at most 5.0 ns after SLEEP falls.

Run: `.venv/bin/python doc/studies/wl_limits/derive.py` on the design file of this commit (4 s on
one core). Not run: mismatch, and the read current with the word line still rising.
