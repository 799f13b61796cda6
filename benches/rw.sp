* rw: a read of the corner word of libas_sram16x16, then a bypassed, boosted write of its inverse
* A pseudo-transient op ignores .ic, and libas.measure.oplog refuses such a log.
* Step control: ngspice's truncation-error control sets the step, with trtol 1, up to 200 ps (the
* static and write1 benches take up to 50 ps). Against a forced 10 ps step at tt and fs_hot every
* figure stays within 2 mV and 2 ps (doc/studies/rw, step.txt).
.options klu noopiter trtol=1
.param vdd=1.2

vdd vdd 0 {vdd}

* Read, then a write one 10 ns cycle later
* The operating point is the precharged state. Edges take 100 ps. Read: REN and PRE_N rise at
* 1 ns, RSEL[15] and CSEL[3] are up from 1.5 to 5.5 ns, SEN from 4.5 to 6 ns, REN falls at 6 ns.
* Write: PRE_N and WE rise at 11 ns with REN held at 0 (bypass), RSEL[15] is up from 11.5 to
* 15.5 ns, BOOST_EN from 13.5 ns; CSEL[3], BOOST_EN, WE and PRE_N fall at 16 ns, once the word
* line is down. The run ends after 2 ns of precharge.
vpre pre_n 0 pwl(0 0 0.95n 0 1.05n {vdd} 5.95n {vdd} 6.05n 0 10.95n 0 11.05n {vdd} 15.95n {vdd} 16.05n 0)
vren ren 0 pwl(0 0 0.95n 0 1.05n {vdd} 5.95n {vdd} 6.05n 0)
vrsel rsel15 0 pwl(0 0 1.45n 0 1.55n {vdd} 5.45n {vdd} 5.55n 0 11.45n 0 11.55n {vdd} 15.45n {vdd} 15.55n 0)
vcsel csel3 0 pwl(0 0 1.45n 0 1.55n {vdd} 5.45n {vdd} 5.55n 0 11.45n 0 11.55n {vdd} 15.95n {vdd} 16.05n 0)
vsen sen 0 pwl(0 0 4.45n 0 4.55n {vdd} 5.95n {vdd} 6.05n 0)
vwe we 0 pwl(0 0 10.95n 0 11.05n {vdd} 15.95n {vdd} 16.05n 0)
vboost boost_en 0 pwl(0 0 13.45n 0 13.55n {vdd} 15.95n {vdd} 16.05n 0)

* The corner word holds 1 and is written with 0.
vdin din 0 0

* The block
* Bus pins get nodes of the deck's own, because the control language reads v(rsel[0]) as an index.
xdut vdd 0 0
+ rsel15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ csel3 0 0 0
+ pre_n ren we boost_en sen
+ din din din din
+ dout3 dout2 dout1 dout0
+ vwl nbl3 nbl2 nbl1 nbl0 wlmon blmon blbmon
+ libas_sram16x16

