railamp input offset, one mismatch sample
.include ../spice/railamp.spice
.include fixture.spice
vin_src vin_src 0 dc 0.9
vlink fb inn 0

.control
set num_threads=1
save v(out)
tran 10n 5u
meas tran vout_end avg v(out) from=4.5u to=5u
let vos_mv = 1e3 * (vout_end - 0.9) / 2
echo "vos_mv = $&vos_mv"
.endc
.end
