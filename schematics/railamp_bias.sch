v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {its ir drop sets the drain
of mb0 for the wide-swing
cascode} 180 -455 0 0 0.25 0.25 {}
T {10 ua reference cascode, l 1
for output resistance of
the copies} 250 -285 0 0 0.25 0.25 {}
T {10 ua reference, l 1 for
output resistance of the
copies} 250 -125 0 0 0.25 0.25 {}
T {cascoded copy of the
reference feeding the
pmos diode} 850 -285 0 0 0.25 0.25 {}
T {copy of the reference
feeding the pmos diode} 850 -125 0 0 0.25 0.25 {}
T {pmos reference diode, lvt so
pmos sources stay saturated
at 1.62 v} 850 -445 0 0 0.25 0.25 {}
N 100 -470 100 -450 {lab=ibias}
N 100 -390 100 -370 {lab=vbn}
N 120 -420 140 -420 {lab=vss}
N 100 -370 100 -310 {lab=vbn}
N 100 -310 100 -290 {lab=vbn}
N 40 -260 60 -260 {lab=ibias}
N 100 -230 100 -210 {lab=nc0}
N 100 -260 180 -260 {lab=vss}
N 100 -210 100 -150 {lab=nc0}
N 100 -150 100 -130 {lab=nc0}
N 40 -100 60 -100 {lab=vbn}
N 100 -70 100 -50 {lab=vss}
N 100 -100 180 -100 {lab=vss}
N 700 -310 700 -290 {lab=vbp}
N 640 -260 660 -260 {lab=ibias}
N 700 -230 700 -210 {lab=nc1}
N 700 -260 780 -260 {lab=vss}
N 700 -210 700 -150 {lab=nc1}
N 700 -150 700 -130 {lab=nc1}
N 640 -100 660 -100 {lab=vbn}
N 700 -70 700 -50 {lab=vss}
N 700 -100 780 -100 {lab=vss}
N 700 -390 700 -370 {lab=vbp}
N 640 -420 660 -420 {lab=vbp}
N 700 -470 700 -450 {lab=vdd}
N 700 -420 780 -420 {lab=vdd}
N 700 -370 700 -310 {lab=vbp}
C {iopin.sym} -240 -580 0 0 {name=p1 lab=vdd}
C {iopin.sym} -240 80 0 0 {name=p2 lab=vss}
C {ipin.sym} -240 -420 0 0 {name=p3 lab=ibias}
C {opin.sym} 1260 -300 0 0 {name=p4 lab=vbn}
C {opin.sym} 1260 -340 0 0 {name=p5 lab=vbp}
C {sky130_fd_pr/res_high_po.sym} 100 -420 2 0 {name=Rb W=1.41 L=92.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -470 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 100 -370 0 1 {name=l2 lab=vbn}
C {lab_pin.sym} 140 -420 0 1 {name=l3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 80 -260 0 0 {name=Mc0 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 -260 0 0 {name=l4 lab=ibias}
C {lab_pin.sym} 100 -210 0 1 {name=l5 lab=nc0}
C {lab_pin.sym} 180 -260 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 80 -100 0 0 {name=Mb0 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 -100 0 0 {name=l7 lab=vbn}
C {lab_pin.sym} 100 -50 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 180 -100 0 1 {name=l9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 680 -260 0 0 {name=Mc1 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -260 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 700 -210 0 1 {name=l11 lab=nc1}
C {lab_pin.sym} 780 -260 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 680 -100 0 0 {name=Mb1 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -100 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} 700 -50 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 780 -100 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 -420 0 0 {name=Mp1 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 -370 0 1 {name=l16 lab=vbp}
C {lab_pin.sym} 640 -420 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} 700 -470 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 780 -420 0 1 {name=l19 lab=vdd}
N 1000 -310 1000 -290 {lab=vbs}
N 940 -260 960 -260 {lab=ibias}
N 1000 -230 1000 -210 {lab=nc2}
N 1000 -260 1080 -260 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 -260 0 0 {name=Mc2 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 -310 0 1 {name=l20 lab=vbs}
C {lab_pin.sym} 940 -260 0 0 {name=l21 lab=ibias}
C {lab_pin.sym} 1000 -210 0 1 {name=l22 lab=nc2}
C {lab_pin.sym} 1080 -260 0 1 {name=l23 lab=vss}
N 1000 -150 1000 -130 {lab=nc2}
N 940 -100 960 -100 {lab=vbn}
N 1000 -70 1000 -50 {lab=vss}
N 1000 -100 1080 -100 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 -100 0 0 {name=Mb2 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 -150 0 1 {name=l24 lab=nc2}
C {lab_pin.sym} 940 -100 0 0 {name=l25 lab=vbn}
C {lab_pin.sym} 1000 -50 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1080 -100 0 1 {name=l27 lab=vss}
N 1000 -470 1000 -450 {lab=vdd}
N 940 -420 960 -420 {lab=vbs}
N 1000 -390 1000 -370 {lab=vbs}
N 1000 -420 1080 -420 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -420 0 0 {name=Mp2 W=32 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 -470 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 940 -420 0 0 {name=l29 lab=vbs}
C {lab_pin.sym} 1000 -370 0 1 {name=l30 lab=vbs}
C {lab_pin.sym} 1080 -420 0 1 {name=l31 lab=vdd}
T {cascoded copy feeding
the split-node source diode} 1150 -285 0 0 0.25 0.25 {}
T {diode of the stage-1 sources,
same l, so they copy twice} 1150 -445 0 0 0.25 0.25 {}
C {opin.sym} 1260 -380 0 0 {name=p6 lab=vbs}
N 1600 -310 1600 -290 {lab=vbpl}
N 1540 -260 1560 -260 {lab=ibias}
N 1600 -230 1600 -210 {lab=nc3}
N 1600 -260 1680 -260 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -260 0 0 {name=Mc3 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 -310 0 1 {name=l32 lab=vbpl}
C {lab_pin.sym} 1540 -260 0 0 {name=l33 lab=ibias}
C {lab_pin.sym} 1600 -210 0 1 {name=l34 lab=nc3}
C {lab_pin.sym} 1680 -260 0 1 {name=l35 lab=vss}
N 1600 -150 1600 -130 {lab=nc3}
N 1540 -100 1560 -100 {lab=vbn}
N 1600 -70 1600 -50 {lab=vss}
N 1600 -100 1680 -100 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -100 0 0 {name=Mb3 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 -150 0 1 {name=l36 lab=nc3}
C {lab_pin.sym} 1540 -100 0 0 {name=l37 lab=vbn}
C {lab_pin.sym} 1600 -50 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1680 -100 0 1 {name=l39 lab=vss}
N 1600 -470 1600 -450 {lab=vdd}
N 1540 -420 1560 -420 {lab=vbpl}
N 1600 -390 1600 -370 {lab=vbpl}
N 1600 -420 1680 -420 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 -420 0 0 {name=Mp3 W=40 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1600 -470 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1540 -420 0 0 {name=l41 lab=vbpl}
C {lab_pin.sym} 1600 -370 0 1 {name=l42 lab=vbpl}
C {lab_pin.sym} 1680 -420 0 1 {name=l43 lab=vdd}
T {cascoded copy feeding
the gp source diode} 1750 -285 0 0 0.25 0.25 {}
T {diode of the gp source bank,
the same w 40 l 4 unit, so the
bank matches the gn sinks and
stage 2 supplies no current
at balance} 1750 -445 0 0 0.25 0.25 {}
C {opin.sym} 1260 -420 0 0 {name=p7 lab=vbpl}