* Stored data
* Rows 0 to 14 hold Q = 1, the data whose pass gates leak most from a boosted BL. In row 15 the
* corner word (columns 3, 7, 11 and 15) holds 1 and its twelve half-selected cells hold 0.
.ic v(xdut.q_0_0)={vdd} v(xdut.qb_0_0)=0 v(xdut.q_0_1)={vdd} v(xdut.qb_0_1)=0 v(xdut.q_0_2)={vdd} v(xdut.qb_0_2)=0 v(xdut.q_0_3)={vdd} v(xdut.qb_0_3)=0
.ic v(xdut.q_0_4)={vdd} v(xdut.qb_0_4)=0 v(xdut.q_0_5)={vdd} v(xdut.qb_0_5)=0 v(xdut.q_0_6)={vdd} v(xdut.qb_0_6)=0 v(xdut.q_0_7)={vdd} v(xdut.qb_0_7)=0
.ic v(xdut.q_0_8)={vdd} v(xdut.qb_0_8)=0 v(xdut.q_0_9)={vdd} v(xdut.qb_0_9)=0 v(xdut.q_0_10)={vdd} v(xdut.qb_0_10)=0 v(xdut.q_0_11)={vdd} v(xdut.qb_0_11)=0
.ic v(xdut.q_0_12)={vdd} v(xdut.qb_0_12)=0 v(xdut.q_0_13)={vdd} v(xdut.qb_0_13)=0 v(xdut.q_0_14)={vdd} v(xdut.qb_0_14)=0 v(xdut.q_0_15)={vdd} v(xdut.qb_0_15)=0
.ic v(xdut.q_1_0)={vdd} v(xdut.qb_1_0)=0 v(xdut.q_1_1)={vdd} v(xdut.qb_1_1)=0 v(xdut.q_1_2)={vdd} v(xdut.qb_1_2)=0 v(xdut.q_1_3)={vdd} v(xdut.qb_1_3)=0
.ic v(xdut.q_1_4)={vdd} v(xdut.qb_1_4)=0 v(xdut.q_1_5)={vdd} v(xdut.qb_1_5)=0 v(xdut.q_1_6)={vdd} v(xdut.qb_1_6)=0 v(xdut.q_1_7)={vdd} v(xdut.qb_1_7)=0
.ic v(xdut.q_1_8)={vdd} v(xdut.qb_1_8)=0 v(xdut.q_1_9)={vdd} v(xdut.qb_1_9)=0 v(xdut.q_1_10)={vdd} v(xdut.qb_1_10)=0 v(xdut.q_1_11)={vdd} v(xdut.qb_1_11)=0
.ic v(xdut.q_1_12)={vdd} v(xdut.qb_1_12)=0 v(xdut.q_1_13)={vdd} v(xdut.qb_1_13)=0 v(xdut.q_1_14)={vdd} v(xdut.qb_1_14)=0 v(xdut.q_1_15)={vdd} v(xdut.qb_1_15)=0
.ic v(xdut.q_2_0)={vdd} v(xdut.qb_2_0)=0 v(xdut.q_2_1)={vdd} v(xdut.qb_2_1)=0 v(xdut.q_2_2)={vdd} v(xdut.qb_2_2)=0 v(xdut.q_2_3)={vdd} v(xdut.qb_2_3)=0
.ic v(xdut.q_2_4)={vdd} v(xdut.qb_2_4)=0 v(xdut.q_2_5)={vdd} v(xdut.qb_2_5)=0 v(xdut.q_2_6)={vdd} v(xdut.qb_2_6)=0 v(xdut.q_2_7)={vdd} v(xdut.qb_2_7)=0
.ic v(xdut.q_2_8)={vdd} v(xdut.qb_2_8)=0 v(xdut.q_2_9)={vdd} v(xdut.qb_2_9)=0 v(xdut.q_2_10)={vdd} v(xdut.qb_2_10)=0 v(xdut.q_2_11)={vdd} v(xdut.qb_2_11)=0
.ic v(xdut.q_2_12)={vdd} v(xdut.qb_2_12)=0 v(xdut.q_2_13)={vdd} v(xdut.qb_2_13)=0 v(xdut.q_2_14)={vdd} v(xdut.qb_2_14)=0 v(xdut.q_2_15)={vdd} v(xdut.qb_2_15)=0
.ic v(xdut.q_3_0)={vdd} v(xdut.qb_3_0)=0 v(xdut.q_3_1)={vdd} v(xdut.qb_3_1)=0 v(xdut.q_3_2)={vdd} v(xdut.qb_3_2)=0 v(xdut.q_3_3)={vdd} v(xdut.qb_3_3)=0
.ic v(xdut.q_3_4)={vdd} v(xdut.qb_3_4)=0 v(xdut.q_3_5)={vdd} v(xdut.qb_3_5)=0 v(xdut.q_3_6)={vdd} v(xdut.qb_3_6)=0 v(xdut.q_3_7)={vdd} v(xdut.qb_3_7)=0
.ic v(xdut.q_3_8)={vdd} v(xdut.qb_3_8)=0 v(xdut.q_3_9)={vdd} v(xdut.qb_3_9)=0 v(xdut.q_3_10)={vdd} v(xdut.qb_3_10)=0 v(xdut.q_3_11)={vdd} v(xdut.qb_3_11)=0
.ic v(xdut.q_3_12)={vdd} v(xdut.qb_3_12)=0 v(xdut.q_3_13)={vdd} v(xdut.qb_3_13)=0 v(xdut.q_3_14)={vdd} v(xdut.qb_3_14)=0 v(xdut.q_3_15)={vdd} v(xdut.qb_3_15)=0
.ic v(xdut.q_4_0)={vdd} v(xdut.qb_4_0)=0 v(xdut.q_4_1)={vdd} v(xdut.qb_4_1)=0 v(xdut.q_4_2)={vdd} v(xdut.qb_4_2)=0 v(xdut.q_4_3)={vdd} v(xdut.qb_4_3)=0
.ic v(xdut.q_4_4)={vdd} v(xdut.qb_4_4)=0 v(xdut.q_4_5)={vdd} v(xdut.qb_4_5)=0 v(xdut.q_4_6)={vdd} v(xdut.qb_4_6)=0 v(xdut.q_4_7)={vdd} v(xdut.qb_4_7)=0
.ic v(xdut.q_4_8)={vdd} v(xdut.qb_4_8)=0 v(xdut.q_4_9)={vdd} v(xdut.qb_4_9)=0 v(xdut.q_4_10)={vdd} v(xdut.qb_4_10)=0 v(xdut.q_4_11)={vdd} v(xdut.qb_4_11)=0
.ic v(xdut.q_4_12)={vdd} v(xdut.qb_4_12)=0 v(xdut.q_4_13)={vdd} v(xdut.qb_4_13)=0 v(xdut.q_4_14)={vdd} v(xdut.qb_4_14)=0 v(xdut.q_4_15)={vdd} v(xdut.qb_4_15)=0
.ic v(xdut.q_5_0)={vdd} v(xdut.qb_5_0)=0 v(xdut.q_5_1)={vdd} v(xdut.qb_5_1)=0 v(xdut.q_5_2)={vdd} v(xdut.qb_5_2)=0 v(xdut.q_5_3)={vdd} v(xdut.qb_5_3)=0
.ic v(xdut.q_5_4)={vdd} v(xdut.qb_5_4)=0 v(xdut.q_5_5)={vdd} v(xdut.qb_5_5)=0 v(xdut.q_5_6)={vdd} v(xdut.qb_5_6)=0 v(xdut.q_5_7)={vdd} v(xdut.qb_5_7)=0
.ic v(xdut.q_5_8)={vdd} v(xdut.qb_5_8)=0 v(xdut.q_5_9)={vdd} v(xdut.qb_5_9)=0 v(xdut.q_5_10)={vdd} v(xdut.qb_5_10)=0 v(xdut.q_5_11)={vdd} v(xdut.qb_5_11)=0
.ic v(xdut.q_5_12)={vdd} v(xdut.qb_5_12)=0 v(xdut.q_5_13)={vdd} v(xdut.qb_5_13)=0 v(xdut.q_5_14)={vdd} v(xdut.qb_5_14)=0 v(xdut.q_5_15)={vdd} v(xdut.qb_5_15)=0
.ic v(xdut.q_6_0)={vdd} v(xdut.qb_6_0)=0 v(xdut.q_6_1)={vdd} v(xdut.qb_6_1)=0 v(xdut.q_6_2)={vdd} v(xdut.qb_6_2)=0 v(xdut.q_6_3)={vdd} v(xdut.qb_6_3)=0
.ic v(xdut.q_6_4)={vdd} v(xdut.qb_6_4)=0 v(xdut.q_6_5)={vdd} v(xdut.qb_6_5)=0 v(xdut.q_6_6)={vdd} v(xdut.qb_6_6)=0 v(xdut.q_6_7)={vdd} v(xdut.qb_6_7)=0
.ic v(xdut.q_6_8)={vdd} v(xdut.qb_6_8)=0 v(xdut.q_6_9)={vdd} v(xdut.qb_6_9)=0 v(xdut.q_6_10)={vdd} v(xdut.qb_6_10)=0 v(xdut.q_6_11)={vdd} v(xdut.qb_6_11)=0
.ic v(xdut.q_6_12)={vdd} v(xdut.qb_6_12)=0 v(xdut.q_6_13)={vdd} v(xdut.qb_6_13)=0 v(xdut.q_6_14)={vdd} v(xdut.qb_6_14)=0 v(xdut.q_6_15)={vdd} v(xdut.qb_6_15)=0
.ic v(xdut.q_7_0)={vdd} v(xdut.qb_7_0)=0 v(xdut.q_7_1)={vdd} v(xdut.qb_7_1)=0 v(xdut.q_7_2)={vdd} v(xdut.qb_7_2)=0 v(xdut.q_7_3)={vdd} v(xdut.qb_7_3)=0
.ic v(xdut.q_7_4)={vdd} v(xdut.qb_7_4)=0 v(xdut.q_7_5)={vdd} v(xdut.qb_7_5)=0 v(xdut.q_7_6)={vdd} v(xdut.qb_7_6)=0 v(xdut.q_7_7)={vdd} v(xdut.qb_7_7)=0
.ic v(xdut.q_7_8)={vdd} v(xdut.qb_7_8)=0 v(xdut.q_7_9)={vdd} v(xdut.qb_7_9)=0 v(xdut.q_7_10)={vdd} v(xdut.qb_7_10)=0 v(xdut.q_7_11)={vdd} v(xdut.qb_7_11)=0
.ic v(xdut.q_7_12)={vdd} v(xdut.qb_7_12)=0 v(xdut.q_7_13)={vdd} v(xdut.qb_7_13)=0 v(xdut.q_7_14)={vdd} v(xdut.qb_7_14)=0 v(xdut.q_7_15)={vdd} v(xdut.qb_7_15)=0
.ic v(xdut.q_8_0)={vdd} v(xdut.qb_8_0)=0 v(xdut.q_8_1)={vdd} v(xdut.qb_8_1)=0 v(xdut.q_8_2)={vdd} v(xdut.qb_8_2)=0 v(xdut.q_8_3)={vdd} v(xdut.qb_8_3)=0
.ic v(xdut.q_8_4)={vdd} v(xdut.qb_8_4)=0 v(xdut.q_8_5)={vdd} v(xdut.qb_8_5)=0 v(xdut.q_8_6)={vdd} v(xdut.qb_8_6)=0 v(xdut.q_8_7)={vdd} v(xdut.qb_8_7)=0
.ic v(xdut.q_8_8)={vdd} v(xdut.qb_8_8)=0 v(xdut.q_8_9)={vdd} v(xdut.qb_8_9)=0 v(xdut.q_8_10)={vdd} v(xdut.qb_8_10)=0 v(xdut.q_8_11)={vdd} v(xdut.qb_8_11)=0
.ic v(xdut.q_8_12)={vdd} v(xdut.qb_8_12)=0 v(xdut.q_8_13)={vdd} v(xdut.qb_8_13)=0 v(xdut.q_8_14)={vdd} v(xdut.qb_8_14)=0 v(xdut.q_8_15)={vdd} v(xdut.qb_8_15)=0
.ic v(xdut.q_9_0)={vdd} v(xdut.qb_9_0)=0 v(xdut.q_9_1)={vdd} v(xdut.qb_9_1)=0 v(xdut.q_9_2)={vdd} v(xdut.qb_9_2)=0 v(xdut.q_9_3)={vdd} v(xdut.qb_9_3)=0
.ic v(xdut.q_9_4)={vdd} v(xdut.qb_9_4)=0 v(xdut.q_9_5)={vdd} v(xdut.qb_9_5)=0 v(xdut.q_9_6)={vdd} v(xdut.qb_9_6)=0 v(xdut.q_9_7)={vdd} v(xdut.qb_9_7)=0
.ic v(xdut.q_9_8)={vdd} v(xdut.qb_9_8)=0 v(xdut.q_9_9)={vdd} v(xdut.qb_9_9)=0 v(xdut.q_9_10)={vdd} v(xdut.qb_9_10)=0 v(xdut.q_9_11)={vdd} v(xdut.qb_9_11)=0
.ic v(xdut.q_9_12)={vdd} v(xdut.qb_9_12)=0 v(xdut.q_9_13)={vdd} v(xdut.qb_9_13)=0 v(xdut.q_9_14)={vdd} v(xdut.qb_9_14)=0 v(xdut.q_9_15)={vdd} v(xdut.qb_9_15)=0
.ic v(xdut.q_10_0)={vdd} v(xdut.qb_10_0)=0 v(xdut.q_10_1)={vdd} v(xdut.qb_10_1)=0 v(xdut.q_10_2)={vdd} v(xdut.qb_10_2)=0 v(xdut.q_10_3)={vdd} v(xdut.qb_10_3)=0
.ic v(xdut.q_10_4)={vdd} v(xdut.qb_10_4)=0 v(xdut.q_10_5)={vdd} v(xdut.qb_10_5)=0 v(xdut.q_10_6)={vdd} v(xdut.qb_10_6)=0 v(xdut.q_10_7)={vdd} v(xdut.qb_10_7)=0
.ic v(xdut.q_10_8)={vdd} v(xdut.qb_10_8)=0 v(xdut.q_10_9)={vdd} v(xdut.qb_10_9)=0 v(xdut.q_10_10)={vdd} v(xdut.qb_10_10)=0 v(xdut.q_10_11)={vdd} v(xdut.qb_10_11)=0
.ic v(xdut.q_10_12)={vdd} v(xdut.qb_10_12)=0 v(xdut.q_10_13)={vdd} v(xdut.qb_10_13)=0 v(xdut.q_10_14)={vdd} v(xdut.qb_10_14)=0 v(xdut.q_10_15)={vdd} v(xdut.qb_10_15)=0
.ic v(xdut.q_11_0)={vdd} v(xdut.qb_11_0)=0 v(xdut.q_11_1)={vdd} v(xdut.qb_11_1)=0 v(xdut.q_11_2)={vdd} v(xdut.qb_11_2)=0 v(xdut.q_11_3)={vdd} v(xdut.qb_11_3)=0
.ic v(xdut.q_11_4)={vdd} v(xdut.qb_11_4)=0 v(xdut.q_11_5)={vdd} v(xdut.qb_11_5)=0 v(xdut.q_11_6)={vdd} v(xdut.qb_11_6)=0 v(xdut.q_11_7)={vdd} v(xdut.qb_11_7)=0
.ic v(xdut.q_11_8)={vdd} v(xdut.qb_11_8)=0 v(xdut.q_11_9)={vdd} v(xdut.qb_11_9)=0 v(xdut.q_11_10)={vdd} v(xdut.qb_11_10)=0 v(xdut.q_11_11)={vdd} v(xdut.qb_11_11)=0
.ic v(xdut.q_11_12)={vdd} v(xdut.qb_11_12)=0 v(xdut.q_11_13)={vdd} v(xdut.qb_11_13)=0 v(xdut.q_11_14)={vdd} v(xdut.qb_11_14)=0 v(xdut.q_11_15)={vdd} v(xdut.qb_11_15)=0
.ic v(xdut.q_12_0)={vdd} v(xdut.qb_12_0)=0 v(xdut.q_12_1)={vdd} v(xdut.qb_12_1)=0 v(xdut.q_12_2)={vdd} v(xdut.qb_12_2)=0 v(xdut.q_12_3)={vdd} v(xdut.qb_12_3)=0
.ic v(xdut.q_12_4)={vdd} v(xdut.qb_12_4)=0 v(xdut.q_12_5)={vdd} v(xdut.qb_12_5)=0 v(xdut.q_12_6)={vdd} v(xdut.qb_12_6)=0 v(xdut.q_12_7)={vdd} v(xdut.qb_12_7)=0
.ic v(xdut.q_12_8)={vdd} v(xdut.qb_12_8)=0 v(xdut.q_12_9)={vdd} v(xdut.qb_12_9)=0 v(xdut.q_12_10)={vdd} v(xdut.qb_12_10)=0 v(xdut.q_12_11)={vdd} v(xdut.qb_12_11)=0
.ic v(xdut.q_12_12)={vdd} v(xdut.qb_12_12)=0 v(xdut.q_12_13)={vdd} v(xdut.qb_12_13)=0 v(xdut.q_12_14)={vdd} v(xdut.qb_12_14)=0 v(xdut.q_12_15)={vdd} v(xdut.qb_12_15)=0
.ic v(xdut.q_13_0)={vdd} v(xdut.qb_13_0)=0 v(xdut.q_13_1)={vdd} v(xdut.qb_13_1)=0 v(xdut.q_13_2)={vdd} v(xdut.qb_13_2)=0 v(xdut.q_13_3)={vdd} v(xdut.qb_13_3)=0
.ic v(xdut.q_13_4)={vdd} v(xdut.qb_13_4)=0 v(xdut.q_13_5)={vdd} v(xdut.qb_13_5)=0 v(xdut.q_13_6)={vdd} v(xdut.qb_13_6)=0 v(xdut.q_13_7)={vdd} v(xdut.qb_13_7)=0
.ic v(xdut.q_13_8)={vdd} v(xdut.qb_13_8)=0 v(xdut.q_13_9)={vdd} v(xdut.qb_13_9)=0 v(xdut.q_13_10)={vdd} v(xdut.qb_13_10)=0 v(xdut.q_13_11)={vdd} v(xdut.qb_13_11)=0
.ic v(xdut.q_13_12)={vdd} v(xdut.qb_13_12)=0 v(xdut.q_13_13)={vdd} v(xdut.qb_13_13)=0 v(xdut.q_13_14)={vdd} v(xdut.qb_13_14)=0 v(xdut.q_13_15)={vdd} v(xdut.qb_13_15)=0
.ic v(xdut.q_14_0)={vdd} v(xdut.qb_14_0)=0 v(xdut.q_14_1)={vdd} v(xdut.qb_14_1)=0 v(xdut.q_14_2)={vdd} v(xdut.qb_14_2)=0 v(xdut.q_14_3)={vdd} v(xdut.qb_14_3)=0
.ic v(xdut.q_14_4)={vdd} v(xdut.qb_14_4)=0 v(xdut.q_14_5)={vdd} v(xdut.qb_14_5)=0 v(xdut.q_14_6)={vdd} v(xdut.qb_14_6)=0 v(xdut.q_14_7)={vdd} v(xdut.qb_14_7)=0
.ic v(xdut.q_14_8)={vdd} v(xdut.qb_14_8)=0 v(xdut.q_14_9)={vdd} v(xdut.qb_14_9)=0 v(xdut.q_14_10)={vdd} v(xdut.qb_14_10)=0 v(xdut.q_14_11)={vdd} v(xdut.qb_14_11)=0
.ic v(xdut.q_14_12)={vdd} v(xdut.qb_14_12)=0 v(xdut.q_14_13)={vdd} v(xdut.qb_14_13)=0 v(xdut.q_14_14)={vdd} v(xdut.qb_14_14)=0 v(xdut.q_14_15)={vdd} v(xdut.qb_14_15)=0
.ic v(xdut.q_15_0)=0 v(xdut.qb_15_0)={vdd} v(xdut.q_15_1)=0 v(xdut.qb_15_1)={vdd} v(xdut.q_15_2)=0 v(xdut.qb_15_2)={vdd} v(xdut.q_15_3)={vdd} v(xdut.qb_15_3)=0
.ic v(xdut.q_15_4)=0 v(xdut.qb_15_4)={vdd} v(xdut.q_15_5)=0 v(xdut.qb_15_5)={vdd} v(xdut.q_15_6)=0 v(xdut.qb_15_6)={vdd} v(xdut.q_15_7)={vdd} v(xdut.qb_15_7)=0
.ic v(xdut.q_15_8)=0 v(xdut.qb_15_8)={vdd} v(xdut.q_15_9)=0 v(xdut.qb_15_9)={vdd} v(xdut.q_15_10)=0 v(xdut.qb_15_10)={vdd} v(xdut.q_15_11)={vdd} v(xdut.qb_15_11)=0
.ic v(xdut.q_15_12)=0 v(xdut.qb_15_12)={vdd} v(xdut.q_15_13)=0 v(xdut.qb_15_13)={vdd} v(xdut.q_15_14)=0 v(xdut.qb_15_14)={vdd} v(xdut.q_15_15)={vdd} v(xdut.qb_15_15)=0

