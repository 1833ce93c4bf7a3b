railamp 10 mV input step at the boosted points of the loop bench, 50 pF
.include ../spice/railamp.spice
.include fixture.spice
vin_src vin_src 0 pwl(0 0.9 100n 0.9 102n 0.91)
vlink fb inn 0

* boost resistor as in the loop bench, held through the run
.param boost=1 boost_ma=1.2 boost_trim=1
.param boost_rail = {boost == 1 ? vdd : 0}
.param boost_l = {abs(boost_rail - 0.9) / (boost_ma * 1e-3) * 5.729 / 325 * boost_trim - 1.03 - 0.247}
xboost out rail 0 sky130_fd_pr__res_high_po w=5.73 l={boost_l} mult=1 m=1
vrail rail 0 {boost_rail}

* trapezoidal integration, because gear damps a ringing near 100 MHz by about
* 0.6 % a period at this step and could hide one that grows slowly
.options reltol=1e-5 method=trap

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
set points = ( sink source sink2p5 source2p5 sink4 source4 )
set boosts = ( 1 2 1 2 1 2 )
set currents = ( 1.2 1.2 2.5 2.5 4 4 )
set signs = ( -1 1 -1 1 -1 1 )
save v(out) v(vin_src) v(rail) i(vrail)

foreach index 1 2 3 4 5 6
  alterparam boost = $boosts[$index]
  alterparam boost_ma = $currents[$index]
  alterparam boost_trim = 1
  reset
  op

  * trimmed as in the loop bench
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
  let rail_ma = $signs[$index] * 1e3 * i(vrail)
  echo "boost_{$points[$index]}_ma = $&rail_ma"

  * 1.5 us after the step
  tran 0.25n 1602n 0 0.25n
  wrdata kick_{$points[$index]}.txt v(out) v(vin_src)
end
.endc
.end
