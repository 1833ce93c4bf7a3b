v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {w 60 l 0.35 top half stays near
weak inversion with the standing
current, so the split node
stays low impedance} 250 -445 0 0 0.25 0.25 {}
T {triode bottom half, still in
triode at ff and 105 c, inn
near 0.25 pf with the top half} 250 -285 0 0 0.25 0.25 {}
T {w 60 l 0.35 top half stays near
weak inversion with the standing
current, so the split node
stays low impedance} 850 -445 0 0 0.25 0.25 {}
T {triode bottom half, still in
triode at ff and 105 c, inn
near 0.25 pf with the top half} 850 -285 0 0 0.25 0.25 {}
T {l 1.5 for stage-1 gain at hot
and low supply, w 24 keeps the
out1d pole five times above the
crossover at ff} 850 -605 0 0 0.25 0.25 {}
T {l 1.5 for stage-1 gain at hot
and low supply, w 24 keeps the
out1d pole five times above the
crossover at ff} 250 -605 0 0 0.25 0.25 {}
T {30 ua tail, unit 1
of 3 reference copies} 40 -30 0 0 0.25 0.25 {}
T {30 ua tail, unit 2
of 3 reference copies} 340 -30 0 0 0.25 0.25 {}
T {30 ua tail, unit 3
of 3 reference copies} 640 -30 0 0 0.25 0.25 {}
T {25 ua standing current through
the top half, the compensation
current of a full-swing step,
gate on vbd, so rbp drops 0.1 v
and cuts the sink's noise} 1050 -215 0 0 0.25 0.25 {}
T {25 ua standing current of fb_n} 1350 -125 0 0 0.25 0.25 {}
N 100 -470 100 -450 {lab=out1d}
N 40 -420 60 -420 {lab=inp}
N 100 -390 100 -370 {lab=fb_p}
N 100 -420 180 -420 {lab=vss}
N 100 -370 100 -310 {lab=fb_p}
N 100 -310 100 -290 {lab=fb_p}
N 40 -260 60 -260 {lab=inp}
N 100 -230 100 -210 {lab=tail}
N 100 -260 180 -260 {lab=vss}
N 100 -210 100 -150 {lab=tail}
N 700 -470 700 -450 {lab=out1}
N 640 -420 660 -420 {lab=inn}
N 700 -390 700 -370 {lab=fb_n}
N 700 -420 780 -420 {lab=vss}
N 700 -370 700 -310 {lab=fb_n}
N 700 -310 700 -290 {lab=fb_n}
N 640 -260 660 -260 {lab=inn}
N 700 -230 700 -210 {lab=tail}
N 700 -260 780 -260 {lab=vss}
N 700 -210 700 -150 {lab=tail}
N 700 -550 700 -530 {lab=out1}
N 640 -580 660 -580 {lab=out1d}
N 700 -630 700 -610 {lab=vdd}
N 700 -580 780 -580 {lab=vdd}
N 700 -530 700 -470 {lab=out1}
N 100 -550 100 -530 {lab=out1d}
N 40 -580 60 -580 {lab=out1d}
N 100 -630 100 -610 {lab=vdd}
N 100 -580 180 -580 {lab=vdd}
N 100 -530 100 -470 {lab=out1d}
N 100 -150 100 -130 {lab=tail}
N 40 -100 60 -100 {lab=vbn}
N 100 -70 100 -50 {lab=vss}
N 100 -100 180 -100 {lab=vss}
N 400 -150 400 -130 {lab=tail}
N 340 -100 360 -100 {lab=vbn}
N 400 -70 400 -50 {lab=vss}
N 400 -100 480 -100 {lab=vss}
N 700 -150 700 -130 {lab=tail}
N 640 -100 660 -100 {lab=vbn}
N 700 -70 700 -50 {lab=vss}
N 700 -100 780 -100 {lab=vss}
N 1000 -150 1000 -130 {lab=fb_p}
N 940 -100 960 -100 {lab=vbd}
N 1000 -70 1000 -50 {lab=nbp}
N 1000 -100 1080 -100 {lab=vss}
N 1300 -150 1300 -130 {lab=fb_n}
N 1240 -100 1260 -100 {lab=vbd}
N 1300 -70 1300 -50 {lab=nbn}
N 1300 -100 1380 -100 {lab=vss}
C {iopin.sym} -240 -740 0 0 {name=p1 lab=vdd}
C {iopin.sym} -240 120 0 0 {name=p2 lab=vss}
C {ipin.sym} -240 -440 0 0 {name=p3 lab=inp}
C {ipin.sym} -240 -400 0 0 {name=p4 lab=inn}
C {opin.sym} 1260 -520 0 0 {name=p5 lab=out1}
C {opin.sym} 1260 -480 0 0 {name=p6 lab=out1d}
C {iopin.sym} 1260 -360 0 0 {name=p7 lab=fb_p}
C {iopin.sym} 1260 -320 0 0 {name=p8 lab=fb_n}
C {ipin.sym} -240 -100 0 0 {name=p9 lab=vbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 -420 0 0 {name=M1pt W=60 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 40 -420 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 100 -370 0 1 {name=l2 lab=fb_p}
C {lab_pin.sym} 180 -420 0 1 {name=l3 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 -260 0 0 {name=M1pb W=20 L=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 40 -260 0 0 {name=l4 lab=inp}
C {lab_pin.sym} 100 -210 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 180 -260 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 -420 0 0 {name=M1nt W=60 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 -420 0 0 {name=l7 lab=inn}
C {lab_pin.sym} 700 -370 0 1 {name=l8 lab=fb_n}
C {lab_pin.sym} 780 -420 0 1 {name=l9 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 -260 0 0 {name=M1nb W=20 L=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 -260 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 700 -210 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 780 -260 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 -580 0 0 {name=M1lo W=24 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 -530 0 1 {name=l13 lab=out1}
C {lab_pin.sym} 640 -580 0 0 {name=l14 lab=out1d}
C {lab_pin.sym} 700 -630 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 780 -580 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 -580 0 0 {name=M1ld W=24 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 -530 0 1 {name=l17 lab=out1d}
C {lab_pin.sym} 40 -580 0 0 {name=l18 lab=out1d}
C {lab_pin.sym} 100 -630 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 180 -580 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 80 -100 0 0 {name=M1t0 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 -100 0 0 {name=l21 lab=vbn}
C {lab_pin.sym} 100 -50 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 180 -100 0 1 {name=l23 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 380 -100 0 0 {name=M1t1 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -150 0 1 {name=l24 lab=tail}
C {lab_pin.sym} 340 -100 0 0 {name=l25 lab=vbn}
C {lab_pin.sym} 400 -50 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 480 -100 0 1 {name=l27 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 680 -100 0 0 {name=M1t2 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -100 0 0 {name=l28 lab=vbn}
C {lab_pin.sym} 700 -50 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 780 -100 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 -100 0 0 {name=Mbp W=25 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 -150 0 1 {name=l31 lab=fb_p}
C {lab_pin.sym} 940 -100 0 0 {name=l32 lab=vbd}
C {lab_pin.sym} 1000 -50 0 1 {name=l33 lab=nbp}
C {lab_pin.sym} 1080 -100 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -100 0 0 {name=Mbn W=25 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -150 0 1 {name=l35 lab=fb_n}
C {lab_pin.sym} 1240 -100 0 0 {name=l36 lab=vbd}
C {lab_pin.sym} 1300 -50 0 1 {name=l37 lab=nbn}
C {lab_pin.sym} 1380 -100 0 1 {name=l38 lab=vss}
N 1620 -630 1620 -610 {lab=vdd}
N 1560 -580 1580 -580 {lab=vbs}
N 1620 -550 1620 -530 {lab=out1d}
N 1620 -580 1700 -580 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -580 0 0 {name=Msp W=64 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -630 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1560 -580 0 0 {name=l40 lab=vbs}
C {lab_pin.sym} 1620 -530 0 1 {name=l41 lab=out1d}
C {lab_pin.sym} 1700 -580 0 1 {name=l42 lab=vdd}
N 1920 -630 1920 -610 {lab=vdd}
N 1860 -580 1880 -580 {lab=vbs}
N 1920 -550 1920 -530 {lab=out1}
N 1920 -580 2000 -580 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -580 0 0 {name=Msn W=64 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 -630 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1860 -580 0 0 {name=l44 lab=vbs}
C {lab_pin.sym} 1920 -530 0 1 {name=l45 lab=out1}
C {lab_pin.sym} 2000 -580 0 1 {name=l46 lab=vdd}
T {returns 20 ua of the 25 ua
standing current, so the mirror
carries the pair current and 5 ua,
which keeps the out1d pole five
times above the crossover at ff,
vdsat near 0.2 v fits the 0.37 v
that the diode leaves at ff and
105 c} 1650 -445 0 0 0.25 0.25 {}
T {same for out1} 1950 -445 0 0 0.25 0.25 {}
C {ipin.sym} -240 -60 0 0 {name=p10 lab=vbs}
N 1000 -20 1000 10 {lab=nbp}
N 1000 70 1000 100 {lab=vss}
N 1020 40 1040 40 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 40 2 0 {name=Rbp W=0.69 L=7.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -20 0 1 {name=l47 lab=nbp}
C {lab_pin.sym} 1000 100 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1040 40 0 1 {name=l49 lab=vss}
N 1300 -20 1300 10 {lab=nbn}
N 1300 70 1300 100 {lab=vss}
N 1320 40 1340 40 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 40 2 0 {name=Rbn W=0.69 L=7.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -20 0 1 {name=l50 lab=nbn}
C {lab_pin.sym} 1300 100 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1340 40 0 1 {name=l52 lab=vss}
N 2220 -630 2220 -610 {lab=vdd}
N 2160 -580 2180 -580 {lab=vbs}
N 2220 -550 2220 -530 {lab=vbd}
N 2220 -580 2300 -580 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -580 0 0 {name=Msd W=32 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 -630 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 2160 -580 0 0 {name=l63 lab=vbs}
C {lab_pin.sym} 2220 -530 0 1 {name=l64 lab=vbd}
C {lab_pin.sym} 2300 -580 0 1 {name=l65 lab=vdd}
N 2220 -150 2220 -130 {lab=vbd}
N 2160 -100 2180 -100 {lab=vbd}
N 2220 -70 2220 -50 {lab=nbd}
N 2220 -100 2300 -100 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -100 0 0 {name=Mbd W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -150 0 1 {name=l66 lab=vbd}
C {lab_pin.sym} 2160 -100 0 0 {name=l67 lab=vbd}
C {lab_pin.sym} 2220 -50 0 1 {name=l68 lab=nbd}
C {lab_pin.sym} 2300 -100 0 1 {name=l69 lab=vss}
N 2220 -20 2220 10 {lab=nbd}
N 2220 70 2220 100 {lab=vss}
N 2240 40 2260 40 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2220 40 2 0 {name=Rbd W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2220 -20 0 1 {name=l70 lab=nbd}
C {lab_pin.sym} 2220 100 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2260 40 0 1 {name=l72 lab=vss}
N 2620 -630 2620 -610 {lab=vdd}
N 2560 -580 2580 -580 {lab=ncp}
N 2620 -550 2620 -530 {lab=vdd}
N 2620 -580 2700 -580 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -580 0 0 {name=Mcp W=24 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 -630 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 2560 -580 0 0 {name=l74 lab=ncp}
C {lab_pin.sym} 2620 -530 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 2700 -580 0 1 {name=l76 lab=vdd}
N 2540 -440 2540 -410 {lab=ncp}
N 2540 -350 2540 -320 {lab=fb_p}
N 2560 -380 2580 -380 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2540 -380 2 0 {name=Rcp W=0.69 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2540 -440 0 1 {name=l77 lab=ncp}
C {lab_pin.sym} 2540 -320 0 1 {name=l78 lab=fb_p}
C {lab_pin.sym} 2580 -380 0 1 {name=l79 lab=vss}
T {0.1 v across rbp and rbn at 25 ua,
the sink noise power falls about
four times, with 80 mv of vds
left at ss and -40 c} 1050 110 0 0 0.25 0.25 {}
T {10 ua copy of the diode current
of vbs} 2250 -680 0 0 0.25 0.25 {}
T {diode of the sinks, w 10 over
2.5 times rbp carries 10 ua at
the sinks' current density} 2250 -40 0 0 0.25 0.25 {}
T {gate capacitor from vdd, about
3.4 pf, injects into fb_p the supply
current that cc2 injects into fb_n
while gp follows vdd, so the two
cancel at out1, rcp keeps it off
the step edges} 2650 -680 0 0 0.25 0.25 {}
