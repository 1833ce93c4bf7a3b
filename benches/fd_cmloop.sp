railamp_fd common-mode loop gain, double injection in phase at the sense inputs of the cmfb
.include fd_fixture.spice

* spice/railamp_fd.spice with probes at the cmfb's sense inputs and outputs
.subckt railamp_fd vdd vss inp inn outp outn vocm ibias
xbias vdd vss ibias vbn vbp vbs vbpl railamp_bias
xs1 vdd vss inp inn out1p out1n cm1 fb_p1 fb_p2 fb_n1 fb_n2 vbn vbs railamp_stage1_fd
xs2a vdd vss out1p out1n gpa vbn railamp_stage2
xs2b vdd vss out1n out1p gpb vbn railamp_stage2
xs3a vdd vss gpa gna outp vbn ibias vbp vbpl railamp_stage3
xs3b vdd vss gpb gnb outn vbn ibias vbp vbpl railamp_stage3
xcompa vss outp gpa fb_p1 fb_n2 railamp_comp
xcompb vss outn gpb fb_n1 fb_p2 railamp_comp
xcm vdd vss senp senn vocm cma cmb vbn railamp_cmfb
vsensep outp senp dc 0 ac 0
vsensen outn senn dc 0 ac 0
isensep 0 senp dc 0 ac 0
isensen 0 senn dc 0 ac 0
vinja cma gpa 0
vinjb cmb gpb 0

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

vip_src vip_src 0 dc 0.9
vin_src vin_src 0 dc 0.9
vlinkp fbp inn 0
vlinkn fbn inp 0

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
op
let error_mv = 1e3 * ((v(outp) + v(outn)) / 2 - v(vocm))
echo "cm_error_mv = $&error_mv"

* 50 pF a side as in the fixture, then 20 pF and 200 pF
foreach load 50p 20p 200p
  alter cloadp c = $load
  alter cloadn c = $load
  set run = cmloop_{$load}
  if $load = 50p
    set run = cmloop
  end
  alter v.xdut.vsensep ac = 1
  alter v.xdut.vsensen ac = 1
  alter i.xdut.isensep ac = 0
  alter i.xdut.isensen ac = 0
  ac dec 40 1 1e9
  wrdata {$run}_v.txt v(xdut.senp) v(xdut.senn) v(outp) v(outn) i(v.xdut.vsensep) i(v.xdut.vsensen) v(xdut.gpa) v(xdut.gpb) i(v.xdut.vinja) i(v.xdut.vinjb)
  alter v.xdut.vsensep ac = 0
  alter v.xdut.vsensen ac = 0
  alter i.xdut.isensep ac = 1
  alter i.xdut.isensen ac = 1
  ac dec 40 1 1e9
  wrdata {$run}_i.txt v(xdut.senp) v(xdut.senn) v(outp) v(outn) i(v.xdut.vsensep) i(v.xdut.vsensen) v(xdut.gpa) v(xdut.gpb) i(v.xdut.vinja) i(v.xdut.vinjb)
end
.endc
.end
