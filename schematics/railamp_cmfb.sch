v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output common mode, 250 kohm a side} 40 -720 0 0 0.25 0.25 {}
T {fast path: a degenerated pair whose
current enters gpa and gpb through a
5 / 20 mirror, so that the loop
crosses near 250 khz. a faster loop
answers the common-mode dip of a
differential step with a larger
rebound on the rising output} 340 -800 0 0 0.25 0.25 {}
T {slow path: the pair current divided
by 16 into ctl and held on cz, so
that it takes up the stage-3
remainder and the fast path's offset.
re (about 360 kohm) cuts its gain to
0.27, which keeps its zero well below
the crossover with the 3 / 4 copies,
and mnac and mnbc hold xb near the vds
of ya, which keeps its offset small.
mnac is w 4, so that yb, and with it
the floor of ctl, sits lower} 1240 -800 0 0 0.25 0.25 {}
T {ctl sets the current that mj copies
at 3 / 4 into gpa and gpb. mc is lvt,
so that ctl keeps its range at 1.62 v.
at 1 / 4 ctl sat 0.2 v from its top
at ss and took up only 0.5 ua out of
gp; at 3 / 4 it sits mid-window and
the range is at least twice the
current that the cmfb supplies at
balance, each way. the
copies on gp run at the density of
the mip bank, since gp is 0.37 v
below vdd at ff and 105 c} 2140 -800 0 0 0.25 0.25 {}
C {iopin.sym} -240 -760 0 0 {name=p1 lab=vdd}
C {iopin.sym} -240 120 0 0 {name=p2 lab=vss}
C {ipin.sym} -240 -440 0 0 {name=p3 lab=outp}
C {ipin.sym} -240 -400 0 0 {name=p4 lab=outn}
C {ipin.sym} -240 -360 0 0 {name=p5 lab=vocm}
C {opin.sym} 3200 -560 0 0 {name=p6 lab=gpa}
C {opin.sym} 3200 -520 0 0 {name=p7 lab=gpb}
C {ipin.sym} -240 -100 0 0 {name=p8 lab=vbn}
C {sky130_fd_pr/res_high_po.sym} 80 -420 0 0 {name=Rsp W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 80 -450 0 1 {name=l1 lab=outp}
C {lab_pin.sym} 80 -390 0 1 {name=l2 lab=sense}
C {lab_pin.sym} 60 -420 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 -420 0 0 {name=Rsn W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -450 0 1 {name=l4 lab=outn}
C {lab_pin.sym} 200 -390 0 1 {name=l5 lab=sense}
C {lab_pin.sym} 180 -420 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 -600 0 0 {name=Mfd W=20 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 400 -570 0 1 {name=l7 lab=fda}
C {lab_pin.sym} 360 -600 0 0 {name=l8 lab=fda}
C {lab_pin.sym} 400 -630 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 400 -600 0 1 {name=l10 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 -600 0 0 {name=Mfoa W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 -570 0 1 {name=l11 lab=gpa}
C {lab_pin.sym} 660 -600 0 0 {name=l12 lab=fda}
C {lab_pin.sym} 700 -630 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 700 -600 0 1 {name=l14 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -600 0 0 {name=Mfob W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 -570 0 1 {name=l15 lab=gpb}
C {lab_pin.sym} 960 -600 0 0 {name=l16 lab=fda}
C {lab_pin.sym} 1000 -630 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1000 -600 0 1 {name=l18 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 -420 0 0 {name=Mfa W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 400 -450 0 1 {name=l19 lab=fda}
C {lab_pin.sym} 360 -420 0 0 {name=l20 lab=sense}
C {lab_pin.sym} 400 -390 0 1 {name=l21 lab=sfa}
C {lab_pin.sym} 400 -420 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 -420 0 0 {name=Mfb W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 -450 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 660 -420 0 0 {name=l24 lab=vocm}
C {lab_pin.sym} 700 -390 0 1 {name=l25 lab=sfb}
C {lab_pin.sym} 700 -420 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 980 -420 0 0 {name=Rf W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 980 -450 0 1 {name=l27 lab=sfa}
C {lab_pin.sym} 980 -390 0 1 {name=l28 lab=sfb}
C {lab_pin.sym} 960 -420 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 380 -100 0 0 {name=Mfta W=6 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -130 0 1 {name=l30 lab=sfa}
C {lab_pin.sym} 360 -100 0 0 {name=l31 lab=vbn}
C {lab_pin.sym} 400 -70 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 400 -100 0 1 {name=l33 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 680 -100 0 0 {name=Mftb W=6 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -130 0 1 {name=l34 lab=sfb}
C {lab_pin.sym} 660 -100 0 0 {name=l35 lab=vbn}
C {lab_pin.sym} 700 -70 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 700 -100 0 1 {name=l37 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 -600 0 0 {name=Mda W=16 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 -570 0 1 {name=l38 lab=da}
C {lab_pin.sym} 1260 -600 0 0 {name=l39 lab=da}
C {lab_pin.sym} 1300 -630 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1300 -600 0 1 {name=l41 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 -600 0 0 {name=Mdb W=16 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1600 -570 0 1 {name=l42 lab=db}
C {lab_pin.sym} 1560 -600 0 0 {name=l43 lab=db}
C {lab_pin.sym} 1600 -630 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 1600 -600 0 1 {name=l45 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 -600 0 0 {name=Moa W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 -570 0 1 {name=l46 lab=ctl}
C {lab_pin.sym} 1860 -600 0 0 {name=l47 lab=da}
C {lab_pin.sym} 1900 -630 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 1900 -600 0 1 {name=l49 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2180 -600 0 0 {name=Mob W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2200 -570 0 1 {name=l50 lab=yb}
C {lab_pin.sym} 2160 -600 0 0 {name=l51 lab=db}
C {lab_pin.sym} 2200 -630 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 2200 -600 0 1 {name=l53 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 -420 0 0 {name=Mea W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 -450 0 1 {name=l54 lab=da}
C {lab_pin.sym} 1260 -420 0 0 {name=l55 lab=sense}
C {lab_pin.sym} 1300 -390 0 1 {name=l56 lab=sta}
C {lab_pin.sym} 1300 -420 0 1 {name=l57 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1580 -420 0 0 {name=Meb W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1600 -450 0 1 {name=l58 lab=db}
C {lab_pin.sym} 1560 -420 0 0 {name=l59 lab=vocm}
C {lab_pin.sym} 1600 -390 0 1 {name=l60 lab=stb}
C {lab_pin.sym} 1600 -420 0 1 {name=l61 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -100 0 0 {name=Mta W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -130 0 1 {name=l62 lab=sta}
C {lab_pin.sym} 1260 -100 0 0 {name=l63 lab=vbn}
C {lab_pin.sym} 1300 -70 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 1300 -100 0 1 {name=l65 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2180 -260 0 0 {name=Mna W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2200 -290 0 1 {name=l66 lab=ya}
C {lab_pin.sym} 2160 -260 0 0 {name=l67 lab=ya}
C {lab_pin.sym} 2200 -230 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 2200 -260 0 1 {name=l69 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -260 0 0 {name=Mnb W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 -290 0 1 {name=l70 lab=xb}
C {lab_pin.sym} 1860 -260 0 0 {name=l71 lab=ya}
C {lab_pin.sym} 1900 -230 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 1900 -260 0 1 {name=l73 lab=vss}
T {cz from vdd, so that ctl starts
high at power-up and the outputs
leave the rail in time} 1940 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 -100 0 0 {name=Cz model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1880 -130 0 1 {name=l74 lab=ctl}
C {lab_pin.sym} 1880 -70 0 1 {name=l75 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2480 -600 0 0 {name=Mj W=40 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2500 -570 0 1 {name=l76 lab=dj}
C {lab_pin.sym} 2460 -600 0 0 {name=l77 lab=dj}
C {lab_pin.sym} 2500 -630 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 2500 -600 0 1 {name=l79 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2780 -600 0 0 {name=Mja W=30 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2800 -570 0 1 {name=l80 lab=gpa}
C {lab_pin.sym} 2760 -600 0 0 {name=l81 lab=dj}
C {lab_pin.sym} 2800 -630 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 2800 -600 0 1 {name=l83 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3080 -600 0 0 {name=Mjb W=30 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3100 -570 0 1 {name=l84 lab=gpb}
C {lab_pin.sym} 3060 -600 0 0 {name=l85 lab=dj}
C {lab_pin.sym} 3100 -630 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 3100 -600 0 1 {name=l87 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2480 -420 0 0 {name=Mc W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2500 -450 0 1 {name=l88 lab=dj}
C {lab_pin.sym} 2460 -420 0 0 {name=l89 lab=ctl}
C {lab_pin.sym} 2500 -390 0 1 {name=l90 lab=sj}
C {lab_pin.sym} 2500 -420 0 1 {name=l91 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2480 -260 0 0 {name=Rd W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2480 -290 0 1 {name=l92 lab=sj}
C {lab_pin.sym} 2480 -230 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 2460 -260 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -100 0 0 {name=Mtb W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 -130 0 1 {name=l103 lab=stb}
C {lab_pin.sym} 1560 -100 0 0 {name=l104 lab=vbn}
C {lab_pin.sym} 1600 -70 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 1600 -100 0 1 {name=l106 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1440 -260 0 0 {name=Re W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1440 -290 0 1 {name=l107 lab=sta}
C {lab_pin.sym} 1440 -230 0 1 {name=l108 lab=stb}
C {lab_pin.sym} 1420 -260 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2180 -420 0 0 {name=Mnac W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2200 -450 0 1 {name=l110 lab=yb}
C {lab_pin.sym} 2160 -420 0 0 {name=l111 lab=yb}
C {lab_pin.sym} 2200 -390 0 1 {name=l112 lab=ya}
C {lab_pin.sym} 2200 -420 0 1 {name=l113 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -420 0 0 {name=Mnbc W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 -450 0 1 {name=l114 lab=ctl}
C {lab_pin.sym} 1860 -420 0 0 {name=l115 lab=yb}
C {lab_pin.sym} 1900 -390 0 1 {name=l116 lab=xb}
C {lab_pin.sym} 1900 -420 0 1 {name=l117 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2780 -100 0 0 {name=Mka W=9 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2800 -130 0 1 {name=l118 lab=gpa}
C {lab_pin.sym} 2760 -100 0 0 {name=l119 lab=vbn}
C {lab_pin.sym} 2800 -70 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 2800 -100 0 1 {name=l121 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3080 -100 0 0 {name=Mkb W=9 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 -130 0 1 {name=l122 lab=gpb}
C {lab_pin.sym} 3060 -100 0 0 {name=l123 lab=vbn}
C {lab_pin.sym} 3100 -70 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 3100 -100 0 1 {name=l125 lab=vss}
T {standing sink of both paths, about
4.4 ua at tt, so that the slow path
carries more than twice the cmfb's
current at balance and can give it
up when a sample needs less} 2740 -40 0 0 0.25 0.25 {}
