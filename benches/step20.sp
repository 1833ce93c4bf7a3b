railamp 400 mV inverting step, both edges, 20 pF
.include ../spice/railamp.spice
.include fixture.spice
.param cload=20p
vin_src vin_src 0 pwl(0 0.7 100n 0.7 102n 1.1 1100n 1.1 1102n 0.7)
vlink fb inn 0
.options reltol=1e-5 abstol=1e-13 chgtol=1e-16 method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vin_src) v(xdut.out1) i(vload)
tran 0.2n 2100n 0 0.2n
wrdata step.txt v(out) v(vin_src) v(xdut.out1) i(vload)
.endc
.end
