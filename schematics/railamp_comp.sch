v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {shortest resistor, as the zero
must stay as high as r_a allows} 230 -425 0 0 0.25 0.25 {}
T {3.6 pf outer compensation from
out to fb_p, four 21 um units} 230 -285 0 0 0.25 0.25 {}
T {shortest drawable, a longer one
loses gain margin while the output
pfet sources ma} 730 -425 0 0 0.25 0.25 {}
T {3.6 pf inner compensation, two
30 um units, less lets the falling
edge of a large step undershoot} 730 -285 0 0 0.25 0.25 {}
N 100 -450 100 -430 {lab=out}
N 100 -370 100 -350 {lab=n1}
N 120 -400 140 -400 {lab=vss}
N 100 -350 100 -310 {lab=n1}
N 100 -310 100 -290 {lab=n1}
N 100 -230 100 -210 {lab=fb_p}
N 600 -450 600 -430 {lab=gp}
N 600 -370 600 -350 {lab=n2}
N 620 -400 640 -400 {lab=vss}
N 600 -350 600 -310 {lab=n2}
N 600 -310 600 -290 {lab=n2}
N 600 -230 600 -210 {lab=fb_n}
C {iopin.sym} -240 -160 0 0 {name=p1 lab=vss}
C {iopin.sym} -240 -440 0 0 {name=p2 lab=out}
C {iopin.sym} -240 -400 0 0 {name=p3 lab=gp}
C {iopin.sym} 1100 -260 0 0 {name=p4 lab=fb_p}
C {iopin.sym} 1100 -220 0 0 {name=p5 lab=fb_n}
C {sky130_fd_pr/res_high_po.sym} 100 -400 2 0 {name=Rc1 W=1.41 L=1.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -450 0 1 {name=l1 lab=out}
C {lab_pin.sym} 100 -350 0 1 {name=l2 lab=n1}
C {lab_pin.sym} 140 -400 0 1 {name=l3 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -260 0 0 {name=Cc1 model=cap_mim_m3_1 W=21 L=21 MF=4 spiceprefix=X}
C {lab_pin.sym} 100 -210 0 1 {name=l4 lab=fb_p}
C {sky130_fd_pr/res_high_po.sym} 600 -400 2 0 {name=Rc2 W=1.41 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -450 0 1 {name=l5 lab=gp}
C {lab_pin.sym} 600 -350 0 1 {name=l6 lab=n2}
C {lab_pin.sym} 640 -400 0 1 {name=l7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -260 0 0 {name=Cc2 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 600 -210 0 1 {name=l8 lab=fb_n}
