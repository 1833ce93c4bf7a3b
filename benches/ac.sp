railamp open-loop gain from the gain of -1 loop
.include ../spice/railamp.spice
.include fixture.spice
vin_src vin_src 0 dc 0.9 ac 1
vlink fb inn 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
* split-node figures of the inp half, from the operating point
let gms_top = @m.xdut.xs1.xm1pt.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xs1.xm1pt.msky130_fd_pr__nfet_01v8_lvt[gmbs] + @m.xdut.xs1.xm1pt.msky130_fd_pr__nfet_01v8_lvt[gds]
let g_bottom = @m.xdut.xs1.xm1pb.msky130_fd_pr__nfet_01v8_lvt[gds]
let ratio_a = gms_top / (gms_top + g_bottom)
let r_a = 1 / (gms_top + g_bottom)
let rc1 = @r.xdut.xcomp.xrc1.rhead[resistance] + @r.xdut.xcomp.xrc1.rbody[resistance]
let cc1 = @c.xdut.xcomp.xcc1.c1[capacitance]
let fz1 = 1 / (2 * pi * (rc1 + r_a) * cc1)
let r_a_kohm = r_a / 1000
let fz1_mhz = fz1 / 1e6
echo "split_ratio_a = $&ratio_a"
echo "r_a_kohm = $&r_a_kohm"
echo "fz1_mhz = $&fz1_mhz"
set fz1_hz = $&fz1
ac dec 20 1 1e9
wrdata ac.txt v(out) v(inp) v(inn)
let gain_db = db(v(out) / (v(inp) - v(inn)))
meas ac ugf_hz when gain_db=0 fall=1
let zero1_over_ugf = $fz1_hz / ugf_hz
echo "zero1_over_ugf = $&zero1_over_ugf"
.endc
.end
