railamp full-swing inverting step, output 0.3 V to vdd - 0.3 V and back, 50 pF
.include ../spice/railamp.spice
.include fixture.spice

* out = 1.8 V - vin, so the input runs between 1.5 V and 2.1 V - vdd
.param vin_low = {2.1 - vdd}
vin_src vin_src 0 pwl(0 1.5 500n 1.5 502n {vin_low} 3500n {vin_low} 3502n 1.5)
vlink fb inn 0
.options reltol=1e-5 abstol=1e-13 chgtol=1e-16 method=gear

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
save v(out) v(vin_src) v(xdut.out1) i(vload)
tran 0.5n 6500n 0 0.5n
wrdata step.txt v(out) v(vin_src) v(xdut.out1) i(vload)
.endc
.end
