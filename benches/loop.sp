railamp loop gain of the gain of -1 loop, double injection at inn
.include ../spice/railamp.spice
.include fixture.spice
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
