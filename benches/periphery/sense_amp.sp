* sense_amp: libas_sense_amp resolves a 50 mV differential on DL and DLB; corner {{ corner.name }}; DL {{ 'higher' if dl_high else 'lower' }}
* Jinja2 template, rendered by tests/test_periphery_char.py with the corner and the extracted netlist.
{{ corner.header() }}
.include {{ netlists.libas_sense_amp }}
.options itl1=500

* Stimulus: the data lines held VDDP and VDDP - 50 mV (DL {{ 'higher' if dl_high else 'lower' }}); SEN rises at 1 ns.
vddp vddp 0 {vdd}
vdl dl 0 {{ '{vdd}' if dl_high else '{vdd-0.05}' }}
vdlb dlb 0 {{ '{vdd-0.05}' if dl_high else '{vdd}' }}
vsen sen 0 pwl(0 0 1n 0 1.05n {vdd})
xsa dl dlb sen dout vddp 0 libas_sense_amp
.control
tran 5p 3n
meas tran dout_at find v(dout) at=2.5n
let dout_v = dout_at
print dout_v
.endc
.end
