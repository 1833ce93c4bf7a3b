v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loads take the output common mode
from cm1, so they hold it without a
feedback amplifier and leave the
differential gain to r1p and r1n} 40 -720 0 0 0.25 0.25 {}
T {each input device is two parallel
split-length halves, top w 30 l 0.35,
bottom w 6 l 1.2, so that cc1 and cc2
each have a split node of their own.
the narrow bottom keeps the loop
crossover five times below the pole
at inn} 40 -520 0 0 0.25 0.25 {}
T {17 ua standing current a split node,
two a device, which keeps the split
nodes low-impedance through a
full-swing step and leaves the top
devices' output resistance for the
dc gain at ff and 105 c. gates on vbd,
so rbn1 to rbp2 drop 0.1 v and cut
the sinks' noise, with 80 mv of vds
left at ss and -40 c} 1040 60 0 0 0.25 0.25 {}
T {returns 30 ua of the 34 ua of both
halves into the drain, vdsat near 0.2 v
as the 0.37 v left at ff and 105 c
needs. rsn drops 0.1 v of it and
cuts the source noise about four times} 1040 -860 0 0 0.25 0.25 {}
T {10 ua copy of the diode current
of vbs} 1640 -860 0 0 0.25 0.25 {}
T {diode of the sinks, w 10 over
1.7 times rbn1 carries 10 ua at
the sinks' current density} 2240 -40 0 0 0.25 0.25 {}
T {0.5 mohm a side. each stage-2 pair
takes out1p - out1n, so the load and
the network beside it are half the
single-ended impedance, which keeps
the half circuit's cc2 loop, and cm1
drives no stage-2 input, whose lag
behind the outputs would turn a fast
stage-1 common-mode swing into
common-mode current at gp} 2140 -560 0 0 0.25 0.25 {}
T {7.2 pf (four 30 um units) and 1.25 kohm
on each output let cm1 follow the common
mode of a large step, and damp the cc2
loop near its crossover in the
differential mode, which sets the gain
margin while an output carries ma} 2540 -560 0 0 0.25 0.25 {}
C {iopin.sym} -240 -760 0 0 {name=p1 lab=vdd}
C {iopin.sym} -240 120 0 0 {name=p2 lab=vss}
C {ipin.sym} -240 -440 0 0 {name=p3 lab=inp}
C {ipin.sym} -240 -400 0 0 {name=p4 lab=inn}
C {opin.sym} 3100 -560 0 0 {name=p5 lab=out1p}
C {opin.sym} 3100 -520 0 0 {name=p6 lab=out1n}
C {opin.sym} 3100 -480 0 0 {name=p7 lab=cm1}
C {iopin.sym} 3100 -400 0 0 {name=p8 lab=fb_p1}
C {iopin.sym} 3100 -360 0 0 {name=p9 lab=fb_p2}
C {iopin.sym} 3100 -320 0 0 {name=p10 lab=fb_n1}
C {iopin.sym} 3100 -280 0 0 {name=p11 lab=fb_n2}
C {ipin.sym} -240 -100 0 0 {name=p12 lab=vbn}
C {ipin.sym} -240 -60 0 0 {name=p13 lab=vbs}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 -600 0 0 {name=M1lp W=24 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 -570 0 1 {name=l1 lab=out1p}
C {lab_pin.sym} 60 -600 0 0 {name=l2 lab=cm1}
C {lab_pin.sym} 100 -630 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 100 -600 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 -600 0 0 {name=M1ln W=24 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 400 -570 0 1 {name=l5 lab=out1n}
C {lab_pin.sym} 360 -600 0 0 {name=l6 lab=cm1}
C {lab_pin.sym} 400 -630 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 400 -600 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -600 0 0 {name=Msn W=96 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 -570 0 1 {name=l9 lab=out1p}
C {lab_pin.sym} 960 -600 0 0 {name=l10 lab=vbr}
C {lab_pin.sym} 1000 -630 0 1 {name=l11 lab=nsn}
C {lab_pin.sym} 1000 -600 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 -600 0 0 {name=Msp W=96 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 -570 0 1 {name=l13 lab=out1n}
C {lab_pin.sym} 1260 -600 0 0 {name=l14 lab=vbr}
C {lab_pin.sym} 1300 -630 0 1 {name=l15 lab=nsp}
C {lab_pin.sym} 1300 -600 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 -420 0 0 {name=M1nt1 W=30 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 -450 0 1 {name=l17 lab=out1p}
C {lab_pin.sym} 60 -420 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 100 -390 0 1 {name=l19 lab=fb_n1}
C {lab_pin.sym} 100 -420 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 -420 0 0 {name=M1nt2 W=30 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 400 -450 0 1 {name=l21 lab=out1p}
C {lab_pin.sym} 360 -420 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 400 -390 0 1 {name=l23 lab=fb_n2}
C {lab_pin.sym} 400 -420 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 -420 0 0 {name=M1pt1 W=30 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 -450 0 1 {name=l25 lab=out1n}
C {lab_pin.sym} 660 -420 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 700 -390 0 1 {name=l27 lab=fb_p1}
C {lab_pin.sym} 700 -420 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 -420 0 0 {name=M1pt2 W=30 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 -450 0 1 {name=l29 lab=out1n}
C {lab_pin.sym} 960 -420 0 0 {name=l30 lab=inp}
C {lab_pin.sym} 1000 -390 0 1 {name=l31 lab=fb_p2}
C {lab_pin.sym} 1000 -420 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 -260 0 0 {name=M1nb1 W=6 L=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 -290 0 1 {name=l33 lab=fb_n1}
C {lab_pin.sym} 60 -260 0 0 {name=l34 lab=inn}
C {lab_pin.sym} 100 -230 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 100 -260 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 -260 0 0 {name=M1nb2 W=6 L=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 400 -290 0 1 {name=l37 lab=fb_n2}
C {lab_pin.sym} 360 -260 0 0 {name=l38 lab=inn}
C {lab_pin.sym} 400 -230 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 400 -260 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 -260 0 0 {name=M1pb1 W=6 L=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 -290 0 1 {name=l41 lab=fb_p1}
C {lab_pin.sym} 660 -260 0 0 {name=l42 lab=inp}
C {lab_pin.sym} 700 -230 0 1 {name=l43 lab=tail}
C {lab_pin.sym} 700 -260 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 -260 0 0 {name=M1pb2 W=6 L=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 -290 0 1 {name=l45 lab=fb_p2}
C {lab_pin.sym} 960 -260 0 0 {name=l46 lab=inp}
C {lab_pin.sym} 1000 -230 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 1000 -260 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 80 -100 0 0 {name=M1t0 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 -130 0 1 {name=l49 lab=tail}
C {lab_pin.sym} 60 -100 0 0 {name=l50 lab=vbn}
C {lab_pin.sym} 100 -70 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 100 -100 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 380 -100 0 0 {name=M1t1 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -130 0 1 {name=l53 lab=tail}
C {lab_pin.sym} 360 -100 0 0 {name=l54 lab=vbn}
C {lab_pin.sym} 400 -70 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 400 -100 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 680 -100 0 0 {name=M1t2 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -130 0 1 {name=l57 lab=tail}
C {lab_pin.sym} 660 -100 0 0 {name=l58 lab=vbn}
C {lab_pin.sym} 700 -70 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 700 -100 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 -100 0 0 {name=Mbn1 W=17 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 -130 0 1 {name=l61 lab=fb_n1}
C {lab_pin.sym} 960 -100 0 0 {name=l62 lab=vbd}
C {lab_pin.sym} 1000 -70 0 1 {name=l63 lab=nbn1}
C {lab_pin.sym} 1000 -100 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -100 0 0 {name=Mbn2 W=17 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -130 0 1 {name=l65 lab=fb_n2}
C {lab_pin.sym} 1260 -100 0 0 {name=l66 lab=vbd}
C {lab_pin.sym} 1300 -70 0 1 {name=l67 lab=nbn2}
C {lab_pin.sym} 1300 -100 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -100 0 0 {name=Mbp1 W=17 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 -130 0 1 {name=l69 lab=fb_p1}
C {lab_pin.sym} 1560 -100 0 0 {name=l70 lab=vbd}
C {lab_pin.sym} 1600 -70 0 1 {name=l71 lab=nbp1}
C {lab_pin.sym} 1600 -100 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -100 0 0 {name=Mbp2 W=17 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 -130 0 1 {name=l73 lab=fb_p2}
C {lab_pin.sym} 1860 -100 0 0 {name=l74 lab=vbd}
C {lab_pin.sym} 1900 -70 0 1 {name=l75 lab=nbp2}
C {lab_pin.sym} 1900 -100 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 -420 0 0 {name=R1p W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 -450 0 1 {name=l77 lab=out1p}
C {lab_pin.sym} 2200 -390 0 1 {name=l78 lab=cm1}
C {lab_pin.sym} 2180 -420 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 -420 0 0 {name=R1n W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 -450 0 1 {name=l80 lab=out1n}
C {lab_pin.sym} 2400 -390 0 1 {name=l81 lab=cm1}
C {lab_pin.sym} 2380 -420 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -420 0 0 {name=C1p model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {lab_pin.sym} 2600 -450 0 1 {name=l83 lab=out1p}
C {lab_pin.sym} 2600 -390 0 1 {name=l84 lab=xbp}
C {sky130_fd_pr/res_high_po.sym} 2600 -260 0 0 {name=Rbp W=0.69 L=2.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 -290 0 1 {name=l85 lab=xbp}
C {lab_pin.sym} 2600 -230 0 1 {name=l86 lab=cm1}
C {lab_pin.sym} 2580 -260 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -420 0 0 {name=C1n model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {lab_pin.sym} 2800 -450 0 1 {name=l88 lab=out1n}
C {lab_pin.sym} 2800 -390 0 1 {name=l89 lab=xbn}
C {sky130_fd_pr/res_high_po.sym} 2800 -260 0 0 {name=Rbn W=0.69 L=2.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 -290 0 1 {name=l90 lab=xbn}
C {lab_pin.sym} 2800 -230 0 1 {name=l91 lab=cm1}
C {lab_pin.sym} 2780 -260 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 -10 2 0 {name=Rbn1 W=0.69 L=11.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -40 0 1 {name=l99 lab=nbn1}
C {lab_pin.sym} 1000 20 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 1020 -10 0 1 {name=l101 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 -10 2 0 {name=Rbn2 W=0.69 L=11.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -40 0 1 {name=l102 lab=nbn2}
C {lab_pin.sym} 1300 20 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1320 -10 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 -10 2 0 {name=Rbp1 W=0.69 L=11.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -40 0 1 {name=l105 lab=nbp1}
C {lab_pin.sym} 1600 20 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 1620 -10 0 1 {name=l107 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1900 -10 2 0 {name=Rbp2 W=0.69 L=11.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 -40 0 1 {name=l108 lab=nbp2}
C {lab_pin.sym} 1900 20 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 1920 -10 0 1 {name=l110 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 -600 0 0 {name=Msd W=32 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1600 -570 0 1 {name=l111 lab=vbd}
C {lab_pin.sym} 1560 -600 0 0 {name=l112 lab=vbs}
C {lab_pin.sym} 1600 -630 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1600 -600 0 1 {name=l114 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2180 -100 0 0 {name=Mbd W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2200 -130 0 1 {name=l118 lab=vbd}
C {lab_pin.sym} 2160 -100 0 0 {name=l119 lab=vbd}
C {lab_pin.sym} 2200 -70 0 1 {name=l120 lab=nbd}
C {lab_pin.sym} 2200 -100 0 1 {name=l121 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 -10 2 0 {name=Rbd W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 -40 0 1 {name=l122 lab=nbd}
C {lab_pin.sym} 2200 20 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 2220 -10 0 1 {name=l124 lab=vss}
T {0.2 pf across the outputs restores
the out1 pole that the halved network
moved beyond the fitted band} 3040 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -420 0 0 {name=Cd model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 -450 0 1 {name=l125 lab=out1p}
C {lab_pin.sym} 3000 -390 0 1 {name=l126 lab=out1n}
C {sky130_fd_pr/res_high_po.sym} 1000 -690 2 0 {name=Rsn W=0.69 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -720 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 1000 -660 0 1 {name=l128 lab=nsn}
C {lab_pin.sym} 1020 -690 0 1 {name=l129 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 -690 2 0 {name=Rsp W=0.69 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -720 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 1300 -660 0 1 {name=l131 lab=nsp}
C {lab_pin.sym} 1320 -690 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 -600 0 0 {name=Mrd W=32 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 -570 0 1 {name=l133 lab=vbr}
C {lab_pin.sym} 1860 -600 0 0 {name=l134 lab=vbr}
C {lab_pin.sym} 1900 -630 0 1 {name=l135 lab=nrd}
C {lab_pin.sym} 1900 -600 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1900 -690 2 0 {name=Rrd W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 -720 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1900 -660 0 1 {name=l138 lab=nrd}
C {lab_pin.sym} 1920 -690 0 1 {name=l139 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -420 0 0 {name=Mrn W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 -450 0 1 {name=l140 lab=vbr}
C {lab_pin.sym} 1860 -420 0 0 {name=l141 lab=vbn}
C {lab_pin.sym} 1900 -390 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 1900 -420 0 1 {name=l143 lab=vss}
T {diode of the sources, 10 ua from
vbn through w 32 over 10 kohm. its
noise reaches both outputs alike and
stage 2 rejects it} 1940 -560 0 0 0.25 0.25 {}
