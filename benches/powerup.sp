railamp power-up from a supply ramp, against a run started at the operating point
.include ../spice/railamp.spice

* gain of -1 fixture, supply ramped from 0 V unless powered
.param powered=0
vdd vdd 0 pwl(0 {vdd*powered} 10u {vdd})
vinp inp_src 0 0.9
xrinp inp_src inp 0 sky130_fd_pr__res_high_po w=1.41 l=3.13 mult=1 m=1
vin_src vin_src 0 0.9
xrin vin_src fb 0 sky130_fd_pr__res_high_po w=1.41 l=85.6 mult=1 m=1
xrf fb out 0 sky130_fd_pr__res_high_po w=1.41 l=85.6 mult=1 m=1
cload out 0 50p
ibias 0 ibias 10u
xdut vdd 0 inp inn out ibias railamp
vlink fb inn 0

.options reltol=1e-4 method=gear

.control
set num_threads=1
save v(out) i(vdd)

* supply ramp
tran 10n 40u
meas tran out_ramp find v(out) at=40u
meas tran idd_ramp find i(vdd) at=40u
let out_error_mv = 1e3 * (out_ramp - 0.9)
let supply_ramp_ua = -1e6 * idd_ramp
echo "out_error_mv = $&out_error_mv"
echo "supply_ramp_ua = $&supply_ramp_ua"
set supply_ramp = "$&supply_ramp_ua"

* run from the operating point at full supply
alterparam powered=1
reset
tran 10n 40u
meas tran out_op find v(out) at=40u
meas tran idd_op find i(vdd) at=40u
let out_error_op_mv = 1e3 * (out_op - 0.9)
let supply_op_ua = -1e6 * idd_op
let supply_error_pct = 100 * ($supply_ramp / supply_op_ua - 1)
echo "out_error_op_mv = $&out_error_op_mv"
echo "supply_op_ua = $&supply_op_ua"
echo "supply_error_pct = $&supply_error_pct"
.endc
.end
