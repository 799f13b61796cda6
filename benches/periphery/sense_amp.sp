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
wrdata sense_amp.txt v(dout) v(sen)
* A second reading of DOUT, by ngspice: 1.5 ns after SEN's 50 % point.
* Levels are filled in by the template: in .control, {vdd} would be read as node vdd.
meas tran t_sen_half when v(sen)={{ '%g' % (corner.vdd / 2) }} rise=1
let t_strobe = t_sen_half + 1.5e-9
meas tran dout_at find v(dout) at=$&t_strobe
let dout_v = dout_at
print dout_v
.endc
.end
