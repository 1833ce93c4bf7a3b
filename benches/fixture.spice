* gain of -1 around railamp
* vin_src (the input waveform) and the link from fb to inn are each deck's own

vdd vdd 0 {vdd}
vinp inp_src 0 0.9
rinp inp_src inp 1k
rsrc vin_src vin 50
xrin vin fb 0 sky130_fd_pr__res_high_po w=1.41 l=85.6 mult=1 m=1
xrf fb out 0 sky130_fd_pr__res_high_po w=1.41 l=85.6 mult=1 m=1
.param cload=50p
cload out load {cload}
vload load 0 0
ibias 0 ibias 10u
rbias ibias 0 10meg
xdut vdd 0 inp inn out ibias railamp
