railamp_fd differential loop gain, double injection in antiphase at inn and inp, quiescent and boosted
.include ../spice/railamp_fd.spice
.include fd_fixture.spice
vip_src vip_src 0 dc 0.9
vin_src vin_src 0 dc 0.9
vprobep fbp inn dc 0 ac 1
vproben fbn inp dc 0 ac -1
iprobep 0 inn dc 0 ac 0
iproben 0 inp dc 0 ac 0

* boosted points
* outp sinks the asked current through a resistor from vdd and outn sources
* it through a resistor to ground, as the two outputs do after a large
* differential step. At idle both resistors are about 1 MOhm to 0.9 V. The
* lengths follow from boost_ma at nominal sheet resistance, as in loop.sp,
* and trimp and trimn scale each to the resistance that carries boost_ma
* with its output at 0.9 V.
.param boost=0 boost_ma=1.2 trimp=1 trimn=1
.param railp = {boost == 1 ? vdd : 0.9}
.param railn = {boost == 1 ? 0 : 0.9}
.param boost_w = {boost == 1 ? 5.73 : 0.35}
.param boostp_l = {boost == 1 ? (railp - 0.9) / (boost_ma * 1e-3) * 5.729 / 325 * trimp - 1.03 - 0.247 : 1000}
.param boostn_l = {boost == 1 ? 0.9 / (boost_ma * 1e-3) * 5.729 / 325 * trimn - 1.03 - 0.247 : 1000}
xboostp outp nrailp 0 sky130_fd_pr__res_high_po w={boost_w} l={boostp_l} mult=1 m=1
xboostn outn nrailn 0 sky130_fd_pr__res_high_po w={boost_w} l={boostn_l} mult=1 m=1
vrailp nrailp 0 {railp}
vrailn nrailn 0 {railn}

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
set points = ( idle drive1p2 drive2p5 drive4 )
set currents = ( 1.2 1.2 2.5 4 )

foreach index 1 2 3 4
  alterparam boost = 1
  if $index = 1
    alterparam boost = 0
  end
  alterparam boost_ma = $currents[$index]
  alterparam trimp = 1
  alterparam trimn = 1
  reset
  op

  * trim twice, because the head makes the resistance only nearly proportional to the trim
  if $index > 1
    set tp = 1
    set tn = 1
    repeat 2
      let askedp = (v(nrailp) - 0.9) / ($currents[$index] * 1e-3)
      let heldp = abs(v(nrailp) - v(outp)) / abs(i(vrailp))
      let tp = $tp * askedp / heldp
      set tp = "$&tp"
      let askedn = 0.9 / ($currents[$index] * 1e-3)
      let heldn = abs(v(outn)) / abs(i(vrailn))
      let tn = $tn * askedn / heldn
      set tn = "$&tn"
      alterparam trimp = $tp
      alterparam trimn = $tn
      reset
      op
    end
    let sink_ma = -1e3 * i(vrailp)
    let source_ma = 1e3 * i(vrailn)
    let outp_v = v(outp)
    let outn_v = v(outn)
    echo "boost_{$points[$index]}_sink_ma = $&sink_ma"
    echo "boost_{$points[$index]}_source_ma = $&source_ma"
    echo "boost_{$points[$index]}_outp_v = $&outp_v"
    echo "boost_{$points[$index]}_outn_v = $&outn_v"
  end

  * 50 pF a side as in the fixture at every point, 20 pF at idle and 1.2 mA
  set stem = loop_{$points[$index]}
  if $index = 1
    set stem = loop
  end
  set loads = ( 50p )
  if $index < 3
    set loads = ( 50p 20p )
  end
  foreach load $loads
    alter cloadp c = $load
    alter cloadn c = $load
    set run = $stem
    if $load = 20p
      set run = {$stem}_20p
    end
    alter vprobep ac = 1
    alter vproben ac = -1
    alter iprobep ac = 0
    alter iproben ac = 0
    ac dec 40 1 1e9
    wrdata {$run}_v.txt v(inn) v(inp) v(fbp) v(fbn) i(vprobep) i(vproben)
    alter vprobep ac = 0
    alter vproben ac = 0
    alter iprobep ac = 1
    alter iproben ac = -1
    ac dec 40 1 1e9
    wrdata {$run}_i.txt v(inn) v(inp) v(fbp) v(fbn) i(vprobep) i(vproben)
  end
end
.endc
.end
