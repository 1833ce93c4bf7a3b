railamp saturation margins and bias levels
.include ../spice/railamp.spice
.include fixture.spice
vin_src vin_src 0 dc 0.9
vlink fb inn 0

.control
set num_threads=1
op

* node voltages
let out1 = v(xdut.out1)
let out1d = v(xdut.out1d)
let balance_mv = 1e3 * (out1 - out1d)
let gp = v(xdut.gp)
let gn = v(xdut.gn)
let vpcas = v(xdut.xs3.vpcas)
let vncas = v(xdut.xs3.vncas)
let tail1 = v(xdut.xs1.tail)
let tail2 = v(xdut.xs2.tail2)
echo "out1_v = $&out1"
echo "out1d_v = $&out1d"
echo "out1_minus_out1d_mv = $&balance_mv"
echo "gp_v = $&gp"
echo "gn_v = $&gn"
echo "vpcas_v = $&vpcas"
echo "vncas_v = $&vncas"
echo "tail1_v = $&tail1"
echo "tail2_v = $&tail2"

* current that stage 2 supplies into gp at balance
let stage2_ua = 1e6 * (abs(@m.xdut.xs2.xm2o.msky130_fd_pr__pfet_01v8_lvt[id]) - abs(@m.xdut.xs2.xm2b.msky130_fd_pr__nfet_01v8_lvt[id]))
echo "stage2_gp_ua = $&stage2_ua"

* vds - vdsat of the stacked devices
let m = abs(@m.xdut.xs1.xm1t0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xs1.xm1t0.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_tail1_v = $&m"
let m = abs(@m.xdut.xs1.xm1pt.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xs1.xm1pt.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "margin_pair1_top_v = $&m"
let m = abs(@m.xdut.xs1.xm1lo.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xs1.xm1lo.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin_load1_v = $&m"
let m = abs(@m.xdut.xs1.xmbp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xs1.xmbp.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_split_sink_v = $&m"
let m = abs(@m.xdut.xs1.xmsn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xs1.xmsn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin_split_source_v = $&m"
let m = abs(@m.xdut.xs1.xmsp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xs1.xmsp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin_split_source_d_v = $&m"
let m = abs(@m.xdut.xs2.xm2t0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xs2.xm2t0.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_tail2_v = $&m"
let m = abs(@m.xdut.xs2.xm2b.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xs2.xm2b.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "margin_pair2_v = $&m"
let m = abs(@m.xdut.xs2.xm2o.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xs2.xm2o.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin_load2_v = $&m"
let m = abs(@m.xdut.xs3.xmps.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xs3.xmps.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_vpcas_sink_v = $&m"
let m = abs(@m.xdut.xs3.xmns.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xs3.xmns.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin_vncas_source_v = $&m"
let m = abs(@m.xdut.xs3.xmfp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xs3.xmfp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin_fcs_p_v = $&m"
let m = abs(@m.xdut.xs3.xmfn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xs3.xmfn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "margin_fcs_n_v = $&m"
let m = abs(@m.xdut.xs3.xmip0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xs3.xmip0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin_gp_source_v = $&m"
let m = abs(@m.xdut.xs3.xmic0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xs3.xmic0.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_gn_cascode_v = $&m"
let m = abs(@m.xdut.xs3.xmin0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xs3.xmin0.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_gn_sink_v = $&m"
let m = abs(@m.xdut.xs3.xmop.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xs3.xmop.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin_out_p_v = $&m"
let m = abs(@m.xdut.xs3.xmon.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xs3.xmon.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "margin_out_n_v = $&m"
let m = abs(@m.xdut.xbias.xmb0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xmb0.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_reference_v = $&m"

* input pair gate capacitance at inn
let cgg = @m.xdut.xs1.xm1nt.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdut.xs1.xm1nb.msky130_fd_pr__nfet_01v8_lvt[cgg]
let c_inn_ff = 1e15 * cgg
echo "c_inn_ff = $&c_inn_ff"
.endc
.end
