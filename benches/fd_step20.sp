railamp_fd differential step, each output 0.7 V to 1.1 V in antiphase, both edges, 20 pF a side
.include ../spice/railamp_fd.spice
.include fd_fixture.spice
.param cload=20p

* outp = 1.8 V - vip and outn = 1.8 V - vin, and the first edge waits 3 us for the common mode
vip_src vip_src 0 pwl(0 0.7 3u 0.7 3.002u 1.1 4u 1.1 4.002u 0.7)
vin_src vin_src 0 pwl(0 1.1 3u 1.1 3.002u 0.7 4u 0.7 4.002u 1.1)
vlinkp fbp inn 0
vlinkn fbn inp 0
.options reltol=1e-5 abstol=1e-13 chgtol=1e-16 method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(vip_src) v(vin_src) v(vocm) v(xdut.out1p) v(xdut.out1n) i(vloadp) i(vloadn)
save @m.xdut.xs2a.xm2t0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs2a.xm2t0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xs2b.xm2t0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs2b.xm2t0.msky130_fd_pr__nfet_01v8[vdsat]
tran 0.2n 5u 0 0.2n

* saturation margin of each stage-2 tail
let tail2a = @m.xdut.xs2a.xm2t0.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xs2a.xm2t0.msky130_fd_pr__nfet_01v8[vdsat]
let tail2b = @m.xdut.xs2b.xm2t0.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xs2b.xm2t0.msky130_fd_pr__nfet_01v8[vdsat]
wrdata step.txt v(outp) v(outn) v(vip_src) v(vin_src) v(vocm) v(xdut.out1p) v(xdut.out1n) i(vloadp) i(vloadn) tail2a tail2b
.endc
.end
