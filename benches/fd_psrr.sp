railamp_fd supply rejection of the differential output at 1 MHz
.include ../spice/railamp_fd.spice
.include fd_fixture.spice
vip_src vip_src 0 dc 0.9 ac 0.5
vin_src vin_src 0 dc 0.9 ac 0.5 180
vlinkp fbp inn 0
vlinkn fbn inp 0

.control
set num_threads=1
ac lin 1 1e6 1e6
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
alter vip_src ac = 0
alter vin_src ac = 0
alter vdd ac = 1
ac lin 1 1e6 1e6
let gain_1m = ac1.gain
let supply_gain = (v(outp) - v(outn) - gain_1m * (v(inp) - v(inn))) / v(vdd)
let psrr_db = db(gain_1m / supply_gain)
echo "psrr_db = $&psrr_db"

* the common mode of the outputs against the same differential gain
let cm_supply_gain = (v(outp) + v(outn)) / 2 / v(vdd)
let psrr_cm_db = db(gain_1m / cm_supply_gain)
echo "psrr_cm_db = $&psrr_cm_db"
.endc
.end
