railamp loop gain of each compensation branch, double injection where it leaves out and gp
.include fixture.spice

* spice/railamp.spice with a probe at the driven end of each branch
.subckt railamp vdd vss inp inn out ibias
xbias vdd vss ibias vbn vbp vbs vbpl railamp_bias
xs1 vdd vss inp inn out1 out1d fb_p fb_n vbn vbs railamp_stage1
xs2 vdd vss out1 out1d gp vbn railamp_stage2
xs3 vdd vss gp gn out vbn ibias vbp vbpl railamp_stage3
xcomp vss cc1_in cc2_in fb_p fb_n railamp_comp
vcc1 out cc1_in dc 0 ac 0
icc1 0 cc1_in dc 0 ac 0
vcc2 gp cc2_in dc 0 ac 0
icc2 0 cc2_in dc 0 ac 0

.ends

vin_src vin_src 0 dc 0.9
vlink fb inn 0

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames

* cc1 branch from out
alter v.xdut.vcc1 ac = 1
ac dec 40 1 1e9
wrdata branch_cc1_v.txt v(xdut.cc1_in) v(out) i(v.xdut.vcc1)
alter v.xdut.vcc1 ac = 0
alter i.xdut.icc1 ac = 1
ac dec 40 1 1e9
wrdata branch_cc1_i.txt v(xdut.cc1_in) v(out) i(v.xdut.vcc1)
alter i.xdut.icc1 ac = 0

* cc2 branch from gp
alter v.xdut.vcc2 ac = 1
ac dec 40 1 1e9
wrdata branch_cc2_v.txt v(xdut.cc2_in) v(xdut.gp) i(v.xdut.vcc2)
alter v.xdut.vcc2 ac = 0
alter i.xdut.icc2 ac = 1
ac dec 40 1 1e9
wrdata branch_cc2_i.txt v(xdut.cc2_in) v(xdut.gp) i(v.xdut.vcc2)
.endc
.end
