railamp_fd power-up from a supply ramp with the outputs held at the rails, against a run started at the operating point
.include ../spice/railamp_fd.spice

* fixture of the gain of -1 on each side, supply ramped from 0 V unless powered
.param powered=0
vdd vdd 0 pwl(0 {vdd*powered} 10u {vdd})
vocm_src vocm_src 0 0.9
rvocm vocm_src vocm 1k
vip_src vip_src 0 0.9
vin_src vin_src 0 0.9
xrinp vip_src fbp 0 sky130_fd_pr__res_high_po w=1.41 l=85.6 mult=1 m=1
xrfp fbp outp 0 sky130_fd_pr__res_high_po w=1.41 l=85.6 mult=1 m=1
xrinn vin_src fbn 0 sky130_fd_pr__res_high_po w=1.41 l=85.6 mult=1 m=1
xrfn fbn outn 0 sky130_fd_pr__res_high_po w=1.41 l=85.6 mult=1 m=1
cloadp outp 0 50p
cloadn outn 0 50p
ibias 0 ibias 10u
xdut vdd 0 inp inn outp outn vocm ibias railamp_fd
vlinkp fbp inn 0
vlinkn fbn inp 0

* each output is held at a rail by a wide switch through the ramp and let go
* at 12 us, and a held switch has its gate driven as hard as the supply allows
.param lowp=0 highp=0 lown=0 highn=0
vgatelp gatelp 0 pwl(0 {lowp*vdd*powered} 10u {lowp*vdd} 12u {lowp*vdd} 12.1u 0)
vgatehp vdd gatehp pwl(0 {highp*vdd*powered} 10u {highp*vdd} 12u {highp*vdd} 12.1u 0)
vgateln gateln 0 pwl(0 {lown*vdd*powered} 10u {lown*vdd} 12u {lown*vdd} 12.1u 0)
vgatehn vdd gatehn pwl(0 {highn*vdd*powered} 10u {highn*vdd} 12u {highn*vdd} 12.1u 0)
xlowp outp gatelp 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
xhighp outp gatehp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=80 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 mult=1 m=1
xlown outn gateln 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
xhighn outn gatehn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=80 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 mult=1 m=1

.options reltol=1e-4 method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(vocm) i(vdd)

* ramps: free, both outputs low, both high, and one at each rail
set starts = ( free low high lowhigh highlow )
set lowsp = ( 0 1 0 1 0 )
set highsp = ( 0 0 1 0 1 )
set lowsn = ( 0 1 0 0 1 )
set highsn = ( 0 0 1 1 0 )
foreach index 1 2 3 4 5
  alterparam lowp = $lowsp[$index]
  alterparam highp = $highsp[$index]
  alterparam lown = $lowsn[$index]
  alterparam highn = $highsn[$index]
  reset
  tran 10n 40u
  wrdata powerup_{$starts[$index]}.txt v(outp) v(outn) v(vocm) i(vdd)
end

* run from the operating point at full supply
alterparam lowp = 0
alterparam highp = 0
alterparam lown = 0
alterparam highn = 0
alterparam powered = 1
reset
tran 10n 40u
wrdata powerup_op.txt v(outp) v(outn) v(vocm) i(vdd)
.endc
.end
