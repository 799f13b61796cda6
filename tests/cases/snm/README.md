# Butterfly cases for tests/test_snm.py

Every `.txt` file in this folder and its subfolders is written by `make_cases.py`:

    python tests/cases/snm/make_cases.py

None comes from a simulation. The curves are built in `make_cases.py` from ideal step inverters
and tanh inverters; `tests/test_snm.py::test_case_files_match_generator` fails if a file here
differs from what the generator writes.

Layout: that of ngspice-45 `wrdata FILE v(qb_a) v(q_b)` with `wr_singlescale` off, checked on
ngspice-45 with a DC sweep of two made-up nodes. One line per sweep point, no header, four
columns `s  QB(Q=s)  s  Q(QB=s)` in volts, each value printed as `% .8e` followed by one space.
The files carry no comments because wrdata writes none and the reader takes none.

| File | What it is |
| --- | --- |
| `hand_steps.txt` | Step inverters, hand-derived lobes 451.109 mV and 400.924 mV (derivation in the test) |
| `hand_steps_swapped.txt` | The same with curve 1 and curve 2 exchanged |
| `limit_121mv.txt`, `limit_119mv.txt` | Step inverters built for an SNM of 121.000 mV and 119.000 mV |
| `monostable.txt` | Step inverters that cross once: the Q-low state is gone |
| `tanh_unequal.txt`, `tanh_unequal_swapped.txt` | Read-like tanh pair with unequal gains and switching points, and its swap |
| `static/butterfly_{read,hold,unassisted}.txt` | A run folder for `libas.measure.static_post` |
| `static/bitline_sweep.txt` | The write sweep of that run folder: BL from 1.2 V down to -0.6 V, Q and QB in the same four-column layout, the cell flipping between 0.105 V and 0.100 V (V_flip 103.527 mV, derived in `tests/test_static_post.py`) |
| `bad/*.txt` | One fault each: empty, blank lines, truncated line, garbled field, three columns (`wr_singlescale` set), header (`wr_vecnames` set), repeated point, descending sweep, NaN, sweep columns that differ, nine points, a curve that rises |
