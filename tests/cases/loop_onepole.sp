one-pole loop of gain 10 for the double-injection measurement
* The loop is broken at inn as in the loop testbench. Ri and Ro load both
* sides of the break, so the loop gain is gm r1 (rin||ri) / (ro + rf + rin||ri)
* = 10 with one pole at 1 / (2 pi r1 c1). loop_sign = -1 makes the loop positive.
.param loop_sign=1
vinp inp 0 dc 0
vsrc src 0 dc 0
rin src fb 10k
rf out fb 10k
vprobe fb inn dc 0 ac 1
iprobe 0 inn dc 0 ac 0
ri inn inp 10k
gamp 0 x inp inn {loop_sign*1m}
r1 x 0 32k
c1 x 0 50p
eout y 0 x 0 1
ro y out 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
ac dec 20 1 100meg
wrdata loop_v.txt v(inn) v(fb) i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 1 100meg
wrdata loop_i.txt v(inn) v(fb) i(vprobe)
.endc
.end
