railamp_fd full-swing differential step, each output 0.3 V to vdd - 0.3 V in antiphase and back, 50 pF a side
.include ../spice/railamp_fd.spice
.include fd_fixture.spice

* vocm is set to vdd / 2 below, so that both outputs reach 0.3 V and vdd - 0.3 V
* with the common mode at vocm. The inputs then swing about 1.8 V - vdd / 2,
* which keeps inp and inn at 0.9 V. The plateaus are 6 us long because the
* edges knock the common mode, whose loop has a time constant near 1.5 us.
.param vin_low = {2.1 - vdd}
vip_src vip_src 0 pwl(0 {vin_low} 3u {vin_low} 3.002u 1.5 9u 1.5 9.002u {vin_low})
vin_src vin_src 0 pwl(0 1.5 3u 1.5 3.002u {vin_low} 9u {vin_low} 9.002u 1.5)
vlinkp fbp inn 0
vlinkn fbn inp 0
.options reltol=1e-5 abstol=1e-13 chgtol=1e-16 method=gear

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
let half_supply = @vdd[dc] / 2
alter vocm_src dc = $&half_supply
save v(outp) v(outn) v(vip_src) v(vin_src) v(vocm) v(xdut.out1p) v(xdut.out1n) i(vloadp) i(vloadn)
save @m.xdut.xs2a.xm2t0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs2a.xm2t0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xs2b.xm2t0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs2b.xm2t0.msky130_fd_pr__nfet_01v8[vdsat]
tran 0.5n 15u 0 0.5n

* saturation margin of each stage-2 tail
let tail2a = @m.xdut.xs2a.xm2t0.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xs2a.xm2t0.msky130_fd_pr__nfet_01v8[vdsat]
let tail2b = @m.xdut.xs2b.xm2t0.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xs2b.xm2t0.msky130_fd_pr__nfet_01v8[vdsat]
wrdata step.txt v(outp) v(outn) v(vip_src) v(vin_src) v(vocm) v(xdut.out1p) v(xdut.out1n) i(vloadp) i(vloadn) tail2a tail2b
.endc
.end
