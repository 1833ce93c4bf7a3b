railamp split-node ratio and outer compensation zero, schematic only
.include ../spice/railamp.spice
.include fixture.spice
vin_src vin_src 0 dc 0.9 ac 1
vlink fb inn 0

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames

* inp half at the operating point
op
let gms_top = @m.xdut.xs1.xm1pt.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xs1.xm1pt.msky130_fd_pr__nfet_01v8_lvt[gmbs] + @m.xdut.xs1.xm1pt.msky130_fd_pr__nfet_01v8_lvt[gds]
let g_bottom = @m.xdut.xs1.xm1pb.msky130_fd_pr__nfet_01v8_lvt[gds]
let ratio_a = gms_top / (gms_top + g_bottom)
let r_a = 1 / (gms_top + g_bottom)
let rc1 = @r.xdut.xcomp.xrc1.rhead[resistance] + @r.xdut.xcomp.xrc1.rbody[resistance]

* small-signal parameters of both halves, p for inp and n for inn
let gm_top_p = @m.xdut.xs1.xm1pt.msky130_fd_pr__nfet_01v8_lvt[gm]
let gmbs_top_p = @m.xdut.xs1.xm1pt.msky130_fd_pr__nfet_01v8_lvt[gmbs]
let gds_top_p = @m.xdut.xs1.xm1pt.msky130_fd_pr__nfet_01v8_lvt[gds]
let gm_bottom_p = @m.xdut.xs1.xm1pb.msky130_fd_pr__nfet_01v8_lvt[gm]
let gds_bottom_p = @m.xdut.xs1.xm1pb.msky130_fd_pr__nfet_01v8_lvt[gds]
let vds_bottom_p = @m.xdut.xs1.xm1pb.msky130_fd_pr__nfet_01v8_lvt[vds]
let vdsat_bottom_p = @m.xdut.xs1.xm1pb.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let gm_top_n = @m.xdut.xs1.xm1nt.msky130_fd_pr__nfet_01v8_lvt[gm]
let gmbs_top_n = @m.xdut.xs1.xm1nt.msky130_fd_pr__nfet_01v8_lvt[gmbs]
let gds_top_n = @m.xdut.xs1.xm1nt.msky130_fd_pr__nfet_01v8_lvt[gds]
let gm_bottom_n = @m.xdut.xs1.xm1nb.msky130_fd_pr__nfet_01v8_lvt[gm]
let gds_bottom_n = @m.xdut.xs1.xm1nb.msky130_fd_pr__nfet_01v8_lvt[gds]
let vds_bottom_n = @m.xdut.xs1.xm1nb.msky130_fd_pr__nfet_01v8_lvt[vds]
let vdsat_bottom_n = @m.xdut.xs1.xm1nb.msky130_fd_pr__nfet_01v8_lvt[vdsat]
wrdata split_op.txt ratio_a r_a rc1 gm_top_p gmbs_top_p gds_top_p gm_bottom_p gds_bottom_p vds_bottom_p vdsat_bottom_p gm_top_n gmbs_top_n gds_top_n gm_bottom_n gds_bottom_n vds_bottom_n vdsat_bottom_n

* open-loop gain for the unity-gain frequency
ac dec 20 1 1e9
wrdata ac.txt v(out) v(inp) v(inn)
.endc
.end
