* block_rate {{ variant.name }}: read of the corner word, then a boosted write of its inverse, extracted libas_sram16x16 at tt
{% for line in header %}
{{ line }}
{% endfor %}
.include {{ netlist }}
{% if variant.klu %}
.options klu
{% endif %}
{% if variant.options %}
.options {{ variant.options }}
{% endif %}

vdd vdd 0 {vdd}

* Read cycle, then the write cycle 10 ns later
vpre pre_n 0 {{ pulse([read.access, read.end, write.access, write.end]) }}
vren ren 0 {{ pulse([read.access, read.end, write.access, write.end]) }}
vrsel rsel15 0 {{ pulse([read.rsel_rise, read.rsel_fall, write.rsel_rise, write.rsel_fall]) }}
vcsel csel3 0 {{ pulse([read.rsel_rise, read.rsel_fall, write.rsel_rise, write.rsel_fall]) }}
vsen sen 0 {{ pulse([read.sen_rise, read.end]) }}
vwe we 0 {{ pulse([write.access, write.end]) }}
vboost boost_en 0 {{ pulse([write.boost_rise, write.end]) }}
vdin din 0 0

* Bus pins get plain node names because the control language reads v(dout[3]) as an index.
xdut {{ ports | join(" ") }} libas_sram16x16

* Stored data
* The corner word (columns 3, 7, 11, 15 of row 15) holds 1 and its half-selected neighbours hold 0.
* Rows 0 to 14 hold 1, whose pass gates leak most into a boosted bitline.
{% for row, col, q in cells %}
.ic v(xdut.q_{{ row }}_{{ col }})={{ "{vdd}" if q else "0" }} v(xdut.qb_{{ row }}_{{ col }})={{ "0" if q else "{vdd}" }}
{% endfor %}
{% if variant.nodeset %}
{% for row, col, q in cells %}
.nodeset v(xdut.q_{{ row }}_{{ col }})={{ "{vdd}" if q else "0" }} v(xdut.qb_{{ row }}_{{ col }})={{ "0" if q else "{vdd}" }}
{% endfor %}
{% endif %}
{% if variant.save_probes %}

.save v(wlmon) v(blmon) v(blbmon) v(sen) v(dout3)
{% for col in range(16) %}
.save v(xdut.q_15_{{ col }}) v(xdut.qb_15_{{ col }})
{% endfor %}
{% endif %}

.control
{% if variant.optran %}
optran {{ variant.optran }}
{% endif %}
tran {{ variant.step }} {{ stop }}n 0 {{ variant.step }}{{ " uic" if variant.uic else "" }}

* Row 15 as the operating point left it
let ic_wrong = 0
let ic_dev = 0
{% for col in range(16) %}
let q_start = v(xdut.q_15_{{ col }})[0]
let qb_start = v(xdut.qb_15_{{ col }})[0]
let ic_wrong = ic_wrong + ((q_start gt qb_start) ne {{ start[col] }})
let dev = abs(q_start - {{ vdd if start[col] else 0 }}) + abs(qb_start - {{ 0 if start[col] else vdd }})
let ic_dev = (dev gt ic_dev) * dev + (dev le ic_dev) * ic_dev
{% endfor %}
let ic_dev_mv = ic_dev * 1000

* Read
meas tran wl_peak max v(wlmon) from={{ read.access }}n to={{ read.end + 1 }}n
let wl_half = wl_peak / 2
meas tran t_wl_half when v(wlmon)=$&wl_half rise=1 from={{ read.access }}n
let t_strobe = t_wl_half + 3e-9
meas tran bl_strobe find v(blmon) at=$&t_strobe
meas tran blb_strobe find v(blbmon) at=$&t_strobe
meas tran t_sen when v(sen)={{ half }} rise=1
* DOUT can rise before SEN, so its first rise is taken and the figure is signed.
meas tran t_dout when v(dout3)={{ half }} rise=1

* Write
meas tran bl_low min v(blmon) from={{ write.access }}n to={{ stop }}n

* State at the end
* The last point is read by index, because a meas at the stop time can fall just outside the run.
let last = length(time) - 1
let q_last = v(xdut.q_15_15)[last]
let qb_last = v(xdut.qb_15_15)[last]
let row_wrong = 0
{% for col in range(15) %}
let row_wrong = row_wrong + ((v(xdut.q_15_{{ col }})[last] gt v(xdut.qb_15_{{ col }})[last]) ne {{ end[col] }})
{% endfor %}

let wl_read_mv = wl_peak * 1000
let bl_write_mv = bl_low * 1000
let bl_diff_mv = (bl_strobe - blb_strobe) * 1000
let dout_ns = (t_dout - t_sen) * 1e9
let q_end_v = q_last
let qb_end_v = qb_last
wrdata probes.txt v(wlmon) v(blmon) v(blbmon) v(sen) v(dout3) v(xdut.q_15_15) v(xdut.qb_15_15)
* One print each, so that a figure that cannot be made leaves the others
print wl_read_mv
print bl_write_mv
print bl_diff_mv
print dout_ns
print q_end_v
print qb_end_v
print row_wrong
print ic_wrong
print ic_dev_mv
rusage all
.endc
.end
