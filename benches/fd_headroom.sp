railamp_fd operating point: stage-1 common mode, stage-2 tails, output gates, cmfb
.include ../spice/railamp_fd.spice
.include fd_fixture.spice
vip_src vip_src 0 dc 0.9
vin_src vin_src 0 dc 0.9
vlinkp fbp inn 0
vlinkn fbn inp 0

* a common-mode test current into both gp nodes, zero but for the range sweep below
.param itest=0
itesta 0 xdut.gpa dc {itest}
itestb 0 xdut.gpb dc {itest}

.control
set num_threads=1
op

* node voltages
let out1p = v(xdut.out1p)
let out1n = v(xdut.out1n)
let cm1 = v(xdut.cm1)
let out1_cm = (out1p + out1n) / 2
let gpa = v(xdut.gpa)
let gpb = v(xdut.gpb)
let gna = v(xdut.gna)
let gnb = v(xdut.gnb)
let fb_p = v(xdut.fb_p1)
let fb_n = v(xdut.fb_n2)
let sense = v(xdut.xcm.sense)
let ctl = v(xdut.xcm.ctl)
let fda = v(xdut.xcm.fda)
let dj = v(xdut.xcm.dj)
echo "out1p_v = $&out1p"
echo "out1n_v = $&out1n"
echo "cm1_v = $&cm1"
echo "out1_cm_v = $&out1_cm"
echo "gpa_v = $&gpa"
echo "gpb_v = $&gpb"
echo "gna_v = $&gna"
echo "gnb_v = $&gnb"
echo "fb_p1_v = $&fb_p"
echo "fb_n2_v = $&fb_n"
echo "cmfb_sense_v = $&sense"
echo "cmfb_ctl_v = $&ctl"
echo "cmfb_fda_v = $&fda"
echo "cmfb_dj_v = $&dj"

* output common mode against vocm
let error_mv = 1e3 * ((v(outp) + v(outn)) / 2 - v(vocm))
echo "cm_error_mv = $&error_mv"

