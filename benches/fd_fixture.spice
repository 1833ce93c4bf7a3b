* gain of -1 on each side of railamp_fd
* vip_src and vin_src (the input waveforms) and the links from fbp to inn and
* from fbn to inp are each deck's own

vdd vdd 0 {vdd}
vocm_src vocm_src 0 0.9
rvocm vocm_src vocm 1k
rsrcp vip_src vip 50
rsrcn vin_src vin 50
xrinp vip fbp 0 sky130_fd_pr__res_high_po w=1.41 l=85.6 mult=1 m=1
xrfp fbp outp 0 sky130_fd_pr__res_high_po w=1.41 l=85.6 mult=1 m=1
xrinn vin fbn 0 sky130_fd_pr__res_high_po w=1.41 l=85.6 mult=1 m=1
xrfn fbn outn 0 sky130_fd_pr__res_high_po w=1.41 l=85.6 mult=1 m=1
.param cload=50p
cloadp outp loadp {cload}
vloadp loadp 0 0
cloadn outn loadn {cload}
vloadn loadn 0 0
ibias 0 ibias 10u
rbias ibias 0 10meg
xdut vdd 0 inp inn outp outn vocm ibias railamp_fd
