railamp_fd quiescent power, supply current and output-device currents
.include ../spice/railamp_fd.spice
.include fd_fixture.spice
vip_src vip_src 0 dc 0.9
vin_src vin_src 0 dc 0.9
vlinkp fbp inn 0
vlinkn fbn inp 0

.control
set num_threads=1
save i(vdd) v(vdd)
save @m.xdut.xs3a.xmop.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xs3a.xmon.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdut.xs3b.xmop.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xs3b.xmon.msky130_fd_pr__nfet_01v8_lvt[id]
tran 10n 20u
meas tran idd find i(vdd) at=20u
meas tran vsup find v(vdd) at=20u
let power_mw = 1e3 * vsup * (10u - idd)
let supply_ua = -1e6 * idd
echo "power_mw = $&power_mw"
echo "supply_ua = $&supply_ua"

* output devices of both output stages at the end of the run
let last = length(time) - 1
let current = @m.xdut.xs3a.xmop.msky130_fd_pr__pfet_01v8_lvt[id]
let out_pfet_a_ua = 1e6 * abs(current[last])
let current = @m.xdut.xs3a.xmon.msky130_fd_pr__nfet_01v8_lvt[id]
let out_nfet_a_ua = 1e6 * abs(current[last])
let current = @m.xdut.xs3b.xmop.msky130_fd_pr__pfet_01v8_lvt[id]
let out_pfet_b_ua = 1e6 * abs(current[last])
let current = @m.xdut.xs3b.xmon.msky130_fd_pr__nfet_01v8_lvt[id]
let out_nfet_b_ua = 1e6 * abs(current[last])
echo "out_pfet_a_ua = $&out_pfet_a_ua"
echo "out_nfet_a_ua = $&out_nfet_a_ua"
echo "out_pfet_b_ua = $&out_pfet_b_ua"
echo "out_nfet_b_ua = $&out_nfet_b_ua"
.endc
.end
