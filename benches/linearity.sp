railamp incremental gain across the output range
.include ../spice/railamp.spice
.include fixture.spice
vin_src vin_src 0 dc 0.9 ac 1
vlink fb inn 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set supply = "$&supply"

* loop vectors live in the const plot, which every analysis can reach
setplot const
let vsup = $supply

* output targets: both ends, 10 mV inside them, and a 0.05 V grid between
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

let vouts = vector(count)
let gains = vector(count)
let k = 0
while k < count
  let vin_dc = 1.8 - targets[k]
  alter vin_src dc = $&vin_dc
  op
  let const.vouts[k] = v(out)
  ac lin 1 1 1
  let const.gains[k] = mag(v(out) / v(vin))
  let k = k + 1
end

setplot new
let vout = const.vouts
let gain = const.gains
wrdata lin.txt gain
.endc
.end
