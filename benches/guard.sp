railamp drive guard current at the output limits
.include ../spice/railamp.spice
.include fixture.spice
vin_src vin_src 0 dc 0.9
vlink fb inn 0
iforce vdd out dc 0

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"

* output low, middle and high
alter vin_src dc = 1.6
op
let out_v = v(out)
let pull_ua = 1e6 * abs(@m.xdut.xs3.xmgd.msky130_fd_pr__nfet_01v8_lvt[id])
let sense_ua = 1e6 * abs(@m.xdut.xs3.xmgc.msky130_fd_pr__pfet_01v8_lvt[id])
let out_n_ua = 1e6 * abs(@m.xdut.xs3.xmon.msky130_fd_pr__nfet_01v8_lvt[id])
echo "out_low_v = $&out_v"
echo "guard_pull_low_ua = $&pull_ua"
echo "guard_sense_low_ua = $&sense_ua"
echo "out_n_low_ua = $&out_n_ua"

alter vin_src dc = 0.9
op
let out_v = v(out)
let pull_ua = 1e6 * abs(@m.xdut.xs3.xmgd.msky130_fd_pr__nfet_01v8_lvt[id])
let sense_ua = 1e6 * abs(@m.xdut.xs3.xmgc.msky130_fd_pr__pfet_01v8_lvt[id])
let out_n_ua = 1e6 * abs(@m.xdut.xs3.xmon.msky130_fd_pr__nfet_01v8_lvt[id])
echo "out_mid_v = $&out_v"
echo "guard_pull_mid_ua = $&pull_ua"
echo "guard_sense_mid_ua = $&sense_ua"
echo "out_n_mid_ua = $&out_n_ua"

let vin_high = 1.8 - ($supply - 0.2)
alter vin_src dc = $&vin_high
op
let out_v = v(out)
let pull_ua = 1e6 * abs(@m.xdut.xs3.xmgd.msky130_fd_pr__nfet_01v8_lvt[id])
let sense_ua = 1e6 * abs(@m.xdut.xs3.xmgc.msky130_fd_pr__pfet_01v8_lvt[id])
let out_n_ua = 1e6 * abs(@m.xdut.xs3.xmon.msky130_fd_pr__nfet_01v8_lvt[id])
echo "out_high_v = $&out_v"
echo "guard_pull_high_ua = $&pull_ua"
echo "guard_sense_high_ua = $&sense_ua"
echo "out_n_high_ua = $&out_n_ua"

* output nmos current at which the pull-down passes 1 ua
alter vin_src dc = 0.9
save v(out) @m.xdut.xs3.xmgd.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xs3.xmon.msky130_fd_pr__nfet_01v8_lvt[id]
dc iforce 0 4m 20u
let pull = abs(@m.xdut.xs3.xmgd.msky130_fd_pr__nfet_01v8_lvt[id])
let sink = abs(@m.xdut.xs3.xmon.msky130_fd_pr__nfet_01v8_lvt[id])
meas dc onset_a find sink when pull=1u
let onset_ma = 1e3 * onset_a
echo "guard_onset_ma = $&onset_ma"
.endc
.end
