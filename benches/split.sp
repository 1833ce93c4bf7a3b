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
wrdata split_op.txt ratio_a r_a rc1

* open-loop gain for the unity-gain frequency
ac dec 20 1 1e9
wrdata ac.txt v(out) v(inp) v(inn)
.endc
.end
