railamp open-loop gain from the gain of -1 loop
.include ../spice/railamp.spice
.include fixture.spice
vin_src vin_src 0 dc 0.9 ac 1
vlink fb inn 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1 1e9
wrdata ac.txt v(out) v(inp) v(inn)
.endc
.end
