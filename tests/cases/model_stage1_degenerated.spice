* stage-1 device sizes for the offset model test, sinks and sources degenerated
.subckt railamp_stage1 vdd vss inp inn out1 out1d fb_p fb_n vbn vbs
XM1pt out1d inp fb_p vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=60 nf=1 mult=1 m=1
XM1pb fb_p inp tail vss sky130_fd_pr__nfet_01v8_lvt L=1.2 W=20 nf=1 mult=1 m=1
XM1lo out1 out1d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1.5 W=60 nf=1 mult=1 m=1
XMbp fb_p vbd nbp vss sky130_fd_pr__nfet_01v8 L=1 W=25 nf=1 mult=1 m=1
XRbp nbp vss vss sky130_fd_pr__res_high_po W=1.41 L=16 mult=1 m=1
XMsp out1d vbs nsp vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=80 nf=1 mult=1 m=1
XRsp vdd nsp vss sky130_fd_pr__res_high_po W=2.85 L=8 mult=1 m=1
XMcp vdd ncp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=24 nf=1 mult=1 m=1
.ends