* Only the probed nets are kept, to save memory on the block.
.save v(vdd) v(wlmon) v(blmon) v(blbmon) v(sen) v(rsel15) v(dout3) v(dout2) v(dout1) v(dout0)
.save v(xdut.q_15_0) v(xdut.qb_15_0) v(xdut.q_15_1) v(xdut.qb_15_1) v(xdut.q_15_2) v(xdut.qb_15_2) v(xdut.q_15_3) v(xdut.qb_15_3)
.save v(xdut.q_15_4) v(xdut.qb_15_4) v(xdut.q_15_5) v(xdut.qb_15_5) v(xdut.q_15_6) v(xdut.qb_15_6) v(xdut.q_15_7) v(xdut.qb_15_7)
.save v(xdut.q_15_8) v(xdut.qb_15_8) v(xdut.q_15_9) v(xdut.qb_15_9) v(xdut.q_15_10) v(xdut.qb_15_10) v(xdut.q_15_11) v(xdut.qb_15_11)
.save v(xdut.q_15_12) v(xdut.qb_15_12) v(xdut.q_15_13) v(xdut.qb_15_13) v(xdut.q_15_14) v(xdut.qb_15_14) v(xdut.q_15_15) v(xdut.qb_15_15)

.control
tran 10p 18n 0 200p
let half = v(vdd)[0] / 2

