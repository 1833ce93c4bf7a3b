railamp_fd incremental differential gain across the output range
.include ../spice/railamp_fd.spice
.include fd_fixture.spice
vip_src vip_src 0 dc 0.9 ac 0.5
vin_src vin_src 0 dc 0.9 ac 0.5 180
vlinkp fbp inn 0
vlinkn fbn inp 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* vocm at vdd / 2, so that each output reaches 0.2 V and vdd - 0.2 V with the
* common mode at vocm. The inputs then sit about 1.8 V - vdd / 2, which keeps
* inp and inn at 0.9 V.
let half_supply = @vdd[dc] / 2
alter vocm_src dc = $&half_supply

* loop vectors live in the const plot, which every analysis can reach
setplot const
let vsup = 2 * half_supply

* outp targets: both ends, 10 mV inside them, and a 0.05 V grid between.
* The gain is judged against the differential output, which the
* differential loop holds even where the common mode is off.
let inner = floor((vsup - 0.5) / 0.05 + 1e-6) + 1
let count = inner + 4
let targets = vector(count)
let targets[0] = 0.2
let targets[1] = 0.21
let k = 0
while k < inner
  let targets[k + 2] = 0.25 + 0.05 * k
  let k = k + 1
end
let targets[count - 2] = vsup - 0.21
let targets[count - 1] = vsup - 0.2

let vdiffs = vector(count)
let gains = vector(count)
let k = 0
while k < count
  let vip_dc = 1.8 - targets[k]
  let vin_dc = 1.8 - vsup + targets[k]
  alter vip_src dc = $&vip_dc
  alter vin_src dc = $&vin_dc
  op
  let const.vdiffs[k] = v(outp) - v(outn)
  ac lin 1 1 1
  let const.gains[k] = mag((v(outp) - v(outn)) / (v(vip) - v(vin)))
  let k = k + 1
end

setplot new
let vdiff = const.vdiffs
let gain = const.gains
wrdata lin.txt gain
.endc
.end
