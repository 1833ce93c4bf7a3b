* railamp top level: the five leaf cells

.subckt railamp vdd vss inp inn out ibias
xbias vdd vss ibias vbn vbp vbs vbpl railamp_bias
xs1 vdd vss inp inn out1 out1d fb_p fb_n vbn vbs railamp_stage1
xs2 vdd vss out1 out1d gp vbn railamp_stage2
xs3 vdd vss gp gn out vbn ibias vbp vbpl railamp_stage3
xcomp vss out gp fb_p fb_n railamp_comp

.ends
