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
* length follows from 1.2 mA at nominal sheet resistance, with 1.03 um standing
* for the head, and boost_trim then scales it by the current found at the corner.
.param boost=0 boost_trim=1
.param boost_rail = {boost == 1 ? vdd : (boost == 2 ? 0 : 0.9)}
.param boost_w = {boost == 0 ? 0.35 : 5.73}
.param boost_l = {boost == 0 ? 1000 : abs(boost_rail - 0.9) / 1.2e-3 * 5.729 / 325 * boost_trim - 1.03 - 0.247}
xboost out rail 0 sky130_fd_pr__res_high_po w={boost_w} l={boost_l} mult=1 m=1
vrail rail 0 {boost_rail}

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
set stems = ( loop loop_sink loop_source )
set points = ( idle sink source )
set signs = ( 1 -1 1 )

foreach index 1 2 3
  let boost = $index - 1
  alterparam boost = $&boost
  alterparam boost_trim = 1
  reset

  * current through xboost, trimmed once to 1.2 mA and positive in the intended direction
  op
  if $index > 1
    let trim = abs(i(vrail)) / 1.2e-3
    alterparam boost_trim = $&trim
    reset
    op
  end
  if $index = 1
    let idle_na = 1e9 * abs(i(vrail))
    echo "boost_idle_na = $&idle_na"
  else
    let rail_ma = $signs[$index] * 1e3 * i(vrail)
    echo "boost_{$points[$index]}_ma = $&rail_ma"
  end

  * 50 pF as in the fixture, then 20 pF
  foreach load 50p 20p
    alter cload c = $load
    set stem = $stems[$index]
    if $load = 20p
      set stem = {$stem}_20p
    end
    alter vprobe ac = 1
    alter iprobe ac = 0
    ac dec 40 1 1e9
    wrdata {$stem}_v.txt v(inn) v(fb) i(vprobe)
    alter vprobe ac = 0
    alter iprobe ac = 1
    ac dec 40 1 1e9
    wrdata {$stem}_i.txt v(inn) v(fb) i(vprobe)
  end
end
.endc
.end
