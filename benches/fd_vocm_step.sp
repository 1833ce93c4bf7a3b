railamp_fd step of vocm from 0.9 V to 1.0 V and back through its 1 kOhm, inputs held
.include ../spice/railamp_fd.spice
.include fd_fixture.spice
vip_src vip_src 0 dc 0.9
vin_src vin_src 0 dc 0.9
vlinkp fbp inn 0
vlinkn fbn inp 0
.options reltol=1e-5 abstol=1e-13 chgtol=1e-16 method=gear

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames

* plateaus of 10 us, because the common-mode loop has a time constant near 1.5 us
alter @vocm_src[pwl] = [ 0 0.9 3u 0.9 3.002u 1.0 13u 1.0 13.002u 0.9 ]
save v(outp) v(outn) v(vocm_src) v(vocm)
tran 1n 23u 0 1n
wrdata vocm.txt v(outp) v(outn) v(vocm_src) v(vocm)
.endc
.end