* Read
* The differential is taken 3 ns after WLMON crosses half of this access's own peak. The corner
* word holds 1, so BL stays high and BLB falls: BL - BLB is positive for a correct read.
meas tran wl_peak max v(wlmon) from=1n to=6n
let wl_half = wl_peak / 2
meas tran t_wl_half when v(wlmon)=$&wl_half rise=1 from=1n
let t_diff = t_wl_half + 3e-9
meas tran bl_read find v(blmon) at=$&t_diff
meas tran blb_read find v(blbmon) at=$&t_diff
let bl_diff_mv = (bl_read - blb_read) * 1000
let wl_read_mv = wl_peak * 1000

* DOUT strobed at 5.9 ns, before SEN falls; each of the four bits must read 1
meas tran dout3_s find v(dout3) at=5.9n
meas tran dout2_s find v(dout2) at=5.9n
meas tran dout1_s find v(dout1) at=5.9n
meas tran dout0_s find v(dout0) at=5.9n
let read_fails = (dout3_s lt half) + (dout2_s lt half) + (dout1_s lt half) + (dout0_s lt half)

* Access time and DOUT against SEN, on DOUT[3]
* The delay from SEN is signed, so that a DOUT that moves before SEN shows as negative. Both are
* missing when DOUT[3] never rises.
* A failed measure leaves t_dout at 0, so the two figures are left out without an error.
meas tran t_rsel when v(rsel15)=$&half rise=1
meas tran t_sen when v(sen)=$&half rise=1
let t_dout = 0
meas tran t_dout when v(dout3)=$&half rise=1

