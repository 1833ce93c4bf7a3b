railamp supply rejection at 1 MHz
.include ../spice/railamp.spice
.include fixture.spice
vin_src vin_src 0 dc 0.9 ac 1
vlink fb inn 0

.control
set num_threads=1
ac lin 1 1e6 1e6
let gain = v(out) / (v(inp) - v(inn))
alter vin_src ac = 0
alter vdd ac = 1
ac lin 1 1e6 1e6
let gain_1m = ac1.gain
let supply_gain = (v(out) - gain_1m * (v(inp) - v(inn))) / v(vdd)
let psrr_db = db(gain_1m / supply_gain)
echo "psrr_db = $&psrr_db"
.endc
.end
