v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {about 1.4 ua/um at quiescent
so the p translinear loop
fits in 1.62 v} 2750 -765 0 0 0.25 0.25 {}
T {about 2.7 ua/um at quiescent} 2750 -125 0 0 0.25 0.25 {}
T {floating source pmos in its
own well tied to gp, no
body effect} 1250 -445 0 0 0.25 0.25 {}
T {floating source nmos} 1750 -445 0 0 0.25 0.25 {}
T {p loop copy of one mop finger at 10 ua
same flavour and length} 250 -765 0 0 0.25 0.25 {}
T {p loop copy of mfp at 10 ua
same flavour and length} 250 -605 0 0 0.25 0.25 {}
T {10 ua sink of the p stack} 250 -125 0 0 0.25 0.25 {}
T {10 ua source of the n stack} 750 -765 0 0 0.25 0.25 {}
T {n loop copy of mfn at 10 ua
same flavour and length} 750 -285 0 0 0.25 0.25 {}
T {n loop copy of mon at 10 ua
same flavour and length} 750 -125 0 0 0.25 0.25 {}
T {60 ua into gp, unit 1 of 6} 1250 -765 0 0 0.25 0.25 {}
T {60 ua into gp, unit 2 of 6} 1750 -765 0 0 0.25 0.25 {}
T {60 ua into gp, unit 3 of 6} 2250 -765 0 0 0.25 0.25 {}
T {cascode of 60 ua out of gn
unit 1 of 6} 1250 -285 0 0 0.25 0.25 {}
T {cascode of 60 ua out of gn
unit 2 of 6} 1750 -285 0 0 0.25 0.25 {}
T {cascode of 60 ua out of gn
unit 3 of 6} 2250 -285 0 0 0.25 0.25 {}
T {60 ua out of gn, unit 1 of 6} 1250 -125 0 0 0.25 0.25 {}
T {60 ua out of gn, unit 2 of 6} 1750 -125 0 0 0.25 0.25 {}
T {60 ua out of gn, unit 3 of 6} 2250 -125 0 0 0.25 0.25 {}
T {l 4 keeps the output
resistance at gp where
ff at 105 c and 1.62 v
leaves 0.36 v} 1250 -700 0 0 0.25 0.25 {}
T {60 ua into gn and gp
slews the output gates
back after a large step} 3150 -800 0 0 0.25 0.25 {}
T {drive guard: 40 ua into the
replica, 10 ua out through the
level shift} 4650 -800 0 0 0.25 0.25 {}
T {copy of mon at 1/178 fed 30 ua,
gx sits at the gn of about 5 ma} 4650 -460 0 0 0.25 0.25 {}
T {sense passes its 1 ua sink
and lifts gs from 2.4 ma to 3.4 ma
of output current over the corners} 6150 -460 0 0 0.25 0.25 {}
T {pulls gn down once the
output nmos runs past the
guard current} 5150 -125 0 0 0.25 0.25 {}
N 2600 -710 2600 -690 {lab=out}
N 2540 -740 2560 -740 {lab=gp}
N 2600 -790 2600 -770 {lab=vdd}
N 2600 -740 2680 -740 {lab=vdd}
N 2600 -690 2600 -150 {lab=out}
N 2600 -150 2600 -130 {lab=out}
N 2540 -100 2560 -100 {lab=gn}
N 2600 -70 2600 -50 {lab=vss}
N 2600 -100 2680 -100 {lab=vss}
N 1100 -390 1100 -370 {lab=gn}
N 1040 -420 1060 -420 {lab=vpcas}
N 1100 -470 1100 -450 {lab=gp}
N 1100 -420 1180 -420 {lab=gp}
N 1100 -370 1100 -310 {lab=gn}
N 1600 -470 1600 -450 {lab=gp}
N 1540 -420 1560 -420 {lab=vncas}
N 1600 -390 1600 -370 {lab=gn}
N 1600 -420 1680 -420 {lab=vss}
N 1600 -370 1600 -310 {lab=gn}
N 100 -710 100 -690 {lab=pa}
N 40 -740 60 -740 {lab=pa}
N 100 -790 100 -770 {lab=vdd}
N 100 -740 180 -740 {lab=vdd}
N 100 -690 100 -630 {lab=pa}
N 100 -550 100 -530 {lab=vpcas}
N 40 -580 60 -580 {lab=vpcas}
N 100 -630 100 -610 {lab=pa}
N 100 -580 180 -580 {lab=pa}
N 100 -530 100 -150 {lab=vpcas}
N 100 -150 100 -130 {lab=vpcas}
N 40 -100 60 -100 {lab=vbn}
N 100 -70 100 -50 {lab=vss}
N 100 -100 180 -100 {lab=vss}
N 600 -710 600 -690 {lab=vncas}
N 540 -740 560 -740 {lab=vbp}
N 600 -790 600 -770 {lab=vdd}
N 600 -740 680 -740 {lab=vdd}
N 600 -690 600 -310 {lab=vncas}
N 600 -310 600 -290 {lab=vncas}
N 540 -260 560 -260 {lab=vncas}
N 600 -230 600 -210 {lab=na}
N 600 -260 680 -260 {lab=vss}
N 600 -210 600 -150 {lab=na}
N 600 -150 600 -130 {lab=na}
N 540 -100 560 -100 {lab=na}
N 600 -70 600 -50 {lab=vss}
N 600 -100 680 -100 {lab=vss}
N 1100 -710 1100 -690 {lab=gp}
N 1040 -740 1060 -740 {lab=vbpl}
N 1100 -790 1100 -770 {lab=vdd}
N 1100 -740 1180 -740 {lab=vdd}
N 1100 -690 1100 -470 {lab=gp}
N 1600 -710 1600 -690 {lab=gp}
N 1540 -740 1560 -740 {lab=vbpl}
N 1600 -790 1600 -770 {lab=vdd}
N 1600 -740 1680 -740 {lab=vdd}
N 1600 -690 1600 -470 {lab=gp}
N 2100 -710 2100 -690 {lab=gp}
N 2040 -740 2060 -740 {lab=vbpl}
N 2100 -790 2100 -770 {lab=vdd}
N 2100 -740 2180 -740 {lab=vdd}
N 1100 -310 1100 -290 {lab=gn}
N 1040 -260 1060 -260 {lab=vbnc}
N 1100 -230 1100 -210 {lab=nin0}
N 1100 -260 1180 -260 {lab=vss}
N 1100 -210 1100 -150 {lab=nin0}
N 1600 -310 1600 -290 {lab=gn}
N 1540 -260 1560 -260 {lab=vbnc}
N 1600 -230 1600 -210 {lab=nin1}
N 1600 -260 1680 -260 {lab=vss}
N 1600 -210 1600 -150 {lab=nin1}
N 2100 -310 2100 -290 {lab=gn}
N 2040 -260 2060 -260 {lab=vbnc}
N 2100 -230 2100 -210 {lab=nin2}
N 2100 -260 2180 -260 {lab=vss}
N 2100 -210 2100 -150 {lab=nin2}
N 1100 -150 1100 -130 {lab=nin0}
N 1040 -100 1060 -100 {lab=vbn}
N 1100 -70 1100 -50 {lab=vss}
N 1100 -100 1180 -100 {lab=vss}
N 1600 -150 1600 -130 {lab=nin1}
N 1540 -100 1560 -100 {lab=vbn}
N 1600 -70 1600 -50 {lab=vss}
N 1600 -100 1680 -100 {lab=vss}
N 2100 -150 2100 -130 {lab=nin2}
N 2040 -100 2060 -100 {lab=vbn}
N 2100 -70 2100 -50 {lab=vss}
N 2100 -100 2180 -100 {lab=vss}
N 3100 -790 3100 -770 {lab=vdd}
N 3040 -740 3060 -740 {lab=vbpl}
N 3100 -710 3100 -690 {lab=gp}
N 3100 -740 3180 -740 {lab=vdd}
N 3100 -310 3100 -290 {lab=gn}
N 3040 -260 3060 -260 {lab=vbnc}
N 3100 -230 3100 -210 {lab=nin3}
N 3100 -260 3180 -260 {lab=vss}
N 3100 -150 3100 -130 {lab=nin3}
N 3040 -100 3060 -100 {lab=vbn}
N 3100 -70 3100 -50 {lab=vss}
N 3100 -100 3180 -100 {lab=vss}
N 3600 -790 3600 -770 {lab=vdd}
N 3540 -740 3560 -740 {lab=vbpl}
N 3600 -710 3600 -690 {lab=gp}
N 3600 -740 3680 -740 {lab=vdd}
N 3600 -310 3600 -290 {lab=gn}
N 3540 -260 3560 -260 {lab=vbnc}
N 3600 -230 3600 -210 {lab=nin4}
N 3600 -260 3680 -260 {lab=vss}
N 3600 -150 3600 -130 {lab=nin4}
N 3540 -100 3560 -100 {lab=vbn}
N 3600 -70 3600 -50 {lab=vss}
N 3600 -100 3680 -100 {lab=vss}
N 4100 -790 4100 -770 {lab=vdd}
N 4040 -740 4060 -740 {lab=vbpl}
N 4100 -710 4100 -690 {lab=gp}
N 4100 -740 4180 -740 {lab=vdd}
N 4100 -310 4100 -290 {lab=gn}
N 4040 -260 4060 -260 {lab=vbnc}
N 4100 -230 4100 -210 {lab=nin5}
N 4100 -260 4180 -260 {lab=vss}
N 4100 -150 4100 -130 {lab=nin5}
N 4040 -100 4060 -100 {lab=vbn}
N 4100 -70 4100 -50 {lab=vss}
N 4100 -100 4180 -100 {lab=vss}
N 4600 -790 4600 -770 {lab=vdd}
N 4540 -740 4560 -740 {lab=vbp}
N 4600 -710 4600 -690 {lab=gx}
N 4600 -740 4680 -740 {lab=vdd}
N 5100 -790 5100 -770 {lab=vdd}
N 5040 -740 5060 -740 {lab=vbp}
N 5100 -710 5100 -690 {lab=gx}
N 5100 -740 5180 -740 {lab=vdd}
N 5600 -790 5600 -770 {lab=vdd}
N 5540 -740 5560 -740 {lab=vbp}
N 5600 -710 5600 -690 {lab=gx}
N 5600 -740 5680 -740 {lab=vdd}
N 6100 -790 6100 -770 {lab=vdd}
N 6040 -740 6060 -740 {lab=vbp}
N 6100 -710 6100 -690 {lab=gx}
N 6100 -740 6180 -740 {lab=vdd}
N 4600 -470 4600 -450 {lab=gx}
N 4540 -420 4560 -420 {lab=gx}
N 4600 -390 4600 -370 {lab=vss}
N 4600 -420 4680 -420 {lab=vss}
N 5100 -470 5100 -450 {lab=gx}
N 5040 -420 5060 -420 {lab=gy}
N 5100 -390 5100 -370 {lab=gy}
N 5100 -420 5180 -420 {lab=vdd}
N 5600 -470 5600 -450 {lab=gy}
N 5540 -420 5560 -420 {lab=vbn}
N 5600 -390 5600 -370 {lab=vss}
N 5600 -420 5680 -420 {lab=vss}
N 6100 -470 6100 -450 {lab=gn}
N 6040 -420 6060 -420 {lab=gy}
N 6100 -390 6100 -370 {lab=gs}
N 6100 -420 6180 -420 {lab=vdd}
N 4600 -150 4600 -130 {lab=gs}
N 4540 -100 4560 -100 {lab=vbn}
N 4600 -70 4600 -50 {lab=vss}
N 4600 -100 4680 -100 {lab=vss}
N 5100 -150 5100 -130 {lab=gn}
N 5040 -100 5060 -100 {lab=gs}
N 5100 -70 5100 -50 {lab=vss}
N 5100 -100 5180 -100 {lab=vss}
C {iopin.sym} -240 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -240 120 0 0 {name=p2 lab=vss}
C {ipin.sym} -240 -500 0 0 {name=p3 lab=gp}
C {iopin.sym} 3100 -360 0 0 {name=p4 lab=gn}
C {opin.sym} 3100 -420 0 0 {name=p5 lab=out}
C {ipin.sym} -240 -180 0 0 {name=p6 lab=vbn}
C {ipin.sym} -240 -140 0 0 {name=p7 lab=vbnc}
C {ipin.sym} -240 -100 0 0 {name=p8 lab=vbp}
C {ipin.sym} -240 -60 0 0 {name=p9 lab=vbpl}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2580 -740 0 0 {name=Mop W=150 L=0.5 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2600 -690 0 1 {name=l1 lab=out}
C {lab_pin.sym} 2540 -740 0 0 {name=l2 lab=gp}
C {lab_pin.sym} 2600 -790 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 2680 -740 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2580 -100 0 0 {name=Mon W=75 L=0.5 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2540 -100 0 0 {name=l5 lab=gn}
C {lab_pin.sym} 2600 -50 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 2680 -100 0 1 {name=l7 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -420 0 0 {name=Mfp W=50 L=0.5 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 -370 0 1 {name=l8 lab=gn}
C {lab_pin.sym} 1040 -420 0 0 {name=l9 lab=vpcas}
C {lab_pin.sym} 1180 -420 0 1 {name=l10 lab=gp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1580 -420 0 0 {name=Mfn W=15 L=0.5 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1540 -420 0 0 {name=l11 lab=vncas}
C {lab_pin.sym} 1600 -370 0 1 {name=l12 lab=gn}
C {lab_pin.sym} 1680 -420 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 -740 0 0 {name=Mdp1 W=5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 -690 0 1 {name=l14 lab=pa}
C {lab_pin.sym} 40 -740 0 0 {name=l15 lab=pa}
C {lab_pin.sym} 100 -790 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 180 -740 0 1 {name=l17 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 -580 0 0 {name=Mdp2 W=30 L=0.5 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 -530 0 1 {name=l18 lab=vpcas}
C {lab_pin.sym} 40 -580 0 0 {name=l19 lab=vpcas}
C {lab_pin.sym} 180 -580 0 1 {name=l20 lab=pa}
C {sky130_fd_pr/nfet_01v8.sym} 80 -100 0 0 {name=Mps W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 -100 0 0 {name=l21 lab=vbn}
C {lab_pin.sym} 100 -50 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 180 -100 0 1 {name=l23 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -740 0 0 {name=Mns W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 600 -690 0 1 {name=l24 lab=vncas}
C {lab_pin.sym} 540 -740 0 0 {name=l25 lab=vbp}
C {lab_pin.sym} 600 -790 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 680 -740 0 1 {name=l27 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 -260 0 0 {name=Mdn2 W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -260 0 0 {name=l28 lab=vncas}
C {lab_pin.sym} 600 -210 0 1 {name=l29 lab=na}
C {lab_pin.sym} 680 -260 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 -100 0 0 {name=Mdn1 W=2.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -100 0 0 {name=l31 lab=na}
C {lab_pin.sym} 600 -50 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 680 -100 0 1 {name=l33 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -740 0 0 {name=Mip0 W=40 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 -690 0 1 {name=l34 lab=gp}
C {lab_pin.sym} 1040 -740 0 0 {name=l35 lab=vbpl}
C {lab_pin.sym} 1100 -790 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 1180 -740 0 1 {name=l37 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 -740 0 0 {name=Mip1 W=40 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1600 -690 0 1 {name=l38 lab=gp}
C {lab_pin.sym} 1540 -740 0 0 {name=l39 lab=vbpl}
C {lab_pin.sym} 1600 -790 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1680 -740 0 1 {name=l41 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 -740 0 0 {name=Mip2 W=40 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 -690 0 1 {name=l42 lab=gp}
C {lab_pin.sym} 2040 -740 0 0 {name=l43 lab=vbpl}
C {lab_pin.sym} 2100 -790 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 2180 -740 0 1 {name=l45 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -260 0 0 {name=Mic0 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 -260 0 0 {name=l46 lab=vbnc}
C {lab_pin.sym} 1100 -210 0 1 {name=l47 lab=nin0}
C {lab_pin.sym} 1180 -260 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -260 0 0 {name=Mic1 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 -260 0 0 {name=l49 lab=vbnc}
C {lab_pin.sym} 1600 -210 0 1 {name=l50 lab=nin1}
C {lab_pin.sym} 1680 -260 0 1 {name=l51 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -260 0 0 {name=Mic2 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 -310 0 1 {name=l52 lab=gn}
C {lab_pin.sym} 2040 -260 0 0 {name=l53 lab=vbnc}
C {lab_pin.sym} 2100 -210 0 1 {name=l54 lab=nin2}
C {lab_pin.sym} 2180 -260 0 1 {name=l55 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -100 0 0 {name=Min0 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 -100 0 0 {name=l56 lab=vbn}
C {lab_pin.sym} 1100 -50 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1180 -100 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -100 0 0 {name=Min1 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 -100 0 0 {name=l59 lab=vbn}
C {lab_pin.sym} 1600 -50 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 1680 -100 0 1 {name=l61 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -100 0 0 {name=Min2 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 -100 0 0 {name=l62 lab=vbn}
C {lab_pin.sym} 2100 -50 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2180 -100 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3080 -740 0 0 {name=Mip3 W=40 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3100 -790 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 3040 -740 0 0 {name=l66 lab=vbpl}
C {lab_pin.sym} 3100 -690 0 1 {name=l67 lab=gp}
C {lab_pin.sym} 3180 -740 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3080 -260 0 0 {name=Mic3 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 -310 0 1 {name=l69 lab=gn}
C {lab_pin.sym} 3040 -260 0 0 {name=l70 lab=vbnc}
C {lab_pin.sym} 3100 -210 0 1 {name=l71 lab=nin3}
C {lab_pin.sym} 3180 -260 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3080 -100 0 0 {name=Min3 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 -150 0 1 {name=l73 lab=nin3}
C {lab_pin.sym} 3040 -100 0 0 {name=l74 lab=vbn}
C {lab_pin.sym} 3100 -50 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 3180 -100 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3580 -740 0 0 {name=Mip4 W=40 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3600 -790 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 3540 -740 0 0 {name=l78 lab=vbpl}
C {lab_pin.sym} 3600 -690 0 1 {name=l79 lab=gp}
C {lab_pin.sym} 3680 -740 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3580 -260 0 0 {name=Mic4 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3600 -310 0 1 {name=l81 lab=gn}
C {lab_pin.sym} 3540 -260 0 0 {name=l82 lab=vbnc}
C {lab_pin.sym} 3600 -210 0 1 {name=l83 lab=nin4}
C {lab_pin.sym} 3680 -260 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3580 -100 0 0 {name=Min4 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3600 -150 0 1 {name=l85 lab=nin4}
C {lab_pin.sym} 3540 -100 0 0 {name=l86 lab=vbn}
C {lab_pin.sym} 3600 -50 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 3680 -100 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4080 -740 0 0 {name=Mip5 W=40 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4100 -790 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 4040 -740 0 0 {name=l90 lab=vbpl}
C {lab_pin.sym} 4100 -690 0 1 {name=l91 lab=gp}
C {lab_pin.sym} 4180 -740 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4080 -260 0 0 {name=Mic5 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4100 -310 0 1 {name=l93 lab=gn}
C {lab_pin.sym} 4040 -260 0 0 {name=l94 lab=vbnc}
C {lab_pin.sym} 4100 -210 0 1 {name=l95 lab=nin5}
C {lab_pin.sym} 4180 -260 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4080 -100 0 0 {name=Min5 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4100 -150 0 1 {name=l97 lab=nin5}
C {lab_pin.sym} 4040 -100 0 0 {name=l98 lab=vbn}
C {lab_pin.sym} 4100 -50 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 4180 -100 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4580 -740 0 0 {name=Mgs0 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4600 -790 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 4540 -740 0 0 {name=l102 lab=vbp}
C {lab_pin.sym} 4600 -690 0 1 {name=l103 lab=gx}
C {lab_pin.sym} 4680 -740 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5080 -740 0 0 {name=Mgs1 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5100 -790 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 5040 -740 0 0 {name=l106 lab=vbp}
C {lab_pin.sym} 5100 -690 0 1 {name=l107 lab=gx}
C {lab_pin.sym} 5180 -740 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5580 -740 0 0 {name=Mgs2 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5600 -790 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 5540 -740 0 0 {name=l110 lab=vbp}
C {lab_pin.sym} 5600 -690 0 1 {name=l111 lab=gx}
C {lab_pin.sym} 5680 -740 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6080 -740 0 0 {name=Mgs3 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6100 -790 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 6040 -740 0 0 {name=l114 lab=vbp}
C {lab_pin.sym} 6100 -690 0 1 {name=l115 lab=gx}
C {lab_pin.sym} 6180 -740 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4580 -420 0 0 {name=Mgr W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4600 -470 0 1 {name=l117 lab=gx}
C {lab_pin.sym} 4540 -420 0 0 {name=l118 lab=gx}
C {lab_pin.sym} 4600 -370 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 4680 -420 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5080 -420 0 0 {name=Mgl W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5100 -470 0 1 {name=l121 lab=gx}
C {lab_pin.sym} 5040 -420 0 0 {name=l122 lab=gy}
C {lab_pin.sym} 5100 -370 0 1 {name=l123 lab=gy}
C {lab_pin.sym} 5180 -420 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5580 -420 0 0 {name=Mgk W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5600 -470 0 1 {name=l125 lab=gy}
C {lab_pin.sym} 5540 -420 0 0 {name=l126 lab=vbn}
C {lab_pin.sym} 5600 -370 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 5680 -420 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6080 -420 0 0 {name=Mgc W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6100 -470 0 1 {name=l129 lab=gn}
C {lab_pin.sym} 6040 -420 0 0 {name=l130 lab=gy}
C {lab_pin.sym} 6100 -370 0 1 {name=l131 lab=gs}
C {lab_pin.sym} 6180 -420 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4580 -100 0 0 {name=Mgt W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4600 -150 0 1 {name=l133 lab=gs}
C {lab_pin.sym} 4540 -100 0 0 {name=l134 lab=vbn}
C {lab_pin.sym} 4600 -50 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 4680 -100 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5080 -100 0 0 {name=Mgd W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5100 -150 0 1 {name=l137 lab=gn}
C {lab_pin.sym} 5040 -100 0 0 {name=l138 lab=gs}
C {lab_pin.sym} 5100 -50 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 5180 -100 0 1 {name=l140 lab=vss}
N 6600 -760 6600 -730 {lab=gp}
N 6600 -670 6600 -640 {lab=nfs}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6600 -700 0 0 {name=Cfs model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 6600 -760 0 1 {name=l141 lab=gp}
C {lab_pin.sym} 6600 -640 0 1 {name=l142 lab=nfs}
N 6600 -560 6600 -530 {lab=nfs}
N 6600 -470 6600 -440 {lab=gn}
N 6620 -500 6640 -500 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 6600 -500 2 0 {name=Rfs W=1.41 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6600 -560 0 1 {name=l143 lab=nfs}
C {lab_pin.sym} 6600 -440 0 1 {name=l144 lab=gn}
C {lab_pin.sym} 6640 -500 0 1 {name=l145 lab=vss}
T {bypass of the floating source:
when the output nmos sinks a few
ma, mfn cuts off and gn turns into
a high-impedance node, so gn
follows gp through 3.6 pf} 6700 -725 0 0 0.25 0.25 {}
T {damps the bypass where the
output pmos sources} 6700 -525 0 0 0.25 0.25 {}
