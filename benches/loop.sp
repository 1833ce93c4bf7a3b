railamp loop gain of the gain of -1 loop, double injection at inn, quiescent and boosted
.include ../spice/railamp.spice
.include fixture.spice
vin_src vin_src 0 dc 0.9
vprobe fb inn dc 0 ac 1
iprobe 0 inn dc 0 ac 0

* boosted points
* boost 1 pulls current from vdd into out, which the output nfet sinks, and
* boost 2 draws it from out to ground, which the output pfet sources. Boost 0
* leaves about 1 MOhm from out to 0.9 V in place of the boost resistor. The
* length follows from boost_ma at nominal sheet resistance, with 1.03 um
* standing for the head, and boost_trim then scales it to the resistance that
* would carry boost_ma with out at 0.9 V. Where the drive guard keeps the
* output from holding 0.9 V less current flows, and the current reached is
* printed.
.param boost=0 boost_ma=1.2 boost_trim=1
.param boost_rail = {boost == 1 ? vdd : (boost == 2 ? 0 : 0.9)}
.param boost_w = {boost == 0 ? 0.35 : 5.73}
.param boost_l = {boost == 0 ? 1000 : abs(boost_rail - 0.9) / (boost_ma * 1e-3) * 5.729 / 325 * boost_trim - 1.03 - 0.247}
xboost out rail 0 sky130_fd_pr__res_high_po w={boost_w} l={boost_l} mult=1 m=1
vrail rail 0 {boost_rail}

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
set points = ( idle sink source sink2p5 source2p5 sink4 source4 )
set boosts = ( 0 1 2 1 2 1 2 )
set currents = ( 1.2 1.2 1.2 2.5 2.5 4 4 )
set signs = ( 1 -1 1 -1 1 -1 1 )

foreach index 1 2 3 4 5 6 7
  alterparam boost = $boosts[$index]
  alterparam boost_ma = $currents[$index]
  alterparam boost_trim = 1
  reset
  op

  * trim twice, because the head makes the resistance only nearly proportional to boost_trim
  if $index > 1
    set trim = 1
    repeat 2
      let asked = abs(v(rail) - 0.9) / ($currents[$index] * 1e-3)
      let held = abs(v(rail) - v(out)) / abs(i(vrail))
      let trim = $trim * asked / held
      set trim = "$&trim"
      alterparam boost_trim = $trim
      reset
      op
    end
  end
  if $index = 1
    let idle_na = 1e9 * abs(i(vrail))
    echo "boost_idle_na = $&idle_na"
  else
    let rail_ma = $signs[$index] * 1e3 * i(vrail)
    let out_v = v(out)
    echo "boost_{$points[$index]}_ma = $&rail_ma"
    echo "boost_{$points[$index]}_out_v = $&out_v"
  end

  * 50 pF as in the fixture at every point, 20 pF at idle and 1.2 mA
  set stem = loop_{$points[$index]}
  if $index = 1
    set stem = loop
  end
  set loads = ( 50p )
  if $index < 4
    set loads = ( 50p 20p )
  end
  foreach load $loads
    alter cload c = $load
    set run = $stem
    if $load = 20p
      set run = {$stem}_20p
    end
    alter vprobe ac = 1
    alter iprobe ac = 0
    ac dec 40 1 1e9
    wrdata {$run}_v.txt v(inn) v(fb) i(vprobe)
    alter vprobe ac = 0
    alter iprobe ac = 1
    ac dec 40 1 1e9
    wrdata {$run}_i.txt v(inn) v(fb) i(vprobe)
  end
end
.endc
.end
