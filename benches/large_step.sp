railamp large output steps, both edges, parametric load
.include ../spice/railamp.spice

* gain of -1 fixture with the load as a parameter
.param vstep=0.4 cload=50p
vdd vdd 0 {vdd}
vinp inp_src 0 0.9
xrinp inp_src inp 0 sky130_fd_pr__res_high_po w=1.41 l=3.13 mult=1 m=1
xrin vin_src fb 0 sky130_fd_pr__res_high_po w=1.41 l=85.6 mult=1 m=1
xrf fb out 0 sky130_fd_pr__res_high_po w=1.41 l=85.6 mult=1 m=1
cload out 0 {cload}
ibias 0 ibias 10u
xdut vdd 0 inp inn out ibias railamp
vlink fb inn 0

* input low first, so the output falls at 1 us and rises at 10.5 us
vin_src vin_src 0 pwl(0 {0.9-vstep/2} 1u {0.9-vstep/2} 1.002u {0.9+vstep/2} 10.5u {0.9+vstep/2} 10.502u {0.9-vstep/2})

* reltol stays at 1e-5, because at 1e-4 the 800 mV rising edge at tt dips
* back after reaching its level, which runs at 1e-5 and 1e-6 do not show.
* abstol and chgtol keep their defaults, because the step bench's tighter
* values double the time of a run that oscillates.
.options reltol=1e-5 method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vin_src) v(xdut.out1)
tran 1n 20u 0 5n
meas tran out1_min_v min v(xdut.out1) from=1u to=20u
meas tran out1_max_v max v(xdut.out1) from=1u to=20u
linearize v(out) v(vin_src)
wrdata large_step.txt v(out) v(vin_src)
.endc
.end
