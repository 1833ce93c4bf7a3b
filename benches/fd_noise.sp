railamp_fd differential input-referred noise
.include ../spice/railamp_fd.spice
.include fd_fixture.spice
vip_src vip_src 0 dc 0.9
vin_src vin_src 0 dc 0.9
vlinkn fbn inp 0

* the noise input is a source in series with inn, so the gain to the
* differential output is the noise gain of the loop
vlinkp fbp inn dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter vlinkp ac = 1
ac dec 10 1e5 1e7
let vdiff = v(outp) - v(outn)
wrdata gain.txt vdiff
alter vlinkp ac = 0
noise v(outp,outn) vlinkp dec 10 1e5 1e7 1
setplot noise1
wrdata noise.txt all
.endc
.end
