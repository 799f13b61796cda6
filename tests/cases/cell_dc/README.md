# Cases of libas.measure.cell_dc

Written by hand for tests/test_cell_dc.py in the form of the files that `signoff sim` leaves in a
static run's folder: `run.sp` (its header: the kit's libraries, seed, temperature, vdd, then
`.include cells.spice`) and `cells.spice` (the extracted cells; here a short stand-in netlist). The
`.lib` paths are not read by these cases, only kept. The `bad_*` files are inputs that must fail.
