* railamp top level: the five leaf cells with estimated wire loads

.subckt railamp vdd vss inp inn out ibias
xbias vdd vss ibias vbn vbp railamp_bias
xs1 vdd vss inp inn out1 out1d fb_p fb_n vbn railamp_stage1
xs2 vdd vss out1 out1d gp vbn railamp_stage2
xs3 vdd vss gp gn out vbn ibias vbp railamp_stage3
xcomp vss out gp fb_p fb_n railamp_comp

* wire loads until the core is drawn
cw_out1 out1 vss 20f
cw_out1d out1d vss 20f
cw_gp gp vss 20f
cw_gn gn vss 10f
cw_out out vss 30f
cw_fbp fb_p vss 10f
cw_fbn fb_n vss 10f
cw_inn inn vss 10f
cw_inp inp vss 10f
cw_vbn vbn vss 20f
cw_vbp vbp vss 20f
.ends
