railamp output-stage device currents, schematic only
.include ../spice/railamp.spice
.include fixture.spice
vin_src vin_src 0 dc 0.9
vlink fb inn 0

.control
set num_threads=1
save @m.xdut.xs3.xmop.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xs3.xmon.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xs3.xmfp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xs3.xmfn.msky130_fd_pr__nfet_01v8_lvt[id]
tran 10n 20u
meas tran iop find @m.xdut.xs3.xmop.msky130_fd_pr__pfet_01v8_lvt[id] at=20u
meas tran ion find @m.xdut.xs3.xmon.msky130_fd_pr__nfet_01v8_lvt[id] at=20u
meas tran ifp find @m.xdut.xs3.xmfp.msky130_fd_pr__pfet_01v8_lvt[id] at=20u
meas tran ifn find @m.xdut.xs3.xmfn.msky130_fd_pr__nfet_01v8_lvt[id] at=20u
let out_p_ua = 1e6 * abs(iop)
let out_n_ua = 1e6 * abs(ion)
let fcs_p_ua = 1e6 * abs(ifp)
let fcs_n_ua = 1e6 * abs(ifn)
echo "out_p_ua = $&out_p_ua"
echo "out_n_ua = $&out_n_ua"
echo "fcs_p_ua = $&fcs_p_ua"
echo "fcs_n_ua = $&fcs_n_ua"
.endc
.end
