railamp quiescent power and supply current
.include ../spice/railamp.spice
.include fixture.spice
vin_src vin_src 0 dc 0.9
vlink fb inn 0

.control
set num_threads=1
save i(vdd) v(vdd) v(xdut.out1) v(xdut.out1d)
tran 10n 20u
meas tran idd find i(vdd) at=20u
meas tran vsup find v(vdd) at=20u
meas tran balance find v(xdut.out1) at=20u
meas tran diode find v(xdut.out1d) at=20u
let power_mw = 1e3 * vsup * (10u - idd)
let supply_ua = -1e6 * idd
echo "power_mw = $&power_mw"
echo "supply_ua = $&supply_ua"
let out1_minus_out1d_mv = 1e3 * (balance - diode)
echo "out1_minus_out1d_mv = $&out1_minus_out1d_mv"
.endc
.end