* Write
meas tran bl_low min v(blmon) from=11n to=18n
let nbl_mv = bl_low * 1000

* Cells of row 15, after the read (10.9 ns) and at the end
* A half-selected cell that is wrong at either time counts once. The last point is read by index,
* because a meas at the stop time can fall just outside the run.
let last = length(time) - 1
let flips = 0
let write_fails = 0
foreach col 0 1 2 4 5 6 8 9 10 12 13 14
  meas tran q_mid find v(xdut.q_15_$col) at=10.9n
  meas tran qb_mid find v(xdut.qb_15_$col) at=10.9n
  let wrong_mid = q_mid gt qb_mid
  let wrong_end = v(xdut.q_15_$col)[last] gt v(xdut.qb_15_$col)[last]
  let flips = flips + ((wrong_mid + wrong_end) gt 0)
end
foreach col 3 7 11 15
  let write_fails = write_fails + (v(xdut.q_15_$col)[last] gt v(xdut.qb_15_$col)[last])
end
let half_select_flips = flips

* One print each, so that a figure that cannot be made leaves the others
print nbl_mv
print bl_diff_mv
print half_select_flips
print write_fails
print read_fails
print wl_read_mv
if t_dout > 0
  let access_ns = (t_dout - t_rsel) * 1e9
  let dout_after_sen_ns = (t_dout - t_sen) * 1e9
  print access_ns
  print dout_after_sen_ns
else
  echo DOUT[3] does not rise in the read
end
.endc
.end
