railamp_fd differential open-loop gain from the closed gain of -1 loops
.include ../spice/railamp_fd.spice
.include fd_fixture.spice
vip_src vip_src 0 dc 0.9 ac 0.5
vin_src vin_src 0 dc 0.9 ac -0.5
vlinkp fbp inn 0
vlinkn fbn inp 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1 1e9
wrdata fd_ac.txt v(outp) v(outn) v(inp) v(inn)
.endc
.end