* vds - vdsat of the devices that the common mode can push out of saturation
let m = abs(@m.xdut.xs2a.xm2t0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xs2a.xm2t0.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_tail2a_v = $&m"
let m = abs(@m.xdut.xs2b.xm2t0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xs2b.xm2t0.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_tail2b_v = $&m"
let m = abs(@m.xdut.xs2a.xm2b.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xs2a.xm2b.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "margin_pair2a_v = $&m"
let m = abs(@m.xdut.xs2b.xm2b.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xs2b.xm2b.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "margin_pair2b_v = $&m"
let m = abs(@m.xdut.xs1.xm1lp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xs1.xm1lp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin_load1p_v = $&m"
let m = abs(@m.xdut.xs1.xm1ln.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xs1.xm1ln.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin_load1n_v = $&m"
let m = abs(@m.xdut.xs1.xmsn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xs1.xmsn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin_source1p_v = $&m"
let m = abs(@m.xdut.xs1.xmsp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xs1.xmsp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin_source1n_v = $&m"
let m = abs(@m.xdut.xs1.xmbp1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xs1.xmbp1.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_sink1p_v = $&m"
let m = abs(@m.xdut.xs1.xm1t0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xs1.xm1t0.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_tail1_v = $&m"
let m = abs(@m.xdut.xcm.xmfoa.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcm.xmfoa.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin_cmfb_fast_a_v = $&m"
let m = abs(@m.xdut.xcm.xmja.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcm.xmja.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin_cmfb_slow_a_v = $&m"
let m = abs(@m.xdut.xcm.xmka.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcm.xmka.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_cmfb_sink_a_v = $&m"
let m = abs(@m.xdut.xcm.xmta.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcm.xmta.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_cmfb_tail_v = $&m"
let m = abs(@m.xdut.xcm.xmfta.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcm.xmfta.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_cmfb_fast_tail_v = $&m"
let m = abs(@m.xdut.xcm.xmoa.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcm.xmoa.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin_cmfb_ctl_p_v = $&m"
let m = abs(@m.xdut.xcm.xmnbc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcm.xmnbc.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_cmfb_ctl_n_v = $&m"
let m = abs(@m.xdut.xcm.xmnb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcm.xmnb.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_cmfb_ctl_mirror_v = $&m"
let m = abs(@m.xdut.xs3a.xmip0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xs3a.xmip0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin_gp_source_a_v = $&m"

* split character of the cc1 half of the inn device, triode below 1
let ratio = @m.xdut.xs1.xm1nb1.msky130_fd_pr__nfet_01v8_lvt[vds] / @m.xdut.xs1.xm1nb1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "bottom1_vds_over_vdsat = $&ratio"

* currents into gpa and gpb at balance, from stage 2 and from the cmfb
let stage2a_ua = 1e6 * (abs(@m.xdut.xs2a.xm2o.msky130_fd_pr__pfet_01v8_lvt[id]) - abs(@m.xdut.xs2a.xm2b.msky130_fd_pr__nfet_01v8_lvt[id]))
let stage2b_ua = 1e6 * (abs(@m.xdut.xs2b.xm2o.msky130_fd_pr__pfet_01v8_lvt[id]) - abs(@m.xdut.xs2b.xm2b.msky130_fd_pr__nfet_01v8_lvt[id]))
let fast_ua = 1e6 * abs(@m.xdut.xcm.xmfoa.msky130_fd_pr__pfet_01v8_lvt[id])
let slow_ua = 1e6 * abs(@m.xdut.xcm.xmja.msky130_fd_pr__pfet_01v8_lvt[id])
let sink_ua = 1e6 * abs(@m.xdut.xcm.xmka.msky130_fd_pr__nfet_01v8[id])
let cmfb_a_ua = fast_ua + slow_ua - sink_ua
let cmfb_b_ua = 1e6 * (abs(@m.xdut.xcm.xmfob.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xcm.xmjb.msky130_fd_pr__pfet_01v8_lvt[id]) - abs(@m.xdut.xcm.xmkb.msky130_fd_pr__nfet_01v8[id]))
echo "stage2a_ua = $&stage2a_ua"
echo "stage2b_ua = $&stage2b_ua"
echo "cmfb_fast_ua = $&fast_ua"
echo "cmfb_slow_ua = $&slow_ua"
echo "cmfb_sink_ua = $&sink_ua"
echo "cmfb_a_ua = $&cmfb_a_ua"
echo "cmfb_b_ua = $&cmfb_b_ua"
set balance_ua = "$&cmfb_a_ua"

* supply current of the cmfb, every device that it draws from vdd
let cmfb_supply = abs(@m.xdut.xcm.xmfd.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xcm.xmfb.msky130_fd_pr__nfet_01v8_lvt[id])
let cmfb_supply = cmfb_supply + abs(@m.xdut.xcm.xmfoa.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xcm.xmfob.msky130_fd_pr__pfet_01v8_lvt[id])
let cmfb_supply = cmfb_supply + abs(@m.xdut.xcm.xmda.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xcm.xmdb.msky130_fd_pr__pfet_01v8_lvt[id])
let cmfb_supply = cmfb_supply + abs(@m.xdut.xcm.xmoa.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xcm.xmob.msky130_fd_pr__pfet_01v8_lvt[id])
let cmfb_supply = cmfb_supply + abs(@m.xdut.xcm.xmj.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xcm.xmja.msky130_fd_pr__pfet_01v8_lvt[id])
let cmfb_supply = cmfb_supply + abs(@m.xdut.xcm.xmjb.msky130_fd_pr__pfet_01v8_lvt[id])
let cmfb_supply_ua = 1e6 * cmfb_supply
echo "cmfb_supply_ua = $&cmfb_supply_ua"

* supply current, and the gate capacitance at inn for the input pole
let supply_ua = -1e6 * i(vdd)
echo "supply_ua = $&supply_ua"
let cgg = @m.xdut.xs1.xm1nt1.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdut.xs1.xm1nt2.msky130_fd_pr__nfet_01v8_lvt[cgg]
let cgg = cgg + @m.xdut.xs1.xm1nb1.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdut.xs1.xm1nb2.msky130_fd_pr__nfet_01v8_lvt[cgg]
let c_inn_ff = 1e15 * cgg
echo "c_inn_ff = $&c_inn_ff"

* range of the cmfb: the test current that it takes up, each way, before
* the output common mode moves 10 mV from where it sits at zero
let cm_zero = (v(outp) + v(outn)) / 2
set cm_zero = "$&cm_zero"
foreach sign 1 -1
  set reached = 0
  set step = 0
  while $step < 40
    let step = $step + 1
    set step = "$&step"
    let current = $sign * $step * 0.5e-6
    set current = "$&current"
    alterparam itest = $current
    reset
    op
    let moved = abs((v(outp) + v(outn)) / 2 - $cm_zero)
    if moved > 0.01
      break
    end
    let reached = $step * 0.5
    set reached = "$&reached"
  end
  if $sign = 1
    echo "cmfb_range_into_gp_ua = $reached"
    set range_in = "$reached"
  else
    echo "cmfb_range_out_of_gp_ua = $reached"
    set range_out = "$reached"
  end
end

* the lower of the two ranges over the current that the cmfb supplies into
* each gp at balance, which the cmfb must cover twice each way
let range_low = $range_in
if $range_out < $range_in
  let range_low = $range_out
end
let cmfb_range_over_balance = range_low / abs($balance_ua)
echo "cmfb_range_over_balance = $&cmfb_range_over_balance"
.endc
.end
