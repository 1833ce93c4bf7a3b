* railamp_fd top level: the fully differential variant's leaf cells with estimated wire loads

.subckt railamp_fd vdd vss inp inn outp outn vocm ibias
xbias vdd vss ibias vbn vbp vbs vbpl railamp_bias
xs1 vdd vss inp inn out1p out1n cm1 fb_p1 fb_p2 fb_n1 fb_n2 vbn vbs railamp_stage1_fd
xs2a vdd vss out1p out1n gpa vbn railamp_stage2
xs2b vdd vss out1n out1p gpb vbn railamp_stage2
xs3a vdd vss gpa gna outp vbn ibias vbp vbpl railamp_stage3
xs3b vdd vss gpb gnb outn vbn ibias vbp vbpl railamp_stage3
xcompa vss outp gpa fb_p1 fb_n2 railamp_comp
xcompb vss outn gpb fb_n1 fb_p2 railamp_comp
xcm vdd vss outp outn vocm gpa gpb vbn railamp_cmfb

* wire loads until the variant is drawn
* scaled from the capacitance that the drawn single-ended core extracts on
* its nets (out1 99 fF, out1d 127 fF, gp 358 fF of which 160 fF across Cfs,
* gn 111 fF, out 83 fF, fb_p and fb_n 115 fF besides the fringe of the
* compensation capacitors, inp and inn 67 fF). Each split node of the
* variant carries one compensation branch and half a device, with longer routes where the
* variant reaches across its axis of symmetry
cw_out1p out1p vss 150f
cw_out1n out1n vss 150f
cw_cm1 cm1 vss 60f
cw_gpa gpa vss 250f
cw_gpb gpb vss 250f
cw_gna gna vss 110f
cw_gnb gnb vss 110f
cw_outp outp vss 120f
cw_outn outn vss 120f
cw_fbp1 fb_p1 vss 100f
cw_fbp2 fb_p2 vss 100f
cw_fbn1 fb_n1 vss 100f
cw_fbn2 fb_n2 vss 100f
cw_inp inp vss 70f
cw_inn inn vss 70f
.ends
