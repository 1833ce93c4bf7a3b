railamp_fd output common mode against vocm across the differential output range
.include ../spice/railamp_fd.spice
.include fd_fixture.spice
vip_src vip_src 0 dc 0.9
vin_src vin_src 0 dc 0.9
vlinkp fbp inn 0
vlinkn fbn inp 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* vocm at vdd / 2 as in the linearity bench, with inp and inn at 0.9 V
let half_supply = @vdd[dc] / 2
alter vocm_src dc = $&half_supply

setplot const
let vsup = 2 * half_supply

* outp from 0.2 V to vdd - 0.2 V in steps of 0.05 V and at both ends
let inner = floor((vsup - 0.5) / 0.05 + 1e-6) + 1
let count = inner + 2
let targets = vector(count)
let targets[0] = 0.2
let k = 0
while k < inner
  let targets[k + 1] = 0.25 + 0.05 * k
  let k = k + 1
end
let targets[count - 1] = vsup - 0.2

let outps = vector(count)
let outns = vector(count)
let vocms = vector(count)
let k = 0
while k < count
  let vip_dc = 1.8 - targets[k]
  let vin_dc = 1.8 - vsup + targets[k]
  alter vip_src dc = $&vip_dc
  alter vin_src dc = $&vin_dc
  op
  let const.outps[k] = v(outp)
  let const.outns[k] = v(outn)
  let const.vocms[k] = v(vocm)
  let k = k + 1
end

setplot new
let outp = const.outps
let outn = const.outns
let vocm = const.vocms
wrdata cm.txt outn vocm
.endc
.end
