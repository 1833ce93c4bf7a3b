railamp loop gain of the gain of -1 loop at a chosen load, double injection at inn
.include ../spice/railamp.spice

* the fixture of fixture.spice with the load as a parameter
.param cload=50p
vdd vdd 0 {vdd}
vinp inp_src 0 0.9
rinp inp_src inp 1k
rsrc vin_src vin 50
xrin vin fb 0 sky130_fd_pr__res_high_po w=1.41 l=85.6 mult=1 m=1
xrf fb out 0 sky130_fd_pr__res_high_po w=1.41 l=85.6 mult=1 m=1
cload out 0 {cload}
ibias 0 ibias 10u
rbias ibias 0 10meg
xdut vdd 0 inp inn out ibias railamp

vin_src vin_src 0 dc 0.9
vprobe fb inn dc 0 ac 1
iprobe 0 inn dc 0 ac 0

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
ac dec 40 1 1e9
wrdata loop_v.txt v(inn) v(fb) i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1 1e9
wrdata loop_i.txt v(inn) v(fb) i(vprobe)
.endc
.end
