railamp input-referred noise
.include ../spice/railamp.spice
.include fixture.spice
vin_src vin_src 0 dc 0.9
vlink fb inn 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter vinp ac = 1
ac dec 10 1e5 1e7
wrdata gain.txt v(out)
alter vinp ac = 0
noise v(out) vinp dec 10 1e5 1e7 1
setplot noise1
wrdata noise.txt all
.endc
.end
