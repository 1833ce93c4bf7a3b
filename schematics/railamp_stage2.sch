v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {20 ua each, short l keeps
out1 lightly loaded} 250 -285 0 0 0.25 0.25 {}
T {20 ua each, short l keeps
out1 lightly loaded} 850 -285 0 0 0.25 0.25 {}
T {mirror load, l 1 for gain} 250 -445 0 0 0.25 0.25 {}
T {mirror load, l 1 for gain} 850 -445 0 0 0.25 0.25 {}
T {60 ua tail, unit 1
of 6} 40 -30 0 0 0.25 0.25 {}
T {60 ua tail, unit 2
of 6} 340 -30 0 0 0.25 0.25 {}
T {60 ua tail, unit 3
of 6} 640 -30 0 0 0.25 0.25 {}
T {60 ua tail, unit 4
of 6} 940 -30 0 0 0.25 0.25 {}
N 100 -310 100 -290 {lab=x2}
N 40 -260 60 -260 {lab=out1d}
N 100 -230 100 -210 {lab=tail2}
N 100 -260 180 -260 {lab=vss}
N 100 -210 100 -150 {lab=tail2}
N 700 -310 700 -290 {lab=gp}
N 640 -260 660 -260 {lab=out1}
N 700 -230 700 -210 {lab=tail2}
N 700 -260 780 -260 {lab=vss}
N 700 -210 700 -150 {lab=tail2}
N 100 -390 100 -370 {lab=x2}
N 40 -420 60 -420 {lab=x2}
N 100 -470 100 -450 {lab=vdd}
N 100 -420 180 -420 {lab=vdd}
N 100 -370 100 -310 {lab=x2}
N 700 -390 700 -370 {lab=gp}
N 640 -420 660 -420 {lab=x2}
N 700 -470 700 -450 {lab=vdd}
N 700 -420 780 -420 {lab=vdd}
N 700 -370 700 -310 {lab=gp}
N 100 -150 100 -130 {lab=tail2}
N 40 -100 60 -100 {lab=vbn}
N 100 -70 100 -50 {lab=vss}
N 100 -100 180 -100 {lab=vss}
N 400 -150 400 -130 {lab=tail2}
N 340 -100 360 -100 {lab=vbn}
N 400 -70 400 -50 {lab=vss}
N 400 -100 480 -100 {lab=vss}
N 700 -150 700 -130 {lab=tail2}
N 640 -100 660 -100 {lab=vbn}
N 700 -70 700 -50 {lab=vss}
N 700 -100 780 -100 {lab=vss}
N 1000 -150 1000 -130 {lab=tail2}
N 940 -100 960 -100 {lab=vbn}
N 1000 -70 1000 -50 {lab=vss}
N 1000 -100 1080 -100 {lab=vss}
C {iopin.sym} -240 -580 0 0 {name=p1 lab=vdd}
C {iopin.sym} -240 120 0 0 {name=p2 lab=vss}
C {ipin.sym} -240 -280 0 0 {name=p3 lab=out1}
C {ipin.sym} -240 -240 0 0 {name=p4 lab=out1d}
C {opin.sym} 1260 -340 0 0 {name=p5 lab=gp}
C {ipin.sym} -240 -100 0 0 {name=p6 lab=vbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 -260 0 0 {name=M2a W=20 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 40 -260 0 0 {name=l1 lab=out1d}
C {lab_pin.sym} 100 -210 0 1 {name=l2 lab=tail2}
C {lab_pin.sym} 180 -260 0 1 {name=l3 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 -260 0 0 {name=M2b W=20 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 -260 0 0 {name=l4 lab=out1}
C {lab_pin.sym} 700 -210 0 1 {name=l5 lab=tail2}
C {lab_pin.sym} 780 -260 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 -420 0 0 {name=M2d W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 -370 0 1 {name=l7 lab=x2}
C {lab_pin.sym} 40 -420 0 0 {name=l8 lab=x2}
C {lab_pin.sym} 100 -470 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 180 -420 0 1 {name=l10 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 -420 0 0 {name=M2o W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 -370 0 1 {name=l11 lab=gp}
C {lab_pin.sym} 640 -420 0 0 {name=l12 lab=x2}
C {lab_pin.sym} 700 -470 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 780 -420 0 1 {name=l14 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 80 -100 0 0 {name=M2t0 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 -100 0 0 {name=l15 lab=vbn}
C {lab_pin.sym} 100 -50 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 180 -100 0 1 {name=l17 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 380 -100 0 0 {name=M2t1 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -150 0 1 {name=l18 lab=tail2}
C {lab_pin.sym} 340 -100 0 0 {name=l19 lab=vbn}
C {lab_pin.sym} 400 -50 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 480 -100 0 1 {name=l21 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 680 -100 0 0 {name=M2t2 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -100 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 700 -50 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 780 -100 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 -100 0 0 {name=M2t3 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 -150 0 1 {name=l25 lab=tail2}
C {lab_pin.sym} 940 -100 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 1000 -50 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1080 -100 0 1 {name=l28 lab=vss}
N 1600 -150 1600 -130 {lab=tail2}
N 1540 -100 1560 -100 {lab=vbn}
N 1600 -70 1600 -50 {lab=vss}
N 1600 -100 1680 -100 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -100 0 0 {name=M2t4 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 -150 0 1 {name=l29 lab=tail2}
C {lab_pin.sym} 1540 -100 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 1600 -50 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1680 -100 0 1 {name=l32 lab=vss}
T {60 ua tail, unit 5
of 6} 1540 -30 0 0 0.25 0.25 {}
N 1900 -150 1900 -130 {lab=tail2}
N 1840 -100 1860 -100 {lab=vbn}
N 1900 -70 1900 -50 {lab=vss}
N 1900 -100 1980 -100 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -100 0 0 {name=M2t5 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 -150 0 1 {name=l33 lab=tail2}
C {lab_pin.sym} 1840 -100 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 1900 -50 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1980 -100 0 1 {name=l36 lab=vss}
T {60 ua tail, unit 6
of 6} 1840 -30 0 0 0.25 0.25 {}
T {the 20 ua beyond the pair's
40 ua lets stage 2 pull gp
down fast enough to stop a
falling output edge} 2100 -125 0 0 0.25 0.25 {}
