# Listed misses

A listed miss is a fault that the tests do not catch. It stays open here with its reason.

## Mutants of the measurement code

At review, a mutation score of `libas/measure` was run (seed 20261223, 40 single-point mutants:
a comparison or arithmetic operator swapped, min and max swapped, or a number doubled), with
`test_snm.py`, `test_wave.py`, `test_cbl.py` and `test_oplog.py` as the tests. We tried every
mutant of that kind on the lines of its survivors, one at a time, on a scratch copy of the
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

## Cases that fail

Each is marked xfail in its test, so pytest lists it in its summary (`make test`) without failing
CI, and each has its row in `signoff/pending`.

| Test | What misses | Figure (make test, 2026-12-23) | Pending row |
| --- | --- | --- | --- |
| `test_boost_holds_until_the_word_line_falls[fs_hot]` (tests/test_periphery_char.py) | BL0 keeps at least 90 % of its trough until the word line would fall | 47.0 mV lost of -196.2 mV, 23.9 % | `brief:periphery:boost_hold` |

## Planted faults

| fault | row it should fail | what the clean design gives | under the fault | run |
|---|---|---|---|---|
| pass_gate_doubled_snm (`tests/faults/pass_gate_doubled.patch`) | read_snm_fs_hot (the read_snm row at fs_hot), at least 120 mV | 300.7 mV at fs_hot (reduced block, the study "CI budget") | 306.6 mV at fs_hot | `signoff sim signoff/sram16x16.toml static --corner fs_hot -D block_netlist= -D trim_netlist=` on a patched copy of this design (Magic's netlist of the faulted block), outside CI |

The static bench reads the faulted block's WLMON. The doubled pass gates (0.8 um) load the word line
so much that it lands at 649 mV against 762 mV clean, and the lower read level more than makes up
for the stronger pass gates: read SNM rises. The row cannot catch this fault. The same patch is
caught by lvs (its second entry). The cell is not weakened to make the SNM entry catch it (DR-16).

In CI the entry does not reach a simulation: its build runs `libas reduce`, whose `signoff extract`
refuses a layout that does not match its schematic, so signoff reports the entry as not caught
(`signoff/pending`, a 'tool:' row). The figures above are from the run outside CI.
