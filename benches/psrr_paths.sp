railamp supply gains of the inner nodes at 1 MHz in the gain of -1 loop, schematic only
.include ../spice/railamp.spice
.include fixture.spice
vin_src vin_src 0 dc 0.9 ac 1
vlink fb inn 0

* second amplifier wired as spice/railamp.spice, each stage on a supply of its
* own. vbp carries vdd into the Mip bank, the floating source and the guard, so
* stage 3 takes it from a bias cell on the stage-3 supply, and the stage-1
* supply feeds the bias cell of vbn and vbs.
vdd_s1 vdd_s1 0 {vdd}
vdd_s2 vdd_s2 0 {vdd}
vdd_s3 vdd_s3 0 {vdd}
vinp_c inp_c_src 0 0.9
rinp_c inp_c_src inp_c 1k
vin_c_src vin_c_src 0 dc 0.9
rsrc_c vin_c_src vin_c 50
xrin_c vin_c fb_c 0 sky130_fd_pr__res_high_po w=1.41 l=85.6 mult=1 m=1
xrf_c fb_c out_c 0 sky130_fd_pr__res_high_po w=1.41 l=85.6 mult=1 m=1
vlink_c fb_c inn_c 0
cload_c out_c 0 {cload}
ibias_c 0 ibias_c 10u
rbias_c ibias_c 0 10meg
ibias_p 0 ibias_p 10u
rbias_p ibias_p 0 10meg
xbias_c vdd_s1 0 ibias_c vbn_c vbp_unused vbs_c railamp_bias
xbias_p vdd_s3 0 ibias_p vbn_unused vbp_c vbs_unused railamp_bias
xs1_c vdd_s1 0 inp_c inn_c out1_c out1d_c fb_p_c fb_n_c vbn_c vbs_c railamp_stage1
xs2_c vdd_s2 0 out1_c out1d_c gp_c vbn_c railamp_stage2
xs3_c vdd_s3 0 gp_c gn_c out_c vbn_c ibias_c vbp_c railamp_stage3
xcomp_c 0 out_c gp_c fb_p_c fb_n_c railamp_comp

.control
set num_threads=1
ac lin 1 1e6 1e6
let gain = v(out) / (v(inp) - v(inn))

* every supply at once
alter vin_src ac = 0
alter vdd ac = 1
alter vdd_s1 ac = 1
alter vdd_s2 ac = 1
alter vdd_s3 ac = 1
ac lin 1 1e6 1e6
let input = v(out) / ac1.gain - (v(inp) - v(inn))
let copy = v(out_c) / ac1.gain - (v(inp_c) - v(inn_c))
let psrr_db = -db(input)
let input_mv = 1e3 * mag(input)
let copy_error_mv = 1e3 * mag(copy - input)
echo "psrr_db = $&psrr_db"
echo "input_mv = $&input_mv"
echo "copy_error_mv = $&copy_error_mv"

* nodes of the first amplifier, in volts per volt of supply
let g = mag(v(out))
echo "out_gain = $&g"
let g = mag(v(inn))
echo "inn_gain = $&g"
let g = mag(v(xdut.out1))
echo "out1_gain = $&g"
let g = mag(v(xdut.out1d))
echo "out1d_gain = $&g"
let g = mag(v(xdut.out1) - v(xdut.out1d))
echo "out1_out1d_gain = $&g"
let g = mag(v(xdut.fb_p))
echo "fb_p_gain = $&g"
let g = mag(v(xdut.fb_n))
echo "fb_n_gain = $&g"
let g = mag(v(xdut.fb_n) - v(xdut.fb_p))
echo "fb_n_fb_p_gain = $&g"
let g = mag(v(xdut.gp))
echo "gp_gain = $&g"
let g = mag(v(xdut.gn))
echo "gn_gain = $&g"
let g = mag(v(xdut.vbn))
echo "vbn_gain = $&g"
let g = mag(v(xdut.vbp))
echo "vbp_gain = $&g"
let g = mag(v(xdut.vbs))
echo "vbs_gain = $&g"
let g = mag(v(xdut.xs1.tail))
echo "tail1_gain = $&g"
let g = mag(v(xdut.xs2.tail2))
echo "tail2_gain = $&g"
let g = mag(v(xdut.xs2.x2))
echo "x2_gain = $&g"
let g = mag(v(xdut.xs3.vpcas))
echo "vpcas_gain = $&g"
let g = mag(v(xdut.xs3.vncas))
echo "vncas_gain = $&g"

* Cc2's current into fb_n, read across Rc2, in uA per volt of supply
let rc2 = @r.xdut.xcomp.xrc2.rhead[resistance] + @r.xdut.xcomp.xrc2.rbody[resistance]
let cc2_ua = 1e6 * mag(v(xdut.gp) - v(xdut.xcomp.n2)) / rc2
echo "cc2_ua = $&cc2_ua"

* each stage's supply alone, with its share of the input-referred figure in phase
alter vdd ac = 0
alter vdd_s2 ac = 0
alter vdd_s3 ac = 0
ac lin 1 1e6 1e6
let part = v(out_c) / ac1.gain - (v(inp_c) - v(inn_c))
let part_mv = 1e3 * mag(part)
let share = 100 * real(part * conj(ac2.copy)) / mag(ac2.copy)^2
echo "stage1_mv = $&part_mv"
echo "stage1_share_pct = $&share"

alter vdd_s1 ac = 0
alter vdd_s2 ac = 1
ac lin 1 1e6 1e6
let part = v(out_c) / ac1.gain - (v(inp_c) - v(inn_c))
let part_mv = 1e3 * mag(part)
let share = 100 * real(part * conj(ac2.copy)) / mag(ac2.copy)^2
echo "stage2_mv = $&part_mv"
echo "stage2_share_pct = $&share"

alter vdd_s2 ac = 0
alter vdd_s3 ac = 1
ac lin 1 1e6 1e6
let part = v(out_c) / ac1.gain - (v(inp_c) - v(inn_c))
let part_mv = 1e3 * mag(part)
let share = 100 * real(part * conj(ac2.copy)) / mag(ac2.copy)^2
echo "stage3_mv = $&part_mv"
echo "stage3_share_pct = $&share"
.endc
.end
