railamp_fd differential input offset and stage-1 common mode, one mismatch sample
.include ../spice/railamp_fd.spice
.include fd_fixture.spice
vip_src vip_src 0 dc 0.9
vin_src vin_src 0 dc 0.9
vlinkp fbp inn 0
vlinkn fbn inp 0

.control
set num_threads=1
save v(outp) v(outn) v(xdut.out1p) v(xdut.out1n)
save @m.xdut.xs2a.xm2t0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs2a.xm2t0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xs2b.xm2t0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs2b.xm2t0.msky130_fd_pr__nfet_01v8[vdsat]
tran 10n 10u
let vdiff = v(outp) - v(outn)
let out1_cm = (v(xdut.out1p) + v(xdut.out1n)) / 2
meas tran vdiff_end avg vdiff from=9.5u to=10u
meas tran out1_cm_end avg out1_cm from=9.5u to=10u
let vos_mv = 1e3 * vdiff_end / 2
echo "vos_mv = $&vos_mv"
let out1_cm_v = out1_cm_end
echo "out1_cm_v = $&out1_cm_v"

* stage-2 tails at the end of the run, the lower margin of the two
let last = length(time) - 1
let margin = @m.xdut.xs2a.xm2t0.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xs2a.xm2t0.msky130_fd_pr__nfet_01v8[vdsat]
let tail2_margin_v = margin[last]
let margin = @m.xdut.xs2b.xm2t0.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xs2b.xm2t0.msky130_fd_pr__nfet_01v8[vdsat]
if margin[last] < tail2_margin_v
  let tail2_margin_v = margin[last]
end
echo "tail2_margin_v = $&tail2_margin_v"
.endc
.end
