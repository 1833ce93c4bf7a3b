railamp 800 mV inverting step, output 0.5 V to 1.3 V and back
.include ../spice/railamp.spice
.include fixture.spice
vin_src vin_src 0 pwl(0 1.3 500n 1.3 502n 0.5 3000n 0.5 3002n 1.3)
vlink fb inn 0
.options reltol=1e-5 abstol=1e-13 chgtol=1e-16 method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vin_src) v(xdut.out1) i(vload)
tran 0.2n 5500n 0 0.2n
wrdata step.txt v(out) v(vin_src) v(xdut.out1) i(vload)
.endc
.end
