railamp_fd 10 mV differential input step with one output sinking and the other sourcing, 50 pF a side
.include ../spice/railamp_fd.spice
.include fd_fixture.spice
vip_src vip_src 0 pwl(0 0.9 3u 0.9 3.002u 0.905)
vin_src vin_src 0 pwl(0 0.9 3u 0.9 3.002u 0.895)
vlinkp fbp inn 0
vlinkn fbn inp 0

* boost resistors as in the single-ended kick bench, outp sinking the asked
* current from vdd and outn sourcing it to ground. The circuit and its layout
* are mirrored, so the points with the roles swapped are the same points.
* Each length is trimmed on its own, so that it would carry boost_ma with its
* output at 0.9 V.
.param boost_ma=1.2 trimp=1 trimn=1
.param lengthp = {(vdd - 0.9) / (boost_ma * 1e-3) * 5.729 / 325 * trimp - 1.03 - 0.247}
.param lengthn = {0.9 / (boost_ma * 1e-3) * 5.729 / 325 * trimn - 1.03 - 0.247}
xboostp outp boostp 0 sky130_fd_pr__res_high_po w=5.73 l={lengthp} mult=1 m=1
vrailp boostp 0 {vdd}
xboostn outn boostn 0 sky130_fd_pr__res_high_po w=5.73 l={lengthn} mult=1 m=1
vrailn boostn 0 0

* trapezoidal integration, because gear damps a ringing near 100 MHz by about
* 0.6 % a period at this step and could hide one that grows slowly
.options reltol=1e-5 method=trap

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
set points = ( drive1p2 drive2p5 drive4 )
set currents = ( 1.2 2.5 4 )
save v(outp) v(outn) v(vip_src) v(vin_src) v(boostp) v(boostn) i(vrailp) i(vrailn)

foreach index 1 2 3
  alterparam boost_ma = $currents[$index]
  alterparam trimp = 1
  alterparam trimn = 1
  reset
  op

  * trimmed twice, as in the single-ended benches
  set trimp = 1
  set trimn = 1
  repeat 2
    let asked = abs(v(boostp) - 0.9) / ($currents[$index] * 1e-3)
    let held = abs(v(boostp) - v(outp)) / abs(i(vrailp))
    let trim = $trimp * asked / held
    set trimp = "$&trim"
    let asked = abs(v(boostn) - 0.9) / ($currents[$index] * 1e-3)
    let held = abs(v(boostn) - v(outn)) / abs(i(vrailn))
    let trim = $trimn * asked / held
    set trimn = "$&trim"
    alterparam trimp = $trimp
    alterparam trimn = $trimn
    reset
    op
  end
  let boostp_ma = -1e3 * i(vrailp)
  let boostn_ma = 1e3 * i(vrailn)
  echo "boost_{$points[$index]}_p_ma = $&boostp_ma"
  echo "boost_{$points[$index]}_n_ma = $&boostn_ma"

  * 1.5 us after the step
  tran 0.25n 4502n 0 0.25n
  wrdata kick_{$points[$index]}.txt v(outp) v(outn) v(vip_src) v(vin_src)
end
.endc
.end
